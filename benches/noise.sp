* verlna noise bench: differential noise figure from .noise at 2.40-2.48 GHz
* Row: nf (noise.nf_db, 2.44 GHz, source noise at 290 K). NF comes from .noise, with the gate
* resistance estimate Rwg in the circuit. Also printed: idd_ma, nf_band_max_db, and NF in lg
* (nf_lg_db, nf_band_max_lg_db), which gates nothing.
* Source: one EMF Vin split by bench-side controlled sources into +0.5 and -0.5 Vin, each behind a
* noiseless 50 ohm to its input (100 ohm differential); meas/noisefig.py adds the source's own noise
* at 290 K. Output loads: 500 ohm a side at vmix, noiseless.
.include harness.sp

Vdd vdd 0 dc {vdd}
Ren vdd en 1k
* hg high through 1 kohm for the row; the control lines move the 1 kohm to vss for lg.
Rhgu vdd hg 1k noisy=0
Rhgd hg 0 1e12 noisy=0
Vin emf 0 dc 0 ac 1
Eemfp emf_p 0 emf 0 0.5
Eemfn emf_n 0 emf 0 -0.5
Rsp emf_p rfin_p 50 noisy=0
Rsn emf_n rfin_n 50 noisy=0
Vm vm 0 dc {vmix}
Rlp rfout_p vm 500 noisy=0
Rln rfout_n vm 500 noisy=0

.control
set wr_singlescale
set wr_vecnames
op
let idd_ma = -i(vdd)*1e3
print idd_ma
if idd_ma < 2.35
  echo Error: supply current below half the planned 4.7 mA, the bias has not started
end
noise v(rfout_p, rfout_n) vin lin 17 2.40g 2.48g
setplot noise1
wrdata noise.txt inoise_spectrum

* the same in lg, printed only
alter rhgu 1e12
alter rhgd 1k
op
noise v(rfout_p, rfout_n) vin lin 17 2.40g 2.48g
setplot noise3
wrdata noise_lg.txt inoise_spectrum
.endc
.end
