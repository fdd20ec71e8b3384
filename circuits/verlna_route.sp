* verlna route: the macro's MIMs and resistors, and its wiring between them and the blocks

* Ports: the macro's pins, then the nets between the blocks. en, hg, pw_p, pw_n, cg_p, cg_n and
* ib_cas hold wiring only.
.subckt verlna_route vdd vss rfin_p rfin_n rfout_p rfout_n a_p a_n g_p g_n s_p s_n d_p d_n vdl
+ pi_p pi_n po_p po_n vpad vb en hg pw_p pw_n cg_p cg_n ib_cas

* input coupling
* A MIM's top plate comes first: the bottom plate's capacitance to the substrate sits on the pin.
XCin_p1 pi_p rfin_p sky130_fd_pr__cap_mim_m3_1 w=64 l=64       $ 16.5 pF a side: DC block, the pad's level off the pins; its split with Cpo balances the wake
XCin_p2 pi_p rfin_p sky130_fd_pr__cap_mim_m3_1 w=64 l=64
XCin_n1 pi_n rfin_n sky130_fd_pr__cap_mim_m3_1 w=64 l=64
XCin_n2 pi_n rfin_n sky130_fd_pr__cap_mim_m3_1 w=64 l=64

* pad decoupling
XCpad1 vpad vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35         $ 2 x 2.5 pF: the shunt arms' common mode
XCpad2 vpad vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* pad to gate coil
XCpo_p1 a_p po_p sky130_fd_pr__cap_mim_m3_1 w=68 l=68        $ 18.6 pF a side: DC block to vb; with Cin, -7.5 ohm in the match; bottom plate on the pad's side
XCpo_p2 a_p po_p sky130_fd_pr__cap_mim_m3_1 w=68 l=68
XCpo_n1 a_n po_n sky130_fd_pr__cap_mim_m3_1 w=68 l=68
XCpo_n2 a_n po_n sky130_fd_pr__cap_mim_m3_1 w=68 l=68

* gate feeds
XRb_p vb g_p vss sky130_fd_pr__res_high_po w=1.41 l=42.2       $ 10 kohm: < 0.1 dB NF; Rb (Cin + Cgs,t) 45 ns
XRb_n vb g_n vss sky130_fd_pr__res_high_po w=1.41 l=42.2

* gate-source MIMs
XCex_p g_p s_p sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85        $ 0.2 pF: Cgs,t 0.42 pF, input Q 1.6; bottom plate on the source
XCex_n g_n s_n sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* supply filter of the load coils
* The halves' signal currents cancel at vdl, so the filter leaves the differential gain alone and
* takes 16 dB off the supply's common-mode path to the tanks (doc/runs/psr-supply-filter.md).
XRF vdd vdl sky130_fd_pr__res_generic_po w=24 l=10             $ 20 ohm: 90 mV at tt, 0.27 mA/um
XCF1 vdl vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50              $ 4 x 5 pF: corner 0.4 GHz
XCF2 vdl vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCF3 vdl vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCF4 vdl vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* output coupling
XCout_p d_p rfout_p sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2   $ 1.5 pF to the mixer's gate bias, 10 fF on the tank; bottom plate on the output
XCout_n d_n rfout_n sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2

* vb decoupling
XCvb1 vb vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35              $ 2 x 2.5 pF
XCvb2 vb vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35

.ends verlna_route
