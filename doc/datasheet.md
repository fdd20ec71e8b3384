# verlna datasheet

verlna is a 2.4 GHz low-noise amplifier hard macro for the receiver of a wireless microcontroller,
in SKY130 with its 1.8 V devices. It amplifies the differential signal from the antenna's balun or
matching network and drives the gates of the following mixer. Its main figure is supply rejection:
ripple from the microcontroller's digital core on VDD appears at the differential output about 60 dB
below the wanted signal's gain, in the worst of 20 mismatch samples at every corner.

The amplifier is pseudo-differential. Two matched halves, each an inductively degenerated
common-source transistor under a common-gate cascode with an inductive load, share nothing but the
bias and the load coils' supply filter, so ripple on VDD reaches both outputs alike and only the
halves' mismatch turns it into a differential signal. The load coils take their supply through an RC
filter (20 ohm, 20 pF), which the halves' signal currents leave alone because they cancel at its
node. A constant-gm reference with a start-up that acts at DC and an enable pin biases both halves.
A mirror feeds the input gates through 10 kohm res_high_po resistors, and a diode stack sets the
cascode gates. verlna has no digital logic: EN is a CMOS input buffered by two inverters inside the
bias block, so the macro has no synthesized part, no OpenROAD flow and no logic fault.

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
```

The core (M1a/b, M2a/b and the bias mirror Mb, Mr, Ms) is drawn in Magic, 81.5 x 19.8 um
(1634.8 um2). The coils are lumped models of the kit's spirals with Q = 10 at 2.44 GHz and their
own capacitance. The coils, the bias blocks and the MIM capacitors are simulated from their
schematics and are not drawn yet.

![The drawn core](lna_core_layout.png)

## Pins

| Pin | Direction | Level | Connect it to |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | the receiver's 1.8 V analog supply; about 60 dB of the ripple on it is rejected at the differential output |
| vss | ground | 0 V | the receiver's analog ground |
| en | input | CMOS, 0 or VDD | high enables the amplifier; low turns the bias off (nanoamperes drawn) |
| rfin_p, rfin_n | RF input | AC-coupled (3.9 pF inside) | a 100 ohm differential source, 50 ohm a side (balun or matching network) |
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

The figures come from three runs, all on the tree of commit ac09766 (its circuits unchanged since
724ba5a) with signoff 1.6c and ngspice in hsa mode, on 2026-12-24:

- **Run M** (extracted): `signoff run signoff/verlna.toml -j 6`. The core comes from its layout
  (Magic, capacitance only) and the other blocks from their schematics. Verdict: every row met.
- **Run L** (layout): `signoff run signoff/lna_core.toml -j 2`, the drawn core alone at tt, ss_cold
  and ff_hot. Zero DRC errors, an LVS match, and its own row (the mirror ratio, 7.68 to 8.49, limit 7
  to 9). Verdict: SIGNOFF PASS.
- **Run N** (schematic): `make noise-devices`, the noise by device and NF from 1.5 to 3.5 GHz at tt and
  ss_hot on the schematic, because the extraction renames the core's transistors.

The model's figures are from run M's model bench (doc/runs/model-bench.md). NF is always from
ngspice's .noise analysis with the source at 290 K. The margin is taken at the worst corner.

| Figure | Source | Run | Limit | tt | Worst (corner) | Margin |
|---|---|---|---|---|---|---|
| Sdd21 at 2.44 GHz | extracted | M | >= 10 dB | 14.89 dB | 12.76 dB (ss_hot) | 2.76 dB |
| NF at 2.44 GHz (.noise) | extracted | M | <= 5 dB | 2.87 dB | 4.24 dB (ss_hot) | 0.76 dB |
| Sdd11, 2.40 to 2.48 GHz | extracted | M | <= -8 dB | -19.19 dB | -15.27 dB (ss_cold) | 7.27 dB |
| PSR, worst of 20 mismatch samples, 1 MHz to 3 GHz | extracted | M | >= 30 dB | 60.24 dB | 59.19 dB (ff_cold) | 29.19 dB |
| K_dd, 0.1 to 10 GHz | extracted | M | > 1 | 6.26 | 3.56 (ff_cold) | 2.56 |
| K_cc, 0.1 to 10 GHz | extracted | M | > 1 | 5.50 | 3.26 (ff_cold) | 2.26 |
| \|delta\|_dd, 0.1 to 10 GHz | extracted | M | < 1 | 0.977 | 0.982 (ff_cold) | 0.018 |
| \|delta\|_cc, 0.1 to 10 GHz | extracted | M | < 1 | 0.952 | 0.964 (ff_cold) | 0.036 |
| start-up settling error, 2 us after a 10 us ramp | extracted | M | <= 5 % | 1.0e-5 % | 1.5e-5 % (ff_cold) | 5.0 % |
| supply power, enabled, no signal | extracted | M | <= 10.8 mW | 8.81 mW | (tt only) | 1.99 mW |
| transient gain, enabled from its pin | extracted | M | >= 10 dB | 14.89 dB | 12.76 dB (ss_hot) | 2.76 dB |
| \|model Sdd21 - transistor Sdd21\| | model | M | <= 1 dB | 0.0011 dB | 0.0020 dB (ff_hot) | 0.998 dB |
| IIP3, two tones at 2.40 and 2.44 GHz (stretch) | extracted | M | >= -10 dBm | 1.63 dBm | -1.95 dBm (ff_cold) | 8.05 dB |
| PSR (stretch) | extracted | M | >= 40 dB | 60.24 dB | 59.19 dB (ff_cold) | 19.19 dB |
| wake_peak_ratio, peak over settled IDD after EN rises | extracted | M | <= 1.5 | 1.080 | 1.285 (ss_cold) | 0.215 |
| mirror ratio, one half's current over the bias current | extracted core | L | 7 to 9 | 7.85 | 8.49 (ff_hot) | 0.51 |
| Sdd12 (reverse isolation) at 2.44 GHz | extracted | M | | -37.80 dB | -35.32 dB (ff_hot) | |
| Scc21 (common-mode gain) at 2.44 GHz | extracted | M | | 14.59 dB | 12.59 to 16.86 dB | |
| Sdc21 (common mode in to differential out) at 2.44 GHz | extracted | M | | -29.58 dB | -26.86 dB (ff_cold) | |
| Scd21 (differential in to common mode out) at 2.44 GHz | extracted | M | | -35.67 dB | -31.77 dB (ff_cold) | |
| Sdd22 at 2.44 GHz | extracted | M | | -10.08 dB | -7.81 dB (ff_cold) | |
| GT (transducer gain) at 2.44 GHz | extracted | M | | 14.89 dB | 12.76 dB (ss_hot) | |
| GA (available gain) at 2.44 GHz | extracted | M | | 15.34 dB | 13.03 dB (ss_hot) | |
| frequency of greatest Sdd21 | extracted | M | | 2.435 GHz | 2.415 (ss_hot) to 2.475 GHz (ff_cold) | |
| input P1dB, transistors | extracted | M | | -8.23 dBm | -10.31 dBm (ff_cold) | |
| input P1dB, model | model | M | | -8.23 dBm | -10.31 dBm (ff_cold) | |
| supply current, enabled | extracted | M | | 4.90 mA | 3.55 (ss_cold) to 7.30 mA (ff_hot) | |
| supply current, EN low | extracted | M | | 0.50 nA | 41.1 nA (ff_hot) | |
| wake time from EN | extracted | M | | 0.35 us | 0.54 us (ss_cold) | |
| NF at 2.44 GHz (.noise) | schematic | N | | 2.66 dB | 3.90 dB (ss_hot) | |

Sdd21 is GT here, as the source and load are the reference impedances. The common-mode gain Scc21 is
as large as the differential gain, as in any pseudo-differential stage, so the common-mode
rejection must come from the mixer that follows. Common-mode ripple is not rejected either: the
VDD-to-common-mode gain reaches -4.5 dB near 0.29 GHz (the dashed curve in the PSR plot below).

### Noise by device at 2.44 GHz (run N, schematic, .noise)

| Device | tt | ss_hot |
|---|---|---|
| M1 (input transistors) | 42.9 % | 44.9 % |
| Lg (gate coils) | 38.1 % | 35.6 % |
| M2 (cascodes) | 7.9 % | 9.8 % |
| Rb (gate feeds) | 3.0 % | 2.0 % |
| Rwg (gate resistance) | 2.7 % | 1.7 % |
| Ls (degeneration coils) | 2.7 % | 2.6 % |
| Ld (load coils) | 2.6 % | 3.3 % |
| bias, supply filter, mixer | < 0.01 % | < 0.01 % |
| NF | 2.66 dB | 3.90 dB |

The shares are of the output noise in excess of the source's own. The gate coils' loss (Q = 10
assumed) is the second source after M1. The schematic's NF differs from the extracted one (2.66
against 2.87 dB at tt), as the schematic's core carries none of the wiring capacitance that the
extraction adds.

### Plots

Mixed-mode S-parameters, K and |delta| at tt (run M, written by meas/sparams.py in the sp run):

![S-parameters at tt](sparams_tt.png)

NF against frequency at tt and ss_hot (run N, meas/plot_datasheet.py):

![NF](nf.png)

VDD to differential output of the 20 mismatch samples against frequency at tt (run M,
meas/plot_psr.py). The worst sample peaks at 2.61 GHz, -45.2 dB. The coils' assumed 0.5 % mismatch
sets it (doc/runs/r2-psr-coil-mismatch.md).

![PSR at tt](psr_tt.png)

The rows against corner, each mismatch sample shown for PSR (run M, meas/plot_datasheet.py):

![Rows against corner](rows_by_corner.png)

Single-tone compression at 2.44 GHz, the transistors' points and the model's curve, at tt and at the
corners of least gain (ss_hot) and least P1dB (ff_cold) (run M, meas/plot_compression.py):

![Compression](compression.png)

`make datasheet-plots` redraws the plots from a fresh `signoff run signoff/verlna.toml` and
`make noise-devices`; `make layout-plot` draws the layout.

## The model

model/verlna_model.sv is a complex-baseband model of the amplifier for your chip-level simulation,
with I and Q as real pairs at the sample rate FS_HZ. Each sample it computes

    y = a1 (1 + k_dd v_dd,lf) f(x) + h_ps v_dd,rf + n

    f(x) = x (1 - c3 |x|^2)                       for |x|^2 <= 1 / (3 c3)
    f(x) = x (2/3) / sqrt(3 c3 |x|^2)             above, held at the cubic's peak

so the output never folds back as the input rises. The signals are power waves in sqrt(W): |x|^2 is
the available power of the differential source (RMS) and |y|^2 the power delivered to the 1000 ohm
differential load, so a1 is Sdd21 at 2.44 GHz and the differential output voltage is y sqrt(1000 ohm).
v_dd,lf is the slow deviation of VDD from its nominal value (V), and v_dd,rf the complex envelope of
supply ripple near the carrier (V). n is white complex Gaussian noise with
E|n|^2 = (F - 1) k T0 FS_HZ |a1|^2, F being the NF at the corner from .noise, drawn by a seeded
generator (xorshift with Box-Muller), so a run repeats exactly for one SEED.

| Port | Direction | Meaning |
|---|---|---|
| clk | input | sample clock at FS_HZ |
| rst_n | input | synchronous reset, active low; clears the outputs and reseeds the noise |
| en | input | the EN pin; the output is zero until WAKE_US after en rises |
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
IOFF from an EN transient. It then runs the model in Icarus and holds its gain to within 1 dB of
the transistors' Sdd21 (the model row) and its P1dB to within 1 dB of theirs.

| Parameter | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| \|a1\| (dB), phase | 14.89, 78.6 deg | 14.69, 73.6 deg | 12.76, 71.1 deg | 17.34, 88.9 deg | 15.19, 84.7 deg |
| k_dd (1/V) | 0.119 | 0.127 | 0.105 | 0.137 | 0.151 |
| \|h_ps\| (dB), phase | -45.9, -84.9 deg | -46.9, 104.9 deg | -49.3, 99.6 deg | -42.1, -78.5 deg | -44.5, -83.4 deg |
| c3 (1/W) | 724 | 672 | 769 | 1167 | 1158 |
| NF (dB) | 2.87 | 2.42 | 4.24 | 1.60 | 3.12 |
| wake (us) | 0.355 | 0.535 | 0.482 | 0.286 | 0.211 |
| IDD (mA) | 4.90 | 3.55 | 4.49 | 5.51 | 7.30 |
| IOFF (nA) | 0.50 | 0.12 | 2.07 | 0.35 | 41.1 |

### Using it

The parameter file of each corner is in model/params/ (verlna_tt.svh and the others, copied from
run M by `make model-params`). It defines the macros VERLNA_PARAMS and VERLNA_CORNER. Copy the
corner's file as verlna_params.svh into a folder on your include path (`iverilog -I`), include it,
and instantiate the model:

```systemverilog
`include "verlna_params.svh"

verlna_model #(`VERLNA_PARAMS, .FS_HZ(1e9), .SEED(7)) lna (
  .clk(clk), .rst_n(rst_n), .en(rx_en),
  .x_i(ant_i), .x_q(ant_q),
  .vdd_lf(vdd_slow), .vdd_rf_i(ripple_i), .vdd_rf_q(ripple_q),
  .y_i(lna_i), .y_q(lna_q), .idd_a(lna_idd), .ready(lna_ready));
```

Run it in Icarus Verilog with `iverilog -g2012`. Hold rst_n low for at least one clock at the start.
Choose FS_HZ wide enough for your signal and blockers, because the noise power scales with it.
`make model-check PARAMS=model/params/verlna_ss_hot.svh` runs the self-checking bench (gain, NF,
enable, wake, and no X or Z after reset) on a parameter file, and `make model-sweeps` runs the
compression and blocker sweeps at tt, ss_cold and ff_hot (doc/runs/model-sweeps.md):

![Model sweeps](model_sweeps.png)

### Limits of the model

The transistor figures in this list are from run M (extracted), the model's from its sweeps.

- It is memoryless and flat in frequency. The transistors' gain peaks at 2.415 to 2.475 GHz and
  falls away from it, so the model passes out-of-band blockers at full gain and its blocker
  desensitization is the same at every offset (about 1 dB at a blocker 3 dB below P1dB).
- The cubic is fitted at the 1 dB point. Three decibels past it the model holds up to 1.1 dB more gain
  than the transistors (ss_cold), so it is optimistic in deep compression.
- It has no AM-to-PM conversion. The transistors' output phase moves by about 5 degrees between
  -30 dBm and -6 dBm at tt.
- h_ps is the worst of 20 mismatch samples, not a typical part, and it is one complex number: supply
  ripple far from the carrier (the transistors' PSR curve above) is not modelled beyond the k_dd term.
- The wake time is a fixed delay. The output is zero until then and the supply current steps to IDD
  with no peak (the transistors' peak is up to 1.29 times IDD, wake_peak_ratio).
- The input match is not modelled: the source is taken as matched (Sdd11 is below -15 dB in band).
- Parameters exist at the five corners only and are not interpolated between them.
