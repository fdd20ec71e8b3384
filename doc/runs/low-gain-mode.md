# Low-gain mode: the first check, the NF that the pad costs, and the pins' swing in lg

Runs of 2026-12-24 with signoff 1.6c, ngspice in hsa mode.

## First check on the schematic at tt

Before the rows and the model were built on it, the compress bench confirmed the gain step and the
lg P1dB on the schematic at tt (`signoff sim` of the compress bench, `--schematic`, hg sweep -30 to
+2 dBm and lg sweep -20 to +12 dBm). The circuit was that of commit f86fe38 but for the pad's level,
then vdd/6 (doc/notes/pad-level.md):

| figure | hg | lg |
|---|---|---|
| small-signal gain (dB) | 14.28 | 4.39 |
| input P1dB (dBm) | -8.03 | +1.88 |
| output P1dB (dBm) | 5.24 | 5.27 |

The step is 9.89 dB and the lg P1dB moves up by almost the whole step, as it must when the compression
is at M1's gate: the output P1dB is the same in both modes.

## NF in hg with and without the pad, ss_hot

    signoff sim signoff/verlna.toml noise --corner ss_hot [--schematic]

on commit 85c7eb9 (no pad, Cin 3.9 pF, Lg 5.9 nH) and on commit f86fe38 (the pad with Cin 7.9 pF,
Cpo 11.2 pF, Lg 5.5 nH). The noise by device is the noisedev bench of `make noise-devices` at ss_hot.

| netlist | without the pad | with the pad | cost |
|---|---|---|---|
| schematic | 3.90 dB | 4.40 dB | 0.50 dB |
| core extracted | 4.24 dB | 4.63 dB | 0.39 dB |

With the pad, its own devices make 8.4 % of the output noise in excess of the source's at ss_hot
(schematic), the bypass switches most of it; the rest of the cost is the pad's loss ahead of M1.
The retune that brought the first pad's 0.57 dB down is in doc/notes/pad-loss.md. NF in lg at ss_hot
is 13.95 dB (schematic) and 14.25 dB (extracted).

## The pins' swing in lg

The compress bench on the extracted core at ss_hot and ff_cold, commit f86fe38 (vpad at vdd/4),
read by meas/compress.py at the first lg level at or above P1dB:

| corner | lg P1dB | level read | lowest pad node | pi swing | off bypass Vgs, greatest |
|---|---|---|---|---|---|
| ss_hot | 1.26 dBm | +2 dBm | 0.095 V (pi) | 0.095 to 0.706 V | -0.215 V |
| ff_cold | 0.27 dBm | +1 dBm | 0.270 V (pi) | 0.270 to 0.711 V | -0.360 V |

The shunt switches' drains (k) stay within 0.35 to 0.45 V (ss_hot) and po within 0.32 to 0.48 V.
No junction is forward-biased and no off switch comes near its threshold at the lg P1dB level. With
vpad at vdd/6 the same run at ss_hot gave -32 mV at pi (doc/notes/pad-level.md).
