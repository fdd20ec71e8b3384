# Model sweeps in Icarus, 2026-12-25

`make model-sweeps`: model/tb_compression.sv (in hg and in lg) and model/tb_blocker.sv (in hg) in
Icarus Verilog 13 (iverilog -g2012), at the model's 2 GHz sample rate with the noise on (seeds 3 and
5), on model/params/verlna_tt.svh, verlna_ss_cold.svh and verlna_ff_hot.svh, which are copies (`make
model-params`) of the parameter files that run S's model bench wrote (the clean clone's `.ci/run` on
commit dd877d1, `signoff run signoff/verlna.toml -j 8`, the macro drawn whole and extracted). ss_cold
and ff_hot are the two extreme corners of process, supply and temperature. The sweeps took 4 min 15 s
on one core.
The summary and doc/model_sweeps.png are by meas/plot_model_sweeps.py.

Compression: one tone 1 MHz off the carrier, available power -40 to 0 dBm in hg and -30 to +15 dBm in
lg, in 0.5 dB steps. The bench fails if the output power ever falls as the input rises, or if the
gain never drops 1 dB.
Blocker: a wanted tone at 1 MHz and -60 dBm, and a blocker at -500, -300, -100, +100, +300 or +500 MHz
from the carrier, -40 to 0 dBm in 2 dB steps, in hg. Each point settles for 64 samples and the wanted
gain is found by correlation over the next 4000 samples (2 us).

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| model P1dB in hg (dBm) | -8.035 | -7.910 | -9.882 |
| model P1dB in lg (dBm) | 1.666 | 1.898 | -0.198 |
| transistors' P1dB in lg, run S (dBm) | 1.672 | 1.891 | -0.202 |
| output power monotonic in both modes | yes | yes | yes |
| blocker power for 1 dB off the wanted gain at -500 MHz, hg (dBm) | -11.58 | -11.35 | -13.39 |
| at -300 MHz | -11.47 | -11.21 | -13.36 |
| at -100 MHz | -11.09 | -10.74 | -13.10 |
| at +100 MHz | -10.24 | -9.87 | -12.37 |
| at +300 MHz | -9.46 | -9.10 | -11.52 |
| at +500 MHz | -8.23 | -7.79 | -10.34 |
| spread of that power between offsets (dB) | 6.78 | 6.89 | 5.87 |

The spread is as meas/plot_model_sweeps.py prints it (desense_spread_*_db); it is wider than the
span of the 1 dB points in the table, since it compares the whole desensitization curves.

No sweep failed. The desensitization now depends on the offset, since the model's compression sits
between its input and output selectivity (two biquads fitted to the transistors' .ac response over
2.44 GHz +- 500 MHz). A blocker above the band is held off better than one below it: at tt it needs
-8.23 dBm at +500 MHz to take 1 dB off the wanted gain and only -11.58 dBm at -500 MHz. The 3.35 dB
between them is mostly the input network's: tt's fitted G_in passes 0.84 dB more to M1's gate at
-500 MHz than at 2.44 GHz and 2.40 dB less at +500 MHz (the biquad in model/params/verlna_tt.svh evaluated at
those offsets), and the compression acts on the level at the gate. Near the band (+-100 MHz) the blocker takes
1 dB off at -11.1 to -10.2 dBm, about 3 dB below P1dB, as a cubic gives (the blocker's cross term is
twice the tone's own).

The sweep is the model alone. The transistors' desensitization is run in run S's model bench at two
points only, a blocker at 2.14 GHz (-300 MHz) and 2.94 GHz (+500 MHz), 3 dB below the blocker's own
P1dB at each corner; the model is within 0.63 dB of them at every corner (row model_desense, worst at
ss_cold). The sweep's other offsets are not set against a transistor run.

![Model sweeps](../model_sweeps.png)
