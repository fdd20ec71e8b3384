# Rows slowed by the extraction's fingers

Seen: `signoff run signoff/verlna.toml -j 6` on commit 09ac58a (2026-12-25), with all four drawn
blocks extracted by signoff, took 1401 s, of which the rows took 1341 s; run Q, with the core alone
drawn, took 465 s at -j 8. The model bench's compress deck took 485 s at tt and 692 s at ss_cold, its
mode deck 255 and 430 s.

Cause: Magic writes each finger of a transistor as a device of its own. The four extractions held
538 transistors (lna_core 198, in_pad 207, bias_gm 111, vcas_bias 22) where the schematics hold 47,
and each timestep of a transient evaluates every one of them. The input pad's two bypass switches
alone are 160 fingers.

Fix: make layout also extracts each block flat (layout/extract.tcl, the same capacitance-only
settings) and layout/merge_fingers.py joins the fingers that share model, length, finger width,
gate, bulk and both ends into one device with m and mult set to their count (mult keeps the kit's
mismatch at the merged area, m multiplies the device in ngspice), and with ad, as, pd and ps their
mean. lna_core and in_pad, the blocks in the signal path, are simulated from these netlists through
the cell's extracted key in signoff/verlna.toml; signoff checks that each matches its schematic.
bias_gm and vcas_bias stay on signoff's own extraction, so that the start-up fault drawn in
layout/bias_gm.tcl is still simulated rather than refused as a mismatch. The core labels x_p, x_n and
xb and the pad labels its inner nets, so that the benches' probes find the schematic's names.

Check at tt on run R1's run folder, the model bench's desense_low deck alone on an idle machine:
60 s with signoff's netlists, 7 s with the merged ones, the wanted gain 14.32278 against 14.32286 dB
and the supply current 4.918744 against 4.918741 mA in its sp deck. A first try with Magic's own
`ext2spice merge conservative` gave -10 dB: it writes a merged device's summed areas with M = count,
so its junctions came out some 80 times too large.
