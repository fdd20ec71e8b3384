* mixer_load: the RF input pair of the passive mixer that follows verlna, as its gate load.
* One nfet_01v8 a side, gate on the LNA output, source at vss, drain at vdd_mix. In the mixer these
* are the switching pair's RF devices; here they stand for their gate capacitance (~30 fF each with
* Miller) and nonlinearity. Gate bias vmix = 0.55 V comes from the output port's DC level.
* Not part of the drawn core; not counted in verlna's supply power (vdd_mix is its own source).
.subckt mixer_load g_p g_n vdd_mix vss
* W 20 um as 4 fingers of 5 um, L 0.15: the mixer's planned RF pair. Junction areas per finger
* (0.29 um diffusion strips, the kit's contacted pitch): ad/pd 2 strips, as/ps 3 strips.
XMp vdd_mix g_p vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMn vdd_mix g_n vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
.ends mixer_load
