# The sp bench printed the coil's R without its temperature coefficient

Seen: coil_r_ohm was 12.67 ohm at both ss_cold (-40 C) and ss_hot (85 C), and 8.71 ohm at both
ff corners (signoff runs of 2026-12-24 before the fix), although circuits/coil.sp gives Rcoil
tc1 = 3.5e-3 /K, which should move R by a factor of 1.44 between -40 and 85 C.

Cause: the bench printed @r.xdut.xlg_p.rcoil[resistance], which ngspice reports as the instance's
given value, before tc1. The simulation itself applies tc1: a 100 ohm resistor with tc1 = 3.5e-3
passed 13.06 mA at 1 V and -40 C, 8.31 mA at 85 C (76.6 and 120.3 ohm), checked in a scratch deck.
So the S-parameters always had the right loss; only the printed figure of review R8 was wrong.

Fix: the bench measures Ld_p's R at the operating point (its DC drop over its current), takes the
ratio to Ld_p's given R as the temperature factor, and applies it to Lg_p's given R. Now 10.89 ohm
at tt (Q 10.0), 9.70 ss_cold, 15.24 ss_hot (Q 7.1), 6.67 ff_cold (Q 16.3), 10.48 ff_hot
(signoff sim sp at the five corners, commit fa42121 with the fixed bench).
