* merge_fingers case: three fingers of one switch (the middle one drawn the other way round), two of a
* pair with other ends, a resistor and a capacitor, as Magic's flat extraction writes them
.subckt blk out in g vss
X0 out g mid vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=1.55 ps=10.62 w=5 l=0.15
X1 mid g out vss sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0.825 ps=5.33 w=5 l=0.15
X2 out g mid vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.3
+ ps=1.0 w=5 l=0.15
X3 mid g in vss sky130_fd_pr__nfet_01v8 ad=1 pd=6 as=1 ps=6 w=5 l=0.15
X4 mid g in vss sky130_fd_pr__nfet_01v8 ad=1 pd=6 as=1 ps=6 w=5 l=0.3
X5 in vss sky130_fd_pr__res_high_po_0p69 l=40
C0 out vss 1.5f
.ends
