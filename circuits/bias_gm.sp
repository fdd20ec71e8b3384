* constant-gm bias reference

.subckt bias_gm vdd vss en ib_core ib_cas

* EN buffer
XMI1N enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ min size, drives gates only
XMI1P enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ 2x n, mid-rail trip
XMI2N en_i enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ en_i in phase with en
XMI2P en_i enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* reference, left branch
* MN1 and MN2 are L 0.15 to track M1, and their DIBL is as large as the loop's IR drop, so the lvt
* cascodes MNC1 and MNC2 hold their drains off vdd (doc/notes/reference-dibl.md). RC lifts the
* cascode gates above vn, so MN2 keeps about 0.2 V across it.
XMP1 vc vp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=11.6 pd=41.16 ps=82.32         $ 1 uA/um, low Vsg at ss_cold; L 0.5 for rds and matching; as, ps of two drawn nf 2 units
XRC vc vn vss sky130_fd_pr__res_high_po w=1.41 l=17                                                  $ 4.2 kohm: 0.17 V above vn at tt
XMNC1 vn vc x1 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9      $ 1 uA/um, lvt: x1 0.29 to 0.36 V
XMN1 x1 vn vss vss sky130_fd_pr__nfet_01v8 w=9.8 l=0.15 nf=4 ad=1.617 as=3.038 pd=11.12 ps=22.08     $ 4.1 uA/um; twice M1's-density area for Vt match; ad-ps of two drawn nf 2 units

* reference, right branch
XMP2 vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=11.6 pd=41.16 ps=82.32         $ = MP1
XMNC2 vp vc x2 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9      $ = MNC1
XMN2 x2 vn rs vss sky130_fd_pr__nfet_01v8 w=78.4 l=0.15 nf=32 ad=12.936 as=18.62 pd=88.96 ps=132.8  $ K = 8; K 4 spread 14 % (doc/notes/bias-mismatch.md); ad-ps of eight drawn nf 4 units
XRS rs vss vss sky130_fd_pr__res_high_po w=1.41 l=7.75                                               $ 2.07 kohm: 84 mV, 41 uA at tt

* output mirrors
XMP3 ib_core vp vdd vdd sky130_fd_pr__pfet_01v8 w=290 l=0.5 nf=29 ad=43.5 as=49.3 pd=308.7 ps=349.86 $ 7.25 x MP2: 293 uA into Mb at tt; as, ps of drawn units of 10, 9 and 10
XMP4 ib_cas vp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=11.6 pd=41.16 ps=82.32      $ 1 x MP2: 40 uA into the cascode stack

* start-up at DC
* While vn is low, MSU3 pulls xsu up and MSU1 sinks current out of vp, so the zero-current state is
* no DC solution while EN is high. Once vn is up, MSU2 holds xsu near vss and MSU1 is off.
XMSU3 xsu enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42     $ weak pull-up, 0.6 to 1.9 uA; L 10 is the longest bin
XMSU2 xsu vn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ sense; 1 um for ff_cold
XMSU1 vp xsu vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42       $ kick; L 1 limits it

* power-down
XMPD1 vp en_i vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ every PMOS off
XMND1 vn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ MN1, MN2 off
XMND2 ib_core enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ vb to vss
XMND3 ib_cas enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ vcas to vss
XMND4 xsu enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMND5 x1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ between two off devices
XMND6 x2 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ between two off devices

* decoupling
XCVP vp vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20     $ 0.8 pF, PMOS gates follow vdd
XCVN vn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20     $ 0.8 pF

.ends bias_gm
