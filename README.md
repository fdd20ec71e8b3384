# verlna

verlna is a 2.4 GHz low-noise amplifier hard macro in SKY130 (1.8 V devices) for a microcontroller's
receiver. Its main figure is supply rejection: the amplifier is pseudo-differential, two matched
inductively degenerated cascode halves, so ripple on VDD reaches both outputs alike and only the halves'
mismatch turns it into a differential signal. A constant-gm reference with a start-up that acts at DC and
an enable pin biases both halves; a mirror feeds the input gates through res_high_po resistors and a
diode stack sets the cascode gates. The coils are lumped models (Q = 10 at 2.44 GHz, 27 C) outside the
core. All circuits are hand-written SPICE; nothing is drawn yet.

```
 one half (p; the n half is its mirror image)              shared by both halves
                     VDD                                  ┌───────────────────────────┐
                      │                                   │ bias_gm   (en)            │
                     Ld 20 nH                             │ constant-gm, K = 8,       │
                      ├── d_p ──Cout 1.5 pF── rfout_p     │ start-up acting at DC,    │
                     M2a  (gate cg_p: vcas feed, MIM)     │ PMOS mirrors, pull-downs  │
                      │                                   └──┬──────────────────┬─────┘
 rfin_p ─Cin 3.9 pF─Lg 7.1 nH─┬─Rwg─ M1a 300 um             ib_core            ib_cas
                              │       │ (Cex 0.2 pF g-s)     │                  │
            vb ──Rb 10 kohm───┘      Ls 0.9 nH            Mb (1:10 to M1a,    vcas_bias
                                      │                   M1b) -> vb          (diodes) -> cg_p, cg_n
                                     VSS
 rfout_p, rfout_n: 500 ohm port each to the mixer's bias, in parallel with mixer_load
```

Files: `circuits/` (lna_core, bias_gm, vcas_bias, coil, mixer_load, and the top level verlna.sp),
`benches/` (plain ngspice decks: sp, noise, psr, startup, tran, iip3 on a common harness), `meas/`
(Python measurements run by each bench's post), `tests/` (pytest), `signoff/` (the configuration, the
locked limits and the pending list), `doc/` (review table, design notes, run records, plots).

## Results

From the run `signoff run signoff/verlna.toml -j 8` (signoff 1.6c) of 2026-12-24, on the circuits and
benches of commit 67ed391 (circuits as of fa42121). Every figure is from the **schematic** (hand-written SPICE with estimated wire
loads; no layout exists yet). Corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C),
ff_cold (1.98 V, -40 C), ff_hot (1.98 V, 85 C). Verdict: SIGNOFF OPEN, the model row being pending.

| Row | Limit | tt | Worst (where) | Status |
|---|---|---|---|---|
| Sdd21 at 2.44 GHz (100 ohm in, 1000 ohm out) | >= 10 dB | 17.29 dB | 15.39 dB (ss_hot) | met, schematic |
| NF at 2.44 GHz (.noise) | <= 5 dB | 2.32 dB | 3.49 dB (ss_hot) | met, schematic |
| Sdd11, 2.40 to 2.48 GHz | <= -8 dB | -21.56 dB | -14.96 dB (ff_cold) | met, schematic |
| PSR, worst of 20 mismatch samples | >= 30 dB | 48.77 dB | 47.31 dB (ss_hot sample 14) | met, schematic |
| K_dd / K_cc, 0.1 to 10 GHz | >= 1 | 3.09 / 3.09 | 1.84 / 1.84 (ff_cold) | met, schematic |
| \|delta\|_dd / \|delta\|_cc | <= 1 | 0.970 / 0.971 | 0.980 / 0.980 (ff_cold) | met, schematic |
| start-up settling error | <= 5 % | 6.6e-6 % | 2.7e-5 % (ss_cold) | met, schematic |
| power (tt only) | <= 10.8 mW | 8.59 mW | | met, schematic |
| transient gain, enabled from its pin | >= 10 dB | 17.29 dB | 15.39 dB (ss_hot) | met, schematic |
| model Sdd21 error | <= 1 dB | | | pending: no model yet |
| IIP3 (stretch) | >= -10 dBm | -0.67 dBm | -3.69 dBm (ff_hot) | met, schematic |
| PSR (stretch) | >= 40 dB | 48.77 dB | 47.31 dB (ss_hot sample 14) | met, schematic |

Supply current 4.77 mA at tt (3.52 mA ss_cold to 7.00 mA ff_hot); peak gain at 2.405 GHz at tt.
The plots are from the same run, schematic, at tt: the S-parameters (written by meas/sparams.py from
the sp run) and the supply-to-output gain of the 20 mismatch samples (meas/plot_psr.py from the psr
runs). The coils' assumed 0.5 % mismatch sets the worst sample (doc/runs/r2-psr-coil-mismatch.md).

![S-parameters at tt](doc/sparams_tt.png)
![Supply rejection at tt](doc/psr_tt.png)

What is not built yet (the drawn core and its extracted rows, the model and its bench, two of the three
planted faults, the crossings run, the datasheet) is listed in `signoff/pending`, which CI prints.

## Use

    make sp                 # the main job: mixed-mode Touchstone file, K and delta from 0.1 to 10 GHz
                            # and a PNG under build/sp/ (typical corner by default;
                            # e.g. make sp CORNER=ss TEMP=-40 VDD=1.62)
    make check              # the tests, then signoff on every configuration, then the pending list

`make help` lists the other benches (noise, psr, startup, tran, iip3). The first target that needs
Python makes its venv under build/ from requirements.txt.

This project needs, on the machine: ngspice, the SKY130 kit under `$PDK_ROOT`, Python 3.11 or later,
and **signoff**, the project's sign-off command. signoff runs every bench at every corner and mismatch
sample, holds each figure to the locked limits and ends with one verdict line; only a last line of
`SIGNOFF PASS` is signed off (SIGNOFF OPEN means that all that failed is on the pending list). CI runs
`.ci/run`, which installs what is missing and runs `make check`.
