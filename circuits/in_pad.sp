* switched input pad

.subckt in_pad vdd vss en hg in_p in_n out_p out_n vpad pw_p pw_n dnw

* hg buffer
XMH1N hgb hg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42     $ min size, drives gate resistors only
XMH1P hgb hg vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26     $ 2x n, mid-rail trip
XMH2N hg_i hgb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMH2P hg_i hgb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* EN buffer
XME1N enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XME1P enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* pad level
* The pad's nodes sit at vdd/4 behind the DC blocks, so that in lg the pins' swing at P1dB takes
* no off switch's source or drain, and no junction, below vss. vpad is the shunt arms' AC ground,
* decoupled at the top level; it falls to vss with EN low.
XMEH vtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ header, off with EN low
XRT vtop vpad vss sky130_fd_pr__res_high_po w=0.69 l=120                                           $ 60 kohm
XRB vpad vss vss sky130_fd_pr__res_high_po w=0.69 l=40                                              $ 20 kohm: vpad vdd/4, 22 uA

* pad, p half
* T pad of 10 dB in 50 ohm: 26 ohm arms, 35 ohm shunt with its switch. Gates fed through 20 kohm
* follow the channel at RF, so the switches load the pins with little capacitance. Each bypass sits
* in an isolated p-well over the deep n-well dnw, its body fed from vpad through 50 kohm: the well
* follows the channel at RF too, so the junctions and the substrate's resistance leave the signal
* path, and the channel sees no body bias. The well diodes sit in the top level.
XMBP_p in_p gbp_p out_p pw_p sky130_fd_pr__nfet_01v8_lvt w=400 l=0.15 nf=80 ad=66 as=67.45 pd=426.4 ps=436.98   $ bypass: 2.0 ohm at tt, 3.3 ohm at ss_hot; 500 um saves 0.04 dB of NF; ad to ps as drawn (0.33 um strips)
XR1A_p in_p m_p sky130_fd_pr__res_generic_po w=6 l=3.25                                            $ 26 ohm
XR1B_p m_p out_p sky130_fd_pr__res_generic_po w=6 l=3.25                                           $ 26 ohm
XR2_p m_p k_p sky130_fd_pr__res_generic_po w=6 l=3.1                                               $ 25 ohm, 35 with the switch
XMSH_p k_p gsh_p vpad vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=16.5 as=17.95 pd=106.6 ps=117.18   $ shunt switch: 9 to 14 ohm; ad to ps as drawn
XRGB_p hg_i gbp_p vss sky130_fd_pr__res_high_po w=0.69 l=40                                         $ 20 kohm
XRGS_p hgb gsh_p vss sky130_fd_pr__res_high_po w=0.69 l=40                                          $ 20 kohm
XRD_p vpad m_p vss sky130_fd_pr__res_high_po w=0.69 l=40                                            $ 20 kohm: the pad's DC level in hg
XRW_p pw_p vpad vss sky130_fd_pr__res_high_po w=0.69 l=100                                         $ 50 kohm: the well floats above some 10 MHz

* pad, n half
XMBP_n in_n gbp_n out_n pw_n sky130_fd_pr__nfet_01v8_lvt w=400 l=0.15 nf=80 ad=66 as=67.45 pd=426.4 ps=436.98   $ = XMBP_p
XR1A_n in_n m_n sky130_fd_pr__res_generic_po w=6 l=3.25
XR1B_n m_n out_n sky130_fd_pr__res_generic_po w=6 l=3.25
XR2_n m_n k_n sky130_fd_pr__res_generic_po w=6 l=3.1
XMSH_n k_n gsh_n vpad vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=16.5 as=17.95 pd=106.6 ps=117.18   $ = XMSH_p
XRGB_n hg_i gbp_n vss sky130_fd_pr__res_high_po w=0.69 l=40
XRGS_n hgb gsh_n vss sky130_fd_pr__res_high_po w=0.69 l=40
XRD_n vpad m_n vss sky130_fd_pr__res_high_po w=0.69 l=40
XRW_n pw_n vpad vss sky130_fd_pr__res_high_po w=0.69 l=100

.ends in_pad
