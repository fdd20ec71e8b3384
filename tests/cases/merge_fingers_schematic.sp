* merge_fingers case: the schematic's ports, in another order than the extraction's
.subckt blk vss in out g
XM1 out g mid vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3
XM2 mid g in vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
XM3 mid g in vss sky130_fd_pr__nfet_01v8 w=5 l=0.3
XR1 in vss sky130_fd_pr__res_high_po w=0.69 l=40
.ends blk
