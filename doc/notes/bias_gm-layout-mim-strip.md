# MIM bottom-plate strip shorted vp to vdd

Seen: the first extraction of bias_gm had vp and vdd as one net (13 nets in the layout, 14 in the
schematic), with XCVP's top plate on vdd.

Cause: Magic's cap_mim_m3_1 generator draws a fourth metal strip along the right side of the bottom
plate, joined to it by via3, and keeps it when `bconnect 0` is given. The fourth metal strap that took
XCVP's top plate (vp) out to the right crossed that strip, which is the bottom plate (vdd).

Fix: XCVP is mirrored (`sideways`) after it is generated, so its strip faces XCVN's across the gap
between them, and each top plate leaves on its outer side: vn from the gutter into XCVN's left side,
vp from the spine into XCVP's right side. Both bottom plates are reached through their own strips, on
fourth metal, with the via stacks down to first metal placed below or above the MIMs. Third metal
near a MIM must keep 1.2 um from its bottom plate (capm.2b_a) and 1.34 um from the cap (Magic's
capm.11), so the spine's vp track sits 1.44 um right of XCVP's bottom plate.
