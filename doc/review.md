# verlna: review table

Each finding of the plan's design review (R1 to R13) with the test or run that shows it and its state.
Figures are from the `signoff run signoff/verlna.toml -j 8` of 2026-12-24 (signoff 1.6c, commit 67ed391,
circuits as of fa42121, schematic) unless the row names another run. Cases from the second review of the plan
are in design_review.rst.

| # | Finding | Test or run that shows it | State |
|---|---|---|---|
| R1 | Output tank resonance at 2.44 GHz | sp bench prints f_peak_ghz: 2.405 GHz at tt (2.399 to 2.475 GHz over the five corners); Ld 20 nH in circuits/verlna.sp | shown, within 2.30 to 2.60 GHz |
| R2 | Supply rejection set by the tanks' mismatch | psr at tt, 20 samples, with and without coil mismatch, outside CI: doc/runs/r2-psr-coil-mismatch.md (48.77 dB with, 70.86 dB without) | recorded: the coils dominate by 22 dB; their 0.5 % sigma is an assumption |
| R3 | PSR gain referred to the pins | tests/test_crosscheck.py: psr's adm_db against sp's least in-band Sdd21 at tt within 0.2 dB (17.265 against 17.265 dB on commit fa42121); psr_pin_db printed for information only; tests/test_psr.py checks the EMF normalisation | shown, in CI |
| R4 | Function row never enabled from EN | tran bench: EN low, rising at 50 ns through 1 kohm; wake_us 0.47 us at tt; gain_db 17.29 dB | shown, in CI |
| R5 | Start-up row passes a dead bias | settle_err_pct prints 100 below half the planned current; startup bench with the kick disconnected prints 100 at all five corners: doc/runs/r5-startup-disconnected.md, and the [[fault]] tests/faults/no_startup.patch in every signoff run | shown, in CI (fault caught) |
| R6 | Small-signal rows on an unchecked operating point | sp, noise, psr and iip3 print idd_ma and void the run below 2.35 mA: 4.77 mA at tt, 3.52 mA at ss_cold; every psr sample 3.06 mA or more (7.9 % sigma at ss_cold) | shown, in CI; the spread was cut from 14 % by K = 8 and a larger pair (doc/notes/bias-mismatch.md) |
| R7 | Match equation without coil loss | Re Zin includes R(Lg), R(Ls), Rwg (circuits/verlna.sp header); sp: Sdd11 -21.56 dB and Sdd21 17.29 dB at tt, -25.44 dB and 15.39 dB at ss_hot | shown, in CI |
| R8 | Coil loss fixed over corners | circuits/coil.sp scales R with res_generic_m5_rs / 0.0275 and tc1 3.5e-3; sp prints coil_r_ohm for Lg at the corner and temperature: 10.89 ohm tt (Q 10.0), 9.70 ss_cold, 15.24 ss_hot (Q 7.1), 6.67 ff_cold (Q 16.3), 10.48 ff_hot | shown, in CI; an earlier print left out tc1 (doc/notes/coil-r-print.md) |
| R9 | M1 gate resistance nowhere | Rwg 2.22 ohm beside each M1 in circuits/verlna.sp (fingers contacted at both ends); noise bench NF 2.32 dB at tt (3.49 dB at ss_hot) with Rwg present | shown on the schematic; the layout's both-end contacts are not drawn yet (pending lna_core_layout) |
| R10 | Model's cubic folds over | model's compression sweep monotonic, compared point recorded | not built yet (model, pending) |
| R11 | Model's supply term additive only | model bench prints k_dd and h_ps | not built yet (model, pending) |
| R12 | Cascode stack at ss_cold | startup bench at ss_cold: vcas_v 1.20 V, pmos_vds_v 0.42 V (stack 1.20 V plus MP4's 0.1 V saturation, within 1.45 V) | shown, in CI |
| R13 | Gate-feed time constant at slow corners | Rb ~10 kohm; tran bench wake_us 0.63 us at ss_hot (0.47 us at tt) | shown, in CI |
