# Bias tuned outside signoff's simulator settings: supply current 25 % low

Seen: the first bias (beta multiplier R = res_high_po 1.41 x 7.9 um) was sized with plain ngspice
runs and gave the planned 4.7 mA there. Under `signoff sim` the same netlist drew 3.55 mA at tt and
2.61 mA at ss_cold; in the 20-sample psr run at ss_cold, 10 samples fell below half the planned
current and voided themselves with an 'Error:' line (R6's guard did its job).

Cause: signoff runs ngspice in its hsa compatibility mode (its run.log says "Compatibility modes
selected: hs a"), where the kit's binned MOS models are chosen per finger width (w/nf). The sizing
runs had no such mode, so devices with several fingers were modelled with a whole-width bin. The
gm-setting pair and the mirrors moved differently, and the reference current with them.

Fix: size only under the simulator settings that judge the rows. R retuned under `signoff sim`
with the matching changes of MN1/MN2 (bias-mismatch.md): K = 8, R 1.41 x 7.75 um, 4.77 mA at tt,
3.52 mA at ss_cold (signoff run of 2026-12-24, commit fa42121). Scratch decks for operating points
now carry `set ngbehavior=hsa` in their .spiceinit.
