# The route's GDS without the resistors' implant

Seen: layout/verlna_macro.tcl first wrote build/layout/verlna_route.gds and then the macro's GDS in
the same Magic session. The macro's LVS then found two res_generic_po where the schematic has the
res_high_po gate feeds Rb_p and Rb_n: the resistor cells in the macro's GDS had lost their p+ implant
(layer 86/20), which the route's own GDS held. Writing the macro first and the route second moved the
loss to the route's GDS.

Cause: Magic's second GDS write of the same cells in one session leaves that layer out.

Fix: the script writes only the macro's GDS, and layout/cell_gds.py copies verlna_route with the
cells under it out of that file with KLayout (make macro). Both files hold the implant, and both LVS
matches pass (`signoff extract signoff/verlna_macro.toml verlna_macro`, `signoff extract
signoff/verlna.toml verlna_route`).
