# The route's substrate left untied

Seen: signoff's extraction of verlna_route, the macro's own cell, put every capacitance to the
substrate on a node named untied_substrate, with 335 fF from it to vss: the MIMs' bottom plates
(145 fF on each rfin pin, 155 fF on each po node) hung on a floating node instead of vss.

Cause: the route holds no substrate tap. In the macro the blocks' rings tie the substrate to vss, but
the rows simulate the route from its own extraction, where nothing ties it.

Fix: substrate taps in the route itself, under the vss lines between the pad and Cvb, along the
bottom edge under the join of the two vss lines, under the vss spurs at the sides and under the top
corners' vss lines. The extraction then puts the substrate capacitance on vss. The differential rows
hardly moved (`signoff sim ... noise --corner ss_hot`: NF 4.649 to 4.651 dB), and the macro's DRC and
LVS hold.
