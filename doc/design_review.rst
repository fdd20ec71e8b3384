Second review of the plan: cases that held
==========================================

Cases found by reading the plan and the specification, each then checked by the shortest run that
shows it (doc/runs/second-review-cases.md). Only cases that held are entered here.

1. Supply ripple term of the model without mismatch
---------------------------------------------------

With the mismatch switch off, the two halves and their coils are identical, so VDD ripple reaches both
outputs alike and a VDD-to-differential gain taken at the plain corner is numerical residue (the psr
bench at tt without samples prints 291 dB of rejection on commit 18b7502, 217 dB on fa42121). A
model that took h_ps there would show near perfect rejection, the IP's main figure, while its only
row (Sdd21) still passes.

Rule for the model bench: h_ps is the complex VDD-to-differential gain at 2.44 GHz from the corner's
fixed-seed mismatch runs of the psr bench, the run of greatest magnitude; the bench fails if it is
zero. State: not built yet; the rule stands in the model_bench row of signoff/pending.

2. A cubic fitted at low level
------------------------------

M1 is in moderate inversion, where gm can curve upwards: at ss_cold the transistors' gain rises by
0.002 dB from -40 to -25 dBm before it compresses (P1dB near -10 dBm). A c3 fitted 10 dB or more
below P1dB is then zero or negative, or so small that the model's P1dB is about 11 dB too high; at tt
it is about 2 dB too high.

Rule for the model bench: c3 = 0.109 / abs(x_1dB)^2 from the transistors' 1 dB compression point in the
same single-tone run; the bench fails if c3 is not positive or the model's P1dB differs by over 1 dB.
State: not built yet; the rule stands in the model_bench row of signoff/pending.

3. Supply-rejection measurement without a known-answer test
-----------------------------------------------------------

meas/psr.py picks a least in-band gain and a greatest leakage and normalises by the source EMF; a
drive of +1 V and -1 V normalised as 1 V would read 6 dB high. State: fixed.
tests/test_psr.py feeds it synthetic .ac data of known answer (EMFs of +1 V and -1 V, so e_d = 2 V;
VDD drive 0.5 V), with the least gain and the greatest leakage placed first and then last, and a run
with no VDD drive that must fail; tests/test_malformed.py gives it truncated, NaN-filled, reordered
and empty files. tests/test_settle.py and tests/test_tgain.py do the same for the startup and tran
measurements (a bias that never started prints 100; twice the EMF gives 6.02 dB less gain).
tests/test_crosscheck.py runs the sp and psr benches at tt and holds adm_db to the least in-band
Sdd21 within 0.2 dB. Besides the synthetic files, tests/test_psr.py runs a small network in ngspice
(tests/cases/psr_net*.cir: resistive dividers, controlled sources of known signal and supply gain, an
RC that places the least gain and the greatest leakage first or last) and holds every printed figure
to its hand-computed value within 0.01 dB; an EMF normalised as one side only fails it.
