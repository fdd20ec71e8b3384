Design review
=============

Each finding of the plan's review (R1 to R13), of the second review of the plan (S1 to S3), of the
review of the first landing (L1 to L5), of the review of the signed-off circuit and of the plan
beyond the specification (T1 to T3, B1 to B6), of the review of the low-gain mode (U1 to U5, V1 to
V5) and of the review of the wake run (Y1), with its failing case, severity, fix and the test or run
that covers it. The T and B rows name run P, ``signoff run signoff/verlna.toml -j 8`` of 2026-12-24
on the circuits of commit f86fe38 (with the input pad), the core extracted. The U and V rows name
run Q, the same command on commit 0ed4d6f (the pad's second cut). Run R is the same command on
commit e5cb586 (2026-12-25), with lna_core, bias_gm, vcas_bias and in_pad all extracted from their
layouts, and run L is ``signoff run`` on each drawn block's own configuration on commit 09ac58a. Run
S is the clean clone's ``.ci/run`` on commit dd877d1 (2026-12-25), ``signoff run -j 8`` on every
configuration, with the macro drawn whole (the four blocks and its own cell verlna_route extracted).
Run T is ``signoff run signoff/verlna.toml -j 8`` on commit 487f117, run S's circuits with the wake
run corrected. Figures are from run E, ``signoff run signoff/verlna.toml -j 6`` of 2026-12-24 on the
circuits of commit 724ba5a, the core extracted from its layout and the other blocks schematic,
unless the row names another run. Run M is the same command on the same circuits with the model
bench (doc/runs/model-bench.md).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - Ld of 5 to 10 nH on the drain node alone resonates at 4.6 to 6.5 GHz.
     - serious
     - Ld written with the capacitance it resonates (since L2, the coil's own too): 9.5 nH.
     - sp bench prints f_peak_ghz: 2.435 GHz at tt, 2.415 to 2.475 GHz over the five corners (run E).
   * - R2
     - The tanks' mismatch times Q_L squared sets the supply rejection, not the transistors.
     - serious
     - Low Q_L, the load coils' supply filter (L3), coil sigma of 0.5 % stated as an assumption.
     - psr at tt, 20 samples, with and without coil mismatch (doc/runs/r2-psr-coil-mismatch.md).
   * - R3
     - PSR gain referred to the pins reads 10 dB high.
     - serious
     - adm = least in-band Sdd21; psr_pin_db is information only.
     - tests/test_crosscheck.py holds psr's adm_db to sp's least in-band Sdd21 within 0.2 dB at tt.
   * - R4
     - The function row never enabled the amplifier from EN.
     - serious
     - EN low, rising at 50 ns; the tone from 1.25 us.
     - tran bench: wake_us 0.35 us, gain_db 14.89 dB at tt (run E).
   * - R5
     - The start-up row passes a bias that never starts.
     - serious
     - settle_err_pct prints 100 below half the planned current; start-up at DC.
     - [[fault]] tests/faults/no_startup.patch, caught in every signoff run (run E: 1 of 1).
   * - R6
     - Small-signal rows judged on a dead or half-started bias.
     - serious
     - sp, noise, psr and iip3 print idd_ma and void the run below 2.35 mA.
     - idd_ma in every run: 3.55 mA at ss_cold to 7.30 mA at ff_hot (run E).
   * - R7
     - The match equation left out the coils' loss.
     - serious
     - Re Zin counts R(Lg), R(Ls) and Rwg.
     - sp: Sdd11 -19.19 dB and Sdd21 14.89 dB at tt, -18.15 dB and 12.76 dB at ss_hot (run E).
   * - R8
     - Coil loss fixed over the corners.
     - serious
     - R scales with the top metal's sheet resistance and tc1 3.5e-3 /K.
     - sp prints coil_r_ohm for Lg: 9.05 ohm at tt, 12.66 at ss_hot, 5.54 at ff_cold (run E).
   * - R9
     - M1's gate resistance was in neither the model nor the extraction.
     - serious
     - Gate fingers contacted at both ends in the layout; Rwg 2.22 ohm kept in the top level.
     - noise bench with Rwg present (NF 2.87 dB at tt, run E); layout/lna_core.tcl draws both gate
       bars (doc/lna_core_layout.png).
   * - R10
     - The model's cubic folds over above its peak.
     - serious
     - Hold the output at the cubic's peak.
     - model/tb_compression.sv fails if the output power ever falls (-40 to 0 dBm); make model-sweeps
       at tt, ss_cold and ff_hot, output monotonic at each (doc/runs/model-sweeps.md);
       tb_verlna_model.sv checks the held output, and tests/test_model_sv.py plants a cubic that is
       not held.
   * - R11
     - The model's supply term was additive only.
     - lesser
     - Gain modulation k_dd plus an additive h_ps.
     - Model bench, run M: k_dd 0.105 to 0.151 /V from Sdd21 at VDD -/+ 50 mV, h_ps -49.3 to
       -42.1 dB (doc/runs/model-bench.md); tb_verlna_model.sv checks both terms.
   * - R12
     - The cascode stack may not fit 1.62 V at ss_cold.
     - lesser
     - lvt diodes in weak inversion.
     - startup at ss_cold: vcas_v 1.256 V, pmos_vds_v 0.364 V (run E).
   * - R13
     - The gate-feed time constant exceeded its budget at the slow corners.
     - lesser
     - Rb 10 kohm.
     - tran wake_us 0.48 us at ss_hot (run E).
   * - S1
     - h_ps taken without mismatch is numerical residue: 217 dB of rejection at tt.
     - serious
     - h_ps from the greatest-magnitude fixed-seed mismatch run; the model bench fails if it is zero.
     - Model bench, run M: h_ps -45.86 dB at tt (seed 8) against -59.04 dB without mismatch
       (doc/runs/model-bench.md); tests/test_modelbench.py (zero and equal runs fail);
       doc/runs/second-review-cases.md.
   * - S2
     - A cubic fitted at low level: gain rises 0.002 dB at ss_cold, P1dB about 11 dB high.
     - serious
     - c3 = 0.109 / abs(x_1dB)^2; fail if c3 <= 0 or P1dB is off by over 1 dB.
     - Model bench, run M: model P1dB within 0.006 dB of the transistors' at every corner, 3 dB
       beyond it up to 1.13 dB optimistic (doc/runs/model-bench.md); tests/test_modelbench.py;
       doc/runs/second-review-cases.md.
   * - S3
     - The PSR measurement had no known-answer test: a 2 V drive read as 1 V reads 6 dB high.
     - lesser
     - Known-answer tests on synthetic files and on an ngspice network.
     - tests/test_psr.py, tests/test_malformed.py, tests/test_crosscheck.py.
   * - L1
     - Each EN rise drew 3.9 (tt) to 6.1 (ff_cold) times the final supply current for about 200 ns.
     - serious
     - Ms, a start diode beside Mr, holds vb while the cascode gates come up
       (doc/notes/wake-surge.md).
     - wake bench and the row wake_peak_ratio (at most 1.5): 1.285 worst at ss_cold (run E);
       tests/test_wake.py.
   * - L2
     - The coil had no capacitance: with the spirals' own, the first cut peaked near 1.9 GHz,
       Sdd21 11.2 dB and NF 4.6 dB at ss_hot.
     - serious
     - Capacitances per nH from ind_05_220 and ind_03_90, drawn with L's mismatch; Ld, Lg retuned
       (doc/notes/coil-capacitance.md).
     - sp prints srf_lg_ghz 5.93, srf_ld_ghz 3.69, srf_ls_ghz 75.5 and f_peak_ghz; every row at
       every corner (run E).
   * - L3
     - After the retune, Q_L of 2 to 2.5 put the worst PSR near 31 to 43 dB.
     - serious
     - 20 ohm and 20 pF filter on the load coils' common supply node.
     - psr worst 59.19 dB of 100 samples (run E); without the filter 44.75 dB at tt
       (doc/runs/psr-supply-filter.md).
   * - L4
     - A wake step inside the function row's tran run pushes the wake past the tone at ss_hot.
     - serious
     - The EN toggling in a bench of its own; the tran bench's timeline is unchanged.
     - function rows at every corner, 12.76 dB worst (run E); wake bench.
   * - L5
     - M1/Mb spread 9.64 to 11.15 with Mr in another model bin; Mb 44 mV over Vdsat at ff_hot; MN2
       at Vds 0.08 to 0.11 V.
     - lesser
     - Mb 8 x 5 um, Mr 2 x 5 um a side, ratio 7.5; vcas up 67 mV; RC lifts the reference cascodes
       (doc/notes/mirror-density.md).
     - doc/runs/op-margins.md (ss_cold and ff_hot); lna_core.toml row mirror_ratio.
   * - T1
     - signoff 1.6c labels every row of signoff/verlna.toml "met on the schematic" and writes
       "schematic" in values.csv, although each run's cells.spice holds lna_core's extraction.
     - lesser (tool)
     - A 'tool:' row in signoff/pending, and meas/netlists.py in its place: it fails unless every
       block with a layout key is in each run folder's netlist as its extraction.
     - make check, step netlists, on every run folder of the full run (run P); tests/test_netlists.py.
   * - T2
     - make sp simulated the schematic, whose core lost its wire loads when it was drawn: the tank
       peaked at 2.51 GHz and Sdd22 was -6.7 dB at tt.
     - lesser
     - The bench targets default to the extracted core (EXTRACTED=0 for the schematic) and draw it
       first when its GDS is older than its script.
     - make sp on a fresh clone prints the extracted figures (build/sp/tt_27_1.8_extracted/).
   * - T3
     - mu_dd 1.009 and abs(delta) 0.982 at 0.1 GHz look close to their bounds.
     - none
     - The AC-coupled ports are nearly lossless there, so both approach the bounds from the stable
       side by construction.
     - sp rows k_dd, delta_dd and their lg twins at every corner (run P).
   * - B1
     - Cascode steering cannot raise P1dB: at 1.98 V the input P1dB is the same hot and cold while the
       output level differs by 2.1 dB, so the compression is at M1's gate.
     - serious (plan)
     - The low-gain mode attenuates ahead of M1: in_pad, a switched T pad of about 10 dB behind DC
       blocks, bypassed in hg.
     - First check on the schematic at tt (doc/runs/low-gain-mode.md: lg P1dB +1.88 dBm, step 9.89
       dB); the rows p1db_lg, gain_step, sdd11_lg, k and delta in lg, psr_lg at every corner (run P).
   * - B2
     - An hg edge would starve the cascode bias if switched gate MIMs joined the stack node.
     - serious (plan)
     - Steering is deferred; the pad switches hang on no bias node and draw no current.
     - The mode run (in the model bench since run Q), row mode_idd_step (at most 5 %), and row
       mode_settle (at most 1 us), every corner (run P, run Q).
   * - B3
     - A schematic fault stops reaching the runs once its block is drawn; ls_value_slip.patch will
       not apply to a rewritten verlna.sp.
     - serious (plan)
     - Written beside the faults in signoff/verlna.toml: a drawn block's fault moves into its layout
       script with a build key. The start-up slip is drawn in layout/bias_gm.tcl (no_startup.patch,
       build = "make layout-bias_gm"); the pad's fault moved from circuits/in_pad.sp to the top level
       (pad_hg_on_vdd.patch); ls_value_slip.patch stays in verlna.sp and moves the model's a1. With
       the macro drawn whole both circuit faults are rebased onto the new verlna.sp (the macro and its
       coils): Ls typed 9 nH in one half, and the macro's hg pin on vdd. The macro's own fault is a
       patch of layout/verlna_macro.tcl (the vb decoupling's tab cut short, build = "make macro").
     - Every [[fault]] caught (run R on the four blocks' extractions; run S on the macro drawn
       whole, and the macro's fault by LVS in signoff/verlna_macro.toml).
   * - B4
     - Selectivity cannot be split from Sdd21 alone: a blocker 500 MHz off is desensitized 0.5 dB with
       the tank ahead of the cubic and 1.0 dB after it.
     - lesser (plan)
     - G_in = H_in / H_in(2.44 GHz) before the cubic and G_out = (a1 / a1(2.44 GHz)) / G_in after it,
       each a complex biquad fitted at 2 GHz over 2.44 GHz +- 500 MHz by the model bench
       (meas/selectivity.py).
     - Row model_desense (at most 1 dB, every corner, run R; 0.68 dB at ss_cold, after the cubic
       alone missed it there with 1.10 dB, doc/notes/model-desense-cubic.md): the model's
       desensitization of a -60 dBm tone by a blocker at 2.14 and 2.94 GHz against the transistors';
       the sweeps by offset in doc/runs/model-sweeps.md.
   * - B5
     - Rwg loses its place once g and gx extract as one net inside a drawn macro.
     - lesser (plan)
     - Rwg sits in circuits/verlna.sp between each gate coil and the macro's gate pin, where it also
       carries Cex's current (conservative): its share of the output noise rose from 3.0 to 5.4 % at
       tt.
     - noise_devices lists Rwg (run U, ``make noise-devices`` on commit dd877d1: 5.4 % at tt, 3.8 %
       at ss_hot).
   * - B6
     - W2/4 = 37.5 um is not a whole number of 5 um fingers.
     - lesser (plan)
     - Moot: steering is deferred.
     - none needed
   * - U1
     - NF had 0.37 dB of margin at ss_hot with only the core drawn (4.63 dB, run P), and the drawn
       pad, MIM bottom plates and routing all sit ahead of M1.
     - serious
     - The pad's second cut: each 400 um bypass in an isolated p-well fed from vpad through 50 kohm,
       Cin 16.5 pF and Cpo 18.6 pF a side, Lg 5.4 nH. Retuning the switch, Lg and the blocks with the
       body in the substrate reached 4.51 dB at best (doc/notes/pad-retune-alone.md).
     - Options compared with the noise by device at ss_hot (doc/runs/pad-second-cut.md: 4.32 dB); the
       noise row at every corner (run Q).
   * - U2
     - CI time grew toward the landing limit: 21.3 min idle and 47 to 53 min on CI's machine, the model
       bench 549 to 597 s a corner because it ran the compress and mode decks again.
     - serious
     - Each deck runs once: the compress, mode and wake rows read the model bench, whose decks run two
       at a time; 18 compress levels a mode, a 0.6 us period after each hg edge, the mismatch runs on
       the supply path alone, the tests on pytest-xdist.
     - The stage times that .ci/run and make check print, recorded in doc/runs/ci-time.md.
   * - U3
     - The wake time doubled to 1.02 us at ss_cold and no row bounded it.
     - lesser
     - A row of the project's own, wake_us at most 1.2 us (the function row's tone starts 1.2 us after
       EN), on the wake run of the model bench. The DC blocks' split brings the worst back to 0.96 us
       (doc/notes/pad-wake.md).
     - Row wake_us at every corner (run Q).
   * - U4
     - The hg tuning moved with the pad: Sdd11 -12.52 dB (ff_cold) and the gain peak at the band's
       upper edge at tt.
     - lesser
     - Retuned with the second cut: larger DC blocks move the match down into the band, Lg 5.4 nH.
     - The sp bench's sdd11_db and f_peak_ghz at every corner (run Q: Sdd11 at most -15.89 dB).
   * - U5
     - PSR was stated from one draw, while the worst of 20 at ff_cold spans 52.8 to 57.9 dB over five
       seeds on the same circuits.
     - lesser
     - PSR is stated with its spread over seeds in the datasheet and its pin table.
     - doc/runs/psr-seeds.md: 52.2 to 56.7 dB over the default seed and seeds 1 to 4 at ff_cold.
   * - V1
     - The pad biased at the gates' level vb would leave its switches about 0.07 V of overdrive at
       ss_cold and the gain step at 5 to 6.5 dB.
     - serious (plan)
     - Not taken: the pad keeps its own level vdd/4 behind Cin and Cpo. The bypass's body now sits at
       that level too, so its channel has no source-to-body bias.
     - Row gain_step at every corner (run Q: 9.4 to 10.2 dB); NF at ss_hot in
       doc/runs/pad-second-cut.md.
   * - V2
     - Well diodes inside a drawn cell break LVS: Magic extracts no p-well to deep n-well diode and
       netgen compares none.
     - serious (plan)
     - The p-wells (pw_p, pw_n) and the deep n-well (dnw) are ports of in_pad; the well diodes sit in
       circuits/verlna.sp, sized from the bypass as the generator draws it. The kit's diode_pw2dn
       leaves the p-well singular at DC in ngspice, so its junction is copied there without its series
       resistance (doc/notes/pw2dn-series-resistance.md).
     - In every run of signoff/verlna.toml (run R, and run S with the macro drawn whole, the diodes
       on the macro's pw and vdl pins); in_pad's LVS match in signoff/in_pad.toml (run L, run S) and
       the macro's in signoff/verlna_macro.toml (run S), the diodes sized from the drawn wells.
   * - V3
     - The planned wake row of 1 us had no repair behind it.
     - serious (plan)
     - The row bounds what the function row already assumes, 1.2 us.
     - Row wake_us (run Q).
   * - V4
     - A deep n-well at VDD would carry ripple onto the pins through the switches' junctions.
     - lesser (plan)
     - The deep n-wells take vdl, the load coils' filtered supply.
     - The psr runs with the well diodes in (run Q; doc/runs/psr-seeds.md).
   * - V5
     - The CI budget was set on the wrong machine: CI's machine is 2.2 to 2.5 times slower than the idle
       one.
     - lesser (plan)
     - Both bounds hold: 15 min idle and 30 min on CI's machine, each deck run once.
     - doc/runs/ci-time.md.
   * - Y1
     - Settled current read 1.5 us after EN, 5 % high at ff_cold: wake 0.955 us stated, 2.88 us true.
     - serious
     - Each rise held 12 us, settled over its last microsecond; wake_us unmet, in signoff/pending.
     - Row wake_us (run T); tests/test_wake.py.
