* meas/sparams.py test: the pad reversed, its 500 ohm side on the 50 ohm input ports (1, 2)
.include pad.sp
V1 rfin_p 0 dc 0 ac 1 portnum 1 z0 50
V2 rfin_n 0 dc 0 ac 0 portnum 2 z0 50
V3 rfout_p 0 dc 0 ac 0 portnum 3 z0 500
V4 rfout_n 0 dc 0 ac 0 portnum 4 z0 500
Xpad rfout_p rfout_n rfin_p rfin_n pad
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp dec 50 100meg 10g
wrdata sp_sweep.txt s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
sp lin 17 2.40g 2.48g
wrdata sp_band.txt s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
.endc
.end
