# The input pad's second cut: options compared at ss_hot

Runs of 2026-12-24 with signoff 1.6c, ngspice in hsa mode, core extracted, the other blocks schematic.
The starting point is run P (commit f86fe38): a 300 um lvt bypass whose body is the substrate, Cin
7.8 pF and Cpo 11.2 pF a side, Lg 5.5 nH. It gave NF 4.63 dB at ss_hot and Sdd11 -12.52 dB at
ff_cold, and its match sat near 2.56 GHz at tt.

## How the options were run

Each option was typed into circuits/in_pad.sp and circuits/verlna.sp in turn, then run with

    signoff sim signoff/verlna.toml noise --corner ss_hot

for NF, and with a sweep deck written for this comparison and not kept, which has the sp bench's
ports and sweeps 1.5 to 3.5 GHz in 10 MHz steps in both modes at all five corners, for Sdd11 (worst
of the band and the corners), the gain peak at tt and the gain step. The chosen circuit was then run
on the committed benches (last section). The wake time is the wake deck's (benches/wake.sp), worse of
its two rises, worst of five corners.

## Option 1: switch size, Lg and the DC blocks, body in the substrate

| bypass | Cin / Cpo a side | Lg | NF ss_hot | Sdd11, worst | f_peak tt |
|---|---|---|---|---|---|
| 300 um (run P) | 7.8 / 11.2 pF | 5.5 nH | 4.633 dB | -12.54 dB | 2.49 GHz |
| 300 um | 11.8 / 17.0 pF | 5.5 nH | 4.596 dB | -14.69 dB | 2.48 GHz |
| 400 um | 11.8 / 17.0 pF | 5.5 nH | 4.600 dB | -13.72 dB | 2.48 GHz |
| 200 um | 11.8 / 17.0 pF | 5.5 nH | 4.694 dB | -15.84 dB | 2.47 GHz |
| 300 um | 14.5 / 22.6 pF | 5.5 nH | 4.584 dB | -15.76 dB | 2.47 GHz |
| 300 um | 14.5 / 22.6 pF | 5.3 nH | 4.510 dB | -13.48 dB | 2.49 GHz |
| 400 um | 14.5 / 22.6 pF | 5.5 nH | 4.584 dB | -14.69 dB | 2.48 GHz |

Larger DC blocks take series reactance out of the input loop and move the match down in band. Alone
they save 0.04 to 0.05 dB. A smaller Lg loses less in the coil but moves the match up again, and the
switch's width moves nothing once its junctions load the pins. No point reached 4.50 dB with Sdd11
at -14 dB or better (doc/notes/pad-retune-alone.md).

## Option 2: the bypass in an isolated p-well

Each bypass sits in a p-well of its own over a deep n-well, with its body fed through 50 kohm, and
the well diodes are in the top level (doc/notes/pw2dn-series-resistance.md tells why their junction
is a copy of the kit's).

| bypass | body fed from | Cin / Cpo a side | Lg | NF ss_hot | Sdd11, worst | f_peak tt |
|---|---|---|---|---|---|---|
| 300 um | vss | 11.8 / 17.0 pF | 5.5 nH | 4.472 dB | -16.63 dB | 2.47 GHz |
| 300 um | vpad | 11.8 / 17.0 pF | 5.5 nH | 4.448 dB | -16.50 dB | 2.47 GHz |
| 400 um | vss | 11.8 / 17.0 pF | 5.5 nH | 4.392 dB | -16.18 dB | 2.47 GHz |
| 400 um | vpad | 11.8 / 17.0 pF | 5.5 nH | 4.377 dB | -16.04 dB | 2.47 GHz |
| 500 um | vpad | 11.8 / 17.0 pF | 5.5 nH | 4.338 dB | -15.67 dB | 2.47 GHz |
| 400 um | vpad | 14.5 / 22.6 pF | 5.5 nH | 4.372 dB | -17.18 dB | 2.46 GHz |
| 400 um | vpad | 14.5 / 22.6 pF | 5.3 nH | 4.286 dB | -14.71 dB | 2.48 GHz |
| 400 um | vpad | 14.5 / 22.6 pF | 5.4 nH | 4.325 dB | -15.86 dB | 2.47 GHz |
| 400 um | vpad | 17.5 / 17.5 pF | 5.4 nH | 4.324 dB | -15.78 dB | 2.47 GHz |
| 400 um | vpad | 16.5 / 18.6 pF | 5.4 nH | 4.319 dB | -15.89 dB | 2.47 GHz |

The isolated well is worth 0.12 dB at 300 um, and it lets a wider switch pay: the junctions now
follow the channel instead of loading the pins, so 400 um saves another 0.07 dB where in the
substrate it saved nothing. Feeding the body from vpad rather than vss takes the source-to-body bias
off the channel, and the on resistance at ss_hot falls from 4.4 ohm (run P) to 3.3 ohm.

The shunt switches stay in the substrate. In a well of its own, fed from vpad like the bypass, the
shunt switch changed NF at ss_hot by 0.002 dB (4.317 against 4.319 dB), since it is off in hg and
sits behind the 25 ohm arm.

The last row is the circuit kept. The two before it show that the DC blocks' sum sets the match
and NF, while their split sets the wake (doc/notes/pad-wake.md):

| Cin / Cpo a side | 14.5 / 20.9 | 16.5 / 18.6 | 17.5 / 17.5 | 19.7 / 15.5 | 22.6 / 11.3 | 11.3 / 22.6 |
|---|---|---|---|---|---|---|
| wake_us, worst | 1.062 us (ss_cold) | 0.961 us (ff_cold) | 1.023 us (ff_cold) | 1.095 us (ff_cold) | 1.136 us (ff_cold) | 1.210 us (ss_cold) |

## Noise by device, before and after

`make noise-devices` at ss_hot (schematic, as the extraction renames the core's transistors), on
commit 8a2436d and on the kept circuit. Shares are of the output noise in excess of the source's.

| | run P's circuit | kept |
|---|---|---|
| NF at 2.44 GHz (schematic) | 4.40 dB | 4.04 dB |
| pad, all devices | 8.36 % | 5.82 % |
| bypass channel | 5.78 % | 4.36 % |
| bypass substrate resistances | 1.10 % | 0.22 % |
| bypass body feed | | 0.09 % |
| M1 | 42.68 % | 44.59 % |
| Lg | 30.71 % | 30.48 % |
| M2 | 8.63 % | 9.28 % |

The bypass's noise falls by a third. The rest of the gain is the smaller loss ahead of M1, so every
other device's share rises.

## The kept circuit on the benches

On the circuits of commit b9046ce, each bench at all five corners with `signoff sim` (psr with
`--samples 20`), before the CI changes to the compress and mode decks:

| figure | run P | kept | worst corner |
|---|---|---|---|
| NF at 2.44 GHz | 4.63 dB | 4.32 dB | ss_hot |
| Sdd11, 2.40 to 2.48 GHz | -12.52 dB | -15.89 dB | ff_cold |
| Sdd21 at 2.44 GHz | 12.43 dB | 12.71 dB | ss_hot |
| gain step | 9.44 to 10.12 dB | 9.48 to 10.18 dB | |
| Sdd11 in lg | -14.62 dB | -17.14 dB | ff_cold |
| PSR, worst of 20 | 52.82 dB | 52.23 dB | ff_cold |
| PSR in lg, worst of 20 | 42.84 dB | 43.98 dB | ff_cold |
| lg P1dB | -0.19 dBm | -0.37 dBm | ff_hot |
| gain settled after an hg edge | 0.105 us | 0.181 us | ss_cold |
| supply current step at a mode change (1.1 us) | 1.56 % | 2.34 % | ff_cold |
| wake_us (wake deck) | 1.022 us | 0.961 us | ff_cold |
| lowest pad node at the lg P1dB level | 78 mV | 93 mV | ss_hot |
| off bypass Vgs at the lg P1dB level | -0.20 V | -0.27 V | ss_cold |

The wake run on the kept circuit, with its wells written, puts a bypass terminal's junction to its
p-well at most 0.095 V forward (ss_cold, 0.14 us after EN rises, while the wells come up ahead of
the pad's nodes), and each p-well at least 1.14 V below the deep n-well.
