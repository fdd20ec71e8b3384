* meas/psr.py test: psr_net with high-pass outputs (least in-band gain first, greatest leakage last)
.include psr_net.sp
Cfp xp rfout_p 0.65p
Rfp rfout_p 0 100
Cfn xn rfout_n 0.65p
Rfn rfout_n 0 100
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
