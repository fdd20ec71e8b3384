# verlna

verlna is a 2.4 GHz low-noise amplifier hard macro in SKY130 (1.8 V devices) for a microcontroller's
receiver. Its main figure is supply rejection. The amplifier is pseudo-differential, two matched
inductively degenerated cascode halves, so ripple on VDD reaches both outputs alike and only the
halves' mismatch turns it into a differential signal. The load coils take their supply through an RC
filter, which the halves' signal currents leave alone because they cancel at its node. A constant-gm
reference with a start-up that acts at DC and an enable pin biases both halves. A mirror feeds the
input gates through res_high_po resistors, and a diode stack sets the cascode gates. The coils are
lumped models of the kit's spirals (Q = 10 at 2.44 GHz, 27 C, with the spirals' own capacitance)
outside the core. The core (the two halves and the bias mirror) is drawn in Magic, and every locked row
is judged on its extraction.

```
 one half (p; the n half is its mirror image)                shared by both halves
                       VDD                                  ┌─────────────────────────────┐
                        │                                   │ bias_gm   (en)              │
                      RF 20 ohm ── vdl ── CF 20 pF ── VSS   │ constant-gm, K = 8,         │
                        │                                   │ start-up acting at DC,      │
                       Ld 9.5 nH (coil, both halves on vdl) │ PMOS mirrors, pull-downs    │
                        ├── d_p ──Cout 1.5 pF── rfout_p     └──┬────────────────────┬─────┘
                       M2a  (gate cg_p: vcas feed, MIM)       ib_core              ib_cas
                        │                                      │                    │
 rfin_p ─Cin 3.9 pF─Lg 5.9 nH─┬─Rwg─ M1a 300 um              Mb (7.5:1 to M1a,     vcas_bias
                              │       │ (Cex 0.2 pF g-s)      M1b), Mr, Ms -> vb    (diodes) -> cg_p, cg_n
            vb ──Rb 10 kohm───┘      Ls 0.9 nH
                                      │              drawn core (lna_core): M1a/b, M2a/b, Mb, Mr, Ms
                                     VSS
 rfout_p, rfout_n: 500 ohm port each to the mixer's bias, in parallel with mixer_load
```

Files: `circuits/` (lna_core, bias_gm, vcas_bias, coil, mixer_load, and the top level verlna.sp),
`layout/` (lna_core.tcl, the Magic script that draws the core, and its plot script), `benches/`
(plain ngspice decks: sp, noise, psr, startup, tran, iip3, wake, op on a common harness, and
core_mirror for the core alone), `meas/` (Python measurements run by each bench's post), `tests/`
(pytest, and the planted faults), `signoff/` (the configurations, the locked limits and the pending
list), `doc/` (review table, design notes, run records, plots).

## Results

Two runs on the circuits of commit 724ba5a, signoff 1.6c, 2026-12-24, at the five corners tt
(1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C), ff_cold (1.98 V, -40 C) and ff_hot
(1.98 V, 85 C):

- **Extracted** (run E): `signoff run signoff/verlna.toml -j 6`. The core comes from its layout
  (Magic, capacitance only) and the other blocks and the lumped coils from their schematics. signoff
  labels its rows "met on the schematic" because of those other blocks; each run's cells.spice holds
  the extracted core. Verdict: SIGNOFF OPEN, the model row being pending.
- **Schematic** (run S): `signoff sim signoff/verlna.toml BENCH --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
  --schematic -j 6` for each bench (psr with `--samples 20`). The core's schematic carries no wire
  loads (the extraction does), so its tanks peak higher, at 2.51 to 2.63 GHz against 2.415 to
  2.475 GHz extracted.

| Row | Limit | Schematic tt | Schematic worst (where) | Extracted tt | Extracted worst (where) | Status |
|---|---|---|---|---|---|---|
| Sdd21 at 2.44 GHz (100 ohm in, 1000 ohm out) | >= 10 dB | 14.59 dB | 12.63 dB (ss_hot) | 14.89 dB | 12.76 dB (ss_hot) | met |
| NF at 2.44 GHz (.noise) | <= 5 dB | 2.66 dB | 3.90 dB (ss_hot) | 2.87 dB | 4.24 dB (ss_hot) | met |
| Sdd11, 2.40 to 2.48 GHz | <= -8 dB | -19.47 dB | -14.18 dB (ff_cold) | -19.19 dB | -15.27 dB (ss_cold) | met |
| PSR, worst of 20 mismatch samples | >= 30 dB | 60.66 dB | 59.19 dB (ff_cold) | 60.24 dB | 59.19 dB (ff_cold) | met |
| K_dd / K_cc, 0.1 to 10 GHz | >= 1 | 6.76 / 7.01 | 3.82 / 3.97 (ff_cold) | 6.26 / 5.50 | 3.56 / 3.26 (ff_cold) | met |
| \|delta\|_dd / \|delta\|_cc | <= 1 | 0.977 / 0.952 | 0.981 / 0.964 (ff_cold) | 0.977 / 0.952 | 0.982 / 0.964 (ff_cold) | met |
| start-up settling error | <= 5 % | 9.9e-6 % | 1.0e-5 % (ss_cold) | 1.0e-5 % | 1.5e-5 % (ff_cold) | met |
| power (tt only) | <= 10.8 mW | 8.81 mW | | 8.81 mW | | met |
| transient gain, enabled from its pin | >= 10 dB | 14.60 dB | 12.64 dB (ss_hot) | 14.89 dB | 12.76 dB (ss_hot) | met |
| wake_peak_ratio (the project's own row) | <= 1.5 | 1.078 | 1.288 (ss_cold) | 1.080 | 1.285 (ss_cold) | met |
| model Sdd21 error | <= 1 dB | | | | | pending: no model yet |
| IIP3 (stretch) | >= -10 dBm | 1.55 dBm | -1.30 dBm (ff_cold) | 1.63 dBm | -1.95 dBm (ff_cold) | met |
| PSR (stretch) | >= 40 dB | 60.66 dB | 59.19 dB (ff_cold) | 60.24 dB | 59.19 dB (ff_cold) | met |

Supply current 4.90 mA at tt (3.55 mA ss_cold to 7.30 mA ff_hot); wake-up from EN 0.35 us at tt,
0.54 us at ss_cold (run E). The drawn core alone (signoff/lna_core.toml, kind analog, at tt,
ss_cold and ff_hot) has zero DRC errors, an LVS match and its own row, the mirror ratio of one
half's current to the bias current (7.85 at tt, 7.68 to 8.49 extracted, limit 7 to 9). The core is
81.5 x 19.8 um. The planted faults (the start-up kick, and a layout slip that joins the two halves'
drains) are caught. The crossings of the corners (doc/runs/crossings.md) meet every row.

The plots are from run E at tt: the S-parameters (written by meas/sparams.py from the sp run), the
supply-to-output gain of the 20 mismatch samples (meas/plot_psr.py from the psr runs), and the
drawn core (layout/plot_layout.py, `make layout-plot`). The coils' assumed 0.5 % mismatch sets the
worst sample (doc/runs/r2-psr-coil-mismatch.md), and the load coils' supply filter is worth 16.5 dB
of it (doc/runs/psr-supply-filter.md).

![S-parameters at tt](doc/sparams_tt.png)
![Supply rejection at tt](doc/psr_tt.png)
![The drawn core](doc/lna_core_layout.png)

What is not built yet (the model and its bench, the second circuit fault, the datasheet) is listed
in `signoff/pending`, which CI prints.

## Use

    make sp                 # the main job: mixed-mode Touchstone file, K and delta from 0.1 to 10 GHz
                            # and a PNG under build/sp/ (typical corner by default;
                            # e.g. make sp CORNER=ss TEMP=-40 VDD=1.62)
    make sp EXTRACTED=1     # the same on the extracted core (draws it first)
    make layout             # build/layout/lna_core.gds from layout/lna_core.tcl
    make check              # the layout, the tests, then signoff on every configuration, then the
                            # pending list

`make help` lists the other benches (noise, psr, startup, tran, iip3, wake, op). The first target that
needs Python makes its venv under build/ from requirements.txt.

This project needs, on the machine: ngspice, Magic, netgen, KLayout, the SKY130 kit under `$PDK_ROOT`,
Python 3.11 or later, and **signoff**, the project's sign-off command. signoff runs every bench at
every corner and mismatch sample, checks the drawn core's DRC and LVS, holds each figure to the locked
limits and ends with one verdict line; only a last line of `SIGNOFF PASS` is signed off (SIGNOFF OPEN
means that all that failed is on the pending list). CI runs `.ci/run`, which installs what is missing
and runs `make check`. On a clean clone with an empty HOME and 8 cores it took 5 min 13 s on
commit 1f85e09 (the tests 37 s, the drawn core's sign-off about 20 s, the rows about 4 min).
