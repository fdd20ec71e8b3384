* verlna: 2.4 GHz pseudo-differential inductively degenerated cascode LNA (top level, schematic).
* Ports: vdd vss en rfin_p rfin_n rfout_p rfout_n.
* Supply 1.62-1.98 V, -40 to 85 C. Current at tt ~4.8 mA (2 x 2.2 mA halves, 0.22 mA mirror,
*   ~0.16 mA reference and cascode stack); EN low: all off.
* Inputs: two 50 ohm ports at DC 0 V (100 ohm differential), AC coupled by Cin.
* Outputs: AC coupled by Cout to 500 ohm ports (1000 ohm differential) at the mixer's gate bias.
* Each half: rfin -- Cin -- Lg -- gx (Rb feed from vb, Cex to s, Rwg) -- M1 gate; s -- Ls -- vss;
*   d -- Ld -- vdd; d -- Cout -- rfout. The halves share nothing but the bias: a ripple on vdd reaches
*   both drains alike (common mode), and only the halves' mismatch turns it differential.
* Match per half: (Lg + Ls) in series resonance with Cgs,t = Cgg(M1) + Cex ~ 0.42 pF (and Cin) at
*   2.44 GHz; Re Zin = gm Ls / Cgs,t + R(Lg) + R(Ls) + Rwg = 50 ohm (coil losses ~11 ohm included).
* Output tank: Ld against the drain node's ~0.2 pF (M2's Cdb and Cgd, wires, the mixer gate through
*   Cout); loaded Q ~1.3 keeps the tanks' common-mode supply gain and its mismatch small.
* The coils are the lumped model circuits/coil.sp; they sit outside the drawn core.
.include lna_core.sp
.include bias_gm.sp
.include vcas_bias.sp
.include coil.sp

.subckt verlna vdd vss en rfin_p rfin_n rfout_p rfout_n
* Bias: constant-gm reference -> ib_core (220 uA) into the mirror diode at vb; ib_cas (40 uA) into
*   the cascode stack, whose MIMs RF-ground cg_p and cg_n.
Xbias vdd vss en vb ib_cas bias_gm
Xcas ib_cas vss cg_p cg_n vcas_bias
Xcore g_p g_n s_p s_n d_p d_n cg_p cg_n vb vss lna_core

* Cin: DC block in the match, 3.9 pF (2 x 31 x 31 um MIM); its reactance (-17 ohm) is tuned out by Lg.
XCin_p1 rfin_p a_p sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XCin_p2 rfin_p a_p sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XCin_n1 rfin_n a_n sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XCin_n2 rfin_n a_n sky130_fd_pr__cap_mim_m3_1 w=31 l=31
* Lg: 7.1 nH gate coil, with Ls resonates Cgs,t and Cin at 2.44 GHz (R ~ 10.9 ohm at tt).
XLg_p a_p gx_p coil l=7.1n
XLg_n a_n gx_n coil l=7.1n
* Rb: 10 kohm gate feed from vb (res_high_po, 1.41 x 42.2 um): far above the 50 ohm match (adds
*   < 0.1 dB NF), and Rb (Cin + Cgs,t) ~ 45 ns keeps the wake-up from EN short.
XRb_p vb gx_p vss sky130_fd_pr__res_high_po w=1.41 l=42.2
XRb_n vb gx_n vss sky130_fd_pr__res_high_po w=1.41 l=42.2
* Cex: 0.2 pF gate-source MIM (10 x 10 um) that brings Cgs,t to ~0.42 pF: input Q ~1.6, so Lg stays
*   small (low loss, NF) and the band broad.
XCex_p gx_p s_p sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCex_n gx_n s_n sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
* Rwg: M1's gate resistance, which the kit's model (rgatemod 0) and a C-only extraction both omit:
*   Rsh W_f / (12 L n_f) = 48 x 5 / (12 x 0.15 x 60) = 2.22 ohm, fingers contacted at both ends.
*   An estimate, kept after the core is drawn.
Rwg_p gx_p g_p 2.22
Rwg_n gx_n g_n 2.22
* Ls: 0.9 nH degeneration: gm Ls / Cgs,t ~ 37 ohm of the 50 ohm input real part.
XLs_p s_p vss coil l=0.9n
XLs_n s_n vss coil l=0.9n
* Ld: 20 nH load coil, resonates the drain node at 2.44 GHz; R ~ 31 ohm (62 mV DC drop).
XLd_p vdd d_p coil l=20n
XLd_n vdd d_n coil l=20n
* Cout: 1.5 pF (27.2 x 27.2 um MIM) AC coupling to the mixer's gate bias; adds ~10 fF to the tank.
XCout_p d_p rfout_p sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
XCout_n d_n rfout_n sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
* Decap on vb: ~5 pF (2 x 35 x 35 um MIM) to vss, its reference: the gates' bias stays clean.
XCvb1 vb vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCvb2 vb vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* Wire loads (estimates, one per node that matters).
* Cwin: input pad-side routing to Cin, ~100 um of top metal each.
Cwin_p rfin_p vss 20f
Cwin_n rfin_n vss 20f
* Cwgx: coil-to-core gate routing.
Cwgx_p gx_p vss 15f
Cwgx_n gx_n vss 15f
* Cwd: drain to Ld and Cout routing.
Cwd_p d_p vss 15f
Cwd_n d_n vss 15f
* Cwout: output routing to the mixer.
Cwout_p rfout_p vss 20f
Cwout_n rfout_n vss 20f
.ends verlna
