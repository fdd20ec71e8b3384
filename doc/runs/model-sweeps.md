# Model sweeps in Icarus, 2026-12-24

`make model-sweeps`: model/tb_compression.sv (in hg and in lg) and model/tb_blocker.sv (in hg) in
Icarus Verilog 13 (iverilog -g2012), at 1 GHz sample rate with the noise on (seeds 3 and 5), on
model/params/verlna_tt.svh, verlna_ss_cold.svh and verlna_ff_hot.svh, which are copies (`make
model-params`) of the parameter files that run Q's model bench wrote (`signoff run
signoff/verlna.toml -j 8` on commit 0ed4d6f, the input pad's second cut). ss_cold and ff_hot are the
two extreme corners of process, supply and temperature. The summary and doc/model_sweeps.png are by
meas/plot_model_sweeps.py.

Compression: one tone 1 MHz off the carrier, available power -40 to 0 dBm in hg and -30 to +15 dBm in
lg, in 0.5 dB steps. The bench fails if the output power ever falls as the input rises, or if the
gain never drops 1 dB.
Blocker: a wanted tone at 1 MHz and -60 dBm, and a blocker at -200, -100, -50, +50, +100 or +200 MHz
from the carrier, -40 to 0 dBm in 2 dB steps, in hg. The wanted gain is found by correlation over 10 us.

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| model P1dB in hg (dBm) | -8.244 | -7.933 | -10.197 |
| model P1dB in lg (dBm) | 1.606 | 1.991 | -0.391 |
| transistors' P1dB in lg, run Q (dBm) | 1.615 | 1.990 | -0.393 |
| output power monotonic in both modes | yes | yes | yes |
| blocker power for 1 dB off the wanted gain, hg (dBm) | -11.37 | -11.07 | -13.33 |
| spread of that power between offsets (dB) | 0 | 0 | 0 |

No sweep failed. The blocker takes 1 dB off the wanted gain about 3 dB below P1dB, as a cubic gives
(the blocker's cross term is twice the tone's own). The loss is the same at every offset because the
model is memoryless: it holds no selectivity of the input match or the load tanks, so a blocker far
from the band is held as strong at the amplifier's core as one near it. No transistor run of a
blocker was made to set that against.

![Model sweeps](../model_sweeps.png)
