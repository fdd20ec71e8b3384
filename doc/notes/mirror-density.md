# Mirror ratio moved with the model bin

Seen: M1/Mb spread from 9.64 (ss_hot) to 11.15 (ff_cold) against the design's 10, Mb kept only
44 mV over its Vdsat at ff_hot, and the reference pair's MN2 ran at Vds 0.08 to 0.11 V, where its
gm/gds is about 5.

Cause: the replica cascode Mr had 3.75 um fingers, which the kit models with another bin than M2's
5 um (ngspice in hsa mode picks the bin by w/nf), so Mr and M2 differed by more than their size.
Mb's drain, one Vgs(Mr) under vcas, sat low at ff_hot. MN2's drain followed vn less one lvt Vgs.

Fix: Mb 8 x 5 um and Mr 2 x 5 um a side, both at M1's and M2's current density with M2's finger
width (M1/Mb = 7.5, ib_core 293 uA at tt from MP3 at 7.25 x MP2). vcas went up 67 mV (stack
diodes 50 um in place of 100 um). A 4.2 kohm res_high_po RC lifts the reference cascodes' gates
above vn. In the op bench (schematic, commit be4f3ad) the mirror's drain offset x_p - xb is 27 to
61 mV over ss_cold, tt and ff_hot, Mb has Vds 0.23 V at ff_hot, and MN2 has Vds 0.21 to 0.26 V.
doc/runs/op-margins.md lists every transistor's margin at ss_cold and ff_hot.
