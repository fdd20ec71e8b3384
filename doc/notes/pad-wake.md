# Wake time lengthened by the pad's level

Seen: with the input pad in, the wake bench gives wake_us (EN to the supply current within 2 % of
its settled value) of 0.32 us at tt and 1.02 us at ss_cold (run P), against 0.35 and 0.54 us before
the pad (run M). wake_peak_ratio fell, to 1.07 at worst.

Cause: with EN low the pad's level vpad is at vss. When EN rises, vpad and the pad's nodes charge to
vdd/4 through the divider (15 kohm) and the 20 kohm feeds into some 19 pF a half (Cin and Cpo), a time
constant of about 0.4 us. Cpo carries the rising level onto the gate coil and the M1 gates, which Rb
pulls back to vb in about 0.1 us, so M1's current rides a small, slowly falling offset until the
pad's nodes arrive.

Tried: 5 kohm feeds and a 30 and 10 kohm divider, so that the pad charges faster. The step on the
gates grew instead: wake_us 0.88 us at tt and 1.27 us at ss_cold (signoff sim wake, three corners).
A divider fast enough to settle within the bias's own 0.1 us would draw about half a milliampere,
and a divider left on with EN low would break the off current.

Kept: the 60 and 20 kohm divider and the 20 kohm feeds. No row bounds wake_us; the function row's
tone starts 1.2 us after EN and meets its row at every corner, and the model takes each corner's
wake time as it is.
