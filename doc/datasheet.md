# verlna datasheet

verlna is a 2.4 GHz low-noise amplifier hard macro for the receiver of a wireless microcontroller,
in SKY130 with its 1.8 V devices. It amplifies the differential signal from the antenna's balun or
matching network and drives the gates of the following mixer. Its main figure is supply rejection:
ripple from the microcontroller's digital core on VDD appears at the differential output at least 51.9 dB
below the wanted signal's gain, in the worst of 20 mismatch samples at every corner (run S, the macro
drawn whole and extracted; 52.2 to 56.7 dB at ff_cold over five sets of draws on the circuit with the
core alone drawn, doc/runs/psr-seeds.md).

## The macro

verlna_macro is 340.0 x 323.0 um (0.1098 mm2), everything on the chip but the six coils: the drawn
core, bias reference, cascode-gate bias and input pad, and its own cell verlna_route with the MIMs,
the resistors and the wiring between them, drawn by layout/verlna_macro.tcl mirror-symmetric about
the vertical axis (the p half on the left). From the bottom: the input DC blocks Cin (their bottom
plates on the rfin pins), the pad, the DC blocks Cpo, the core with the gate feeds Rb and the
gate-source MIMs Cex beside it, vcas_bias with each cascode gate's MIM beside its half of the
cascode row, bias_gm, and the supply filter's resistor under the vdl bar along the top edge; the
filter's MIMs CF sit in the top corners next to the vdl pins, and the decoupling of vb and of the
pad's shunt arms in the channel about the axis, which carries the supply, bias and control lines on
fifth metal. It has zero DRC errors (KLayout's deck and Magic's full rules) and matches
circuits/verlna_macro.sp in LVS (run S, signoff/verlna_macro.toml).

![verlna_macro, 340 x 323 um](verlna_macro_layout.png)

Pins (um from the lower left corner; each is the labelled piece of a line that runs on into the macro):

| Pin | Side | Layer | Position | Connect it to |
|---|---|---|---|---|
| rfin_p, rfin_n | bottom | met5 | x 10.28 to 14.28; x 325.72 to 329.72 | the RF input pads (50 ohm a side) |
| vss | bottom, left, right | met5 | x 150.0 to 153.0 and 187.0 to 190.0 at the bottom; y 180.4 to 182.4 at each side | ground; the side pieces are the degeneration coils' ground ends |
| hg | bottom | met5 | x 158.4 to 160.4 | the gain control (CMOS) |
| vdd | bottom | met5 | x 174.0 to 177.2 | 1.8 V analog supply |
| en | bottom | met5 | x 178.8 to 181.2 | the enable (CMOS) |
| pw_p, pw_n | left, right | met5 | y 88.15 to 89.85 | nothing: the pad's isolated p-wells, pins for the simulation's well diodes |
| a_p, a_n | left, right | met5 | y 168.5 to 170.7 | the gate coil's outer end |
| g_p, g_n | left, right | met5 | y 176.2 to 178.2 | the gate coil's inner end |
| s_p | left | met5 | y 185.85 to 187.85 | the degeneration coil (its other end on vss) |
| s_n | right | met5 | y 187.45 to 189.45 | the degeneration coil |
| d_p | left | met5 | y 195.7 to 197.7 | the load coil (its other end on vdl) |
| d_n | right | met5 | y 197.35 to 199.35 | the load coil |
| vdl | top (the bar's ends, left and right) | met5 | y 319.0 to 323.0 | both load coils' supply ends, and nothing else |
| rfout_p, rfout_n | top | met4 | x 91.36 to 93.36; x 246.64 to 248.64 | the mixer's gates, with 500 ohm a side to its gate bias |

The coils, one of each a half, as the runs assume them (circuits/coil.sp; Q = 10 at 2.44 GHz and
27 C, its resistance rising with the top metal's sheet resistance and 3.5e-3 /K, the capacitances
scaled per nH from the kit's spiral of reference):

| Coil | Between | L | Winding capacitance | To the substrate, each end | Self-resonance (model, tt, run S's sp bench) | Spiral of reference |
|---|---|---|---|---|---|---|
| Lg | a and g | 5.4 nH | 112 fF | 122 fF | 6.48 GHz | sky130_fd_pr__ind_05_220 |
| Ls | s and vss | 0.9 nH | 4.9 fF | 31.8 fF | 75.5 GHz | sky130_fd_pr__ind_03_90 |
| Ld | vdl and d | 9.8 nH | 203 fF | 221 fF | 3.57 GHz | sky130_fd_pr__ind_05_220 |

Each coil must have at least that Q at 2.44 GHz. Ld is tuned with its own winding capacitance and the
drain's, so a coil of another capacitance needs its L set again so that the tank peaks at 2.44 GHz;
likewise Lg with the input's capacitance for the match. The halves' coils must match: the runs
assume 0.5 % (sigma) between them, and the load coils' mismatch sets the supply rejection. The gate
resistance estimate Rwg (2.22 ohm) sits in the simulation's top level at the g pins; it is not a part
to fit.

The views, each made from the sources here (build/ is never committed):

| View | File | How it is made |
|---|---|---|
| GDS | build/layout/verlna_macro.gds | `make macro` (layout/verlna_macro.tcl on the four blocks' scripts) |
| LEF | build/layout/verlna_macro.lef | `make macro` (Magic's lef write with obstructions over all but the pins) |
| SPICE netlist | circuits/verlna_macro.sp, hand-written; the extraction in build/extracted/verlna_macro.spice | the schematic as is; `signoff extract signoff/verlna_macro.toml verlna_macro` |
| SystemVerilog model | model/verlna_model.sv and model/params/verlna_CORNER.svh | `make model-params` after `signoff run signoff/verlna.toml` (see The model) |
| Touchstone | build/sp/verlna_mm_CORNER_TEMPC_VDDV_extracted.s4p, mixed mode | `make sp` (CORNER, TEMP, VDD as needed) |

The amplifier is pseudo-differential. Two matched halves, each an inductively degenerated
common-source transistor under a common-gate cascode with an inductive load, share nothing but the
bias and the load coils' supply filter, so ripple on VDD reaches both outputs alike and only the
halves' mismatch turns it into a differential signal. The load coils take their supply through an RC
filter (20 ohm, 20 pF), which the halves' signal currents leave alone because they cancel at its
node. A constant-gm reference with a start-up that acts at DC and an enable pin biases both halves.
A mirror feeds the input gates through 10 kohm res_high_po resistors, and a diode stack sets the
cascode gates. verlna has no digital logic: EN and hg are CMOS inputs buffered by inverters inside
the macro, so it has no synthesized part, no OpenROAD flow and no logic fault.

For strong signals your receiver's gain control can select a low-gain mode (lg) by taking hg low.
The amplifier compresses at its input transistors' gates, so the mode attenuates ahead of them: a
resistive T pad of about 10 dB a half (in_pad), matched to 50 ohm, sits between the input DC blocks
and is bypassed by a series switch in high gain (hg). The pad's nodes are held at vdd/4 behind the DC
blocks, so that the pins' swing at the lg compression point takes no switch terminal or junction
below vss. Each bypass switch sits in an isolated p-well over a deep n-well, its body fed from the
pad's level through 50 kohm, so that its junctions follow the channel at RF and load neither the
match nor the noise figure; the deep n-wells take the load coils' filtered supply. The pad draws no signal current from the supply, so a mode change leaves the bias alone.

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
   drawn core (lna_core): M1a/b, M2a/b, Mb, Mr, Ms
 rfout_p, rfout_n: 500 ohm port each to the mixer's bias, in parallel with mixer_load
```

Four blocks are drawn in Magic, each by its own script on the kit's device generators
(layout/NAME.tcl, `make layout`), and placed with the macro's own cell verlna_route by
layout/verlna_macro.tcl (`make macro`). Every row simulates their extractions (capacitance only):
lna_core and in_pad from make layout's flat extraction with each transistor's fingers merged into one
device (layout/extract.tcl, layout/merge_fingers.py), which signoff matches against the schematic,
and bias_gm, vcas_bias and verlna_route from signoff's own. signoff judges a row about a block only
on a bench that holds the block outside any listed cell, so signoff/verlna.toml lists the macro's
parts rather than the macro (doc/notes/macro-listed-as-parts.md); signoff/verlna_macro.toml matches
the whole macro against its schematic. The blocks' sizes are the bounding boxes of their GDS:

| Block | Size (um) | Area (um2) | Matching drawn |
|---|---|---|---|
| lna_core | 81.7 x 20.0 | 1634.8 | M1a/b and M2a/b mirror images about the axis; Mb, Mr, Ms between them |
| bias_gm | 80.4 x 52.1 | 4182.2 | MN1 and MN2 (1:8) interdigitated about a common centroid with dummies; the PMOS mirror in one row, MP3 to MP2 common-centroid; RS and RC side by side |
| vcas_bias | 99.3 x 40.6 | 4024.6 | the diode stack's two devices side by side across the axis, over its MIM; the cascode gates' MIMs mirror images, their feed resistors end to end |
| in_pad | 227.8 x 18.9 | 4305.2 | the halves mirror images about the axis, the switches beside their gate resistors, each bypass in an isolated p-well over a deep n-well; the buffers and the divider on the axis |

The coils are lumped models of the kit's spirals with Q = 10 at 2.44 GHz and their own capacitance,
outside the macro in the top level (circuits/verlna.sp), with Rwg at the gate pins. The pad's well
diodes sit in the top level too, sized from the drawn wells, because Magic extracts none. The route's
extraction holds the wiring's capacitance to the substrate and between its own nets, but not that to
the blocks' inner nets.

![The drawn core](lna_core_layout.png)

![The drawn bias reference](bias_gm_layout.png)

![The drawn cascode-gate bias](vcas_bias_layout.png)

![The drawn input pad](in_pad_layout.png)

## Pins

| Pin | Direction | Level | Connect it to |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | the receiver's 1.8 V analog supply; at least 51.9 dB of the ripple on it is rejected at the differential output in hg (42.5 dB in lg), worst of 20 mismatch samples (run S, extracted); over five sets of draws at ff_cold on the circuit with the core alone drawn the worst lies between 52.2 and 56.7 dB (44.0 and 47.7 dB in lg) |
| vss | ground | 0 V | the receiver's analog ground |
| en | input | CMOS, 0 or VDD | high enables the amplifier; low turns the bias off (nanoamperes drawn) |
| hg | input | CMOS, 0 or VDD | high gain when high; low switches the 10 dB input pad in (lg). With EN low it draws no current either way |
| rfin_p, rfin_n | RF input | AC-coupled (16.5 pF inside) | a 100 ohm differential source, 50 ohm a side (balun or matching network) |
| rfout_p, rfout_n | RF output | AC-coupled (1.5 pF inside) | the mixer's gates, with 500 ohm a side to the mixer's gate bias (0.55 V) |

## Operating conditions

| Condition | Range |
|---|---|
| supply VDD | 1.62 to 1.98 V (1.8 V typical) |
| junction temperature | -40 to 85 C (27 C typical) |
| band | 2.40 to 2.48 GHz, centre 2.44 GHz |
| source | 100 ohm differential (50 ohm a side), 25 ohm common mode |
| load | 1000 ohm differential (500 ohm a side) in parallel with the mixer's gates, 250 ohm common mode |

The five corners of every figure below are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot
(1.62 V, 85 C), ff_cold (1.98 V, -40 C) and ff_hot (1.98 V, 85 C).

## Results

The figures come from runs with signoff 1.6c and ngspice in hsa mode:

- **Run T** (extracted): `signoff run signoff/verlna.toml -j 8` on commit 487f117, 2026-12-25, on
  run S's circuits with the wake run that holds each rise of EN for 12 us. Verdict: SIGNOFF OPEN, 26
  of 27 rows and 3 of 3 planted faults caught. The row wake_us is not met and stands in
  signoff/pending. The other rows' figures equal run S's as this datasheet states them, except the
  model's comparisons with the transistors, which moved by under 0.01 dB, because the model now
  waits out a longer wake time before its tones.
- **Run S** (extracted): the clean clone's `.ci/run` (empty HOME, 8 cores) on commit dd877d1,
  2026-12-25, which runs `signoff run -j 8` on every configuration. In signoff/verlna.toml every row
  simulates the macro drawn whole: the four blocks (lna_core, bias_gm, vcas_bias, in_pad) and the
  macro's own cell verlna_route (MIMs, resistors, wiring), each from its layout (Magic, capacitance
  only); the coils are lumped models. Verdict: SIGNOFF PASS, 27 of 27 rows and 3 of 3 planted faults
  caught. signoff/verlna_macro.toml (the macro alone at tt, ss_cold and ff_hot): zero DRC errors, an
  LVS match, the LEF checked, its row met and its planted layout fault caught, SIGNOFF PASS; the four
  blocks' own configurations SIGNOFF PASS each. The rows that moved from run R are in
  doc/runs/macro-drawn.md.
- **Run R** (extracted): `signoff run signoff/verlna.toml -j 8` on commit e5cb586, 2026-12-25, with
  the four blocks drawn and the top level's MIMs, resistors and wiring on their schematics. SIGNOFF
  PASS, 27 of 27 rows; the figures that moved from run Q to it are in doc/runs/drawn-blocks.md.
- **Run L** (layout): `signoff run` on each drawn block's own configuration (signoff/lna_core.toml,
  bias_gm.toml, vcas_bias.toml, in_pad.toml, `-j 2` each) on commit 09ac58a, 2026-12-24, each block
  alone at tt, ss_cold and ff_hot. Each has zero DRC errors, an LVS match, its own row met and its
  planted layout fault caught. Verdict: SIGNOFF PASS on all four, and again in run S.
- **Run U** (schematic): `make noise-devices` on the circuits of commit dd877d1 (run S's),
  2026-12-25, the noise by device and NF from 1.5 to 3.5 GHz at tt and ss_hot on the schematic,
  because the extraction renames the core's transistors.

The model's figures are from run T's model bench. NF is always from ngspice's .noise analysis with
the source at 290 K. The margin is taken at the worst corner. The locked rows are judged in high
gain (hg high).

| Figure | Source | Run | Limit | tt | Worst (corner) | Margin |
|---|---|---|---|---|---|---|
| Sdd21 at 2.44 GHz | extracted | S | >= 10 dB | 14.75 dB | 12.49 dB (ss_hot) | 2.49 dB |
| NF at 2.44 GHz (.noise) | extracted | S | <= 5 dB | 3.18 dB | 4.67 dB (ss_hot) | 0.33 dB |
| Sdd11, 2.40 to 2.48 GHz | extracted | S | <= -8 dB | -15.53 dB | -13.08 dB (ff_cold) | 5.08 dB |
| PSR, worst of 20 mismatch samples, 1 MHz to 3 GHz | extracted | S | >= 30 dB | 53.97 dB | 51.98 dB (ff_cold) | 21.98 dB |
| K_dd, 0.1 to 10 GHz | extracted | S | > 1 | 6.45 | 3.66 (ff_cold) | 2.66 |
| K_cc, 0.1 to 10 GHz | extracted | S | > 1 | 4.29 | 3.15 (ff_cold) | 2.15 |
| \|delta\|_dd, 0.1 to 10 GHz | extracted | S | < 1 | 0.965 | 0.968 (ff_cold) | 0.032 |
| \|delta\|_cc, 0.1 to 10 GHz | extracted | S | < 1 | 0.938 | 0.950 (ff_cold) | 0.050 |
| start-up settling error, 2 us after a 10 us ramp | extracted | S | <= 5 % | 2.12 % | 2.12 % (tt) | 2.88 % |
| supply power, enabled, no signal | extracted | S | <= 10.8 mW | 8.85 mW | (tt only) | 1.95 mW |
| transient gain, enabled from its pin | extracted | S | >= 10 dB | 14.84 dB | 12.40 dB (ss_hot) | 2.40 dB |
| \|model Sdd21 - transistor Sdd21\| | model | T | <= 1 dB | 0.0008 dB | 0.0011 dB (ff_hot) | 0.999 dB |
| \|model - transistor\| loss of a -60 dBm tone's gain beside a blocker at 2.14 or 2.94 GHz, 3 dB below the blocker's P1dB | model | T | <= 1 dB | 0.28 dB | 0.63 dB (ss_cold) | 0.37 dB |
| IIP3, two tones at 2.40 and 2.44 GHz (stretch) | extracted | S | >= -10 dBm | 1.99 dBm | -1.59 dBm (ff_cold) | 8.41 dB |
| PSR (stretch) | extracted | S | >= 40 dB | 53.97 dB | 51.98 dB (ff_cold) | 11.98 dB |
| wake_peak_ratio, peak over settled IDD after EN rises | extracted | T | <= 1.5 | 1.025 | 1.088 (ff_cold) | 0.412 |
| wake time from EN, current within 2 % | extracted | T | <= 1.2 us | 1.518 us | 2.952 us (ss_cold) | not met, 1.752 us over |
| supply current of the macro alone with its coils, mean over 2.0 to 2.5 us after EN | extracted macro | S | 3 to 8 mA | 4.99 mA | 3.42 (ss_cold) to 7.54 mA (ff_hot) | 0.42 mA |
| mirror ratio, one half's current over the bias current | extracted core | L | 7 to 9 | 7.85 | 8.49 (ff_hot) | 0.51 |
| ib_core into a diode like Mb, 35 to 40 us after a supply ramp | extracted bias_gm | L | 195 to 475 uA | 302.5 uA | 218.1 uA (ss_cold) | 23.1 uA |
| cascode-gate voltage with 40 uA into ib | extracted vcas_bias | L | 0.95 to 1.35 V | 1.137 V | 1.006 V (ff_hot) | 0.056 V |
| the pad's loss in lg, 50 ohm a side, 2.44 GHz | extracted in_pad | L | 9 to 11 dB | 9.934 dB | 9.927 dB (ss_cold) | 0.927 dB |
| Sdd12 (reverse isolation) at 2.44 GHz | extracted | S | | -37.79 dB | -35.31 dB (ff_hot) | |
| Scc21 (common-mode gain) at 2.44 GHz | extracted | S | | 14.71 dB | 12.53 to 17.06 dB | |
| Sdd22 at 2.44 GHz | extracted | S | | -11.45 dB | -8.84 dB (ff_cold) | |
| GA (available gain) at 2.44 GHz | extracted | S | | 15.07 dB | 12.67 dB (ss_hot) | |
| gain peak, frequency of greatest Sdd21 | extracted | S | | 2.435 GHz | 2.425 (ss_hot) to 2.465 GHz (ff_cold) | |
| input P1dB, transistors | extracted | S | | -8.03 dBm | -10.14 dBm (ff_cold) | |
| input P1dB, model | model | T | | -8.03 dBm | -10.15 dBm (ff_cold) | |
| supply current, enabled | extracted | S | | 4.92 mA | 3.52 (ss_cold) to 7.40 mA (ff_hot) | |
| supply current, EN low | extracted | S | | 1.25 nA | 172 nA (ff_hot) | |
| NF at 2.44 GHz (.noise) | schematic | U | | 2.81 dB | 4.10 dB (ss_hot) | |

The wake time is the wake run's. EN rises and stays high for 12 us, falls for 50 ns and rises again
for another 12 us, and the settled supply current is the mean over the last microsecond of each high
period. The wake time is the time until the current stays within 2 % of that value, the worse of the
two rises. It misses the row wake_us (1.2 us, where the function row's tone starts) at four corners.
The first rise sets it, because the supply current follows the input pad's level, which charges to
vdd/4 with a time constant of 1.5 to 2.3 us after EN rises. One microsecond after EN the current is
7.1 % above its settled value at ff_cold and 5.3 % below it at ss_cold. After only 50 ns off it is
within 2 % in at most 0.75 us (ss_cold). Allow the worst wake time of the table above after EN rises
before you rely on the supply current.

Over five sets of mismatch draws at ff_cold the worst PSR of 20 samples lies between 52.2 and 56.7
dB, mean 54.3 dB on the circuit with the core alone drawn (doc/runs/psr-seeds.md), so a figure
within some 4 dB of run S's can come from the same circuit.

### Low-gain mode (hg low)

These rows are the project's own, in signoff/verlna.toml beside the locked file, and judged in lg
unless named otherwise.

| Figure | Source | Run | Limit | tt | Worst (corner) | Margin |
|---|---|---|---|---|---|---|
| gain step, Sdd21 in hg less Sdd21 in lg, 2.44 GHz | extracted | S | 8 to 14 dB | 9.73 dB | 9.29 (ss_hot) to 10.12 dB (ff_cold) | 1.29 dB |
| Sdd21 at 2.44 GHz | extracted | S | | 5.02 dB | 3.20 dB (ss_hot) | |
| Sdd11, 2.40 to 2.48 GHz | extracted | S | <= -8 dB | -15.66 dB | -13.84 dB (ss_hot) | 5.84 dB |
| K_dd, 0.1 to 10 GHz | extracted | S | > 1 | 60.5 | 37.0 (ff_cold) | 36.0 |
| K_cc, 0.1 to 10 GHz | extracted | S | > 1 | 11.8 | 11.8 (tt) | 10.8 |
| \|delta\|_dd, 0.1 to 10 GHz | extracted | S | < 1 | 0.643 | 0.725 (ff_cold) | 0.275 |
| \|delta\|_cc, 0.1 to 10 GHz | extracted | S | < 1 | 0.928 | 0.945 (ff_cold) | 0.055 |
| input P1dB, single tone 2.44 GHz | extracted | S | >= -5 dBm | 1.67 dBm | -0.20 dBm (ff_hot) | 4.80 dB |
| PSR, worst of 20 mismatch samples | extracted | S | >= 30 dB | 44.91 dB | 42.57 dB (ff_cold) | 12.57 dB |
| gain settled within 0.5 dB after an hg edge, worse edge | extracted | S | <= 1 us | 0.151 us | 0.197 us (ss_cold) | 0.803 us |
| supply current step at a mode change, 0.6 us after the edge | extracted | S | <= 5 % | 2.25 % | 3.44 % (ff_cold) | 1.56 % |
| \|model gain - transistor Sdd21\| in lg | model | T | <= 1 dB | 0.0003 dB | 0.0026 dB (ff_hot) | 0.997 dB |
| NF at 2.44 GHz (.noise) | extracted | S | | 12.94 dB | 14.13 dB (ss_hot) | |
| IIP3, two tones at 2.40 and 2.44 GHz | extracted | S | | 11.67 dBm | 8.42 dBm (ff_cold) | |
| lowest pad node at the first level above P1dB | extracted | S | | 0.169 V | 0.096 V (ss_hot) | |
| off bypass switch's Vgs there, greatest | extracted | S | | -0.320 V | -0.261 V (ss_hot) | |
| bypass terminal to its p-well there, forward, greatest | extracted | S | | 0.151 V | 0.168 V (ss_hot) | |
| p-well to deep n-well there, reverse, least | extracted | S | | 1.104 V | 0.953 V (ss_hot) | |
| bypass terminal to its p-well in the wake run, forward, greatest | extracted | T | | 0.090 V | 0.095 V (ss_hot) | |
| p-well to deep n-well in the wake run, reverse, least | extracted | T | | 1.263 V | 1.115 V (ss_hot) | |

In run S (extracted), the lg P1dB of -0.20 to 1.89 dBm keeps the Bluetooth Low Energy maximum usable
input level (-10 dBm, the Bluetooth Core Specification, Low Energy radio, receiver characteristics)
at least 9.8 dB below compression. The output P1dB is the same in both modes, since the compression
is at M1's gate. In lg the pad adds its own 9.3 to 10.1 dB to the noise figure, and the supply
rejection falls by 9.0 to 9.7 dB, about the gain step. At the lg compression point no junction of
the pad conducts: the lowest pad node stays 96 mV above vss, a bypass terminal's junction to its
p-well is at most 0.17 V forward, and each p-well stays at least 0.95 V below its deep n-well, which
sits at least 1.48 V above the substrate.

After each hg edge the pad switches within about 15 ns (the hg buffer and the 20 kohm gate
resistors), and the charge that the switches' gates inject moves the input gates for some tens of
nanoseconds: within 100 ns of the edge the supply current dips by up to 33 % after hg falls and rises
by up to 38 % after it rises (ff_cold, run R's mode runs), and the gain passes its final value by up
to 1.7 dB (ss_cold, run R) before it settles within 0.5 dB in at most 0.197 us (run S). A slow tail
(the pad's level through its 20 kohm feeds) still moves the supply current by up to 3.4 % 0.6 us
after the edge (run S). With
EN low, hg changes no current.

Sdd21 is GT here, as the source and load are the reference impedances. The common-mode gain Scc21 is
as large as the differential gain, as in any pseudo-differential stage, so the common-mode
rejection must come from the mixer that follows. Common-mode ripple is not rejected either: the
VDD-to-common-mode gain reaches -4.7 dB near 0.29 GHz (the dashed curve in the PSR plot below).

### Noise by device at 2.44 GHz (run U, schematic, .noise, hg)

| Device | tt | ss_hot |
|---|---|---|
| M1 (input transistors) | 42.2 % | 43.9 % |
| Lg (gate coils) | 31.5 % | 29.6 % |
| M2 (cascodes) | 7.3 % | 9.2 % |
| in_pad (bypass switches, pad resistors, body feeds) | 5.4 % | 5.7 % |
| Rb (gate feeds) | 2.7 % | 1.7 % |
| Rwg (gate resistance) | 5.4 % | 3.8 % |
| Ls (degeneration coils) | 2.9 % | 2.9 % |
| Ld (load coils) | 2.5 % | 3.2 % |
| bias, supply filter, well diodes, mixer | < 0.01 % | < 0.01 % |
| NF | 2.81 dB | 4.10 dB |

The shares are of the output noise in excess of the source's own. The gate coils' loss (Q = 10
assumed) is the second source after M1. With its bypass in isolated p-wells, the pad costs 0.14 dB
of NF in hg at ss_hot on the schematic and 0.08 dB extracted, against 0.50 and 0.39 dB for the first
pad (doc/runs/pad-second-cut.md, doc/runs/low-gain-mode.md). Rwg, the gate resistance estimate, sits
at the macro's gate pins since the macro is drawn whole, where it carries Cex's current too, so its
share rose from 3.0 % (run N, commit e5cb586) to 5.4 % at tt. The schematic's NF differs from the
extracted one (2.81 against 3.18 dB at tt), as the schematic carries none of the wiring capacitance
and none of the MIMs' bottom plates that the extractions add (doc/runs/macro-drawn.md).

### Plots

Mixed-mode S-parameters, K and |delta| at tt in hg (run S, written by meas/sparams.py in the sp run,
which writes the lg plot and Touchstone file beside it):

![S-parameters at tt](sparams_tt.png)

NF against frequency at tt and ss_hot (run U, meas/plot_datasheet.py):

![NF](nf.png)

VDD to differential output of the 20 mismatch samples against frequency at tt in hg (run S,
meas/plot_psr.py). The worst sample, 13 at every corner, peaks at 2.38 GHz, -39.1 dB, at the load
tanks, whose coils' assumed 0.5 % mismatch sets it (doc/runs/r2-psr-coil-mismatch.md). Which sample
is the worst depends on the draw: each device added deals the samples anew, so the worst of 20 moved
from 59.19 dB (run M, commit ac09766) to 52.82 dB (run P), 52.23 dB (run Q), 52.47 dB (run R) and
51.98 dB (run S), within the spread of 52.2 to 56.7 dB that five sets of draws give on run Q's circuits
(doc/runs/psr-seeds.md).

![PSR at tt](psr_tt.png)

The locked rows against corner, each mismatch sample shown for PSR (run S, meas/plot_datasheet.py):

![Rows against corner](rows_by_corner.png)

Single-tone compression at 2.44 GHz in both modes, the transistors' points and the model's curve, at
tt and at the corners of least gain (ss_hot) and most gain (ff_cold) (run S's model bench,
meas/plot_compression.py):

![Compression](compression.png)

`make datasheet-plots` redraws the plots from a fresh `signoff run signoff/verlna.toml` and
`make noise-devices`; `make layout-plot` draws the layout.

## The model

model/verlna_model.sv is a complex-baseband model of the amplifier for your chip-level simulation,
with I and Q as real pairs at the sample rate FS_HZ. Each sample it computes

    y = a1,m (1 + k_dd v_dd,lf) G_out(f_m(G_in,m(x))) + h_ps v_dd,rf + n_m

    f_m(u) = u (1 - c3,m |u|^2 - c5,m |u|^4)      while 3 c3,m |u|^2 + 5 c5,m |u|^4 <= 1
    f_m(u) = u P_m / |u|                          above, held at the output's peak P_m

so the output never folds back as the input rises. c5 is zero in lg. G_in,m and G_out are the selectivity of the input
network (source to M1's gate) and of the rest of the path (the cascode and the load tanks), each a
complex biquad in the sample delay, normalised to 1 at 2.44 GHz, where a baseband frequency df stands
for 2.44 GHz + df. The compression sits between them, so a blocker compresses the amplifier by the level it
reaches the gate with, not by its level at the pins. Each biquad is fitted at the corner to the
transistors' .ac response over 1.94 to 2.94 GHz at a sample rate of 2 GHz (meas/selectivity.py), so
FS_HZ must be 2e9: the model stops at elaboration with any other rate. The fits include one sample of
delay each, so the output lags the input by 1 ns more than the transistors'. m is the mode: a1, c3, c5 and the noise have a set
for hg and one for lg, while k_dd and h_ps, the supply's paths, are one set (the nominal supply path
differs by under 1 dB between the modes). After an edge of hg the old mode's set is held for
MODE_FALL_US (hg falling) or MODE_RISE_US (hg rising), the transistors' settling times from the mode
run, and the new set then takes over at once. The signals are power waves in sqrt(W): |x|^2 is
the available power of the differential source (RMS) and |y|^2 the power delivered to the 1000 ohm
differential load, so a1 is Sdd21 at 2.44 GHz and the differential output voltage is y sqrt(1000 ohm).
v_dd,lf is the slow deviation of VDD from its nominal value (V), and v_dd,rf the complex envelope of
supply ripple near the carrier (V). n is white complex Gaussian noise with
E|n_m|^2 = (F_m - 1) k T0 FS_HZ |a1,m|^2, F_m being the mode's NF at the corner from .noise, drawn by a seeded
generator (xorshift with Box-Muller), so a run repeats exactly for one SEED.

| Port | Direction | Meaning |
|---|---|---|
| clk | input | sample clock at FS_HZ |
| rst_n | input | synchronous reset, active low; clears the outputs and reseeds the noise |
| en | input | the EN pin; the output is zero until WAKE_US after en rises |
| hg | input | the hg pin; selects the parameter set, after MODE_FALL_US or MODE_RISE_US |
| x_i, x_q | input (real) | input power wave, sqrt(W) |
| vdd_lf | input (real) | slow supply deviation, V |
| vdd_rf_i, vdd_rf_q | input (real) | supply ripple envelope near the carrier, V |
| y_i, y_q | output (real) | output power wave into 1000 ohm, sqrt(W) |
| idd_a | output (real) | supply current, A (IDD_MA with en high, IOFF_UA with en low) |
| ready | output | high once the wake time has passed with en high |

The model bench (`make model`, and every `signoff run`) sets the parameters at each corner from
transistor runs on the extracted core. a1 and k_dd (the relative gain change per volt of supply,
from Sdd21 at VDD - 50 mV and + 50 mV) come from .ac, h_ps from the 20 fixed-seed mismatch runs
(the sample of greatest magnitude, as a part without mismatch would show almost none), c3 and c5
from the transistors' single-tone compression in hg (g = 1 - c3 p - c5 p^2 through their 1 dB point,
with c5 >= 0 fitted by least squares to their gain at every level up to it; p in W available), NF
from .noise, and wake_us, IDD and IOFF from an EN transient. The lg set comes from the same runs with
hg low, with c3 = 0.109 / P1dB (W) alone, and the mode times from the mode run. It then runs the model
in Icarus and holds its gain to within 1 dB of the transistors' Sdd21 in each mode (the model row in
hg, model_lg in lg), its P1dB to within 1 dB of theirs, and its loss of a wanted tone's gain beside a
blocker at 2.14 and at 2.94 GHz to within 1 dB of theirs (row model_desense).

| Parameter | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| \|a1\| (dB), phase | 14.75, 59.3 deg | 14.56, 54.3 deg | 12.49, 51.7 deg | 17.24, 69.5 deg | 15.03, 65.5 deg |
| \|a1\| in lg (dB), phase | 5.02, 67.3 deg | 4.78, 63.1 deg | 3.20, 61.3 deg | 7.12, 76.4 deg | 5.32, 72.7 deg |
| k_dd (1/V) | 0.136 | 0.158 | 0.144 | 0.142 | 0.162 |
| \|h_ps\| (dB), phase | -39.1, 40.4 deg | -40.3, 35.5 deg | -43.7, 34.4 deg | -34.6, 51.3 deg | -37.9, 47.8 deg |
| c3 (1/W) | 225 | -269 | 389 | 1124 | 774 |
| c5 (1/W^2) | 2.97e6 | 5.80e6 | 1.95e6 | 0 | 2.77e6 |
| c3 in lg (1/W) | 74.0 | 70.4 | 82.8 | 109.5 | 113.9 |
| NF (dB) | 3.18 | 2.68 | 4.67 | 1.80 | 3.45 |
| NF in lg (dB) | 12.94 | 11.95 | 14.13 | 11.47 | 13.57 |
| wake (us) | 1.518 | 2.952 | 1.113 | 2.877 | 2.140 |
| mode time, hg falling / rising (us) | 0.151 / 0.146 | 0.197 / 0.189 | 0.176 / 0.161 | 0.106 / 0.103 | 0.084 / 0.064 |
| IDD (mA) | 4.92 | 3.51 | 4.46 | 5.62 | 7.40 |
| IOFF (nA) | 1.25 | 0.20 | 3.98 | 0.60 | 172.48 |

A negative c3 with a positive c5 is a gain that rises a little before it falls, as the transistors'
does at ss_cold. At ff_cold the least-squares c5 came out below zero and was held at zero, so the
model is the cubic alone there.

The parameters are from run T's model bench.

### Using it

The parameter file of each corner is in model/params/ (verlna_tt.svh and the others, copied from
run T by `make model-params`). It defines the macros VERLNA_PARAMS and VERLNA_CORNER. Copy the
corner's file as verlna_params.svh into a folder on your include path (`iverilog -I`), include it,
and instantiate the model:

```systemverilog
`include "verlna_params.svh"

verlna_model #(`VERLNA_PARAMS, .FS_HZ(2e9), .SEED(7)) lna (
  .clk(clk), .rst_n(rst_n), .en(rx_en), .hg(rx_high_gain),
  .x_i(ant_i), .x_q(ant_q),
  .vdd_lf(vdd_slow), .vdd_rf_i(ripple_i), .vdd_rf_q(ripple_q),
  .y_i(lna_i), .y_q(lna_q), .idd_a(lna_idd), .ready(lna_ready));
```

Run it in Icarus Verilog with `iverilog -g2012`. Hold rst_n low for at least one clock at the start,
and drive hg (at reset the model takes the mode that hg shows).
FS_HZ is 2e9, the rate of the selectivity fits; the noise power is that of a 2 GHz bandwidth, so
filter the output to your channel before you read its SNR.
`make model-check PARAMS=model/params/verlna_ss_hot.svh` runs the self-checking bench (gain, NF,
enable, wake, and no X or Z after reset) on a parameter file, and `make model-sweeps` runs the
compression and blocker sweeps at tt, ss_cold and ff_hot (doc/runs/model-sweeps.md):

![Model sweeps](model_sweeps.png)

### Limits of the model

The transistor figures in this list are from run S (extracted), the model's from its sweeps on run
S's parameters and from run T's model bench.

- Its selectivity is two biquads fitted over 1.94 to 2.94 GHz, 2.44 GHz +- 500 MHz, within 0.027 dB
  (input) and 0.067 dB (output) of the transistors' .ac response there (hin_fit_err_db,
  hout_fit_err_db). Outside that span the fit is held to nothing, and FS_HZ is fixed at 2 GHz, so a
  tone more than 1 GHz from the carrier aliases.
- Its desensitization is checked against the transistors at two offsets only, a blocker at 2.14 or
  2.94 GHz 3 dB below its own P1dB: the model takes 0.63 to 1.01 dB off a -60 dBm wanted tone's gain
  where the transistors take 0.01 to 0.89 dB, at most 0.63 dB apart (ss_cold, row model_desense).
  At ss_cold the transistors lose almost nothing beside either blocker, which the model does not
  show.
- c3 and c5 are fitted up to the 1 dB point. Three decibels past it the model holds up to 1.01 dB less
  gain than the transistors in hg (ff_hot; 0.97 dB at ss_cold), so it is pessimistic in deep
  compression; at ff_cold, where c5 is zero, it is within 0.05 dB. In lg the model is the cubic alone.
- It has no AM-to-PM conversion. The transistors' output phase moves by about 4.5 degrees between
  -30 dBm and -6 dBm at tt (run R).
- h_ps is the worst of 20 mismatch samples, not a typical part, and it is one complex number: supply
  ripple far from the carrier (the transistors' PSR curve above) is not modelled beyond the k_dd term.
- The wake time is a fixed delay. The output is zero until then and the supply current steps to IDD
  with no peak and no tail. The transistors' current peaks at up to 1.09 times IDD (wake_peak_ratio)
  and then approaches IDD over the wake time given above.
- The input match is not modelled: the source is taken as matched (Sdd11 is below -13.0 dB in band in
  hg and below -13.8 dB in lg).
- A mode change is a switch of the whole parameter set after the mode time. The transistors' gain
  passes its final value by up to 1.7 dB and their supply current moves by up to 38 % for some tens
  of nanoseconds after each hg edge (run R), which the model does not show.
- Parameters exist at the five corners only and are not interpolated between them.
