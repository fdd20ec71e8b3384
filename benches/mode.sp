* verlna mode bench: gain and supply current as hg falls and rises again
.include harness.sp

* supply and enable
Vdd vdd 0 dc {vdd}
Ren vdd en 1k

* hg through 1 kohm, 1 ns edges: high, low from 0.15 us, high again from 0.75 us
* Each period runs 0.6 us after its edge: up to 0.5 us of settling, then the 100 ns over which the
* final gain and current are taken. The gain settles in 0.06 to 0.18 us over the corners (run Q).
* Every 25 ps step costs the same, so a longer run only adds time.
Vhg hg_src 0 pwl(0 {vdd} 0.15u {vdd} 0.151u 0 0.75u 0 0.751u {vdd} 1.35u {vdd})
Rhg hg_src hg 1k

* differential tone from the start, 50 ohm a side
* -40 dBm available from 100 ohm: Ed = 8.944 mV peak, 4.472 mV a side.
Vemfp emf_p 0 dc 0 sin(0 4.472m 2.44g 0)
Vemfn emf_n 0 dc 0 sin(0 -4.472m 2.44g 0)
Rsp emf_p rfin_p 50
Rsn emf_n rfin_n 50

* loads at the mixer's gate bias
Vm vm 0 dc {vmix}
Rlp rfout_p vm 500
Rln rfout_n vm 500

.control
set wr_singlescale
set wr_vecnames

* supply current, the run's own check
op
let idd_ma = -i(vdd)*1e3
print idd_ma
if idd_ma < 2.35
  echo Error: supply current below half the planned 4.7 mA, the bias has not started
end

* mode changes
save v(rfout_p) v(rfout_n) v(emf_p) v(emf_n) i(vdd) v(hg)
tran 25p 1.35u 0 25p
wrdata mode.txt v(rfout_p) v(rfout_n) v(emf_p) v(emf_n) i(vdd) v(hg)
.endc
.end
