* lumped spiral coil

.subckt coil a b vss l=1n spiral=220

* mismatch, an assumption (0.5 % sigma, not a measured figure)
.param lmm = {l*(1 + MC_MM_SWITCH*agauss(0, 0.005, 1))}

* Q = 10 at 2.44 GHz, tt, 27 C; top metal's sheet resistance at the corner
.param rq = {2*3.14159265*2.44e9*l/10*(sw_sky130_fd_pr__res_generic_m5_rs/0.0275)}

* kit spiral of reference
* Capacitances scale per nH from the kit's ind_05_220 (9.92 nH, spiral=220: Lg, Ld) or ind_03_90
* (1.52 nH, spiral=90: Ls), and their series resistances inversely, so each branch keeps the
* spiral's own corner frequency. They follow the mismatched L, because one draw moves the winding
* and its capacitance together.
.param big = {spiral == 220}
.param lref = {big ? 9.92e-9 : 1.521e-9}
.param cwref = {big ? 205e-15 : 8.337e-15}
.param rwref = {big ? 9.064 : 50.11}
.param csref = {big ? 223.7e-15 : 53.8e-15}
.param rsref = {big ? 5358 : 21.56}
.param k = {lmm/lref}

* winding
Lcoil a m {lmm}
Rcoil m b {rq} tc1=3.5e-3

* capacitance across the winding
Cw a w {cwref*k}
Rw w b {rwref/k}

* capacitance to the substrate at each end
Csa a sa {csref*k}
Rsa sa vss {rsref/k}
Csb b sb {csref*k}
Rsb sb vss {rsref/k}

.ends coil
