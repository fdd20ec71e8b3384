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

Kept: the 60 and 20 kohm divider and the 20 kohm feeds. The row wake_us now bounds the wake time at
1.2 us, where the function row's tone starts.

## The DC blocks' split

Seen: the pad's second cut raised both DC blocks to 17.5 pF a side, for the match and NF. The worst
wake time stayed at 1.02 us, but it moved from ss_cold to ff_cold, and tt went from 0.32 to 0.58 us.
With Cin and Cpo at 22.6 and 11.3 pF it was 1.14 us (ff_cold), at 11.3 and 22.6 pF 1.21 us
(ss_cold), over the row.

Cause: the rising pad level reaches the M1 gates through Cpo, while the pins' side of Cin holds the
pad's node back. Which of the two wins sets the sign of the gates' offset, and the balance differs
between the slow and the fast corners, so a block ratio that suits one corner lengthens the other's
wake.

Fix: Cin 16.5 pF and Cpo 18.6 pF a side, where ss_cold and ff_cold meet: the worst wake time is
0.96 us (ff_cold), with NF and Sdd11 as at 17.5 and 17.5 pF (doc/runs/pad-second-cut.md). The
balance is a property of these two capacitors and the feeds, so the drawn pad's and the macro's own
capacitance at the pad's nodes will move it.
