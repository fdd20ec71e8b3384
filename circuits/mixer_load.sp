* mixer RF input pair, as verlna's load

.subckt mixer_load g_p g_n vdd_mix vss

* RF pair; vmix 0.55 V gate bias comes from the output port's DC level
XMp vdd_mix g_p vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74   $ the mixer's planned 4 x 5 um
XMn vdd_mix g_n vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74   $ = XMp

.ends mixer_load
