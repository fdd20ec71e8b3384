* bias_gm output currents into diode loads
Vdd vdd 0 pwl(0 0 10u {vdd} 40u {vdd})
Xbias vdd 0 vdd ib_core ib_cas bias_gm

* Loads: the core's Mb and a diode at Mb's density for the cascode stack
Vcore ib_core core_d dc 0
XMb core_d core_d 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
Vcas ib_cas cas_d dc 0
XMc cas_d cas_d 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Supply ramp from 0 V with EN tied to vdd, so the start-up kick is exercised too
.control
save i(vcore) i(vcas) i(vdd)
tran 20n 40u uic
meas tran ib_core_avg avg i(vcore) from=35u to=40u
meas tran ib_cas_avg avg i(vcas) from=35u to=40u
let ib_core_ua = ib_core_avg * 1e6
let ib_cas_ua = ib_cas_avg * 1e6
print ib_core_ua ib_cas_ua
.endc
.end
