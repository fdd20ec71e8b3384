# CI time

CI runs `.ci/run`, which checks the tools, makes the venv and runs `make check`: the layout, the
tests, `signoff run` on each configuration, the netlist check, the model's Icarus check on each
corner's parameters and the pending list. It must take at most 15 min on an idle 8-core machine and
at most 30 min on the machine that CI runs on. On commit 8a2436d a clean clone took 21.3 min idle,
almost all of it in the rows of signoff/verlna.toml (955 s) and the tests (196 s). The rows' time
was set by the model bench, which ran the two-mode compress deck and the 2.35 us mode run one after
the other at every corner, while the compress and mode benches ran the same decks again for their
rows.

Both `make check` and `.ci/run` print each stage's time as it ends, and `make check` repeats them in
its closing summary, so you can read a run's stage times from its log.

## The clean-clone run with the macro drawn whole

A clean clone of commit dd877d1 (the macro drawn whole: layout/verlna_macro.tcl places the four
blocks and draws verlna_route; every row of signoff/verlna.toml simulates the blocks and the route
from their extractions; signoff/verlna_macro.toml added) ran `HOME=$(mktemp -d) CI=true bash
.ci/run` on 2026-12-25 on the machine that CI runs on, 8 cores, with no other simulation running
beside it (the load at its start was not recorded). It passed in 10 min 55 s, all six configurations
SIGNOFF PASS (27 of 27 rows and 3 of 3 faults in signoff/verlna.toml). This is run S of
doc/runs/macro-drawn.md. The stages as it printed them, beside the run on c647f9a:

| stage | time | on c647f9a |
|---|---|---|
| install check | 0 min 00 s | 0 min 01 s |
| venv (empty pip cache) | 0 min 27 s | 0 min 25 s |
| layout (four blocks, two flat extractions merged, the macro, its LEF and the route's GDS) | 0 min 15 s | 0 min 08 s |
| test (408 tests, 8 workers) | 1 min 04 s | 1 min 20 s |
| signoff run signoff/bias_gm.toml | 0 min 10 s | 0 min 09 s |
| signoff run signoff/in_pad.toml | 0 min 12 s | 0 min 12 s |
| signoff run signoff/lna_core.toml | 0 min 25 s | 0 min 13 s |
| signoff run signoff/vcas_bias.toml | 0 min 06 s | 0 min 07 s |
| signoff run signoff/verlna.toml | 6 min 50 s (rows 382 s, faults 27 s) | 6 min 58 s (rows 391 s, faults 26 s) |
| signoff run signoff/verlna_macro.toml (DRC 33 s, row 16 s, fault 19 s) | 0 min 53 s | |
| netlists | 0 min 00 s | 0 min 01 s |
| model-check, five corners side by side | 0 min 32 s | 0 min 38 s |
| pending | 0 min 00 s | 0 min 00 s |
| make check | 10 min 28 s | 9 min 46 s |
| .ci/run | 10 min 55 s | 10 min 12 s |

The macro adds its own configuration (53 s, most of it KLayout's DRC of the whole macro on one
thread and the flat extraction that its supply-current row simulates) and 7 s of layout. The rows of
signoff/verlna.toml take no longer: the route's extraction holds 23 MIMs and resistors and about 100
capacitances, and the blocks' are the same as before. lna_core.toml's 25 s against 13 s is its fault
run, 18 s here.

The clean clone of commit ba08f83 (the documents of run S and two wording changes in
meas/runpoint.py) ran the same way, with /proc/loadavg 0.25 0.16 1.12 at its start, and passed in
10 min 37 s (make check 10 min 12 s; signoff/verlna.toml 6 min 33 s, signoff/verlna_macro.toml
57 s), every row's figure in spec/values.csv equal to run S's.

## The clean-clone run with every block drawn

A clean clone of commit c647f9a (lna_core, bias_gm, vcas_bias and in_pad drawn, the model with its
selectivity and the two desense runs in its bench) ran `HOME=$(mktemp -d) CI=true bash .ci/run` on
2026-12-25 on the machine that CI runs on, 8 cores, `/proc/loadavg` 0.01 1.68 2.50 at the start (the
run before it had just ended), nothing else running. It passed in 10 min 12 s, all five
configurations SIGNOFF PASS (27 of 27 rows and 3 of 3 faults in signoff/verlna.toml), with the
figures of spec/values.csv that were compared (Sdd21, NF, Sdd11 and PSR at every corner and sample)
equal to run R's. The stages as it printed them:

| stage | time | on 4e8a9fb |
|---|---|---|
| install check | 0 min 01 s | 0 min 00 s |
| venv (empty pip cache) | 0 min 25 s | 0 min 32 s |
| layout (four blocks, two flat extractions merged) | 0 min 08 s | 0 min 02 s |
| test (408 tests, 8 workers) | 1 min 20 s | 0 min 52 s (386 tests) |
| signoff run signoff/bias_gm.toml | 0 min 09 s | |
| signoff run signoff/in_pad.toml | 0 min 12 s | |
| signoff run signoff/lna_core.toml | 0 min 13 s | 0 min 12 s |
| signoff run signoff/vcas_bias.toml | 0 min 07 s | |
| signoff run signoff/verlna.toml | 6 min 58 s (rows 391 s, faults 26 s) | 8 min 58 s (rows 510 s, faults 27 s) |
| netlists | 0 min 01 s | 0 min 01 s |
| model-check, five corners side by side | 0 min 38 s | 0 min 12 s |
| pending | 0 min 00 s | 0 min 00 s |
| make check | 9 min 46 s | 10 min 17 s |
| .ci/run | 10 min 12 s | 10 min 49 s |

The rows take less time with four drawn blocks than with one because the rows of signoff/verlna.toml
simulate lna_core and in_pad from their flat extractions with the fingers merged (make layout,
layout/merge_fingers.py: 198 transistors into 9 and 207 into 11), which signoff takes as each cell's
netlist (extracted = ...). On signoff's own extractions, where every finger is a device, the same
rows took 1341 s (run R1, commit 09ac58a, `signoff run signoff/verlna.toml -j 6` in a working tree,
1401 s in all), over the budget by themselves; doc/notes/extraction-fingers.md has the cause. bias_gm
and vcas_bias stay on signoff's extraction (their fingers are few, and the start-up fault in
layout/bias_gm.tcl must reach the rows). The desense runs are two steps of the model bench and were
not timed apart from it. The model checks take longer than on 4e8a9fb because the model now runs
its two biquads on every sample and its bench lets each tone settle for 512 samples before it is
measured.

The clean-clone run before this one, on commit 7521667, failed in 10 min 43 s with every row met: the
fault of signoff/vcas_bias.toml did not build and the netlist check took the merged extractions for
schematics (doc/notes/ci-merged-extractions.md). Commit c647f9a fixes both.

## The clean-clone run of the pad's second cut

A clean clone of commit 4e8a9fb (the input pad's second cut, with every change below) ran
`HOME=$(mktemp -d) CI=true bash .ci/run` on 2026-12-24 on the machine that CI runs on, 8 cores
(`nproc`), `/proc/loadavg` 0.04 0.46 1.97 at the start, nothing else running. It passed in 10 min
49 s, both configurations SIGNOFF PASS (26 of 26 rows and 3 of 3 faults in signoff/verlna.toml),
with every figure in spec/values.csv equal to run Q's. The stages as it printed them:

| stage | time |
|---|---|
| install check | 0 min 00 s |
| venv (empty pip cache) | 0 min 32 s |
| layout | 0 min 02 s |
| test (386 tests, 8 workers) | 0 min 52 s |
| signoff run signoff/lna_core.toml | 0 min 12 s |
| signoff run signoff/verlna.toml | 8 min 58 s (rows 510 s, faults 27 s) |
| netlists | 0 min 01 s |
| model-check, five corners side by side | 0 min 12 s |
| pending | 0 min 00 s |
| make check | 10 min 17 s |
| .ci/run | 10 min 49 s |

The same commit's rows, `signoff run signoff/verlna.toml -j 8` in a working tree (run Q), took 465 s,
with 25 s of faults. The run is within both bounds: 15 min on an idle 8-core machine, and 30 min on
CI's machine, which this run was. The last run of this kind before these changes, on commit 39040b8,
took 47 min 24 s on the same kind of machine.

The sections below are the measurements that chose the changes, made before the pad's second cut
came in.

## How the figures were taken

Every figure below was measured on an 8-core machine (`nproc` 8, `/proc/loadavg` 0.01 0.04 0.05 at
the start) with signoff 1.6c and ngspice 45, on 2026-12-24. Each bench ran at tt on its own, one
ngspice at a time:

    signoff sim signoff/verlna.toml BENCH --corner tt -j 1 --out /tmp/ci_t/NAME

psr ran with `--samples 20`. Up to four such runs went side by side, so that no more than four cores
were busy. The model bench's steps are timed from its run folders (each step's run.sp is written as
it starts, its run.log closes as it ends); from commit 870e507 on, the bench prints each step's time
itself. The whole `.ci/run` and the whole `signoff run` were not run here. Their stage times on the
final circuits come from that run and are not in this record.

## Benches at tt

| bench | before (8a2436d) | after | commit of the after figure |
|---|---|---|---|
| sp | 7.6 s | unchanged | |
| noise | 4.8 s | unchanged | |
| psr, 20 samples | 48.6 s | unchanged | |
| startup | 9.6 s | unchanged | |
| op (no row reads it) | 4.4 s | unchanged | |
| tran | 152.4 s | unchanged | |
| iip3 | 65.9 s | unchanged | |
| compress | 338.6 s | removed (the deck alone: 167.7 s) | e9e0b8c |
| mode | 185.1 s | removed (the deck alone: 100.4 s) | 3373862 |
| wake | 9.4 s | removed | b9e52f5 |
| model | 581.0 s | 185.2 s | 870e507 |

The model bench takes 198.9 s at ss_cold (commit 870e507). Its steps at tt:

| step | before (8a2436d) | after (870e507) |
|---|---|---|
| sp | 1.4 s | 1.5 s |
| ac (model_ac.sp) | 1.3 s | 1.4 s |
| mm_1 to mm_20 | 37.4 s | 17.6 s (model_mm.sp) |
| noise | 1.2 s | 1.4 s |
| wake | 4.8 s | 4.4 s |
| mode | 184.8 s | 91.0 s |
| compress | 328.2 s | 161.7 s |
| Icarus, after the decks | 17.2 s | 20.4 s |
| the corner, one deck at a time | 581.0 s | 321.1 s (b9e52f5) |
| the corner, two decks at a time | | 185.2 s |
| the corner, three decks at a time | | 202.1 s |

With two workers the compress deck runs from the start to the end of the decks, and the other
worker runs mode and then the short decks, done after 118 s. A third worker cannot shorten the
corner below the compress deck, and with three workers compress took 180 s against 162 s with two,
so the bench uses two.

## Stages

| stage | before | after | command and commit |
|---|---|---|---|
| install check | | 0.8 s | the tool and kit check of `.ci/run`, 1bd9dca |
| venv, empty pip cache | | 34.4 s | `make venv` after removing build/venv and build/cache/pip, 186f7d2 |
| layout | | 1.4 s | `make layout`, 1bd9dca |
| test | 198 s (one process) | 59 to 66 s (4 workers) | `pytest -q tests/`, 8a2436d; `make test JOBS=4`, 186f7d2 |
| signoff run signoff/verlna.toml | 955 s (clean-clone run of 8a2436d) | about 431 s, estimated | see below |
| netlists | | 0.7 s for 20 run folders | `meas/netlists.py` on a psr run, 8a2436d |
| model-check, five corners | 13 s each, one after another | 11 s for four at once | `make model-check PARAMS=...`, 8a2436d; `make check` with a stand-in signoff, 1bd9dca |

A blank is a figure not measured here. The install check, the venv, the layout and the netlist
check were not changed. CI runs the tests on `nproc` workers, eight here, but the tests were not run
on more than four workers for this record. The signoff run of signoff/lna_core.toml was not timed.

The time of the rows stage is an estimate from the run times above. signoff starts runs in the
order of the rows, eight at a time, and the estimate shares the eight cores among all ngspice
processes that run at once. It gives 963 s for commit 8a2436d, against the 955 s measured on the
clean clone, and for the present tree:

| model bench | rows stage, estimated |
|---|---|
| one deck at a time | 508 s |
| two decks at a time | 431 s |
| three decks at a time | 459 s |

The CPU time of the rows fell from 7015 s to 3050 s (877 s and 381 s on eight cores), so the stage now
lies close to the bound that the total work sets. The tran bench (152 s a corner) is the longest run
after the model bench.

## What was changed

| change | saving, measured at tt |
|---|---|
| The compress, mode and wake benches go; their rows read the model bench, which runs those decks | 533 s of runs a corner |
| The compress deck runs 18 levels a mode instead of 33: three low levels for the small-signal gain, a fourth, then 1 dB steps through the knee | 328 s to 162 s |
| The mode run gives each period after an hg edge 0.6 us instead of 1.1 us | 185 s to 91 s |
| The mismatch runs use model_mm.sp, which runs only the supply path in hg that is read | 37.4 s to 17.6 s |
| The model bench runs its decks two at a time | 321 s to 185 s a corner |
| The tests run on pytest-xdist with work stealing | 198 s to 59 to 66 s on 4 workers |
| make check runs the five model checks side by side | about 65 s to 13 s |

The sp and noise decks still run in their own benches and again in the model bench. The locked rows
name sp.* and noise.*, signoff's benches share no results, and each deck takes seconds.

Some figures move with the shorter runs. G0 now comes from -36, -33 and -30 dBm (-26, -23 and
-20 dBm in lg), so P1dB reads 0.004 dB lower in both modes at tt. The settling after an hg edge reads
0.085 us at tt and 0.108 us at ss_cold, and the run resolves up to 0.5 us. The supply current still
drifts slowly 0.6 us after an edge, so the current step reads 2.23 % at tt and 2.24 % at ss_cold,
against 1.38 % and 1.56 % at 1.1 us. The mismatch runs give the same supply gain for every seed as
before.

The new row wake_us reads the wake deck's time in the model bench, the worse of its two rises of EN,
1.02 us at ss_cold on commit 8a2436d. The tran bench prints its own wake time as well (0.780 us at
ss_cold there), taking the settled current over 1.15 to 1.25 us, before its tone, where the wake
deck takes it over the last 100 ns of a 1.5 us period, so the two figures differ.
