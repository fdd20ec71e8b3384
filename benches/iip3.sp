* verlna iip3 bench: two-tone transient (stretch row iip3, iip3.iip3_dbm), schematic
* Tones at 2.40 and 2.44 GHz, -30 dBm available each from the 100 ohm differential source (50 ohm a
* side, antiphase), from t = 0 with the circuit enabled and biased; the last 50 ns (coherent for
* both tones and their 40 MHz spacing) go to meas/twotone.py, which prints iip3_dbm and im3_dbc.
* The same run with hg low and -20 dBm a tone gives iip3_lg_dbm and im3_lg_dbc.
.include harness.sp
* Tight tolerance: the IM3 products lie some 60 dB below the tones; at the default reltol 1e-3 a
* known cubic read 0.05 dB off in tests/cases/cubic_twotone.cir, at 1e-4 0.002 dB.
.option reltol=1e-4

Vdd vdd 0 dc {vdd}
Ren vdd en 1k
* hg high through 1 kohm; the control lines move the 1 kohm to vss for the lg run.
Rhgu vdd hg 1k
Rhgd hg 0 1e12
* -30 dBm available a tone: Ed = sqrt(8 x 100 ohm x 1 uW) = 28.28 mV peak, 14.14 mV a side.
Vemfp1 emf_p t_p dc 0 sin(0 14.142m 2.40g 0)
Vemfp2 t_p 0 dc 0 sin(0 14.142m 2.44g 0)
Vemfn1 emf_n t_n dc 0 sin(0 -14.142m 2.40g 0)
Vemfn2 t_n 0 dc 0 sin(0 -14.142m 2.44g 0)
Rsp emf_p rfin_p 50
Rsn emf_n rfin_n 50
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
save v(rfout_p) v(rfout_n)
tran 2p 80n 0 5p
wrdata twotone.txt v(rfout_p) v(rfout_n)

* lg, 10 dB more a tone: -20 dBm, 44.72 mV a side (printed only)
destroy all
alter rhgu 1e12
alter rhgd 1k
alter @vemfp1[sin] = [ 0 44.72m 2.40g 0 ]
alter @vemfp2[sin] = [ 0 44.72m 2.44g 0 ]
alter @vemfn1[sin] = [ 0 -44.72m 2.40g 0 ]
alter @vemfn2[sin] = [ 0 -44.72m 2.44g 0 ]
tran 2p 80n 0 5p
wrdata twotone_lg.txt v(rfout_p) v(rfout_n)
.endc
.end
