# The pad's DC level and the swing in lg

In lg the pins carry the strongest signals the receiver sees, and the pad's switches sit right at
them. An off switch whose gate is at vss would turn on when its source or drain swings below vss, and
the switches' junctions to the substrate would conduct. The pad therefore sits behind DC blocks at
both ends (Cin at the pins, Cpo before Lg) at a level of its own, vpad, made by a divider that EN
switches off. The compress bench writes the pad's junction nodes (the bypass switches' terminals pi
and po, the shunt switches' drains k) and the bypass gates in each lg level, and meas/compress.py
prints, at the first lg level at or above P1dB, the lowest of those nodes (pad_min_lg_v) and the
greatest gate-to-source voltage of the off bypass switches (bypass_vgs_lg_v).

Seen: with vpad at vdd/6 (0.27 V at 1.62 V), the compress bench at ss_hot on the extracted core
(signoff sim compress, circuits as committed with the pad but a 50 and 10 kohm divider) gave an lg
P1dB of 1.51 dBm, and at the +2 dBm level pi_p and pi_n swung 0.30 V each way, down to -32 mV. The
bypass switches' outer junctions were forward-biased at the top of the lg range. ff_cold left 0.11 V.

Cause: the swing at pi is the pin's, about half the source EMF, 0.28 V peak at +1.5 dBm, and ss_hot
has both the lowest supply (so the lowest vpad) and the highest lg P1dB.

Fix: vpad at vdd/4 (a 60 and 20 kohm divider, 22 uA). In run P (extracted), at the first level above
the lg P1dB the lowest pad node is 95 mV above vss at ss_hot (P1dB 1.26 dBm, read at +2 dBm), 78 mV
at ss_cold (the least of the five corners) and 0.27 V at ff_cold (P1dB 0.27 dBm, read at +1 dBm). The bypass gates follow about 40 % of their channel's swing through
the 20 kohm gate resistors, so the off bypass switches see at most -0.22 V (ss_hot) and -0.36 V
(ff_cold) from gate to source, well below their threshold. The shunt switches are on in lg, and their
drains k move by 0.05 V at most. The price in hg is the bypass's drive, 1.2 V at 1.62 V instead of
1.35 V: NF at ss_hot rose from 4.59 to 4.63 dB (extracted).

Above the lg P1dB the swing keeps growing: at ss_hot the pins reach vss near +4.5 dBm. That is beyond
the compression point that the mode is specified for.
