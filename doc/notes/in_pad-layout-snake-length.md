# Snake resistor lengths in the pad's feeds

Seen: the pad's high-ohm feeds are drawn as snake res_high_po (0.69 um) with an odd number of legs,
so that one end sits at the bottom of the first leg and the other at the top of the last. With the leg
length set as nx legs plus 1.41 - 0.21 nx um for the bends, a rule taken from trial extractions at 2,
3, 4, 5, 8 and 10 legs, XRW_x (100 um, 11 legs of 9.175 um) extracted at 101.42 um, and LVS failed
on its 1 % tolerance.

Cause: Magic's length of a bent resistor does not follow one rule over the leg count. It adds
0.36 um at 5 legs and -1.32 um at 13 legs, as the rule gives, but +0.50 um at 11 legs.

Fix: each leg length in layout/in_pad.tcl is set from an extraction of that leg count: 5 legs of
7.93 um (40.01 um), 11 legs of 9.045 um (99.995 um) and 13 legs of 9.33 um (119.97 um). A new leg
count needs a trial extraction (`signoff extract signoff/in_pad.toml`) before it is kept.
