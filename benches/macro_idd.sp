* verlna macro supply current: the drawn macro with its six coils, 2.0 to 2.5 us after EN rises
.include harness.sp

* supply; EN rises at 50 ns through 1 kohm; high gain
Vdd vdd 0 dc {vdd}
Ven ens 0 pwl(0 0 50n 0 51n {vdd})
Ren ens en 1k
Rhg vdd hg 1k

* ports
Rsp rfin_p 0 50
Rsn rfin_n 0 50
Vm vm 0 dc {vmix}
Rlp rfout_p vm 500
Rln rfout_n vm 500

.control
tran 2n 2.5u
meas tran idd_avg avg i(vdd) from=2.0u to=2.5u
let idd_ma = -idd_avg*1e3
print idd_ma
.endc
.end
