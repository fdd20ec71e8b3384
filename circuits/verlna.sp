* verlna top level
.include lna_core.sp
.include bias_gm.sp
.include vcas_bias.sp
.include coil.sp
.include in_pad.sp

.subckt verlna vdd vss en hg rfin_p rfin_n rfout_p rfout_n

* bias
Xbias vdd vss en vb ib_cas bias_gm
Xcas ib_cas vss cg_p cg_n vcas_bias
Xcore g_p g_n s_p s_n d_p d_n cg_p cg_n vb vss lna_core

* input coupling
XCin_p1 rfin_p pi_p sky130_fd_pr__cap_mim_m3_1 w=64 l=64       $ 16.5 pF a side: DC block, the pad's level off the pins; its split with Cpo balances the wake
XCin_p2 rfin_p pi_p sky130_fd_pr__cap_mim_m3_1 w=64 l=64
XCin_n1 rfin_n pi_n sky130_fd_pr__cap_mim_m3_1 w=64 l=64
XCin_n2 rfin_n pi_n sky130_fd_pr__cap_mim_m3_1 w=64 l=64

* low-gain pad
Xpad vdd vss en hg pi_p pi_n po_p po_n vpad pw_p pw_n vdl in_pad
XCpad1 vpad vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35         $ 2 x 2.5 pF: the shunt arms' common mode
XCpad2 vpad vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* pad wells
* The kit's diode_pw2dn gives its series resistance as 900e-12 ohm over the area in um2, some 2e-12 ohm
* here, which leaves the p-well singular at DC in ngspice. pw2dn is that diode's junction, with the
* kit's corner parameters and without the series resistance.
.model pw2dn d level=3 tlevc=1 cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758
+ cjsw={3.743e-10*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348 cta=0.0016157 ctp=0.0008
+ tpb=0.0025003 tphp=0.001675 js=1.4693e-17 jsw=7.41e-18 n=1.0791 eg=1.17 xti=3 tref=30
* Sized from the drawn wells (build/layout/in_pad.gds): each p-well 42.0 x 8.72 um inside its n-well
* ring, each deep n-well 44.06 x 10.78 um. The deep n-well takes the load coils' filtered supply.
Dpw_p pw_p vdl pw2dn area=366.24 pj=101.44
Dpw_n pw_n vdl pw2dn area=366.24 pj=101.44
XDdn_p vss vdl sky130_fd_pr__model__parasitic__diode_ps2dn area=474.97 perim=109.68
XDdn_n vss vdl sky130_fd_pr__model__parasitic__diode_ps2dn area=474.97 perim=109.68

* pad to gate coil
XCpo_p1 po_p a_p sky130_fd_pr__cap_mim_m3_1 w=68 l=68        $ 18.6 pF a side: DC block to vb; with Cin, -7.5 ohm in the match
XCpo_p2 po_p a_p sky130_fd_pr__cap_mim_m3_1 w=68 l=68
XCpo_n1 po_n a_n sky130_fd_pr__cap_mim_m3_1 w=68 l=68
XCpo_n2 po_n a_n sky130_fd_pr__cap_mim_m3_1 w=68 l=68

* gate coils
XLg_p a_p gx_p vss coil l=5.4n                                 $ with its own C, resonates Cgs,t, Cin, Cpo and the pad's C
XLg_n a_n gx_n vss coil l=5.4n

* gate feeds
XRb_p vb gx_p vss sky130_fd_pr__res_high_po w=1.41 l=42.2      $ 10 kohm: < 0.1 dB NF; Rb (Cin + Cgs,t) 45 ns
XRb_n vb gx_n vss sky130_fd_pr__res_high_po w=1.41 l=42.2

* gate-source MIMs
XCex_p gx_p s_p sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85       $ 0.2 pF: Cgs,t 0.42 pF, input Q 1.6
XCex_n gx_n s_n sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* gate resistance
* The kit's MOS model (rgatemod 0) and a C-only extraction both omit M1's gate resistance, so this
* estimate stays after the core is drawn: Rsh W_f / (12 L n_f) = 48 x 5 / (12 x 0.15 x 60), fingers
* contacted at both ends.
Rwg_p gx_p g_p 2.22
Rwg_n gx_n g_n 2.22

* degeneration coils
XLs_p s_p vss vss coil l=0.9n spiral=90                        $ gm Ls / Cgs,t 37 ohm of the 50
XLs_n s_n vss vss coil l=0.9n spiral=90

* load coils
XLd_p vdl d_p vss coil l=9.5n                                 $ with its own C and the drain's, peaks at 2.44 GHz
XLd_n vdl d_n vss coil l=9.5n

* supply filter of the load coils
* The halves' signal currents cancel at vdl, so the filter leaves the differential gain alone and
* takes 16 dB off the supply's common-mode path to the tanks (doc/runs/psr-supply-filter.md).
XRF vdd vdl sky130_fd_pr__res_generic_po w=24 l=10             $ 20 ohm: 90 mV at tt, 0.27 mA/um
XCF1 vdl vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50              $ 4 x 5 pF: corner 0.4 GHz
XCF2 vdl vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCF3 vdl vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCF4 vdl vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* output coupling
XCout_p d_p rfout_p sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2   $ 1.5 pF to the mixer's gate bias, 10 fF on the tank
XCout_n d_n rfout_n sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2

* vb decoupling
XCvb1 vb vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35              $ 2 x 2.5 pF
XCvb2 vb vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* wire loads
Cwin_p rfin_p vss 20f     $ pad to Cin, 100 um of top metal
Cwin_n rfin_n vss 20f
Cwgx_p gx_p vss 15f       $ coil to the core's gate
Cwgx_n gx_n vss 15f
Cwd_p d_p vss 15f         $ drain to Ld and Cout
Cwd_n d_n vss 15f
Cwout_p rfout_p vss 20f   $ to the mixer
Cwout_n rfout_n vss 20f
Cwvdl vdl vss 20f         $ filter node to both coils

.ends verlna
