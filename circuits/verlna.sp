* verlna: the macro and its six coils
.include verlna_macro.sp
.include coil.sp

.subckt verlna vdd vss en hg rfin_p rfin_n rfout_p rfout_n

* macro
Xmacro vdd vss en hg rfin_p rfin_n rfout_p rfout_n a_p a_n g_p g_n s_p s_n d_p d_n vdl pw_p pw_n
+ verlna_macro

* gate coils
XLg_p a_p gx_p vss coil l=5.4n                                 $ with its own C, resonates Cgs,t, Cin, Cpo and the pad's C
XLg_n a_n gx_n vss coil l=5.4n

* gate resistance
* The kit's MOS model (rgatemod 0) and a C-only extraction both omit M1's gate resistance, so this
* estimate stays: Rsh W_f / (12 L n_f) = 48 x 5 / (12 x 0.15 x 60), fingers contacted at both ends.
* In the macro the gate, Rb and Cex are one net, so it sits at the macro's gate pin and also carries
* Cex's current, which overstates its noise.
Rwg_p gx_p g_p 2.22
Rwg_n gx_n g_n 2.22

* degeneration coils
XLs_p s_p vss vss coil l=0.9n spiral=90                        $ gm Ls / Cgs,t 37 ohm of the 50
XLs_n s_n vss vss coil l=0.9n spiral=90

* load coils
XLd_p vdl d_p vss coil l=9.8n                                 $ with its own C and the drain's, peaks at 2.44 GHz on the drawn macro
XLd_n vdl d_n vss coil l=9.8n

* pad wells
* The kit's diode_pw2dn gives its series resistance as 900e-12 ohm over the area in um2, some 2e-12 ohm
* here, which leaves the p-well singular at DC in ngspice. pw2dn is that diode's junction, with the
* kit's corner parameters and without the series resistance.
.model pw2dn d level=3 tlevc=1 cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758
+ cjsw={3.743e-10*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348 cta=0.0016157 ctp=0.0008
+ tpb=0.0025003 tphp=0.001675 js=1.4693e-17 jsw=7.41e-18 n=1.0791 eg=1.17 xti=3 tref=30
* Magic extracts neither well diode, so they sit here, sized from the drawn wells (build/layout/in_pad.gds):
* each p-well 42.0 x 8.72 um inside its n-well ring, each deep n-well 44.06 x 10.78 um, on vdl.
Dpw_p pw_p vdl pw2dn area=366.24 pj=101.44
Dpw_n pw_n vdl pw2dn area=366.24 pj=101.44
XDdn_p vss vdl sky130_fd_pr__model__parasitic__diode_ps2dn area=474.97 perim=109.68
XDdn_n vss vdl sky130_fd_pr__model__parasitic__diode_ps2dn area=474.97 perim=109.68

.ends verlna
