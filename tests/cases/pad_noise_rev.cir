* meas/noisefig.py test: the pad reversed (its 500 ohm side at the inputs), at 290 K, harnessed as
* the noise bench: one source Vin = the differential EMF, split into +-0.5 Vin behind noiseless
* 50 ohm resistors; noiseless 500 ohm output loads.
.include pad.sp
.temp 16.85
Vin vin 0 dc 0 ac 1
Esp emf_p 0 vin 0 0.5
Esn emf_n 0 vin 0 -0.5
Rsp emf_p rfin_p 50 noisy=0
Rsn emf_n rfin_n 50 noisy=0
Rlp rfout_p 0 500 noisy=0
Rln rfout_n 0 500 noisy=0
Xpad rfout_p rfout_n rfin_p rfin_n pad
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(rfout_p, rfout_n) vin lin 17 2.40g 2.48g
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
