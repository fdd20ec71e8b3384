# DIBL of the L 0.15 reference pair

Seen: without cascodes, the constant-gm reference's gm(Mb) spread 1.95 to 4.48 mS over the five
corners, against the plan's spread of R alone (the block's first sizing runs, schematic, plain
ngspice without hsa mode; those runs were not kept).

Cause: MN1/MN2 are L 0.15 to track M1, and their DIBL moves Vgs by as much as the loop's IR drop
(50 to 100 mV) when their drains follow vdd through the PMOS diodes.

Fix: lvt cascodes MNC1/MNC2 with gates at vn hold both drains at 0.17 to 0.19 V at every corner (operating points of the schematic at
tt, ss_cold and ff_hot, hsa mode, commit fa42121).
