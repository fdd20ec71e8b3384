* verlna tran bench: the whole circuit enabled from its pin, then amplifying (rows function_tt and
* function, tran.gain_db)
* VDD steady; EN low, rising at 50 ns (1 ns edge, through 1 kohm); a -40 dBm (available,
* differential) 2.44 GHz tone in antiphase from 1.25 us on the EMFs, 50 ohm a side; outputs 500 ohm
* a side at vmix, with the mixer's gates. meas/tgain.py: gain_db = transducer gain Pout,d / Pavs,d
* from Fourier sums over the whole cycles of the last 20 ns; wake_us from EN until the supply current
* stays within 2 % of its mean over 1.15 to 1.25 us, which is not yet the settled current.
.include harness.sp

Vdd vdd 0 dc {vdd}
Ven en_src 0 pulse(0 {vdd} 50n 1n 1n 10u 20u)
Ren en_src en 1k
Rhg vdd hg 1k
* -40 dBm available from 100 ohm: Pavs = Ed^2 / (8 x 100) -> Ed = 8.944 mV peak, 4.472 mV a side.
Vemfp emf_p 0 dc 0 sin(0 4.472m 2.44g 1.25u)
Vemfn emf_n 0 dc 0 sin(0 -4.472m 2.44g 1.25u)
Rsp emf_p rfin_p 50
Rsn emf_n rfin_n 50
Vm vm 0 dc {vmix}
Rlp rfout_p vm 500
Rln rfout_n vm 500

.control
set wr_singlescale
set wr_vecnames
save v(rfout_p) v(rfout_n) v(emf_p) v(emf_n) i(vdd) v(en)
tran 5p 1.3u 0 10p
wrdata tran.txt v(rfout_p) v(rfout_n) v(emf_p) v(emf_n) i(vdd) v(en)
.endc
.end
