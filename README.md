# verlna

verlna is a 2.4 GHz low-noise amplifier hard macro in SKY130 (1.8 V devices) for a microcontroller's
receiver. Its main figure is supply rejection. The amplifier is pseudo-differential, two matched
inductively degenerated cascode halves, so ripple on VDD reaches both outputs alike and only the
halves' mismatch turns it into a differential signal. The load coils take their supply through an RC
filter, which the halves' signal currents leave alone because they cancel at its node. A constant-gm
reference with a start-up that acts at DC and an enable pin biases both halves. A mirror feeds the
input gates through res_high_po resistors, and a diode stack sets the cascode gates. A low-gain mode
for strong signals, selected by the pin hg (high gain when high), switches a resistive pad of about
10 dB in ahead of the input transistors, where the amplifier compresses; its bypass switches sit in
isolated p-wells, so that their junctions stay out of the match and the noise figure. The coils are lumped models
of the kit's spirals (Q = 10 at 2.44 GHz, 27 C, with the spirals' own capacitance) outside the macro.
The macro, verlna_macro (340 x 323 um), is drawn whole in Magic: four blocks (the core, the
constant-gm reference, the cascode-gate bias and the input pad) and its own cell with the MIMs, the
resistors and the wiring, with pins for the six coils. Every row is judged on its extraction, the
locked ones in hg.

```
 one half (p; the n half is its mirror image)

                                                          VDD
                                                           │
                                                         RF 20 ohm ── vdl ── CF 20 pF ── VSS
                                                           │
                                                         Ld 9.8 nH (coil, both halves on vdl)
                                                           ├── d_p ──Cout 1.5 pF── rfout_p
                                                         M2a  (gate cg_p: vcas feed, MIM)
                                                           │
 rfin_p ─Cin 16.5 pF─in_pad─Cpo 18.6 pF─Lg 5.4 nH─┬─Rwg─ M1a 300 um (Cex 0.2 pF g-s)
                                                   │       │
                              vb ──Rb 10 kohm──────┘   Ls 0.9 nH
                                                           │
                                                          VSS

 shared by both halves
   bias_gm (en)       constant-gm, K = 8, start-up acting at DC, PMOS mirrors, pull-downs
                      -> ib_core -> Mb (7.5:1 to M1a, M1b), Mr, Ms -> vb
                      -> ib_cas  -> vcas_bias (diodes) -> cg_p, cg_n
   in_pad (hg, en)    a T pad of 10 dB a half, its bypass switch on in hg, its shunt arms on in lg;
                      its nodes sit at vdd/4 behind Cin and Cpo; each bypass in an isolated
                      p-well fed from vdd/4, over a deep n-well on vdl
   drawn: lna_core (M1a/b, M2a/b, Mb, Mr, Ms), bias_gm, vcas_bias, in_pad
 rfout_p, rfout_n: 500 ohm port each to the mixer's bias, in parallel with mixer_load
```

Files: `circuits/` (lna_core, bias_gm, vcas_bias, in_pad, the macro verlna_macro.sp and its own cell
verlna_route.sp, coil, mixer_load, and the top level verlna.sp: the macro and its six coils),
`layout/` (lna_core.tcl, bias_gm.tcl, vcas_bias.tcl and in_pad.tcl, the Magic scripts that draw each
block, verlna_macro.tcl, which places them and draws the route, cell_gds.py, which copies the route
out of the macro's GDS, extract.tcl and merge_fingers.py, which write the flat extractions that the
rows simulate for lna_core and in_pad, and the plot script), `benches/`
(plain ngspice decks: sp, noise, psr, startup, tran, iip3, wake, op, compress, mode, model_ac, model_mm and
noise_devices on a common harness, core_mirror for the core alone and macro_idd for the macro),
`meas/` (Python measurements
run by each bench's post, the model bench and the plot scripts), `model/` (the SystemVerilog model,
its Icarus benches and the parameter files of each corner), `tests/` (pytest, and the planted
faults), `signoff/` (the configurations, the locked limits and the pending list), `doc/` (the
datasheet, review table, design notes, run records, plots).

## Results

Every row but one is met at all five corners on the macro drawn whole, the locked ones in hg and the
low-gain mode's and the model's own in lg and hg. The project's own row wake_us, the time from the
rise of EN until the supply current stays within 2 % of its settled value, misses its 1.2 us at four
corners and stands in signoff/pending as unmet (doc/notes/wake-settled-window.md); the specification
sets no wake time. Run S, the clean clone's `.ci/run` on commit dd877d1 (2026-12-25, signoff 1.6c,
`signoff run -j 8` on every configuration), signed off every configuration with a wake run that read
the settled current too early. Run T, `signoff run signoff/verlna.toml -j 8` on commit 487f117, is
the same circuit with a wake run that holds each rise of EN for 12 us. signoff/verlna.toml, whose
rows simulate the four drawn blocks and the macro's own cell verlna_route (its MIMs, resistors and
wiring) from their extractions, then ends SIGNOFF OPEN with wake_us the one row open, and its other
rows' figures, the model's aside, equal run S's as stated here. In run S, signoff/verlna_macro.toml
passes the whole macro's DRC, LVS and LEF check and its row (the supply current with the coils
attached, 3.42 to 7.54 mA); signoff/lna_core.toml, bias_gm.toml, vcas_bias.toml and in_pad.toml pass
each drawn block's DRC, LVS and own row (the mirror ratio, the reference current, the cascode-gate
voltage, the pad's loss in lg). The planted faults are caught: in signoff/verlna.toml the start-up
kick drawn with its source on the wrong track (layout/bias_gm.tcl), Ls typed as 9 nH in one half and
the macro's hg pin tied to vdd (the top level); in the macro's configuration the vb decoupling's tab
cut short (layout/verlna_macro.tcl); in the blocks' own configurations a layout slip in each (the
halves' drains joined, RS bypassed, a diode's source tie on the bias input, a shunt switch's gate
resistor on the wrong phase of hg). The worst corner of each main row in run S, and in run T for the
wake time and the model's rows:

| Row | Mode | Limit | tt | Worst (corner) |
|---|---|---|---|---|
| Sdd21 at 2.44 GHz (100 ohm in, 1000 ohm out) | hg | >= 10 dB | 14.75 dB | 12.49 dB (ss_hot) |
| NF at 2.44 GHz (.noise) | hg | <= 5 dB | 3.18 dB | 4.67 dB (ss_hot) |
| Sdd11, 2.40 to 2.48 GHz | hg | <= -8 dB | -15.53 dB | -13.08 dB (ff_cold) |
| PSR, worst of 20 mismatch samples | hg | >= 30 dB | 53.97 dB | 51.98 dB (ff_cold) |
| model Sdd21 error | hg | <= 1 dB | 0.0008 dB | 0.0011 dB (ff_hot) |
| model desensitization error, blocker at 2.14 or 2.94 GHz | hg | <= 1 dB | 0.28 dB | 0.63 dB (ss_cold) |
| wake time from EN, current within 2 % | hg | <= 1.2 us | 1.52 us | 2.95 us (ss_cold), not met |
| gain step, Sdd21 in hg less Sdd21 in lg | both | 8 to 14 dB | 9.73 dB | 9.29 dB (ss_hot) |
| Sdd11, 2.40 to 2.48 GHz | lg | <= -8 dB | -15.66 dB | -13.84 dB (ss_hot) |
| input P1dB | lg | >= -5 dBm | 1.67 dBm | -0.20 dBm (ff_hot) |
| PSR, worst of 20 mismatch samples | lg | >= 30 dB | 44.91 dB | 42.57 dB (ff_cold) |
| gain settled after an hg edge | both | <= 1 us | 0.151 us | 0.197 us (ss_cold) |
| supply current step at a mode change | both | <= 5 % | 2.25 % | 3.44 % (ff_cold) |
| model gain error in lg | lg | <= 1 dB | 0.0003 dB | 0.0026 dB (ff_hot) |
| supply current of the macro alone, coils attached | hg | 3 to 8 mA | 4.99 mA | 3.42 mA (ss_cold) |

The rows that moved when the macro was drawn whole, and why, are in doc/runs/macro-drawn.md: the
MIMs' bottom plates on the input pins and the route's wiring ahead of M1 cost 0.32 dB of NF at
ss_hot, whose margin is now 0.33 dB, and detune the input match by 1.8 dB at its worst corner.

The worst PSR of 20 samples depends on the draw: over five sets of draws at ff_cold it lies between
52.2 and 56.7 dB in hg on the circuit with the core alone drawn (doc/runs/psr-seeds.md).

The datasheet, [doc/datasheet.md](doc/datasheet.md), holds every figure with its source (model,
schematic or extracted), the run that made it, the limit and the margin, the figures beyond the
locked rows (isolation, mode conversion, GA, noise by device, P1dB, supply current with EN low), the
plots, the low-gain mode's figures, and the model's parameters and limits. The review table is doc/design_review.rst, the design
notes are in doc/notes/ and the run records in doc/runs/.

verlna has no digital logic: EN and hg are CMOS inputs buffered inside the macro, so there is no
synthesized part, no OpenROAD flow and no logic fault.

## Use

    make sp                 # the main job, on the amplifier as built (the blocks' extractions): mixed-mode
                            # Touchstone file, K and delta from 0.1 to 10 GHz and a PNG under build/sp/
                            # (typical corner by default; e.g. make sp CORNER=ss TEMP=-40 VDD=1.62)
    make sp EXTRACTED=0     # the same on the schematics
    make macro              # the macro's views: build/layout/verlna_macro.gds and verlna_macro.lef
                            # (and verlna_route.gds, its own cell), drawing the blocks first
    make layout             # build/layout/NAME.gds from layout/NAME.tcl for lna_core, bias_gm,
                            # vcas_bias and in_pad, beside it NAME.spice, its flat extraction with
                            # each transistor's fingers merged (layout/extract.tcl, merge_fingers.py),
                            # then the macro as make macro does
    make model              # the model bench at one corner: parameters from transistor runs, then
                            # the model in Icarus against them
    make model-sweeps       # the model's compression and blocker sweeps at tt, ss_cold, ff_hot
    make check              # the layout, the tests, then signoff on every configuration, a check that
                            # each of its runs simulated the blocks' extractions, the model's Icarus
                            # check on each corner's parameters, then the pending list

On the extractions, a bench target first draws each block whose build/layout/NAME.gds is missing
or older than layout/NAME.tcl, then the macro if its GDS is older than its script or a block's. Its results go to build/BENCH/CORNER_TEMP_VDD_extracted/
(for example build/sp/tt_27_1.8_extracted/), and to the same folder without the suffix for
EXTRACTED=0.

`make help` lists the other targets (noise, psr, startup, tran, iip3, op, model-check,
model-params, noise-devices, datasheet-plots). The first target that needs Python makes its venv under
build/ from requirements.txt.

This project needs, on the machine: ngspice, Magic, netgen, KLayout, Icarus Verilog (iverilog and
vvp, -g2012), the SKY130 kit under `$PDK_ROOT`, Python 3.11 or later, and **signoff**, the project's sign-off command. signoff runs every bench at
every corner and mismatch sample, checks the drawn blocks' DRC and LVS, holds each figure to the locked
limits and ends with one verdict line; only a last line of `SIGNOFF PASS` is signed off (SIGNOFF OPEN
means that all that failed is on the pending list, which now holds the unmet row wake_us and two
'tool:' rows: signoff labels
rows "met on the schematic" that ran on the drawn blocks' extractions, and meas/netlists.py checks every run
folder in its place; and signoff cannot take the macro as the one listed cell while the locked rows name
its blocks, so the rows' configuration lists the macro's parts, doc/notes/macro-listed-as-parts.md). CI runs `.ci/run`, which installs what is missing and runs `make check`; both
print each stage's time as it ends. CI must take at most 15 min on an idle 8-core machine and at
most 30 min on the machine it runs on. Each transistor deck runs once a corner (the rows on the wake,
mode and compress decks read the model bench, which runs them two decks at a time), and the tests
run in parallel. On a clean clone with an empty HOME and 8 cores, `.ci/run` took 10 min 55 s on
commit dd877d1 (the macro drawn whole, run S), 6 min 50 s of it in the rows and faults of
signoff/verlna.toml.
[doc/runs/ci-time.md](doc/runs/ci-time.md) holds the stage times and what each change saved.
