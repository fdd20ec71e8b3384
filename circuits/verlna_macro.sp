* verlna macro: everything on the chip but the six coils
.include lna_core.sp
.include bias_gm.sp
.include vcas_bias.sp
.include in_pad.sp
.include verlna_route.sp

* Pins for the coils: a_p, a_n the gate coils' input ends, g_p, g_n their gate ends; s_p, s_n the
* degeneration coils (other end on vss); d_p, d_n the load coils, whose other ends share vdl. pw_p and
* pw_n are the pad's isolated p-wells, pins for their well diodes only.
.subckt verlna_macro vdd vss en hg rfin_p rfin_n rfout_p rfout_n a_p a_n g_p g_n s_p s_n d_p d_n vdl
+ pw_p pw_n

* bias
Xbias vdd vss en vb ib_cas bias_gm
Xcas ib_cas vss cg_p cg_n vcas_bias

* core
Xcore g_p g_n s_p s_n d_p d_n cg_p cg_n vb vss lna_core

* low-gain pad; its deep n-wells take the load coils' filtered supply
Xpad vdd vss en hg pi_p pi_n po_p po_n vpad pw_p pw_n vdl in_pad

* MIMs, resistors and wiring (layout/verlna_macro.tcl draws them as the cell verlna_route)
Xroute vdd vss rfin_p rfin_n rfout_p rfout_n a_p a_n g_p g_n s_p s_n d_p d_n vdl pi_p pi_n po_p po_n
+ vpad vb en hg pw_p pw_n cg_p cg_n ib_cas verlna_route

.ends verlna_macro
