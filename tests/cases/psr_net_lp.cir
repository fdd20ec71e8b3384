* meas/psr.py test: psr_net with low-pass outputs (least in-band gain last, greatest leakage first)
.include psr_net.sp
Rfp xp rfout_p 100
Cfp rfout_p 0 0.65p
Rfn xn rfout_n 100
Cfn rfout_n 0 0.65p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter @vemfp[acmag] = 0.5
alter @vemfn[acmag] = 0.5
alter @vemfn[acphase] = 180
alter @vdd[acmag] = 0
ac lin 17 2.40g 2.48g
wrdata psr_dm.txt v(rfout_p) v(rfout_n) v(rfin_p) v(rfin_n) v(emf_p) v(emf_n)
alter @vemfp[acmag] = 0
alter @vemfn[acmag] = 0
alter @vdd[acmag] = 1
ac dec 100 1meg 3g
wrdata psr_vdd.txt v(rfout_p) v(rfout_n) v(vdd)
.endc
.end
