# The macro drawn whole: the rows that moved

Runs with signoff 1.6c and ngspice in hsa mode:

- Run R: `signoff run signoff/verlna.toml -j 8` on commit e5cb586, 2026-12-25: the four blocks
  drawn and extracted; the MIMs, resistors and wiring of the top level on their schematics with
  estimated wire loads (Cw*), Rwg between the gate coil and the gate net. SIGNOFF PASS, 27 of 27
  rows, 3 of 3 faults.
- Run S: the clean clone's `.ci/run` (empty HOME, 8 cores) on commit dd877d1, 2026-12-25, which runs
  `signoff run -j 8` on every configuration. signoff/verlna.toml: the blocks and the macro's own
  cell verlna_route (its MIMs, resistors and wiring as drawn in layout/verlna_macro.tcl) each from
  its extraction, the wire estimates gone, Rwg at the macro's gate pins and so in series with Cex
  too, Ld 9.8 nH (doc/notes/macro-gate-drain-lines.md). SIGNOFF PASS, 27 of 27 rows, 3 of 3 faults
  caught. signoff/verlna_macro.toml: zero DRC errors (KLayout and Magic), LVS match, the LEF
  checked, the row macro_idd met (tt 4.99, ss_cold 3.42, ff_hot 7.54 mA, within 3 to 8 mA) and the
  planted layout fault (the vb decoupling's tab cut short) caught by LVS. SIGNOFF PASS. The four
  blocks' own configurations: SIGNOFF PASS each, as in run L.

## Rows from run R to run S

tt and the worst corner of each, in the mode named.

| Figure | Mode | Limit | Run R tt / worst | Run S tt / worst | Move, worst |
|---|---|---|---|---|---|
| Sdd21 at 2.44 GHz | hg | >= 10 dB | 14.87 / 12.66 dB (ss_hot) | 14.75 / 12.49 dB (ss_hot) | -0.17 dB |
| NF at 2.44 GHz | hg | <= 5 dB | 2.92 / 4.35 dB (ss_hot) | 3.18 / 4.67 dB (ss_hot) | +0.32 dB |
| Sdd11, 2.40 to 2.48 GHz | hg | <= -8 dB | -19.08 / -14.84 dB (ff_cold) | -15.53 / -13.08 dB (ff_cold) | +1.76 dB |
| PSR, worst of 20 samples | hg | >= 30 dB | 54.52 / 52.47 dB (ff_cold) | 53.97 / 51.98 dB (ff_cold) | -0.49 dB |
| K_dd, minimum | hg | > 1 | 6.28 / 3.57 (ff_cold) | 6.45 / 3.66 (ff_cold) | +0.09 |
| K_cc, minimum | hg | > 1 | 4.00 / 3.03 (ff_cold) | 4.29 / 3.15 (ff_cold) | +0.12 |
| \|delta\|_dd, greatest | hg | < 1 | 0.966 / 0.968 (ff_cold) | 0.965 / 0.968 (ff_cold) | 0 |
| start-up settling error | hg | <= 5 % | 2.02 / 2.02 % (tt) | 2.12 / 2.12 % (tt) | +0.10 % |
| supply power at tt | hg | <= 10.8 mW | 8.85 mW | 8.85 mW | 0 |
| transient gain | hg | >= 10 dB | 14.96 / 12.57 dB (ss_hot) | 14.84 / 12.40 dB (ss_hot) | -0.17 dB |
| IIP3 (stretch) | hg | >= -10 dBm | 1.91 / -1.72 dBm (ff_cold) | 1.99 / -1.59 dBm (ff_cold) | +0.13 dB |
| wake time | hg | <= 1.2 us | 0.609 / 0.954 us (ff_cold) | 0.640 / 0.955 us (ff_cold) | +0.001 us |
| wake_peak_ratio | hg | <= 1.5 | 1.005 / 1.035 (ff_cold) | 1.011 / 1.033 (ff_cold) | -0.002 |
| model Sdd21 error | hg | <= 1 dB | 0.0020 / 0.0020 dB (tt) | 0.0008 / 0.0019 dB (ss_cold) | 0 |
| model desensitization error | hg | <= 1 dB | 0.27 / 0.68 dB (ss_cold) | 0.28 / 0.63 dB (ss_cold) | -0.05 dB |
| gain step | both | 8 to 14 dB | 9.73 / 9.32 dB (ss_hot) | 9.73 / 9.29 dB (ss_hot) | -0.03 dB |
| Sdd11, 2.40 to 2.48 GHz | lg | <= -8 dB | -18.95 / -16.18 dB (ss_hot) | -15.66 / -13.84 dB (ss_hot) | +2.34 dB |
| input P1dB | lg | >= -5 dBm | 1.51 / -0.51 dBm (ff_hot) | 1.67 / -0.20 dBm (ff_hot) | +0.31 dB |
| PSR, worst of 20 samples | lg | >= 30 dB | 46.14 / 44.32 dB (ff_cold) | 44.91 / 42.57 dB (ff_cold) | -1.75 dB |
| gain settled after an hg edge | both | <= 1 us | 0.149 / 0.195 us (ss_cold) | 0.151 / 0.197 us (ss_cold) | +0.002 us |
| supply current step at a mode change | both | <= 5 % | 2.40 / 3.52 % (ff_cold) | 2.25 / 3.44 % (ff_cold) | -0.08 % |
| model gain error | lg | <= 1 dB | 0.0005 / 0.0016 dB (ff_hot) | 0.00004 / 0.0027 dB (ss_hot) | +0.001 dB |
| Sdd21 at 2.44 GHz | lg | | 5.13 / 3.34 dB (ss_hot) | 5.02 / 3.20 dB (ss_hot) | -0.14 dB |
| NF at 2.44 GHz | lg | | 12.71 / 13.87 dB (ss_hot) | 12.94 / 14.13 dB (ss_hot) | +0.26 dB |
| Sdd22 at 2.44 GHz | hg | | -9.83 / -7.54 dB (ff_cold) | -11.45 / -8.84 dB (ff_cold) | -1.30 dB |
| gain peak frequency | hg | | 2.480 GHz at tt, 2.470 to 2.512 | 2.435 GHz at tt, 2.425 to 2.465 | |
| input P1dB, transistors | hg | | -8.23 / -10.22 dBm (ff_hot) | -8.03 / -10.14 dBm (ff_cold) | +0.08 dB |

## Moves over 0.3 dB, and their causes

The split comes from `signoff sim` runs on commit dd877d1's circuits with signoff/verlna.toml less
verlna_route's layout key (the route on its schematic, the blocks extracted; run S1 below), and the
same with capacitors added to the route's schematic:

| Netlist | NF ss_hot | Sdd11 tt | Sdd11 ff_cold | Sdd11 lg ss_hot |
|---|---|---|---|---|
| run R | 4.351 dB | -19.08 dB | -14.84 dB | -16.18 dB |
| S1: the new top level (no Cw*, Rwg at the pins, Ld 9.8 nH), the route on its schematic | 4.408 dB | -18.80 dB | -14.73 dB | -16.34 dB |
| S1 with 145 fF from each rfin pin and 155 fF from each po node to vss | 4.558 dB | -13.46 dB | -11.17 dB | |
| S1 with 716 fF across each Cin and 811 fF across each Cpo | 4.407 dB | -19.04 dB | -14.92 dB | |
| run S: the route from its extraction | 4.667 dB | -15.53 dB | -13.08 dB | -13.84 dB |

- NF in hg at ss_hot, +0.32 dB, its margin now 0.33 dB (limit 5 dB): the new top level gives
  +0.06 dB (Rwg carries Cex's current too, and the wire estimates, 15 fF on each gate node, went
  with the drawing); the MIMs' bottom plates, 145 fF on each rfin pin and 155 fF on each po node
  (the route's extraction), +0.15 dB; the rest of the route's wiring ahead of M1 (12 fF on each a
  node, 19 fF from each gate line to vss and 13 fF to its s line) the remaining 0.11 dB. Putting the
  bottom plates on the other side of each DC block (pi, a) gives the same 4.565 dB: the nodes on
  both sides sit at the 50 ohm level. A smaller Lg buys little NF for much match (the table below),
  so Lg stays 5.4 nH.
  The 716 and 811 fF that Magic adds across Cin and Cpo (fourth metal over the bottom plate, where
  the MIM's own top plate lies between) move nothing.
- Sdd11 in hg (+3.55 dB at tt, +1.76 dB at ff_cold) and in lg (+3.29 dB at tt, +2.34 dB at ss_hot):
  the same bottom plates, which the schematic lacked, detune the input; the rest of the route's
  wiring takes back part of it. The match stays 5.08 dB inside its limit in hg and 5.84 dB in lg.
- PSR in hg (-0.55 dB at tt, -0.49 dB at ff_cold) and in lg (-1.23 and -1.75 dB): the mismatch
  draws move with the netlist (a new cell adds devices, and each device draws anew), as the five
  seeds of doc/runs/psr-seeds.md show (52.2 to 56.7 dB at ff_cold in hg on one circuit); the worst
  sample is ff_cold sample 13 in both modes, and the margins are 21.98 dB in hg and 12.57 dB in lg.
- Input P1dB in lg at ff_hot, +0.31 dB: not traced further; the lg gain at 2.44 GHz fell by 0.11 to
  0.14 dB with the input's new loading.
- Sdd22, -1.30 dB at ff_cold (better): the route's extraction at the drains and outputs; S1 gives
  -8.52 dB at tt against run S's -11.45 dB.

Lg and Ld tried on the route's extraction (`signoff sim signoff/verlna.toml`, the coils edited in a
copy of circuits/verlna.sp):

| Lg, Ld | NF ss_hot | Sdd11 tt | Sdd11 ff_cold | Sdd21 tt, gain peak |
|---|---|---|---|---|
| 5.4, 9.5 nH (Ld before its retune) | 4.670 dB | -15.36 dB | -12.76 dB | 14.60 dB, 2.480 GHz |
| 5.4, 9.8 nH (run S) | 4.667 dB | -15.53 dB | -13.08 dB | 14.75 dB, 2.435 GHz |
| 5.3, 9.7 nH | 4.633 dB | -14.30 dB | | 14.71 dB, 2.460 GHz |
| 5.3, 9.8 nH | 4.634 dB | | -12.13 dB | |
| 5.25, 9.8 nH | 4.618 dB | -13.85 dB | | 14.75 dB, 2.445 GHz |
| 5.1, 9.5 nH | 4.585 dB | -12.27 dB | | 14.59 dB, 2.512 GHz |

## Supply current of the macro alone (signoff/verlna_macro.toml)

The macro from signoff's flat extraction of its GDS, its six coils attached in the deck
(benches/macro_idd.sp): 4.99 mA at tt, 3.42 mA at ss_cold and 7.54 mA at ff_hot (run S), against
4.92, 3.52 and 7.40 mA at the same corners in run S's rows of signoff/verlna.toml (the startup bench),
where the blocks are extracted one by one. The row holds it between 3 and 8 mA.
