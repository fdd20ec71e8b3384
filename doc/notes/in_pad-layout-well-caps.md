# The pad's well capacitance counted twice

Seen: the extraction of the drawn pad (`signoff extract signoff/in_pad.toml`) holds, for each half,
a capacitor of 57.8 fF from the p-well (pw_p, pw_n) to dnw and one of 72.9 fF from dnw to vss.
Magic extracts no well diode, but its sky130A.tech gives the p-well over the deep n-well and the deep
n-well over the substrate an area and perimeter capacitance, and it writes them as plain capacitors.
The top level (circuits/verlna.sp) also holds the kit's junctions of the same wells, Dpw_x and XDdn_x,
sized from the drawn wells, so every run that simulates the extraction counts the well capacitance
twice.

Cause: Dpw_x (pw2dn) gives some 178 fF at zero bias for a 366 um2 p-well, and about 120 fF at the
1.14 V of reverse bias that the wells see in operation. Magic's 57.8 fF comes on top of that.

Effect: `signoff sim signoff/verlna.toml noise --corner ss_hot` gives NF 4.337 dB with both, and
4.315 dB with the p-well diodes cut to 1 um2 (Magic's capacitors alone). The diodes' 120 fF are thus
worth 0.022 dB, and Magic's share about 0.01 dB. The deep n-well's capacitance sits on vdl, a
decoupled supply, and moves nothing at RF.

Kept: the diodes stay in the top level, sized from the drawn wells, because they carry the bias
dependence, the leakage and the kit's corners of the junction. The runs are therefore pessimistic by
about 0.01 dB of NF at ss_hot. Removing Magic's share would take a change to the extraction, which is
not the block's own.
