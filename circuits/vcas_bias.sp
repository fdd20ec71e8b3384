* cascode-gate bias

.subckt vcas_bias ib vss cg_p cg_n

* diode stack
XMC1 ib ib mid vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.35 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48     $ 0.8 uA/um, weak inversion: stack 1.26 V at ss_cold
XMC2 mid mid vss vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.35 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48   $ = MC1

* stack decoupling
XCVC ib vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20                      $ 0.8 pF

* gate feeds and RF grounds
XRFP ib cg_p vss sky130_fd_pr__res_high_po w=0.69 l=20                $ 9.9 kohm
XRFN ib cg_n vss sky130_fd_pr__res_high_po w=0.69 l=20                $ 9.9 kohm
XCGP cg_p vss sky130_fd_pr__cap_mim_m3_1 w=34 l=34                    $ 2.3 pF, M2a's RF ground; place beside M2a
XCGN cg_n vss sky130_fd_pr__cap_mim_m3_1 w=34 l=34                    $ 2.3 pF, M2b's RF ground; place beside M2b

.ends vcas_bias
