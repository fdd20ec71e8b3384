# Cascode-gate stack at ss, -40 C, 1.62 V

Seen: a stack of two ordinary diode-connected nfet_01v8 with body effect needs about 1.65 V with
the PMOS source's saturation at ss_cold, over the 1.62 V supply (the failing case of review R12,
met again while sizing the stack).

Cause: two thresholds near 0.7 V at -40 C in strong inversion, the upper one raised by body effect.

Fix: two wide nfet_01v8_lvt diodes (100 um, L 0.35, 0.4 uA/um, weak inversion). The startup bench at
ss_cold prints vcas_v = 1.20 V and pmos_vds_v = 0.42 V (signoff run of 2026-12-24).
