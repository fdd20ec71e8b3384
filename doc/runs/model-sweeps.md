# Model sweeps in Icarus, 2026-12-24

`make model-sweeps`: model/tb_compression.sv and model/tb_blocker.sv in Icarus Verilog 13
(iverilog -g2012), at 1 GHz sample rate with the noise on (seeds 3 and 5), on model/params/verlna_tt.svh,
verlna_ss_cold.svh and verlna_ff_hot.svh. Those files are copies (`make model-params`) of the
parameter files that run M's model bench wrote (doc/runs/model-bench.md); ss_cold and ff_hot are the
two extreme corners of process, supply and temperature. The summary and doc/model_sweeps.png are by
meas/plot_model_sweeps.py. About 30 s a corner on one core.

Compression: one tone 1 MHz off the carrier, available power -40 to 0 dBm in 0.5 dB steps; the bench
fails if the output power ever falls as the input rises, or if the gain never drops 1 dB.
Blocker: a wanted tone at 1 MHz and -60 dBm, and a blocker at -200, -100, -50, +50, +100 or +200 MHz
from the carrier, -40 to 0 dBm in 2 dB steps; the wanted gain by correlation over 10 us.

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| model P1dB (dBm) | -8.234 | -7.913 | -10.271 |
| output power monotonic, -40 to 0 dBm | yes | yes | yes |
| blocker power for 1 dB off the wanted gain (dBm) | -11.36 | -11.05 | -13.40 |
| loss of wanted gain at -20 / -10 / -6 / 0 dBm blocker (dB) | 0.13 / 1.36 / 3.92 / 12.90 | 0.12 / 1.25 / 3.58 / 12.60 | 0.20 / 2.29 / 7.56 / 14.93 |
| spread of that loss between offsets (dB) | 0 | 0 | 0 |

No sweep failed. The blocker takes 1 dB off the wanted gain about 3 dB below P1dB, as a cubic gives
(the blocker's cross term is twice the tone's own). The loss is the same at every offset because the
model is memoryless: it holds no selectivity of the input match or the load tanks, so a blocker far
from the band is held as strong at the amplifier's core as one near it. No transistor run of a
blocker was made to set that against.

![Model sweeps](../model_sweeps.png)
