# The macro listed as its parts

Seen: with the macro as the one listed cell of signoff/verlna.toml (`cells = ["verlna_macro", "coil",
"mixer_load"]`, its layout key, and either signoff's extraction or the project's own), `signoff sim
signoff/verlna.toml sp --corner tt` measures the figures and judges no row: "row sdd21, not measured:
the row is about lna_core, and bench sp holds only mixer_load, verlna_macro, coil". A listed cell is a
leaf to signoff: the blocks inside the macro's extraction count as held by no bench. The locked rows
name lna_core and bias_gm as their cells, and the locked file is not the project's to change.

A netlist of the macro that holds the four blocks as instances (its own wiring and devices
extracted, each block by its own extraction) fails the same way, and earlier: "Xbias has 5 nodes, and
bias_gm is not defined", since signoff gathers only the cells that the deck holds.

Cause: signoff 1.6c walks a deck's hierarchy down to the first listed cell and counts a row's cell as
held only on that path; the architecture's plan (the macro as the listed cell, its extraction holding
the drawn blocks) and the locked rows' cell keys cannot both stand.

Fix: the macro is drawn as the four blocks plus one cell of its own, verlna_route (its MIMs,
resistors and wiring), and signoff/verlna.toml lists the blocks and verlna_route, each with its
layout key. circuits/verlna_macro.sp places them and is no listed cell, so every deck holds lna_core,
bias_gm, vcas_bias and in_pad outside any listed cell, and every row simulates the blocks'
extractions and the route's. signoff/verlna_macro.toml lists the macro itself and matches the
whole (blocks, route and the wiring between them) against the same schematic, so the route's pins
meet the blocks' where the schematic says; its DRC runs on the whole macro too.

Not held: the capacitance between the route's wiring and the blocks' inner nets (fifth metal lines
over the core, vcas_bias and bias_gm), which neither extraction sees. The route's extraction holds
the wiring's capacitance to the substrate and between its own nets; the blocks' extractions hold
their own. Over a block the route's wiring is extracted against the substrate rather than the
block's metal.

This stays open as a 'tool:' row of signoff/pending (netlists:macro_cell).
