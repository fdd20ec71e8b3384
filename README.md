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
(plain ngspice decks: sp, noise, psr, startup, tran, iip3, wake, op, compress, model_ac and
noise_devices on a common harness, and core_mirror for the core alone), `meas/` (Python measurements
run by each bench's post, the model bench and the plot scripts), `model/` (the SystemVerilog model,
its Icarus benches and the parameter files of each corner), `tests/` (pytest, and the planted
faults), `signoff/` (the configurations, the locked limits and the pending list), `doc/` (the
datasheet, review table, design notes, run records, plots).

## Results

Every row is met at all five corners on the extracted core: `signoff run signoff/verlna.toml -j 6`
(run M, 2026-12-24, commit ac09766, signoff 1.6c) ends SIGNOFF PASS, and
`signoff run signoff/lna_core.toml` passes the drawn core's DRC, LVS and mirror-ratio row. The planted
faults (the start-up kick, Ls typed as 9 nH in one half, a layout slip that joins the two halves'
drains) are caught. The worst corner of each main row in run M:

| Row | Limit | tt | Worst (corner) |
|---|---|---|---|
| Sdd21 at 2.44 GHz (100 ohm in, 1000 ohm out) | >= 10 dB | 14.89 dB | 12.76 dB (ss_hot) |
| NF at 2.44 GHz (.noise) | <= 5 dB | 2.87 dB | 4.24 dB (ss_hot) |
| Sdd11, 2.40 to 2.48 GHz | <= -8 dB | -19.19 dB | -15.27 dB (ss_cold) |
| PSR, worst of 20 mismatch samples | >= 30 dB | 60.24 dB | 59.19 dB (ff_cold) |
| model Sdd21 error | <= 1 dB | 0.0011 dB | 0.0020 dB (ff_hot) |

The datasheet, [doc/datasheet.md](doc/datasheet.md), holds every figure with its source (model,
schematic or extracted), the run that made it, the limit and the margin, the figures beyond the
locked rows (isolation, mode conversion, GA, noise by device, P1dB, supply current with EN low), the
plots and the model's parameters and limits. The review table is doc/design_review.rst, the design
notes are in doc/notes/ and the run records in doc/runs/.

verlna has no digital logic: EN is a CMOS input buffered inside bias_gm, so there is no synthesized
part, no OpenROAD flow and no logic fault.

## Use

    make sp                 # the main job, on the amplifier as built (the core's extraction): mixed-mode
                            # Touchstone file, K and delta from 0.1 to 10 GHz and a PNG under build/sp/
                            # (typical corner by default; e.g. make sp CORNER=ss TEMP=-40 VDD=1.62)
    make sp EXTRACTED=0     # the same on the schematics
    make layout             # build/layout/lna_core.gds from layout/lna_core.tcl
    make model              # the model bench at one corner: parameters from transistor runs, then
                            # the model in Icarus against them
    make model-sweeps       # the model's compression and blocker sweeps at tt, ss_cold, ff_hot
    make check              # the layout, the tests, then signoff on every configuration, a check that
                            # each of its runs simulated the core's extraction, the model's Icarus
                            # check on each corner's parameters, then the pending list

On the extracted core, a bench target first draws the core when build/layout/lna_core.gds is
missing or older than layout/lna_core.tcl. Its results go to build/BENCH/CORNER_TEMP_VDD_extracted/
(for example build/sp/tt_27_1.8_extracted/), and to the same folder without the suffix for
EXTRACTED=0.

`make help` lists the other targets (noise, psr, startup, tran, iip3, wake, op, model-check,
model-params, noise-devices, datasheet-plots). The first target that needs Python makes its venv under
build/ from requirements.txt.

This project needs, on the machine: ngspice, Magic, netgen, KLayout, Icarus Verilog (iverilog and
vvp, -g2012), the SKY130 kit under `$PDK_ROOT`, Python 3.11 or later, and **signoff**, the project's sign-off command. signoff runs every bench at
every corner and mismatch sample, checks the drawn core's DRC and LVS, holds each figure to the locked
limits and ends with one verdict line; only a last line of `SIGNOFF PASS` is signed off (SIGNOFF OPEN
means that all that failed is on the pending list, which is now empty). CI runs `.ci/run`, which
installs what is missing and runs `make check`. On a clean clone with an empty HOME and 8 cores it
took 7 min 44 s on commit ac09766 (the tests 72 s, the drawn core's sign-off about 20 s, the rows
5 min 13 s with the faults, the model's Icarus checks 30 s).
