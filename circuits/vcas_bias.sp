* vcas_bias: cascode-gate bias of verlna
*
* What: two diode-connected nfet_01v8_lvt in series take the 40 uA that bias_gm's MP4 sources into
* ib and set vcas for the cascode gates M2a/M2b; a res_high_po feed to each gate (cg_p, cg_n) and
* each gate's own MIM to vss, its RF ground. The gates draw no DC current: vcas reaches them as is.
* Supply: none of its own (fed from ib, 41 uA at tt; 30 to 57 uA over the corners, as bias_gm's
* constant-gm current). vcas 1.07 V at tt; 0.97 V (ff, 85 C) to 1.20 V (ss, -40 C) (hsa mode).
* Headroom: at ss, -40 C, 1.62 V the stack is 1.20 V and MP4 needs Vdsat 0.10 V: 1.30 V <= 1.62 V
* (MP4 then has Vsd 0.42 V, startup bench pmos_vds_v).
* Quirks:
* - The diodes are wide (0.4 uA/um, weak inversion) so that the stack stays low at ss cold. The
*   top diode sees body effect (body at vss): mid is 0.50 V, vcas - mid 0.57 V at tt.
* - Each gate's RC (~10 kohm x 2.3 pF = 23 ns) filters the stack's noise and isolates the halves.
*
* Layout intent: MC1 and MC2 (20 fingers each, 5 um x 0.35 um) interdigitated in one row with
* dummies; CGP and CGN beside M2a/M2b in the core, each at its own gate, grounded at the core's vss.
* Junction areas: nf fingers of width wf, diffusion strips 0.29 um long; drain strips ceil(nf/2),
* source strips floor(nf/2) + 1; each strip area wf x 0.29 um^2, perimeter 2 (wf + 0.29) um.
*
* Nodes (tt, 1.8 V, 27 C): ib = vcas 1.07 V, mid 0.50 V; cg_p = cg_n = vcas (no DC current).
* With bias_gm's EN low, ib is pulled to vss there and every node here follows to vss.

.subckt vcas_bias ib vss cg_p cg_n

* --- diode stack, 40 uA
XMC1 ib ib mid vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.35 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38   $ top diode: 0.4 uA/um, weak inversion; L at the lvt minimum
XMC2 mid mid vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.35 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38 $ bottom diode, = MC1

* --- decoupling of the stack node
XCVC ib vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20                      $ ~0.8 pF: vcas to vss, the feeds' common node

* --- feeds and RF grounds, one per cascode gate
XRFP ib cg_p vss sky130_fd_pr__res_high_po w=0.69 l=20                $ 9.9 kohm (325 ohm/sq x 29 sq + head): feed to M2a's gate
XRFN ib cg_n vss sky130_fd_pr__res_high_po w=0.69 l=20                $ 9.9 kohm: feed to M2b's gate
XCGP cg_p vss sky130_fd_pr__cap_mim_m3_1 w=34 l=34                    $ 2.3 pF (2.06 pF at cap low): M2a's RF ground
XCGN cg_n vss sky130_fd_pr__cap_mim_m3_1 w=34 l=34                    $ 2.3 pF (2.06 pF at cap low): M2b's RF ground

* --- wire loads (estimates until drawn; drop as a group)
Cwvc ib vss 20f        $ ib/vcas: route from bias_gm and across the stack
Cwmid mid vss 5f       $ mid: between the diodes
Cwcgp cg_p vss 10f     $ cg_p: feed to M2a's gate
Cwcgn cg_n vss 10f     $ cg_n: feed to M2b's gate

.ends vcas_bias
