# res_high_po sheet resistance

Seen: resistor lengths first worked out from about 2 kohm/sq gave resistors six times too small.

Cause: 2 kohm/sq is the kit's res_xhigh_po; res_high_po is about 325 ohm/sq plus its head
resistance.

Fix: every res_high_po sized from 325 ohm/sq: gate feeds Rb 1.41 x 42.2 um (about 10 kohm), cascode
feeds 0.69 x 20 um (9.9 kohm), reference R 1.41 x 7.75 um.
