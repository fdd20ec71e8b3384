# Floating gate pads of the device generator

Seen: the first drawn core passed LVS but failed DRC with 43 KLayout errors and 129 Magic met1.6
(minimum area) errors (`signoff run signoff/lna_core.toml --only drc,lvs`).

Cause: below L 0.26 um the kit's nfet_01v8 generator contacts each gate finger at one end only,
alternately top and bottom, with a small first-metal pad on each contact. The pads at the end that
no strap reached stood alone, under the minimum area. The same alternation meant that `topc` and
`botc` alone do not contact every finger at both ends, which review R9's gate-resistance estimate
assumes.

Fix: layout/lna_core.tcl draws a poly and first-metal bar across each device's gate heads at both
ends (gate_bar), so every pad is part of a bar and every finger reaches a contact at each end; both
bars run to the gate tracks. The next run had zero DRC errors and an LVS match.
