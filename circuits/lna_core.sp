* LNA core, two cascode halves and the bias mirror

.subckt lna_core g_p g_n s_p s_n d_p d_n cg_p cg_n vb vss

* input devices
XM1a x_p g_p s_p vss sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60 ad=43.5 as=44.95 pd=317.4 ps=327.98   $ 7.3 uA/um, gm 33 mS; common-centroid with M1b about Mb
XM1b x_n g_n s_n vss sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60 ad=43.5 as=44.95 pd=317.4 ps=327.98   $ = M1a; one nf device a half, its own mismatch draw

* cascodes
XM2a d_p cg_p x_p vss sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28   $ half of M1: small x node, modest Cdb at the tank
XM2b d_n cg_n x_n vss sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28   $ = M2a; mirrored row

* mirror
* Mr holds xb at M1's drain voltage, so the ratio holds over corners despite M1's DIBL. Ms is the
* diode while the cascode gates are still coming up: it holds vb near its final value, so M1 starts
* without a surge (doc/notes/wake-surge.md). Once Mr is on, Ms carries under 1 % of ib_core.
XMb xb vb vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9         $ M1/7.5 at M1's density and finger width
XMrp vb cg_p xb vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16      $ M2's density and finger width; one on each cascode gate
XMrn vb cg_n xb vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16      $ = XMrp
XMs vb vb xb vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16         $ = XMrp in size

* dummies at the row ends
XMd1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMd2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMd3 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMd4 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

.ends lna_core
