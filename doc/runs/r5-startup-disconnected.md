# R5: the startup bench with the start-up disconnected (run outside CI, and a planted fault in CI)

Run, 2026-12-24, signoff 1.6c, schematic: a copy of the tree of commit fa42121 with
tests/faults/no_startup.patch applied (the kick device XMSU1 has its source on vp instead of vss,
so it sinks nothing):

    signoff sim signoff/verlna.toml startup --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 5

| corner | settle_err_pct | idd_final_ma | power_mw |
|---|---|---|---|
| tt | 100 | 6.4e-7 | 1.2e-6 |
| ss_cold | 100 | 2.6e-8 | 4.3e-8 |
| ss_hot | 100 | 2.1e-6 | 3.4e-6 |
| ff_cold | 100 | 1.8e-7 | 3.5e-7 |
| ff_hot | 100 | 4.1e-5 | 8.0e-5 |

Without its kick the reference stays in its zero-current state at every corner, and the bench prints
100, so the startup row fails. The same patch is a [[fault]] of signoff/verlna.toml (fails =
"spec:startup"), which every `signoff run` repeats; the run of 2026-12-24 on commit fa42121 caught it
(faults: 1 of 1). The intact circuit settles to 2.7e-5 % or better at all five corners.
The same run on the circuits of commit 18b7502 gave 100 at every corner too.
