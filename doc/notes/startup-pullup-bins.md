# Start-up pull-up outside the kit's model bins

Seen: a start-up pull-up of 0.42 x 20 um stopped ngspice with a BSIM4 model check error while the
start-up was being sized.

Cause: no bin of the kit's pfet_01v8 covers L = 20 um.

Fix: MSU3 0.42 x 10 um, within the bins; it still limits the pull-up to 0.6 to 1.9 uA while EN is
high (the block's first sizing runs, schematic, plain ngspice). The sense device MSU2 is 1 um x 0.5 um after an earlier sizing of it was too weak at
ff_cold in the block's first runs (those runs' figures were not kept).
