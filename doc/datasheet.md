# verlna datasheet

verlna is a 2.4 GHz low-noise amplifier hard macro for the receiver of a wireless microcontroller,
in SKY130 with its 1.8 V devices. It amplifies the differential signal from the antenna's balun or
matching network and drives the gates of the following mixer. Its main figure is supply rejection:
ripple from the microcontroller's digital core on VDD appears at the differential output at least 52.2 dB
below the wanted signal's gain, in the worst of 20 mismatch samples at every corner (run Q, core
extracted; 52.2 to 56.7 dB at ff_cold over five sets of draws, doc/runs/psr-seeds.md).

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

The core (M1a/b, M2a/b and the bias mirror Mb, Mr, Ms) is drawn in Magic, 81.5 x 19.8 um
(1634.8 um2). The coils are lumped models of the kit's spirals with Q = 10 at 2.44 GHz and their
own capacitance. The coils, the bias blocks, the input pad and the MIM capacitors are simulated from
their schematics and are not drawn yet.

![The drawn core](lna_core_layout.png)

## Pins

| Pin | Direction | Level | Connect it to |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | the receiver's 1.8 V analog supply; at least 52.2 dB of the ripple on it is rejected at the differential output in hg (44.0 dB in lg), worst of 20 mismatch samples (run Q, extracted); over five sets of draws at ff_cold the worst lies between 52.2 and 56.7 dB (44.0 and 47.7 dB in lg) |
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

The figures come from three runs with signoff 1.6c and ngspice in hsa mode, on 2026-12-24:

- **Run Q** (extracted): `signoff run signoff/verlna.toml -j 8` on commit 0ed4d6f (the input pad's
  second cut). The core comes from its layout (Magic, capacitance only) and the other blocks, the
  input pad among them, from their schematics. Verdict: SIGNOFF PASS, 26 of 26 rows met in both
  modes and every planted fault caught.
- **Run L** (layout): `signoff run signoff/lna_core.toml -j 3` on the same commit, the drawn core
  alone at tt, ss_cold and ff_hot. Zero DRC errors, an LVS match, and its own row (the mirror ratio,
  7.68 to 8.49, limit 7 to 9). Verdict: SIGNOFF PASS.
- **Run N** (schematic): `make noise-devices` on the circuits of commit b9046ce (the same as run Q's),
  the noise by device and NF from 1.5 to 3.5 GHz at tt and ss_hot on the schematic, because the
  extraction renames the core's transistors.

The model's figures are from run Q's model bench. NF is always from ngspice's .noise analysis with
the source at 290 K. The margin is taken at the worst corner. The locked rows are judged in high
gain (hg high).

| Figure | Source | Run | Limit | tt | Worst (corner) | Margin |
|---|---|---|---|---|---|---|
| Sdd21 at 2.44 GHz | extracted | Q | >= 10 dB | 14.86 dB | 12.71 dB (ss_hot) | 2.71 dB |
| NF at 2.44 GHz (.noise) | extracted | Q | <= 5 dB | 2.91 dB | 4.32 dB (ss_hot) | 0.68 dB |
| Sdd11, 2.40 to 2.48 GHz | extracted | Q | <= -8 dB | -20.88 dB | -15.89 dB (ff_cold) | 7.89 dB |
| PSR, worst of 20 mismatch samples, 1 MHz to 3 GHz | extracted | Q | >= 30 dB | 53.79 dB | 52.23 dB (ff_cold) | 22.23 dB |
| K_dd, 0.1 to 10 GHz | extracted | Q | > 1 | 6.25 | 3.57 (ff_cold) | 2.57 |
| K_cc, 0.1 to 10 GHz | extracted | Q | > 1 | 5.08 | 3.14 (ff_cold) | 2.14 |
| \|delta\|_dd, 0.1 to 10 GHz | extracted | Q | < 1 | 0.965 | 0.967 (ff_cold) | 0.033 |
| \|delta\|_cc, 0.1 to 10 GHz | extracted | Q | < 1 | 0.941 | 0.951 (ff_cold) | 0.049 |
| start-up settling error, 2 us after a 10 us ramp | extracted | Q | <= 5 % | 2.05 % | 2.05 % (tt) | 2.95 % |
| supply power, enabled, no signal | extracted | Q | <= 10.8 mW | 8.85 mW | (tt only) | 1.95 mW |
| transient gain, enabled from its pin | extracted | Q | >= 10 dB | 14.96 dB | 12.62 dB (ss_hot) | 2.62 dB |
| \|model Sdd21 - transistor Sdd21\| | model | Q | <= 1 dB | 0.0008 dB | 0.0013 dB (ff_hot) | 0.999 dB |
| IIP3, two tones at 2.40 and 2.44 GHz (stretch) | extracted | Q | >= -10 dBm | 1.90 dBm | -1.69 dBm (ff_cold) | 8.31 dB |
| PSR (stretch) | extracted | Q | >= 40 dB | 53.79 dB | 52.23 dB (ff_cold) | 12.23 dB |
| wake_peak_ratio, peak over settled IDD after EN rises | extracted | Q | <= 1.5 | 1.005 | 1.037 (ff_cold) | 0.463 |
| wake time from EN, current within 2 % | extracted | Q | <= 1.2 us | 0.598 us | 0.961 us (ff_cold) | 0.239 us |
| mirror ratio, one half's current over the bias current | extracted core | L | 7 to 9 | 7.85 | 8.49 (ff_hot) | 0.51 |
| Sdd12 (reverse isolation) at 2.44 GHz | extracted | Q | | -37.82 dB | -35.37 dB (ff_hot) | |
| Scc21 (common-mode gain) at 2.44 GHz | extracted | Q | | 14.66 dB | 12.62 to 16.91 dB | |
| Sdd22 at 2.44 GHz | extracted | Q | | -9.92 dB | -7.64 dB (ff_cold) | |
| GA (available gain) at 2.44 GHz | extracted | Q | | 15.33 dB | 12.99 dB (ss_hot) | |
| gain peak, frequency of greatest Sdd21 | extracted | Q | | 2.470 GHz | 2.460 (ss_hot) to 2.512 GHz (ff_cold) | |
| input P1dB, transistors | extracted | Q | | -8.23 dBm | -10.19 dBm (ff_hot) | |
| input P1dB, model | model | Q | | -8.24 dBm | -10.20 dBm (ff_hot) | |
| supply current, enabled | extracted | Q | | 4.92 mA | 3.57 (ss_cold) to 7.33 mA (ff_hot) | |
| supply current, EN low | extracted | Q | | 1.18 nA | 172 nA (ff_hot) | |
| NF at 2.44 GHz (.noise) | schematic | N | | 2.74 dB | 4.04 dB (ss_hot) | |

The wake time is the wake run's (EN rises, falls for 50 ns and rises again; the worse rise), the
figure that the row wake_us holds. The function row's own transient reads 0.42 to 0.85 us, since it
takes the settled current before its tone at 1.25 us rather than over the last 100 ns of a 1.5 us
period. Over five sets of mismatch draws at ff_cold the worst PSR of 20 samples lies between 52.2 and
56.7 dB, mean 54.3 dB (doc/runs/psr-seeds.md), so a figure within some 4 dB of run Q's can come
from the same circuit.

### Low-gain mode (hg low)

These rows are the project's own, in signoff/verlna.toml beside the locked file, and judged in lg
unless named otherwise.

| Figure | Source | Run | Limit | tt | Worst (corner) | Margin |
|---|---|---|---|---|---|---|
| gain step, Sdd21 in hg less Sdd21 in lg, 2.44 GHz | extracted | Q | 8 to 14 dB | 9.83 dB | 9.48 (ss_hot) to 10.18 dB (ff_cold) | 1.48 dB |
| Sdd21 at 2.44 GHz | extracted | Q | | 5.03 dB | 3.23 dB (ss_hot) | |
| Sdd11, 2.40 to 2.48 GHz | extracted | Q | <= -8 dB | -21.30 dB | -17.14 dB (ff_cold) | 9.14 dB |
| K_dd, 0.1 to 10 GHz | extracted | Q | > 1 | 60.6 | 36.6 (ff_cold) | 35.6 |
| K_cc, 0.1 to 10 GHz | extracted | Q | > 1 | 15.7 | 15.1 (ss_hot) | 14.1 |
| \|delta\|_dd, 0.1 to 10 GHz | extracted | Q | < 1 | 0.657 | 0.740 (ff_cold) | 0.260 |
| \|delta\|_cc, 0.1 to 10 GHz | extracted | Q | < 1 | 0.933 | 0.949 (ff_cold) | 0.051 |
| input P1dB, single tone 2.44 GHz | extracted | Q | >= -5 dBm | 1.61 dBm | -0.39 dBm (ff_hot) | 4.61 dB |
| PSR, worst of 20 mismatch samples | extracted | Q | >= 30 dB | 45.48 dB | 43.98 dB (ff_cold) | 13.98 dB |
| gain settled within 0.5 dB after an hg edge, worse edge | extracted | Q | <= 1 us | 0.137 us | 0.177 us (ss_cold) | 0.823 us |
| supply current step at a mode change, 0.6 us after the edge | extracted | Q | <= 5 % | 2.21 % | 3.23 % (ff_cold) | 1.77 % |
| \|model gain - transistor Sdd21\| in lg | model | Q | <= 1 dB | 0.0012 dB | 0.0016 dB (ff_hot) | 0.998 dB |
| NF at 2.44 GHz (.noise) | extracted | Q | | 12.79 dB | 14.00 dB (ss_hot) | |
| IIP3, two tones at 2.40 and 2.44 GHz | extracted | Q | | 11.72 dBm | 8.53 dBm (ff_cold) | |
| lowest pad node at the first level above P1dB | extracted | Q | | 0.169 V | 0.093 V (ss_hot) | |
| off bypass switch's Vgs there, greatest | extracted | Q | | -0.327 V | -0.266 V (ss_hot) | |
| bypass terminal to its p-well there, forward, greatest | extracted | Q | | 0.139 V | 0.158 V (ss_hot) | |
| p-well to deep n-well there, reverse, least | extracted | Q | | 1.088 V | 0.937 V (ss_hot) | |
| bypass terminal to its p-well in the wake run, forward, greatest | extracted | Q | | 0.092 V | 0.096 V (ss_hot) | |
| p-well to deep n-well in the wake run, reverse, least | extracted | Q | | 1.266 V | 1.114 V (ss_hot) | |

In run Q (extracted), the lg P1dB of -0.39 to 1.99 dBm keeps the Bluetooth Low Energy maximum usable
input level (-10 dBm, the Bluetooth Core Specification, Low Energy radio, receiver characteristics)
at least 9.6 dB below compression. The output P1dB is the same in both modes, since the compression
is at M1's gate. In lg the pad adds its own 9.4 to 10.3 dB to the noise figure, and the supply
rejection falls by 8.2 to 8.6 dB, a little less than the gain step. At the lg compression point no
junction of the pad conducts: the lowest pad node stays 93 mV above vss, a bypass terminal's
junction to its p-well is at most 0.16 V forward, and each p-well stays at least 0.94 V below its
deep n-well, which sits at least 1.47 V above the substrate.

After each hg edge the pad switches within about 15 ns (the hg buffer and the 20 kohm gate
resistors), and the charge that the switches' gates inject moves the input gates for some tens of
nanoseconds: within 100 ns of the edge the supply current dips by up to 31 % after hg falls and rises
by up to 36 % after it rises (ff_cold, run Q's mode runs), and the gain passes its final value by up
to 1.6 dB (ss_cold) before it settles within 0.5 dB in at most 0.177 us. A slow tail (the pad's level
through its 20 kohm feeds) still moves the supply current by up to 3.2 % 0.6 us after the edge. With
EN low, hg changes no current.

Sdd21 is GT here, as the source and load are the reference impedances. The common-mode gain Scc21 is
as large as the differential gain, as in any pseudo-differential stage, so the common-mode
rejection must come from the mixer that follows. Common-mode ripple is not rejected either: the
VDD-to-common-mode gain reaches -4.5 dB near 0.29 GHz (the dashed curve in the PSR plot below).

### Noise by device at 2.44 GHz (run N, schematic, .noise, hg)

| Device | tt | ss_hot |
|---|---|---|
| M1 (input transistors) | 43.2 % | 44.6 % |
| Lg (gate coils) | 32.7 % | 30.5 % |
| M2 (cascodes) | 7.4 % | 9.3 % |
| in_pad (bypass switches, pad resistors, body feeds) | 5.5 % | 5.8 % |
| Rb (gate feeds) | 2.6 % | 1.7 % |
| Rwg (gate resistance) | 3.0 % | 1.9 % |
| Ls (degeneration coils) | 3.0 % | 2.9 % |
| Ld (load coils) | 2.6 % | 3.3 % |
| bias, supply filter, well diodes, mixer | < 0.01 % | < 0.01 % |
| NF | 2.74 dB | 4.04 dB |

The shares are of the output noise in excess of the source's own. The gate coils' loss (Q = 10
assumed) is the second source after M1. With its bypass in isolated p-wells, the pad costs 0.14 dB
of NF in hg at ss_hot on the schematic and 0.08 dB extracted, against 0.50 and 0.39 dB for the first
pad (doc/runs/pad-second-cut.md, doc/runs/low-gain-mode.md). The schematic's NF differs from the
extracted one (2.74 against 2.91 dB at tt), as the schematic's core carries none of the wiring
capacitance that the extraction adds.

### Plots

Mixed-mode S-parameters, K and |delta| at tt in hg (run Q, written by meas/sparams.py in the sp run,
which writes the lg plot and Touchstone file beside it):

![S-parameters at tt](sparams_tt.png)

NF against frequency at tt and ss_hot (run N, meas/plot_datasheet.py):

![NF](nf.png)

VDD to differential output of the 20 mismatch samples against frequency at tt in hg (run Q,
meas/plot_psr.py). The worst sample, 14 at every corner, peaks at 2.44 GHz, -38.8 dB, at the load
tanks, whose coils' assumed 0.5 % mismatch sets it (doc/runs/r2-psr-coil-mismatch.md). Which sample
is the worst depends on the draw: each device added deals the samples anew, so the worst of 20 moved
from 59.19 dB (run M, commit ac09766) to 52.82 dB (run P) and 52.23 dB (run Q), within the spread of
52.2 to 56.7 dB that five sets of draws give on run Q's circuits (doc/runs/psr-seeds.md).

![PSR at tt](psr_tt.png)

The locked rows against corner, each mismatch sample shown for PSR (run Q, meas/plot_datasheet.py):

![Rows against corner](rows_by_corner.png)

Single-tone compression at 2.44 GHz in both modes, the transistors' points and the model's curve, at
tt and at the corners of least gain (ss_hot) and most gain (ff_cold) (run Q's model bench,
meas/plot_compression.py):

![Compression](compression.png)

`make datasheet-plots` redraws the plots from a fresh `signoff run signoff/verlna.toml` and
`make noise-devices`; `make layout-plot` draws the layout.

## The model

model/verlna_model.sv is a complex-baseband model of the amplifier for your chip-level simulation,
with I and Q as real pairs at the sample rate FS_HZ. Each sample it computes

    y = a1,m (1 + k_dd v_dd,lf) G_out(f_m(G_in,m(x))) + h_ps v_dd,rf + n_m

    f_m(u) = u (1 - c3,m |u|^2)                   for |u|^2 <= 1 / (3 c3,m)
    f_m(u) = u (2/3) / sqrt(3 c3,m |u|^2)         above, held at the cubic's peak

so the output never folds back as the input rises. G_in,m and G_out are the selectivity of the input
network (source to M1's gate) and of the rest of the path (the cascode and the load tanks), each a
complex biquad in the sample delay, normalised to 1 at 2.44 GHz, where a baseband frequency df stands
for 2.44 GHz + df. The cubic sits between them, so a blocker compresses the amplifier by the level it
reaches the gate with, not by its level at the pins. Each biquad is fitted at the corner to the
transistors' .ac response over 1.94 to 2.94 GHz at a sample rate of 2 GHz (meas/selectivity.py), so
FS_HZ must be 2e9: the model stops at elaboration with any other rate. The fits include one sample of
delay each, so the output lags the input by 1 ns more than the transistors'. m is the mode: a1, c3 and the noise have a set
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
(the sample of greatest magnitude, as a part without mismatch would show almost none), c3 from the
transistors' 1 dB compression point as c3 = 0.109 / P1dB (W), NF from .noise, and wake_us, IDD and
IOFF from an EN transient. The lg set comes from the same runs with hg low, and the mode times from
the mode run. It then runs the model in Icarus and holds its gain to within 1 dB of the transistors'
Sdd21 in each mode (the model row in hg, model_lg in lg) and its P1dB to within 1 dB of theirs.

| Parameter | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| \|a1\| (dB), phase | 14.86, 77.0 deg | 14.68, 72.3 deg | 12.71, 69.3 deg | 17.28, 87.3 deg | 15.14, 82.8 deg |
| \|a1\| in lg (dB), phase | 5.03, 81.0 deg | 4.78, 77.0 deg | 3.23, 74.6 deg | 7.10, 90.7 deg | 5.35, 86.4 deg |
| k_dd (1/V) | 0.132 | 0.151 | 0.139 | 0.139 | 0.158 |
| \|h_ps\| (dB), phase | -38.8, 72.7 deg | -40.1, 68.0 deg | -42.9, 66.5 deg | -35.0, 83.2 deg | -37.6, 79.1 deg |
| c3 (1/W) | 724 | 675 | 762 | 1130 | 1137 |
| c3 in lg (1/W) | 75.0 | 68.8 | 85.9 | 105.9 | 119.0 |
| NF (dB) | 2.91 | 2.45 | 4.32 | 1.62 | 3.16 |
| NF in lg (dB) | 12.79 | 11.83 | 14.00 | 11.33 | 13.41 |
| wake (us) | 0.598 | 0.916 | 0.871 | 0.961 | 0.409 |
| mode time, hg falling / rising (us) | 0.136 / 0.137 | 0.177 / 0.175 | 0.157 / 0.148 | 0.097 / 0.098 | 0.076 / 0.064 |
| IDD (mA) | 5.01 | 3.43 | 4.45 | 5.82 | 7.55 |
| IOFF (nA) | 1.18 | 0.14 | 3.94 | 0.52 | 172.37 |

The parameters are from run Q's model bench.

### Using it

The parameter file of each corner is in model/params/ (verlna_tt.svh and the others, copied from
run Q by `make model-params`). It defines the macros VERLNA_PARAMS and VERLNA_CORNER. Copy the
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

The transistor figures in this list are from run Q (extracted), the model's from its sweeps.

- It is memoryless and flat in frequency. The transistors' gain peaks at 2.46 to 2.51 GHz and
  falls away from it, so the model passes out-of-band blockers at full gain and its blocker
  desensitization is the same at every offset (about 1 dB at a blocker 3 dB below P1dB).
- The cubic is fitted at the 1 dB point. Three decibels past it the model holds up to 1.09 dB more gain
  than the transistors in hg (ss_cold), so it is optimistic in deep compression.
- It has no AM-to-PM conversion. The transistors' output phase moves by about 4.6 degrees between
  -30 dBm and -6 dBm at tt.
- h_ps is the worst of 20 mismatch samples, not a typical part, and it is one complex number: supply
  ripple far from the carrier (the transistors' PSR curve above) is not modelled beyond the k_dd term.
- The wake time is a fixed delay. The output is zero until then and the supply current steps to IDD
  with no peak (the transistors' peak is up to 1.04 times IDD, wake_peak_ratio).
- The input match is not modelled: the source is taken as matched (Sdd11 is below -15.8 dB in band in
  hg and below -17.1 dB in lg).
- A mode change is a switch of the whole parameter set after the mode time. The transistors' gain
  passes its final value by up to 1.6 dB and their supply current moves by up to 36 % for some tens
  of nanoseconds after each hg edge, which the model does not show.
- Parameters exist at the five corners only and are not interpolated between them.
