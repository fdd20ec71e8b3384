# Retuning the pad with its bypass in the substrate

Seen: with the bypass's body on the substrate, no choice of its width (200, 300 or 400 um), of the DC
blocks (Cin and Cpo up to 14.5 and 22.6 pF a side) and of Lg (5.3 or 5.5 nH) brought NF at ss_hot
under 4.50 dB with Sdd11 at -14 dB or better (signoff sim noise at ss_hot on the extracted core,
doc/runs/pad-second-cut.md). The best were 4.584 dB with Sdd11 -15.76 dB, and 4.510 dB with Sdd11
-13.48 dB once Lg was cut to 5.3 nH.

Cause: the bypass's junctions hang from the pins to the substrate. A wider switch loses less in its
channel but adds as much in junction capacitance, which detunes the match, and in the substrate
resistance behind it (a sixth of the bypass's noise). Larger DC blocks only take series reactance out
of the loop, and a smaller Lg, which loses less, moves the match above the band again.

Fix: the bypass moved into an isolated p-well whose body is fed through 50 kohm (from vpad), so the
junctions follow the channel at RF. The same 400 um switch then gives 4.377 dB, and with the blocks
at 16.5 and 18.6 pF and Lg at 5.4 nH, 4.32 dB with Sdd11 -15.89 dB.
