# R2: supply rejection at tt with and without coil mismatch (run outside CI)

Question: which term sets the supply rejection, the coils' mismatch or the transistors'?

Runs, 2026-12-24, circuits of commit fa42121, signoff 1.6c, schematic, fixed seeds (signoff's
default draw, the same 20 samples in both runs):

    signoff sim signoff/verlna.toml psr --corner tt --samples 20 -j 8 --out build/me/r2b_with
    # a copy of the tree with the coil's sigma set to 0 in circuits/coil.sp
    # (agauss(0, 0.005, 1) -> agauss(0, 0, 1)); nothing else changed
    signoff sim signoff/verlna.toml psr --corner tt --samples 20 -j 8 --out ../r2b_without

| 20 samples at tt | psr_db (worst .. best) | aps_dm_max_db (worst) | adm_db | idd_ma |
|---|---|---|---|---|
| coil mismatch on (sigma 0.5 % per coil) | 48.77 .. 75.64 | -31.25 | 16.82 .. 17.77 | 4.26 .. 5.45 |
| coil mismatch off (transistors only) | 70.86 .. 90.25 | -54.01 | 16.81 .. 17.76 | 4.26 .. 5.45 |

The transistors' mismatch alone leaves 70.9 dB; with the coils it falls to 48.8 dB. The coils'
mismatch is the dominant term by 22 dB, as review R2 expected, and it rests on an assumed 0.5 %
sigma per coil, not on a measured figure. With coil mismatch the worst frequency (f_worst_hz)
lies from 2.49 GHz to the sweep's end at 3 GHz, above the load tanks' resonance.
An earlier run of the same pair on the circuits of commit 18b7502 (K = 4 reference) gave 48.75 and
70.71 dB.
