* verlna wake bench: supply current as EN rises, falls for 50 ns and rises again
.include harness.sp

* supply
Vdd vdd 0 dc {vdd}

* EN through 1 kohm, 1 ns edges: up at 50 ns, down at 12.05 us for 50 ns, up again to 24.1 us
* Hold each rise 12 us: the pad's level reaches vdd/4 with a time constant of up to 2.3 us, and the
* supply current follows it, so the settled value is read 11 to 12 us after each rise.
Ven en_src 0 pwl(0 0 50n 0 51n {vdd} 12.05u {vdd} 12.051u 0 12.101u 0 12.102u {vdd} 24.1u {vdd})
Ren en_src en 1k
Rhg vdd hg 1k

* ports, no signal
Rsp rfin_p 0 50
Rsn rfin_n 0 50
Vm vm 0 dc {vmix}
Rlp rfout_p vm 500
Rln rfout_n vm 500

.control
set wr_singlescale
set wr_vecnames
save i(vdd) v(en)
save v(xdut.xmacro.pi_p) v(xdut.xmacro.pi_n) v(xdut.xmacro.po_p) v(xdut.xmacro.po_n) v(xdut.pw_p) v(xdut.pw_n) v(xdut.vdl)
tran 1n 24.1u 0 1n
wrdata wake.txt i(vdd) v(en)
wrdata wells.txt v(xdut.xmacro.pi_p) v(xdut.xmacro.pi_n) v(xdut.xmacro.po_p) v(xdut.xmacro.po_n) v(xdut.pw_p) v(xdut.pw_n) v(xdut.vdl)
.endc
.end
