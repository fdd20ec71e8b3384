* verlna operating point of every transistor
.include harness.sp

* supply and enable
Vdd vdd 0 dc {vdd}
Ren vdd en 1k
Rhg vdd hg 1k

* ports
Rsp rfin_p 0 50
Rsn rfin_n 0 50
Vm vm 0 dc {vmix}
Rlp rfout_p vm 500
Rln rfout_n vm 500

.control
op

* list every MOS: the log is the margins record
show m : id vgs vds vth vdsat

* print the headroom of the bias chain
let idd_ma = -i(vdd)*1e3
let mn2_vds_v = v(xdut.xmacro.xbias.x2) - v(xdut.xmacro.xbias.rs)
let mnc2_vds_v = v(xdut.xmacro.xbias.vp) - v(xdut.xmacro.xbias.x2)
let mb_vds_v = v(xdut.xmacro.xcore.xb)
let mirror_drain_offset_v = v(xdut.xmacro.xcore.x_p) - v(xdut.xmacro.xcore.xb)
let vcas_v = v(xdut.xmacro.cg_p)
let vdl_v = v(xdut.vdl)
print idd_ma mn2_vds_v mnc2_vds_v mb_vds_v mirror_drain_offset_v vcas_v vdl_v
.endc
.end
