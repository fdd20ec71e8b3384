# The kit's p-well diode at DC in ngspice

Seen: the first runs with the bypass in an isolated p-well gave NF at ss_hot of 4.31 to 4.48 dB, but
their operating point was wrong: ngspice reported a singular matrix at the p-well, fell back to a
transient operating point, and left the p-well at -0.48 V and vpad at 0.07 V instead of 0.40 V, so
the bypass had 0.35 V more drive than the circuit gives it. None of those figures is used.

Cause: sky130_fd_pr__model__parasitic__diode_pw2dn gives its series resistance as rs = 900e-12 ohm
and takes its area in um2 (cj and js carry a factor 1e-12), so ngspice divides rs by the area in um2
and gets some 2.7e-12 ohm for a 333 um2 well. A p-well fed through 50 kohm then has a conductance
some 1e16 times smaller than the diode's series branch, which is lost in the matrix's rounding. A
one-node deck (50 kohm from 0.4 V to the anode, 1.5 V on the cathode) shows it at every corner;
the same deck with a plain diode of rs = 2e-12 ohm fails alike, and with rs = 0 or 2.3 ohm solves.

Fix: circuits/verlna.sp holds pw2dn, the kit diode's junction (its capacitance and current
parameters, with the kit's corner parameters sw_pw_dnw_cj and sw_func_pw_dnw_cj) without the series
resistance, whose 2.7 ohm is of no account behind 50 kohm. The deep n-well's diode to the substrate,
sky130_fd_pr__model__parasitic__diode_ps2dn, is the kit's own: its anode is vss, where the series
branch does no harm. The model bench prints the wells' bias (meas/wells.py), and the
comparison in doc/runs/pad-second-cut.md was run again on the repaired netlist, with vpad and the
wells checked at vdd/4 in its operating point.
