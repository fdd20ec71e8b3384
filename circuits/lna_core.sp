* lna_core: the drawn core of verlna, two cascode halves and the bias mirror (pseudo-differential).
* Supply: none of its own; the drains d_p/d_n reach VDD through the load coils (top level).
* Current at tt: 2 x 2.2 mA in the halves, 0.22 mA in the mirror diode (1:10 to each half).
* Each half: M1 common source (gate g, source s to the degeneration coil Ls), M2 common-gate cascode
* (gate cg, RF-grounded by its own MIM in vcas_bias), drain d to the load coil Ld.
* Mirror: Mb (1/10 of M1, same 5 um fingers and current density) under a replica cascode Mr (1/20 of
* M2 a side, gates on cg_p and cg_n), so that Mb's drain sits at M1's drain voltage and the 1:10 ratio
* holds over corners despite M1's DIBL (gds/Id ~ 1 /V at L 0.15). vb is the diode's top (Mr's drain).
* Layout intent: M1a/M1b unit fingers interdigitated common-centroid about Mb (D A B A B Mb B A B A D);
*   M2a/M2b and Mr in a mirrored row; dummies at the row ends; ptap guard ring; symmetric straps.
* Junction areas: xschem's sky130 rule for nf fingers of width wf and 0.29 um diffusion strips:
*   ad = int((nf+1)/2) wf 0.29, as = int((nf+2)/2) wf 0.29, pd = 2 int((nf+1)/2) (wf + 0.29),
*   ps = 2 int((nf+2)/2) (wf + 0.29).
.subckt lna_core g_p g_n s_p s_n d_p d_n cg_p cg_n vb vss
* M1: 300 um as 60 x 5 um fingers, L 0.15: 2.2 mA gives ~7.3 uA/um, gm ~ 31 mS, Cgg ~ 0.21 pF,
*   moderate inversion for NF and linearity; one nf device a half (one mismatch draw of its own).
XM1a x_p g_p s_p vss sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60 ad=43.5 as=44.95 pd=317.4 ps=327.98
XM1b x_n g_n s_n vss sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60 ad=43.5 as=44.95 pd=317.4 ps=327.98
* M2: 150 um (30 x 5 um), half of M1: cascode source node x small, Cdb at the drain tank modest.
XM2a d_p cg_p x_p vss sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28
XM2b d_n cg_n x_n vss sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28
* Mb: 30 um (6 x 5 um) = M1/10, gate on vb: sets M1's current from ib_core (220 uA -> 2.2 mA).
XMb xb vb vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
* Mr: replica cascode, 2 x 7.5 um (2 x 3.75 um fingers each) = M2/10 in all, one on each cascode
*   gate so both halves see the same load; holds Mb's drain xb at M1's drain voltage.
XMrp vb cg_p xb vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=2 ad=1.0875 as=2.175 pd=8.08 ps=16.16
XMrn vb cg_n xb vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=2 ad=1.0875 as=2.175 pd=8.08 ps=16.16
* Dummies at the row ends (5 um fingers, all terminals at vss).
XMd1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMd2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMd3 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMd4 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* Wire loads until the core is drawn (estimates; drop them once extracted).
* Cwx: M1 drain to M2 source strap, ~30 um of met1/met2 over the array.
Cwx_p x_p vss 15f
Cwx_n x_n vss 15f
* Cwd: drain strap to the core's edge pin.
Cwd_p d_p vss 10f
Cwd_n d_n vss 10f
* Cwg: gate strap along the M1 row.
Cwg_p g_p vss 10f
Cwg_n g_n vss 10f
* Cws: source strap to the pin.
Cws_p s_p vss 10f
Cws_n s_n vss 10f
.ends lna_core
