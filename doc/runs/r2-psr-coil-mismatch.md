# R2: supply rejection at tt with and without coil mismatch (run outside CI)

Question: which term sets the supply rejection, the coils' mismatch or the transistors'?

Runs of 2026-12-24, signoff 1.6c, on the circuits of commit 724ba5a (coils with their spirals'
capacitance, the load coils' supply filter, the core extracted from its layout), fixed seeds
(signoff's default draw, the same 20 samples in both runs):

    signoff sim signoff/verlna.toml psr --corner tt --samples 20 -j 6
    # the same in a copy of the tree with the coil's sigma set to 0 in circuits/coil.sp
    # (agauss(0, 0.005, 1) -> agauss(0, 0, 1)); nothing else changed

| 20 samples at tt | psr_db (worst .. best) | aps_dm_max_db (worst) | adm_db | f_worst_hz |
|---|---|---|---|---|
| coil mismatch on (sigma 0.5 % per coil) | 60.24 .. 82.32 | -45.18 | 14.57 .. 15.22 | 2.03 to 2.67 GHz |
| coil mismatch off (the other devices only) | 72.81 .. 75.46 | -57.78 | 14.56 .. 15.25 | 2.44 to 2.49 GHz |

The coils' mismatch is still the dominant term, by 12.6 dB on the worst sample, and it rests on an
assumed 0.5 % sigma per coil, not on a measured figure. Without it the 20 samples lie within 2.6 dB
of each other.

The first cut (coils without capacitance, no supply filter, schematic core, commit fa42121) gave
48.77 .. 75.64 dB with coil mismatch and 70.86 .. 90.25 dB without it in the same pair of runs:
there the coils dominated by 22 dB.
