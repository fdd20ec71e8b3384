# MIM top plates counted twice in the extraction

Seen: the extracted vcas_bias holds a wiring capacitor of 106 fF from cg_p to vss and another from
cg_n to vss, beside each 34 x 34 um MIM (2.3 pF). ib gets 44 fF to vss, 33 fF of it from XCVC.

Cause: Magic's sky130A.tech keeps mimcap on a plane of its own (cap1), ordered after the metals, so
it shields nothing. The fourth metal over the top plate is taken as overlap to the third metal of
the bottom plate: 84 aF/um2 over 1130 um2 plus the edges gives the 106 fF. The kit's MIM model
already holds the plate capacitance and its fringe, and the top electrode lies between the two
metals, so the extra capacitance is not there in silicon.

Fix: none needed here. The extraction overstates each RF ground by 4.6 % and the stack's decoupling
by 4 %, and the verlna benches at tt move by at most 0.06 dB once vcas_bias is drawn. A block that
sizes a MIM to a tight value (a tank, a filter corner) must subtract about 0.095 fF/um2 of top plate
from the extracted wiring, or shrink the top metal with the generator's ccov.
