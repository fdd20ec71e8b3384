# verlna datasheet

verlna is a 2.4 GHz low-noise amplifier hard macro for the receiver of a wireless microcontroller,
in SKY130 with its 1.8 V devices. It amplifies the differential signal from the antenna's balun or
matching network and drives the gates of the following mixer. Its main figure is supply rejection:
ripple from the microcontroller's digital core on VDD appears at the differential output at least 52.4 dB
below the wanted signal's gain, in the worst of 20 mismatch samples at every corner (run R, the four
drawn blocks extracted; 52.2 to 56.7 dB at ff_cold over five sets of draws on the circuit with the
core alone drawn, doc/runs/psr-seeds.md).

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
                                                         Ld 9.5 nH (coil, both halves on vdl)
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
(layout/NAME.tcl, `make layout`), and every row simulates their extractions (capacitance only):
lna_core and in_pad from make layout's flat extraction with each transistor's fingers merged into one
device (layout/extract.tcl, layout/merge_fingers.py), which signoff matches against the schematic,
and bias_gm and vcas_bias from signoff's own. The
sizes are the bounding boxes of the GDS:

| Block | Size (um) | Area (um2) | Matching drawn |
|---|---|---|---|
| lna_core | 81.7 x 20.0 | 1634.8 | M1a/b and M2a/b mirror images about the axis; Mb, Mr, Ms between them |
| bias_gm | 80.4 x 52.1 | 4182.2 | MN1 and MN2 (1:8) interdigitated about a common centroid with dummies; the PMOS mirror in one row, MP3 to MP2 common-centroid; RS and RC side by side |
| vcas_bias | 99.3 x 40.6 | 4024.6 | the diode stack's two devices side by side across the axis, over its MIM; the cascode gates' MIMs mirror images, their feed resistors end to end |
| in_pad | 227.8 x 18.9 | 4305.2 | the halves mirror images about the axis, the switches beside their gate resistors, each bypass in an isolated p-well over a deep n-well; the buffers and the divider on the axis |

The coils are lumped models of the kit's spirals with Q = 10 at 2.44 GHz and their own capacitance.
The coils, the top level's MIM capacitors and resistors and the wiring between the blocks are
simulated from their schematics and are not drawn yet. The pad's well diodes sit in the top level,
sized from the drawn wells, because Magic extracts none.

![The drawn core](lna_core_layout.png)

![The drawn bias reference](bias_gm_layout.png)

![The drawn cascode-gate bias](vcas_bias_layout.png)

![The drawn input pad](in_pad_layout.png)

## Pins

| Pin | Direction | Level | Connect it to |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | the receiver's 1.8 V analog supply; at least 52.4 dB of the ripple on it is rejected at the differential output in hg (44.3 dB in lg), worst of 20 mismatch samples (run R, extracted); over five sets of draws at ff_cold on the circuit with the core alone drawn the worst lies between 52.2 and 56.7 dB (44.0 and 47.7 dB in lg) |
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

- **Run R** (extracted): `signoff run signoff/verlna.toml -j 8` on commit e5cb586, 2026-12-25. The
  four drawn blocks (lna_core, bias_gm, vcas_bias, in_pad) come from their layouts (Magic,
  capacitance only); the coils, the top level's MIMs and resistors and the wiring between the blocks
  from their schematics. Verdict: SIGNOFF PASS, 27 of 27 rows and 3 of 3 planted faults caught. The
  run before it on the same drawn blocks (run R1, commit 09ac58a) missed model_desense at ss_cold,
  which the model's quintic term answered (doc/runs/drawn-blocks.md).
- **Run L** (layout): `signoff run` on each drawn block's own configuration (signoff/lna_core.toml,
  bias_gm.toml, vcas_bias.toml, in_pad.toml, `-j 2` each) on commit 09ac58a, 2026-12-24, each block
  alone at tt, ss_cold and ff_hot. Each has zero DRC errors, an LVS match, its own row met and its
  planted layout fault caught. Verdict: SIGNOFF PASS on all four.
- **Run Q** (extracted): `signoff run signoff/verlna.toml -j 8` on commit 0ed4d6f (the input pad's
  second cut), 2026-12-24, with the core alone drawn. The figures that moved from it to run R are in
  doc/runs/drawn-blocks.md.
- **Run N** (schematic): `make noise-devices` on the circuits of commit e5cb586 (run R's),
  2026-12-25, the noise by device and NF from 1.5 to 3.5 GHz at tt and ss_hot on the schematic,
  because the extraction renames the core's transistors.

The model's figures are from run R's model bench. NF is always from ngspice's .noise analysis with
the source at 290 K. The margin is taken at the worst corner. The locked rows are judged in high
gain (hg high).

| Figure | Source | Run | Limit | tt | Worst (corner) | Margin |
|---|---|---|---|---|---|---|
| Sdd21 at 2.44 GHz | extracted | R | >= 10 dB | 14.87 dB | 12.66 dB (ss_hot) | 2.66 dB |
| NF at 2.44 GHz (.noise) | extracted | R | <= 5 dB | 2.92 dB | 4.35 dB (ss_hot) | 0.65 dB |
| Sdd11, 2.40 to 2.48 GHz | extracted | R | <= -8 dB | -19.08 dB | -14.84 dB (ff_cold) | 6.84 dB |
| PSR, worst of 20 mismatch samples, 1 MHz to 3 GHz | extracted | R | >= 30 dB | 54.52 dB | 52.47 dB (ff_cold) | 22.47 dB |
| K_dd, 0.1 to 10 GHz | extracted | R | > 1 | 6.28 | 3.57 (ff_cold) | 2.57 |
| K_cc, 0.1 to 10 GHz | extracted | R | > 1 | 4.00 | 3.03 (ff_cold) | 2.03 |
| \|delta\|_dd, 0.1 to 10 GHz | extracted | R | < 1 | 0.966 | 0.968 (ff_cold) | 0.032 |
| \|delta\|_cc, 0.1 to 10 GHz | extracted | R | < 1 | 0.941 | 0.952 (ff_cold) | 0.048 |
| start-up settling error, 2 us after a 10 us ramp | extracted | R | <= 5 % | 2.02 % | 2.02 % (tt) | 2.98 % |
| supply power, enabled, no signal | extracted | R | <= 10.8 mW | 8.85 mW | (tt only) | 1.95 mW |
| transient gain, enabled from its pin | extracted | R | >= 10 dB | 14.96 dB | 12.57 dB (ss_hot) | 2.57 dB |
| \|model Sdd21 - transistor Sdd21\| | model | R | <= 1 dB | 0.0020 dB | 0.0020 dB (tt) | 0.998 dB |
| \|model - transistor\| loss of a -60 dBm tone's gain beside a blocker at 2.14 or 2.94 GHz, 3 dB below the blocker's P1dB | model | R | <= 1 dB | 0.27 dB | 0.68 dB (ss_cold) | 0.32 dB |
| IIP3, two tones at 2.40 and 2.44 GHz (stretch) | extracted | R | >= -10 dBm | 1.91 dBm | -1.72 dBm (ff_cold) | 8.28 dB |
| PSR (stretch) | extracted | R | >= 40 dB | 54.52 dB | 52.47 dB (ff_cold) | 12.47 dB |
| wake_peak_ratio, peak over settled IDD after EN rises | extracted | R | <= 1.5 | 1.005 | 1.035 (ff_cold) | 0.465 |
| wake time from EN, current within 2 % | extracted | R | <= 1.2 us | 0.609 us | 0.954 us (ff_cold) | 0.246 us |
| mirror ratio, one half's current over the bias current | extracted core | L | 7 to 9 | 7.85 | 8.49 (ff_hot) | 0.51 |
| ib_core into a diode like Mb, 35 to 40 us after a supply ramp | extracted bias_gm | L | 195 to 475 uA | 302.5 uA | 218.1 uA (ss_cold) | 23.1 uA |
| cascode-gate voltage with 40 uA into ib | extracted vcas_bias | L | 0.95 to 1.35 V | 1.137 V | 1.006 V (ff_hot) | 0.056 V |
| the pad's loss in lg, 50 ohm a side, 2.44 GHz | extracted in_pad | L | 9 to 11 dB | 9.934 dB | 9.927 dB (ss_cold) | 0.927 dB |
| Sdd12 (reverse isolation) at 2.44 GHz | extracted | R | | -37.91 dB | -35.45 dB (ff_hot) | |
| Scc21 (common-mode gain) at 2.44 GHz | extracted | R | | 14.72 dB | 12.60 to 17.02 dB | |
| Sdd22 at 2.44 GHz | extracted | R | | -9.83 dB | -7.54 dB (ff_cold) | |
| GA (available gain) at 2.44 GHz | extracted | R | | 15.34 dB | 12.94 dB (ss_hot) | |
| gain peak, frequency of greatest Sdd21 | extracted | R | | 2.480 GHz | 2.470 (ss_hot) to 2.512 GHz (ff_cold) | |
| input P1dB, transistors | extracted | R | | -8.23 dBm | -10.22 dBm (ff_hot) | |
| input P1dB, model | model | R | | -8.24 dBm | -10.23 dBm (ff_hot) | |
| supply current, enabled | extracted | R | | 4.92 mA | 3.52 (ss_cold) to 7.40 mA (ff_hot) | |
| supply current, EN low | extracted | R | | 1.25 nA | 172 nA (ff_hot) | |
| NF at 2.44 GHz (.noise) | schematic | N | | 2.74 dB | 4.03 dB (ss_hot) | |

The wake time is the wake run's (EN rises, falls for 50 ns and rises again; the worse rise), the
figure that the row wake_us holds. The function row's own transient reads 0.43 to 0.86 us, since it
takes the settled current before its tone at 1.25 us rather than over the last 100 ns of a 1.5 us
period. Over five sets of mismatch draws at ff_cold the worst PSR of 20 samples lies between 52.2 and
56.7 dB, mean 54.3 dB on the circuit with the core alone drawn (doc/runs/psr-seeds.md), so a figure
within some 4 dB of run R's can come from the same circuit.

### Low-gain mode (hg low)

These rows are the project's own, in signoff/verlna.toml beside the locked file, and judged in lg
unless named otherwise.

| Figure | Source | Run | Limit | tt | Worst (corner) | Margin |
|---|---|---|---|---|---|---|
| gain step, Sdd21 in hg less Sdd21 in lg, 2.44 GHz | extracted | R | 8 to 14 dB | 9.73 dB | 9.32 (ss_hot) to 10.12 dB (ff_cold) | 1.32 dB |
| Sdd21 at 2.44 GHz | extracted | R | | 5.13 dB | 3.34 dB (ss_hot) | |
| Sdd11, 2.40 to 2.48 GHz | extracted | R | <= -8 dB | -18.95 dB | -16.18 dB (ss_hot) | 8.18 dB |
| K_dd, 0.1 to 10 GHz | extracted | R | > 1 | 59.3 | 36.1 (ff_cold) | 35.1 |
| K_cc, 0.1 to 10 GHz | extracted | R | > 1 | 10.8 | 10.8 (tt) | 9.8 |
| \|delta\|_dd, 0.1 to 10 GHz | extracted | R | < 1 | 0.658 | 0.740 (ff_cold) | 0.260 |
| \|delta\|_cc, 0.1 to 10 GHz | extracted | R | < 1 | 0.932 | 0.948 (ff_cold) | 0.052 |
| input P1dB, single tone 2.44 GHz | extracted | R | >= -5 dBm | 1.51 dBm | -0.51 dBm (ff_hot) | 4.49 dB |
| PSR, worst of 20 mismatch samples | extracted | R | >= 30 dB | 46.14 dB | 44.32 dB (ff_cold) | 14.32 dB |
| gain settled within 0.5 dB after an hg edge, worse edge | extracted | R | <= 1 us | 0.149 us | 0.195 us (ss_cold) | 0.805 us |
| supply current step at a mode change, 0.6 us after the edge | extracted | R | <= 5 % | 2.40 % | 3.52 % (ff_cold) | 1.48 % |
| \|model gain - transistor Sdd21\| in lg | model | R | <= 1 dB | 0.0005 dB | 0.0016 dB (ff_hot) | 0.998 dB |
| NF at 2.44 GHz (.noise) | extracted | R | | 12.71 dB | 13.87 dB (ss_hot) | |
| IIP3, two tones at 2.40 and 2.44 GHz | extracted | R | | 11.61 dBm | 8.38 dBm (ff_cold) | |
| lowest pad node at the first level above P1dB | extracted | R | | 0.168 V | 0.113 V (ss_cold) | |
| off bypass switch's Vgs there, greatest | extracted | R | | -0.320 V | -0.266 V (ss_cold) | |
| bypass terminal to its p-well there, forward, greatest | extracted | R | | 0.152 V | 0.157 V (ss_cold) | |
| p-well to deep n-well there, reverse, least | extracted | R | | 1.102 V | 0.969 V (ss_hot) | |
| bypass terminal to its p-well in the wake run, forward, greatest | extracted | R | | 0.092 V | 0.096 V (ss_hot) | |
| p-well to deep n-well in the wake run, reverse, least | extracted | R | | 1.266 V | 1.115 V (ss_hot) | |

In run R (extracted), the lg P1dB of -0.51 to 1.93 dBm keeps the Bluetooth Low Energy maximum usable
input level (-10 dBm, the Bluetooth Core Specification, Low Energy radio, receiver characteristics)
at least 9.4 dB below compression. The output P1dB is the same in both modes, since the compression
is at M1's gate. In lg the pad adds its own 9.3 to 10.2 dB to the noise figure, and the supply
rejection falls by 8.1 to 8.6 dB, a little less than the gain step. At the lg compression point no
junction of the pad conducts: the lowest pad node stays 113 mV above vss, a bypass terminal's
junction to its p-well is at most 0.16 V forward, and each p-well stays at least 0.97 V below its
deep n-well, which sits at least 1.48 V above the substrate.

After each hg edge the pad switches within about 15 ns (the hg buffer and the 20 kohm gate
resistors), and the charge that the switches' gates inject moves the input gates for some tens of
nanoseconds: within 100 ns of the edge the supply current dips by up to 33 % after hg falls and rises
by up to 38 % after it rises (ff_cold, run R's mode runs), and the gain passes its final value by up
to 1.7 dB (ss_cold) before it settles within 0.5 dB in at most 0.195 us. A slow tail (the pad's level
through its 20 kohm feeds) still moves the supply current by up to 3.5 % 0.6 us after the edge. With
EN low, hg changes no current.

Sdd21 is GT here, as the source and load are the reference impedances. The common-mode gain Scc21 is
as large as the differential gain, as in any pseudo-differential stage, so the common-mode
rejection must come from the mixer that follows. Common-mode ripple is not rejected either: the
VDD-to-common-mode gain reaches -4.7 dB near 0.29 GHz (the dashed curve in the PSR plot below).

### Noise by device at 2.44 GHz (run N, schematic, .noise, hg)

| Device | tt | ss_hot |
|---|---|---|
| M1 (input transistors) | 43.2 % | 44.6 % |
| Lg (gate coils) | 32.6 % | 30.4 % |
| M2 (cascodes) | 7.4 % | 9.3 % |
| in_pad (bypass switches, pad resistors, body feeds) | 5.6 % | 5.8 % |
| Rb (gate feeds) | 2.6 % | 1.7 % |
| Rwg (gate resistance) | 3.0 % | 1.9 % |
| Ls (degeneration coils) | 2.9 % | 2.9 % |
| Ld (load coils) | 2.6 % | 3.3 % |
| bias, supply filter, well diodes, mixer | < 0.01 % | < 0.01 % |
| NF | 2.74 dB | 4.03 dB |

The shares are of the output noise in excess of the source's own. The gate coils' loss (Q = 10
assumed) is the second source after M1. With its bypass in isolated p-wells, the pad costs 0.14 dB
of NF in hg at ss_hot on the schematic and 0.08 dB extracted, against 0.50 and 0.39 dB for the first
pad (doc/runs/pad-second-cut.md, doc/runs/low-gain-mode.md). The schematic's NF differs from the
extracted one (2.74 against 2.92 dB at tt), as the schematic's blocks carry none of the wiring
capacitance that the extractions add.

### Plots

Mixed-mode S-parameters, K and |delta| at tt in hg (run R, written by meas/sparams.py in the sp run,
which writes the lg plot and Touchstone file beside it):

![S-parameters at tt](sparams_tt.png)

NF against frequency at tt and ss_hot (run N, meas/plot_datasheet.py):

![NF](nf.png)

VDD to differential output of the 20 mismatch samples against frequency at tt in hg (run R,
meas/plot_psr.py). The worst sample, 18 at every corner, peaks at 2.44 GHz, -39.3 dB, at the load
tanks, whose coils' assumed 0.5 % mismatch sets it (doc/runs/r2-psr-coil-mismatch.md). Which sample
is the worst depends on the draw: each device added deals the samples anew, so the worst of 20 moved
from 59.19 dB (run M, commit ac09766) to 52.82 dB (run P), 52.23 dB (run Q) and 52.47 dB (run R),
within the spread of 52.2 to 56.7 dB that five sets of draws give on run Q's circuits
(doc/runs/psr-seeds.md).

![PSR at tt](psr_tt.png)

The locked rows against corner, each mismatch sample shown for PSR (run R, meas/plot_datasheet.py):

![Rows against corner](rows_by_corner.png)

Single-tone compression at 2.44 GHz in both modes, the transistors' points and the model's curve, at
tt and at the corners of least gain (ss_hot) and most gain (ff_cold) (run R's model bench,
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
| \|a1\| (dB), phase | 14.87, 75.4 deg | 14.63, 70.7 deg | 12.66, 67.5 deg | 17.32, 85.8 deg | 15.16, 81.3 deg |
| \|a1\| in lg (dB), phase | 5.13, 83.2 deg | 4.85, 79.4 deg | 3.34, 77.3 deg | 7.20, 92.4 deg | 5.45, 88.3 deg |
| k_dd (1/V) | 0.131 | 0.153 | 0.137 | 0.136 | 0.156 |
| \|h_ps\| (dB), phase | -39.3, 55.0 deg | -40.5, 50.1 deg | -43.7, 49.6 deg | -35.0, 65.1 deg | -38.0, 61.7 deg |
| c3 (1/W) | 204 | -418 | 394 | 1134 | 820 |
| c5 (1/W^2) | 3.45e6 | 6.61e6 | 2.36e6 | 0 | 3.43e6 |
| c3 in lg (1/W) | 76.8 | 69.7 | 86.6 | 107.9 | 122.3 |
| NF (dB) | 2.92 | 2.47 | 4.35 | 1.62 | 3.18 |
| NF in lg (dB) | 12.71 | 11.72 | 13.87 | 11.27 | 13.34 |
| wake (us) | 0.609 | 0.924 | 0.882 | 0.954 | 0.417 |
| mode time, hg falling / rising (us) | 0.149 / 0.148 | 0.195 / 0.191 | 0.175 / 0.163 | 0.105 / 0.107 | 0.085 / 0.071 |
| IDD (mA) | 5.01 | 3.38 | 4.39 | 5.90 | 7.62 |
| IOFF (nA) | 1.25 | 0.20 | 3.98 | 0.60 | 172.48 |

A negative c3 with a positive c5 is a gain that rises a little before it falls, as the transistors'
does at ss_cold. At ff_cold the least-squares c5 came out below zero and was held at zero, so the
model is the cubic alone there.

The parameters are from run R's model bench.

### Using it

The parameter file of each corner is in model/params/ (verlna_tt.svh and the others, copied from
run R by `make model-params`). It defines the macros VERLNA_PARAMS and VERLNA_CORNER. Copy the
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

The transistor figures in this list are from run R (extracted), the model's from its sweeps and from
run R's model bench.

- Its selectivity is two biquads fitted over 1.94 to 2.94 GHz, 2.44 GHz +- 500 MHz, within 0.025 dB
  (input) and 0.072 dB (output) of the transistors' .ac response there (hin_fit_err_db,
  hout_fit_err_db). Outside that span the fit is held to nothing, and FS_HZ is fixed at 2 GHz, so a
  tone more than 1 GHz from the carrier aliases.
- Its desensitization is checked against the transistors at two offsets only, a blocker at 2.14 or
  2.94 GHz 3 dB below its own P1dB: the model takes 0.57 to 1.00 dB off a -60 dBm wanted tone's gain
  where the transistors take -0.09 to 1.00 dB, at most 0.68 dB apart (ss_cold, row model_desense).
  At ss_cold the transistors' gain even rises by 0.09 dB beside the 2.14 GHz blocker, which the
  model does not show.
- c3 and c5 are fitted up to the 1 dB point. Three decibels past it the model holds up to 0.95 dB less
  gain than the transistors in hg (ss_cold), so it is pessimistic in deep compression; at ff_cold,
  where c5 is zero, it is within 0.03 dB. In lg the model is the cubic alone.
- It has no AM-to-PM conversion. The transistors' output phase moves by about 4.5 degrees between
  -30 dBm and -6 dBm at tt.
- h_ps is the worst of 20 mismatch samples, not a typical part, and it is one complex number: supply
  ripple far from the carrier (the transistors' PSR curve above) is not modelled beyond the k_dd term.
- The wake time is a fixed delay. The output is zero until then and the supply current steps to IDD
  with no peak (the transistors' peak is up to 1.04 times IDD, wake_peak_ratio).
- The input match is not modelled: the source is taken as matched (Sdd11 is below -14.8 dB in band in
  hg and below -16.1 dB in lg).
- A mode change is a switch of the whole parameter set after the mode time. The transistors' gain
  passes its final value by up to 1.7 dB and their supply current moves by up to 38 % for some tens
  of nanoseconds after each hg edge, which the model does not show.
- Parameters exist at the five corners only and are not interpolated between them.
