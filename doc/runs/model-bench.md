# Model bench at the five corners, 2026-12-24

Run M: `signoff run signoff/verlna.toml -j 6`, signoff 1.6c, ngspice in hsa mode, fixed seeds 1 to 20
for the mismatch runs, on the circuits of commit 724ba5a (the core extracted from its layout, the other
blocks schematic) with the benches and model of commit ac09766. Verdict SIGNOFF PASS, wall
time 5 min 21 s on 8 cores for every row and both circuit faults. The run before it, on the same tree
with the model row still listed in signoff/pending, gave the same figures to the last digit printed.
The model bench alone took 2 min 17 s at tt on one core
(`signoff sim signoff/verlna.toml model --corner tt -j 1`), 1 min 43 s of it in the compression run.
Figures as the bench printed them (build/signoff/verlna/spec/model/CORNER/command.log).

## Parameters

| | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| a1 (dB, phase) | 14.888, 78.6 deg | 14.686, 73.6 deg | 12.763, 71.1 deg | 17.344, 88.9 deg | 15.188, 84.7 deg |
| k_dd (1/V) | 0.1188 | 0.1273 | 0.1052 | 0.1373 | 0.1512 |
| h_ps (dB, phase, seed) | -45.86, -84.9 deg, 8 | -46.86, 104.9 deg, 14 | -49.35, 99.6 deg, 14 | -42.15, -78.5 deg, 8 | -44.46, -83.4 deg, 8 |
| h_ps without mismatch (dB) | -59.04 | -59.86 | -62.34 | -55.93 | -58.31 |
| c3 (1/W) | 723.6 | 671.7 | 768.6 | 1167.3 | 1157.5 |
| NF (dB, .noise) | 2.870 | 2.417 | 4.240 | 1.595 | 3.116 |
| wake_us | 0.355 | 0.535 | 0.482 | 0.286 | 0.211 |
| IDD (mA) | 4.896 | 3.552 | 4.495 | 5.511 | 7.301 |
| IOFF (nA) | 0.50 | 0.12 | 2.07 | 0.35 | 41.1 |

The mismatch runs are the model_ac deck with the corner's header at seeds 1 to 20, the mismatch switch
on. Without mismatch h_ps is no longer residue as it was on the schematic (doc/runs/second-review-cases.md,
case 1): the extracted core's wiring differs between the halves, and its VDD-to-differential gain is
13 to 14 dB below the worst mismatch run at every corner. With a1 the worst h_ps gives
20 log10(|a1| / |h_ps|) = 60.7 dB at tt, against the psr row's 60.24 dB there (the row takes the least
in-band gain and the worst supply gain over 1 MHz to 3 GHz, not both at 2.44 GHz).

## Model against the transistors

| | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| transistor Sdd21, .sp (dB) | 14.888 | 14.686 | 12.763 | 17.344 | 15.188 |
| model gain at -40 dBm, Icarus (dB) | 14.887 | 14.686 | 12.764 | 17.342 | 15.186 |
| sdd21_err_db (the row, at most 1) | 0.0011 | 0.0003 | 0.0001 | 0.0016 | 0.0020 |
| transistor P1dB (dBm) | -8.231 | -7.908 | -8.493 | -10.308 | -10.271 |
| model P1dB (dBm) | -8.234 | -7.913 | -8.493 | -10.309 | -10.271 |
| beyond point Pin (dBm) | -5.0 | -4.0 | -5.0 | -7.0 | -7.0 |
| transistor gain there (dB) | 11.881 | 10.858 | 9.934 | 15.047 | 12.866 |
| model gain there (dB) | 12.632 | 11.983 | 10.345 | 15.041 | 12.907 |
| beyond_err_db | +0.750 | +1.125 | +0.410 | -0.007 | +0.041 |

The model row is met at every corner. The model's P1dB lies within 0.006 dB of the transistors', as
c3 is set from their 1 dB point. Three decibels beyond it the model holds up to 1.1 dB more gain
than the transistors at tt and ss_cold: the cubic is the first term of the compression only, and the
transistors' gain falls faster past the 1 dB point (which mechanism sets that slope was not run
here). Above P1dB the model is optimistic by up to that much.

## The second circuit fault through the model bench

tests/faults/ls_value_slip.patch (XLs_n 9 nH for 0.9 nH) applied with `patch -p1` to a copy of the
tree, then `signoff sim signoff/verlna.toml model --corner tt -j 1` in it:

| at tt | intact | fault |
|---|---|---|
| a1 (dB) | 14.888 | 9.763 |
| h_ps (dB) | -45.86 | -32.05 |
| h_ps without mismatch (dB) | -59.04 | -33.95 |
| P1dB (dBm) | -8.23 | -7.85 |
| NF (dB) | 2.87 | 4.57 |
| IDD (mA) | 4.90 | 4.25 |

The row sdd21 fails with the fault (9.76 dB at tt, against at least 10) and run M's faults stage
caught it; the model row itself still passes (0.0013 dB), since a1 follows the faulty circuit as it
should.
