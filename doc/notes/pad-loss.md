# Noise figure lost to the input pad in hg

Seen: the first pad (in_pad with a 400 um lvt bypass, T arms of 26 and 35 ohm, the pad's nodes at
vdd/6; Cin and a DC block behind the pad of 7.8 pF each, Lg still 5.9 nH) raised NF at ss_hot from
4.24 to 4.81 dB on the extracted core (signoff sim noise, against 0.76 dB of margin to the 5 dB row).
Its input match moved up in frequency (Sdd11 least near 2.52 GHz at tt). A bypass twice as wide
(800 um, half the on resistance) made it worse, 5.36 dB, and a larger Lg (6.3 nH), which centred the
match again, gave 5.06 dB.

Cause: most of the loss is not the bypass's channel. The pad alone, between 50 ohm ports at ss_hot,
loses 0.57 dB in hg: about 0.3 dB in the 3.5 ohm channel, 0.14 dB in the mismatch of its 0.46 pF of
junction and gate capacitance, and the rest in the transistor model's substrate resistances behind
those junctions (a third of the bypass's noise in the .noise breakdown). A wider switch adds
capacitance faster than it removes resistance. Lg's own loss (Q = 10) is the other lever: it carries
about a third of the output noise, so a larger Lg costs more than the match gains.

Fix: a 300 um bypass, Lg down to 5.5 nH and the DC block behind the pad up to 11.2 pF, which centre
the match in band again. In run P (doc/datasheet.md) NF at ss_hot is 4.63 dB extracted, and Sdd11 is
at most -12.52 dB (ff_cold). On the schematic it is 4.40 dB, against 3.90 dB without the pad
(doc/runs/low-gain-mode.md).
