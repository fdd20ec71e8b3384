* verlna model bench: a -60 dBm wanted tone at 2.44 GHz desensitized by one blocker, hg
.include harness.sp
* Tight tolerance: the wanted tone lies some 50 dB below the blocker at the output.
.option reltol=1e-4

Vdd vdd 0 dc {vdd}
Ren vdd en 1k
Rhg vdd hg 1k

* wanted and blocker in antiphase, 50 ohm a side
* -60 dBm available: Ed = sqrt(8 x 100 ohm x 1 nW) = 0.894 mV peak, 0.447 mV a side. The model
* bench sets blocker_hz and blocker_v, the blocker's EMF a side.
Vwp emf_p t_p dc 0 sin(0 0.44721m 2.44g 0)
Vbp t_p 0 dc 0 sin(0 {blocker_v} {blocker_hz} 0)
Vwn emf_n t_n dc 0 sin(0 -0.44721m 2.44g 0)
Vbn t_n 0 dc 0 sin(0 {-blocker_v} {blocker_hz} 0)
Rsp emf_p rfin_p 50
Rsn emf_n rfin_n 50

* loads at the mixer's gate bias
Vm vm 0 dc {vmix}
Rlp rfout_p vm 500
Rln rfout_n vm 500

.control
set wr_singlescale
set wr_vecnames
op
let idd_ma = -i(vdd)*1e3
print idd_ma
if idd_ma < 2.35
  echo Error: supply current below half the planned 4.7 mA, the bias has not started
end

* 20 ns for the bias to follow the blocker, then 50 ns of whole cycles
save v(rfout_p) v(rfout_n) v(emf_p) v(emf_n)
tran 2p 70n 0 5p
wrdata desense.txt v(rfout_p) v(rfout_n) v(emf_p) v(emf_n)
.endc
.end
