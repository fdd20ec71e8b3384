* bias_gm: constant-gm reference of verlna
*
* What: a K = 8 beta multiplier whose gm-setting pair MN1/MN2 is nfet_01v8 L 0.15, like the LNA's
* input devices M1, so that gm(MN1) = c / R (c ~ 2 (1 - 1/sqrt K) by the square law, less in
* moderate inversion and with MN2's body effect) holds over process and temperature to the spread of
* the res_high_po R, and M1, mirrored from it, keeps its gm to about that spread. MN1 runs at
* 4.1 uA/um, about half of M1's 7.3 uA/um, and K is 8 rather than 4: both for matching (see Quirks).
* PMOS mirrors copy the reference current out: ib_core sources 220 uA into the core's mirror diode
* Mb (30 um, 1:10 to each M1), ib_cas sources 40 uA into the cascode-gate stack (vcas_bias).
* Supply 1.62 to 1.98 V. Whole-macro supply current that this sets (signoff startup bench,
* ngspice in hsa mode): 4.77 mA at tt, 3.52 mA (ss, -40 C, 1.62 V) to 7.00 mA (ff, 85 C, 1.98 V).
* What stays nearer constant is gm: gm(MN1) 0.68 mS at tt, 0.59 (ss, -40 C) to 0.79 mS (ff, 85 C);
* ib_core 223 uA at tt, 165 to 308 uA over those corners.
* EN low: whole-macro supply current 0.4 nA at tt, 41 nA at ff, 85 C, 1.98 V (leakage only).
* Quirks:
* - Zero-current state: the start-up MSU1..3 acts at DC. With vn low, MSU3 pulls xsu to vdd and
*   MSU1 sinks current out of vp, so zero current is no DC solution while EN is high. Once vn is
*   up, MSU2 holds xsu at 12 to 40 mV and MSU1 is off. MSU3 costs 0.6 to 1.9 uA.
* - MN1/MN2 are L 0.15 (tracking) and their DIBL is as large as the loop's IR drop (70 to 100 mV),
*   so their drains must not follow vdd. The lvt cascodes MNC1/MNC2 (gates at vn) hold both drains
*   at x ~ 0.17 to 0.19 V at every corner; MNC1 is the diode of the left branch (composite diode
*   with MN1). Without them gm(Mb) spread 1.95 to 4.48 mS (first sizing, K = 4, plain ngspice).
*   MN1 runs at Vds 0.18 V, Mb at 0.77 V: a fixed offset between the two, the same at every corner.
* - Mismatch: the reference current moves with MN1/MN2's Vt offset over the loop's IR drop. 20-sample
*   idd spread at ss, -40 C: 14 % sigma with K = 4 and MN1 at M1's density (4.9 um), 11 % with MN1
*   9.8 um, 7.9 % with K = 8 (IR 71 mV there). In the 11 % case, operating points of the samples gave
*   sigma 13 % for MN1's current, 2 % for ib_core / I(MN1), 4 % for idd / ib_core: the reference
*   itself dominates (doc/notes/bias-mismatch.md).
* - Supply: ib_core +6.4 % from 1.62 to 1.98 V at tt, gm(MN1) +5.2 %.
* - Headroom (ss, -40 C, 1.62 V): Vsg(MP2) 1.18 V leaves vp 0.44 V for MNC2 (Vds 0.27, Vdsat 0.05),
*   MN2 (Vds 0.10, Vdsat 0.05) and R (71 mV). pfet_01v8 here has |Vth| ~ 1 V: the PMOS sit at
*   1 uA/um (moderate inversion) to keep Vsg low; Vdsat ~0.1 V is all the output mirrors need.
*
* Layout intent:
* - MN1 (A, 4 fingers) and MN2 (B, 32 fingers), all 2.45 um wide: one row of (4B A 4B) four
*   times, so that A's centroid is the row's centre; dummies at both ends; RS beside them, away
*   from the PMOS row.
* - MNC1, MNC2 (8 fingers each, 5 um): one interdigitated row next to MN1/MN2.
* - MP1, MP2, MP3, MP4: all fingers 10 um x 0.5 um in one interdigitated row (MP3's 22 fingers
*   split on both sides of MP1/MP2/MP4), dummies at the row ends, one shared vdd source strap.
* - Junction areas, every MOS: nf fingers of width wf, diffusion strips 0.29 um long;
*   drain strips ceil(nf/2), source strips floor(nf/2) + 1; each strip area wf x 0.29 um^2,
*   perimeter 2 (wf + 0.29) um.
*
* Nodes (tt, 1.8 V, 27 C, hsa mode): vp 0.73 V (PMOS gates), vn 0.75 V (NMOS gates), x1 = x2 0.18 V,
* rs 84 mV (41 uA x 2.07 kohm), ib_core 0.77 V (Mb diode), ib_cas 1.07 V (vcas stack),
* xsu 25 mV, enb 0 V, en_i 1.8 V. EN low: vp = vdd; vn, x1, x2, xsu, ib_core, ib_cas = vss.

.subckt bias_gm vdd vss en ib_core ib_cas

* --- EN buffer: en is a 1.8 V CMOS pin; enb and en_i steer everything below
XMI1N enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ min size: drives gates only
XMI1P enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ 2x n for a mid-rail trip
XMI2N en_i enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ second stage: en_i, in phase with en
XMI2P en_i enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* --- reference core: 40 uA in each branch at tt
* left branch: MP1 -> vn -> MNC1 (diode) -> x1 -> MN1 (gate vn)
XMP1 vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74          $ unit mirror, 1 uA/um: low Vsg; L 0.5 for rds and matching
XMN1 x1 vn vss vss sky130_fd_pr__nfet_01v8 w=9.8 l=0.15 nf=4 ad=1.421 as=2.132 pd=10.96 ps=16.44     $ gm device: 40 uA / 9.8 um = 4.1 uA/um; 2x M1's-density area for Vt match
XMNC1 vn vn x1 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ holds x1 ~0.18 V; lvt, 1 uA/um: Vgs < Vth(MN1)
* right branch: MP2 (diode) -> vp -> MNC2 -> x2 -> MN2 -> rs -> RS
XMP2 vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74          $ mirror diode, = MP1
XMN2 x2 vn rs vss sky130_fd_pr__nfet_01v8 w=78.4 l=0.15 nf=32 ad=11.368 as=12.079 pd=87.68 ps=93.16 $ K = 8 x MN1, same finger width
XMNC2 vp vn x2 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ = MNC1: x2 = x1, MN2's Vds off vdd
XRS rs vss vss sky130_fd_pr__res_high_po w=1.41 l=7.75                                               $ 2.07 kohm: IR = Vgs(MN1) - Vgs(MN2) = 84 mV, 41 uA at tt (hsa)

* --- outputs (PMOS mirrors off vp)
XMP3 ib_core vp vdd vdd sky130_fd_pr__pfet_01v8 w=220 l=0.5 nf=22 ad=31.9 as=34.8 pd=226.38 ps=246.96 $ 5.5 x MP2 -> 220 uA into Mb
XMP4 ib_cas vp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74       $ 1 x MP2 -> 40 uA into vcas_bias

* --- start-up at DC
XMSU3 xsu enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42     $ weak pull-up: 0.6 to 1.9 uA while EN high
XMSU2 xsu vn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ sense: vn up -> xsu at vss
XMSU1 vp xsu vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42       $ kick: sinks current out of vp while xsu high; L 1 limits it

* --- power-down (EN low): every gate to its off rail, outputs to vss
XMPD1 vp en_i vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ vp to vdd: all PMOS off
XMND1 vn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ vn to vss: MN1, MN2 off
XMND2 ib_core enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ ib_core (vb) to vss
XMND3 ib_cas enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ ib_cas (vcas) to vss
XMND4 xsu enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ start-up node to vss
XMND5 x1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ x1 to vss (between two off devices)
XMND6 x2 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ x2 to vss (between two off devices)

* --- decoupling: each bias node to the rail it is referenced to
XCVP vp vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                                    $ ~0.8 pF: PMOS gates follow vdd
XCVN vn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                                    $ ~0.8 pF: NMOS gates to vss

* --- wire loads (estimates until drawn; drop as a group)
Cwvp vp vdd 15f          $ vp: gate bus over the PMOS row and to MP3/MP4
Cwvn vn vss 10f          $ vn: MN1/MN2 gates, MSU2
Cwrs rs vss 5f           $ rs: MN2 source strap to RS
Cwcore ib_core vss 20f   $ ib_core: route to the core's Mb
Cwcas ib_cas vss 20f     $ ib_cas: route to vcas_bias
Cwxsu xsu vss 5f         $ xsu: start-up node
Cwx1 x1 vss 3f           $ x1: MN1/MNC1 shared strap
Cwx2 x2 vss 5f           $ x2: MN2/MNC2 shared strap
Cwenb enb vss 5f         $ enb: local control bus
Cweni en_i vss 5f        $ en_i: to MPD1

.ends bias_gm
