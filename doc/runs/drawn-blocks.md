# The bias blocks and the pad drawn: the rows that moved

Runs with signoff 1.6c and ngspice in hsa mode, `signoff run signoff/verlna.toml`:

- Run Q: commit 0ed4d6f (the input pad's second cut), 2026-12-24, -j 8, with the core alone drawn;
  the reference, the cascode bias and the pad were schematics with estimated wire loads. SIGNOFF
  PASS, 465 s.
- Run R1: commit 09ac58a, 2026-12-25, -j 6, with lna_core, bias_gm, vcas_bias and in_pad all
  extracted by signoff. SIGNOFF FAIL: 26 of 27 rows, the row model_desense missed at ss_cold
  (1.097 dB, at most 1; doc/notes/model-desense-cubic.md), 3 of 3 faults caught, 1401 s
  (doc/notes/extraction-fingers.md).
- Run R: commit e5cb586, 2026-12-25, -j 8, the same four blocks drawn, lna_core and in_pad
  simulated from make layout's flat extractions with their fingers merged, bias_gm and vcas_bias
  from signoff's, and the model's compression with its quintic term. SIGNOFF PASS: 27 of 27 rows,
  3 of 3 faults caught, 505 s (the rows 471 s, while `make model-sweeps` ran beside them).

Every transistor figure of run R lies within 0.05 dB (0.3 %) of run R1's, since the merged netlists
are the same circuit (Sdd11 in lg at ss_hot moved most, by 0.04 dB). The worst PSR of 20 samples is
the exception (52.47 against 52.66 dB in hg, 44.32 against 45.08 dB in lg, both at ff_cold), as the
merged devices draw their mismatch once per device rather than once per finger
(doc/runs/psr-seeds.md gives the spread over draws).

## Rows from run Q to run R

tt and the worst corner of each, in the mode named.

| Figure | Mode | Limit | Run Q tt / worst | Run R tt / worst | Move, worst |
|---|---|---|---|---|---|
| Sdd21 at 2.44 GHz | hg | >= 10 dB | 14.86 / 12.71 dB (ss_hot) | 14.87 / 12.66 dB (ss_hot) | -0.05 dB |
| NF at 2.44 GHz | hg | <= 5 dB | 2.91 / 4.32 dB (ss_hot) | 2.92 / 4.35 dB (ss_hot) | +0.03 dB |
| Sdd11, 2.40 to 2.48 GHz | hg | <= -8 dB | -20.88 / -15.89 dB (ff_cold) | -19.08 / -14.84 dB (ff_cold) | +1.05 dB |
| PSR, worst of 20 samples | hg | >= 30 dB | 53.79 / 52.23 dB (ff_cold) | 54.52 / 52.47 dB (ff_cold) | +0.24 dB |
| K_dd, minimum | hg | > 1 | 6.25 / 3.57 (ff_cold) | 6.28 / 3.57 (ff_cold) | 0 |
| K_cc, minimum | hg | > 1 | 5.08 / 3.14 (ff_cold) | 4.00 / 3.03 (ff_cold) | -0.11 |
| start-up settling error | hg | <= 5 % | 2.05 / 2.05 % (tt) | 2.02 / 2.02 % (tt) | -0.03 % |
| supply power at tt | hg | <= 10.8 mW | 8.85 mW | 8.85 mW | 0 |
| transient gain | hg | >= 10 dB | 14.96 / 12.62 dB (ss_hot) | 14.96 / 12.57 dB (ss_hot) | -0.05 dB |
| IIP3 (stretch) | hg | >= -10 dBm | 1.90 / -1.69 dBm (ff_cold) | 1.91 / -1.72 dBm (ff_cold) | -0.03 dB |
| wake time | hg | <= 1.2 us | 0.598 / 0.961 us (ff_cold) | 0.609 / 0.954 us (ff_cold) | -0.007 us |
| wake_peak_ratio | hg | <= 1.5 | 1.005 / 1.037 (ff_cold) | 1.005 / 1.035 (ff_cold) | -0.002 |
| model Sdd21 error | hg | <= 1 dB | 0.0008 / 0.0013 dB | 0.0020 / 0.0020 dB (tt) | +0.0007 dB |
| model desensitization error | hg | <= 1 dB | (no row) | 0.27 / 0.68 dB (ss_cold) | |
| gain step | both | 8 to 14 dB | 9.83 / 9.48 dB (ss_hot) | 9.73 / 9.32 dB (ss_hot) | -0.16 dB |
| Sdd11, 2.40 to 2.48 GHz | lg | <= -8 dB | -21.30 / -17.14 dB (ff_cold) | -18.95 / -16.18 dB (ss_hot) | +0.96 dB |
| K_cc, minimum | lg | > 1 | 15.7 / 15.1 (ss_hot) | 10.8 / 10.8 (tt) | -4.3 |
| input P1dB | lg | >= -5 dBm | 1.61 / -0.39 dBm (ff_hot) | 1.51 / -0.51 dBm (ff_hot) | -0.12 dB |
| PSR, worst of 20 samples | lg | >= 30 dB | 45.48 / 43.98 dB (ff_cold) | 46.14 / 44.32 dB (ff_cold) | +0.34 dB |
| gain settled after an hg edge | both | <= 1 us | 0.137 / 0.177 us (ss_cold) | 0.149 / 0.195 us (ss_cold) | +0.018 us |
| supply current step at a mode change | both | <= 5 % | 2.21 / 3.23 % (ff_cold) | 2.40 / 3.52 % (ff_cold) | +0.29 % |
| model gain error | lg | <= 1 dB | 0.0012 / 0.0016 dB | 0.0005 / 0.0016 dB (ff_hot) | 0 |
| Sdd21 at 2.44 GHz | lg | | 5.03 / 3.23 dB (ss_hot) | 5.13 / 3.34 dB (ss_hot) | +0.11 dB |
| NF at 2.44 GHz | lg | | 12.79 / 14.00 dB (ss_hot) | 12.71 / 13.87 dB (ss_hot) | -0.13 dB |
| input P1dB, transistors | hg | | -8.23 / -10.19 dBm (ff_hot) | -8.23 / -10.22 dBm (ff_hot) | -0.03 dB |

Moves over 0.3 dB, and their causes:

- Sdd11 in hg (+1.80 dB at tt, +1.05 dB at the worst corner) and in lg (+2.35 dB at tt, +0.96 dB at
  the worst corner): the drawn pad. `signoff sim` of the sp bench at tt with the pad back on its
  schematic and the other three blocks drawn gives -21.13 dB in hg and -21.53 dB in lg, and with the
  two bias blocks on their schematics and the pad drawn -19.17 and -18.95 dB. The pad's extraction
  holds some 118 fF on each of in_p, in_n, out_p and out_n (the fourth metal leads to the bypass and
  the arms, and the bypass's source and drain strips over its well), where the schematic of run Q
  held wire estimates of 10 fF a node. The match stays 6.84 dB inside its limit in hg.
- K_cc falls with it (5.09 and 14.6 with the pad on its schematic at tt; 4.00 and 10.8 drawn), and
  stays above 3 at every corner.
- PSR in lg (+0.66 dB at tt, +0.34 dB at ff_cold) and in hg (+0.73 dB at tt): the mismatch draws.
  Run R1, with the same circuit drawn per finger, gave 52.66 and 45.08 dB at ff_cold; five sets of
  draws on run Q's circuit spread the hg figure over 52.2 to 56.7 dB (doc/runs/psr-seeds.md).

NF at ss_hot moved from 4.32 to 4.35 dB, so its margin is 0.65 dB (limit 5 dB). The noise bench at
ss_hot with the pad on its schematic and the other three blocks drawn gives 4.332 dB (and 14.005 dB
in lg, against run R's 13.873 dB), so the drawn pad's wiring ahead of M1 costs 0.018 dB in hg.

## The blocks' own configurations (run L)

`signoff run` on signoff/lna_core.toml, bias_gm.toml, vcas_bias.toml and in_pad.toml, -j 2 each, on
commit 09ac58a, 2026-12-24, each block alone at tt, ss_cold and ff_hot. Each ended SIGNOFF PASS:
zero DRC errors, an LVS match, its row met and its planted layout fault caught. The labels that run
R's flat extractions read (x_p, x_n and xb in the core, the pad's inner nets) were added after it;
they change no shape, and CI runs the four configurations again.

| Block | Row | Limit | tt | Worst (corner) | Planted layout fault |
|---|---|---|---|---|---|
| lna_core | mirror ratio | 7 to 9 | 7.85 | 8.49 (ff_hot) | the n columns' drain stacks on the d_p bus |
| bias_gm | ib_core into a diode load | 195 to 475 uA | 302.5 uA | 218.1 uA (ss_cold) | MN2's sources on the vss band, RS bypassed |
| vcas_bias | cascode-gate voltage at 40 uA | 0.95 to 1.35 V | 1.137 V | 1.006 V (ff_hot) | MC2's source tie on MC1's drain band |
| in_pad | the pad's loss in lg | 9 to 11 dB | 9.934 dB | 9.927 dB (ss_cold) | XRGS_p drawn to hg_i for hgb |

## The planted faults of signoff/verlna.toml

All three are caught in run R1 and run R: no_startup.patch, now drawn in layout/bias_gm.tcl (the
start-up kick's source on the vp track) and rebuilt with make layout-bias_gm, fails the row startup;
ls_value_slip.patch (XLs_n 9 nH for 0.9 nH, top level) fails sdd21 and moves the model's a1 and h_ps;
pad_hg_on_vdd.patch (the pad's hg pin on vdd, top level) fails gain_step.
