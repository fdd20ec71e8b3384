* verlna model bench, mismatch runs: supply to output at 2.44 GHz in hg
.include harness.sp

* supply, enable and mode
* The same elements as model_ac.sp, hg high, so that a seed draws the same mismatch in both.
Vdd vdd 0 dc {vdd} ac 1
Ren vdd en 1k
Rhgu vdd hg 1k
Rhgd hg 0 1e12

* inputs at rest, 50 ohm a side
Vemfp emf_p 0 dc 0 ac 0
Vemfn emf_n 0 dc 0 ac 0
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

* supply to output
ac lin 3 2.43g 2.45g
wrdata model_vdd.txt v(rfout_p) v(rfout_n) v(vdd)
.endc
.end
