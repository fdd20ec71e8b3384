# Coils without capacitance: the tank tuned to the drain node alone

Seen: the first coil model was L and R only. With the capacitances of the kit's spiral models on
every coil, the same circuit peaked near 1.9 GHz and gave Sdd21 13.3 dB at tt, 11.2 dB at ss_hot
and NF 4.6 dB at ss_hot, while the rows, run on the coil without capacitance, all passed.

Cause: Ld was 20 nH, tuned to the drain node's 0.2 pF alone. A spiral of that size carries about
0.4 pF across its winding, which moves the tank far below 2.44 GHz. Lg's own capacitance likewise
makes it look about 20 % larger at 2.44 GHz, with more loss.

Fix: circuits/coil.sp takes its winding capacitance (with its series resistance) and a capacitance
to vss at each end (through its substrate resistance) per nH from ind_05_220 for Lg and Ld and from
ind_03_90 for Ls. Ld was retuned to 10.4 nH and Lg to 5.9 nH, Ls stays 0.9 nH. The sp bench prints
each coil's self-resonant frequency (Ld 3.37 GHz, Lg 5.93 GHz) and f_peak_ghz: 2.435 GHz at tt,
2.415 to 2.475 GHz over the five corners (signoff sim sp, schematic, commit be4f3ad). The smaller
Ld raised the tanks' loaded Q and the supply's path to the outputs, which the load coils' supply
filter takes back (doc/runs/psr-supply-filter.md).
