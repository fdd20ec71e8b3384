# PSR over five mismatch draws at ff_cold

The PSR row takes the worst of 20 mismatch samples, and which 20 draws a run deals depends on the
seed and on how many devices draw before each one, so the worst sample moves by several dB when a
device is added. This record states the spread at ff_cold, the corner of the least PSR, on the
circuits of commit b9046ce (the pad's second cut, its wells and well diodes in), with

    signoff sim signoff/verlna.toml psr --corner ff_cold --samples 20 [--seed N]

for the default seed and seeds 1 to 4 (seed N draws samples 10000 N + 1 to 10000 N + 20). Each run
printed psr_db and psr_lg_db for every sample; the table holds the worst.

| seed | PSR in hg, worst of 20 | worst sample | PSR in lg, worst of 20 |
|---|---|---|---|
| default | 52.23 dB | 14 | 43.98 dB |
| 1 | 56.73 dB | 10020 | 47.66 dB |
| 2 | 54.38 dB | 20005 | 45.58 dB |
| 3 | 55.17 dB | 30007 | 46.66 dB |
| 4 | 53.16 dB | 40015 | 44.77 dB |
| spread | 52.2 to 56.7 dB, mean 54.3 dB | | 44.0 to 47.7 dB, mean 45.7 dB |

In each seed the same sample is the worst in both modes, and the lg figure lies 8.2 to 9.1 dB below
the hg one, a little less than the 10.2 dB gain step at ff_cold: the supply path is on the output
side, and the mode moves mainly the gain. The default seed's worst sample peaks at 2.494 GHz with -34.9 dB from VDD to the
differential output, at the load tanks as in doc/runs/r2-psr-coil-mismatch.md.

Run P's circuits gave 52.8, 54.1, 57.9, 56.8 and 57.6 dB for the same seeds (mean 55.8 dB), and run
M's, without the pad, 59.2, 56.2, 56.6, 57.2 and 56.4 dB (mean 57.1 dB). The deep n-wells of the
pad, fed from the load coils' filtered supply vdl, are in these runs.
