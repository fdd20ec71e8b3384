* coil: lumped model of an on-chip spiral, outside the drawn core.
*   a --- L --- R --- b
* L is the coil's inductance (param l, henry). R sets Q = 10 at 2.44 GHz, tt, 27 C:
*   R = 2 pi 2.44 GHz L / 10, scaled by the kit's top-metal sheet resistance at the corner
*   (sw_sky130_fd_pr__res_generic_m5_rs against its nominal 0.0275 ohm/sq: +16 % high, -20 % low)
*   and by tc1 = 3.5e-3 /K about 27 C (TNOM), so Q is ~7.2 at ss_hot and ~16.6 at ff_cold.
* Mismatch (assumption, not a measured figure): L x (1 + N(0, 0.5 %)) per coil, drawn only when the
*   kit's mismatch switch MC_MM_SWITCH is on, once per instance (agauss in the subcircuit's .param).
* No substrate capacitance is modelled: the coils sit outside the drawn core, and their parasitic
*   capacitance is to be absorbed in the tank they tune.
.subckt coil a b l=1n
.param lmm = {l*(1 + MC_MM_SWITCH*agauss(0, 0.005, 1))}
.param rq = {2*3.14159265*2.44e9*l/10*(sw_sky130_fd_pr__res_generic_m5_rs/0.0275)}
Lcoil a m {lmm}
Rcoil m b {rq} tc1=3.5e-3
.ends coil
