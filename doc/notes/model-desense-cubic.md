# The model's desensitization from its cubic alone

Seen: in run R1 (`signoff run signoff/verlna.toml -j 6` on commit 09ac58a, 2026-12-25) the row
model_desense missed at ss_cold: 1.097 dB (at most 1). The model took 1.00 dB off the wanted tone at
both offsets and at every corner; the transistors took 0.54 dB at tt and -0.10 and +0.12 dB at
ss_cold (their gain rose a little beside the 2.14 GHz blocker).

Cause: with g(p) = 1 - c3 p and c3 set by P1dB alone, a blocker 3 dB below its own 1 dB point takes
1 - 2 x 0.109 / 2 off the wanted gain, 1.0 dB, whatever the amplifier's curve. The transistors' gain
stays flat or rises a little up to some 4 dB below P1dB and then falls steeply (ss_cold: +0.016 dB
at -14 dBm, -0.46 dB at -9 dBm, -0.92 dB at -8 dBm), so a blocker at -11 dBm costs them much less.

Fix: g(p) = 1 - c3 p - c5 p^2, still through the transistors' P1dB, with c5 >= 0 fitted by least
squares to their gain at every hg level up to P1dB (meas/modelbench.py, compression_coefficients).
On run R1's compress runs the fit gives c3 = -418 /W and c5 = 6.6e6 /W^2 at ss_cold, and a wanted
gain loss of 0.58 dB there (0.82 at tt, 0.88 at ss_hot, 1.00 at ff_cold where the fit keeps the
cubic, 0.93 at ff_hot), all within 1 dB of the transistors'. The lg mode keeps the cubic, as no
blocker is run in lg.

The same change showed that tb_verlna_model's held-output check failed on any parameter file with the
fitted networks: each tone was correlated from its first sample, so the filters' start entered the
measure, and the held output moved by 2e-4 dB from level to level. Each tone now runs 512 samples
before it is measured.
