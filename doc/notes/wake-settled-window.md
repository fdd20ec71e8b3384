# Wake time read before the supply current settled

Seen: the wake bench held EN high for 1.5 us after its first rise and took the settled supply
current from the last 100 ns of that period. It gave a worst wake time of 0.955 us (ff_cold, run S).
With each rise held for 12 us, the current at ff_cold settles at 5.62 mA, while the old window read
5.92 mA, 5 % above it. The 2 % band was centred off the settled value, so the tail was never seen.
Read against the settled current, the wake time is 2.95 us at ss_cold, 2.88 us at ff_cold, 2.14 us
at ff_hot, 1.52 us at tt and 1.11 us at ss_hot (run T), over the row's 1.2 us at four corners. The
model's IDD came from the same window.

Cause: the input pad's level. With EN low, vpad and the pad's nodes sit at vss. When EN rises, they
charge to vdd/4 through the 60 and 20 kohm divider and the 20 kohm feeds into Cin and Cpo, and Cpo
carries the moving level onto the M1 gates, which Rb holds to vb (doc/notes/pad-wake.md). In run T
the pad's node po_p approaches its final level with a time constant of 1.45 us (ff_cold) to
2.27 us (ss_hot), from below at the fast corners and from above at the slow ones. The supply
current follows it: 1 us after EN it is 7.1 % above its settled value at ff_cold and 5.3 % below it
at ss_cold. After a rise that follows only 50 ns off, the pad is still charged and the current is
within 2 % in at most 0.75 us.

Fix: benches/wake.sp holds each rise of EN for 12 us, and meas/wake.py takes the settled value over
the last microsecond of each high period. It fails when that value differs by more than 0.1 % from
the mean over the microsecond before, so a period too short for the tail can no longer give a
figure. The model's IDD reads the same window (3.51 to 7.40 mA), within 0.01 mA of the enabled
supply current in the datasheet. The row wake_us is not met and stands in signoff/pending with its
worst figure. No circuit change was tried: faster feeds lengthened the wake before
(doc/notes/pad-wake.md), and keeping the pad's nodes at vdd/4 while EN is low would either break
the off current or need a precharge circuit of its own.

The macro's own supply-current row (signoff/verlna_macro.toml, benches/macro_idd.sp) reads the
current 2.0 to 2.5 us after EN, where on this bench it is still up to 3 % from its settled value.
Its 3 to 8 mA bound holds either way, and the datasheet names its window.

Run T is `signoff run signoff/verlna.toml -j 8` on commit 487f117 (2026-12-25).
