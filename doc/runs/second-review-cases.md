# Runs for the cases of the second plan review (outside CI), 2026-12-24

Circuits of commit 18b7502, signoff 1.6c, ngspice 45 in hsa mode, fixed seeds.

## Case 1: h_ps without mismatch

    signoff sim signoff/verlna.toml psr --corner tt --samples 0 --out build/me/p0

The plain tt run (mismatch switch off) printed psr_db = 291.26 and aps_dm_max_db = -273.98 dB: the
two halves are identical and the VDD-to-differential gain is numerical residue. The 20 fixed-seed
mismatch samples at tt (doc/runs/r2-psr-coil-mismatch.md) give a worst aps_dm_max_db of -31.25 dB.
The same plain run on the circuits of commit fa42121 (K = 8 reference) printed psr_db = 217.26 and
aps_dm_max_db = -200 dB. An h_ps taken at the plain corner would be zero; the case holds.

## Case 2: the low-level cubic fit

Scratch decks in build/me/c2*: signoff's generated tran deck of each corner (run.sp of
`signoff run`, with its cells.spice) with EN tied high at DC, the 2.44 GHz tone in antiphase from
t = 0, 40 ns of transient, at 8 or 7 available powers; run with ngspice -b and `set ngbehavior=hsa`.
Transducer gain from the fundamental over the whole cycles of the last 20 ns (numpy, in the
session; not a project script). Gain change against -40 dBm:

| Pavs (dBm) | -30 | -25 | -20 | -15 | -10 | -5 |
|---|---|---|---|---|---|---|
| tt (17.306 dB at -40 dBm) | -0.006 | -0.020 | -0.072 | -0.286 | -1.385 | -4.699 |
| ss_cold (17.046 dB) | +0.002 | +0.002 | -0.008 | -0.081 | -0.984 | -4.519 |
| ff_hot (17.439 dB) | -0.014 | -0.049 | -0.171 | -0.658 | -2.201 | -5.227 |

At ss_cold the gain rises slightly before it compresses: a fit of c3 at -25 or -30 dBm has c3 <= 0,
and one at -20 dBm (c3 |x|^2 = 0.0009) puts the model's P1dB near +1 dBm against the transistors'
-10 dBm. At tt the -20 dBm fit gives a P1dB about 2 dB high (-8.8 against -10.7 dBm,
interpolated). The case holds; the rule c3 = 0.109 / |x_1dB|^2 from the transistors' own 1 dB point
avoids both.
