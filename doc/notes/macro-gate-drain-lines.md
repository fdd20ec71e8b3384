# The gate and drain lines side by side

Seen: the first cut of layout/verlna_macro.tcl ran each half's s, g and d pins out to the side on
fifth metal lines 2 um wide, g between s and d, 3.3 um from d over the 127 um from the core to the
edge. The route's extraction (`signoff extract signoff/verlna.toml verlna_route`) held 5.44 fF from g_p
to d_p. `signoff sim signoff/verlna.toml sp --corner tt` gave Sdd12 -32.0 dB (run R: -37.9 dB), K_dd
3.73 (6.28) and Sdd21 14.22 dB.

Cause: g to d is the whole amplifier's voltage gain, so the lines' capacitance is fed back from the
output to the input and multiplied by it, as a gate-drain capacitance of M1 would be, but around the
cascode.

Fix: the g line runs below the core, under the vss spur, and joins the gate at Rb's gate end; the s
line, near ground at RF, and the vss spur lie between it and d. g_p to d_p fell to 0.31 fF, and the
same bench gave Sdd12 -37.9 dB, K_dd 6.50 and Sdd21 14.60 dB. The gain peak then sat at the band's
upper edge (2.48 GHz at tt), and Ld went from 9.5 to 9.8 nH: Sdd21 14.75 dB at tt and 12.49 dB at
ss_hot, the peak at 2.435 and 2.425 GHz, NF unchanged.
