* verlna sp bench: mixed-mode S-parameters, K and delta, 0.1-10 GHz and 2.40-2.48 GHz
* Rows: sdd21 (sp.sdd21_db), sdd11 (sp.sdd11_db), k_dd, delta_dd, k_cc, delta_cc.
* Also printed: idd_ma (the operating point's supply current; the run voids itself below half the
* planned 4.7 mA), coil_r_ohm (Lg's series R at this corner and temperature), and from
* meas/sparams.py mu_dd_min, sdd22_db, scc21_db, f_peak_ghz (frequency of the greatest Sdd21).
* coil_r_ohm: ngspice reports a resistor's R before its tc1, so the temperature factor is measured
* on Ld_p, the coil that carries DC (its R = drop / current at the operating point), and applied to
* Lg_p's R at the corner: both are the same coil subcircuit with the same tc1.
.include harness.sp

Vdd vdd 0 dc {vdd}
* EN tied to VDD through 1 kohm.
Ren vdd en 1k
* Ports: 50 ohm inputs at DC 0 V; 500 ohm outputs at the mixer's gate bias.
Vp1 rfin_p 0 dc 0 portnum 1 z0 50
Vp2 rfin_n 0 dc 0 portnum 2 z0 50
Vp3 rfout_p 0 dc {vmix} portnum 3 z0 500
Vp4 rfout_n 0 dc {vmix} portnum 4 z0 500

.control
set wr_singlescale
set wr_vecnames
op
let idd_ma = -i(vdd)*1e3
let ld_r_ohm = abs(v(xdut.xld_p.m) - v(xdut.d_p)) / abs(@r.xdut.xld_p.rcoil[i])
let coil_r_ohm = @r.xdut.xlg_p.rcoil[resistance] * ld_r_ohm / @r.xdut.xld_p.rcoil[resistance]
let srf_lg_ghz = 1e-9 / (2*pi*sqrt(@l.xdut.xlg_p.lcoil[inductance] * @c.xdut.xlg_p.cw[capacitance]))
let srf_ld_ghz = 1e-9 / (2*pi*sqrt(@l.xdut.xld_p.lcoil[inductance] * @c.xdut.xld_p.cw[capacitance]))
let srf_ls_ghz = 1e-9 / (2*pi*sqrt(@l.xdut.xls_p.lcoil[inductance] * @c.xdut.xls_p.cw[capacitance]))
print idd_ma coil_r_ohm srf_lg_ghz srf_ld_ghz srf_ls_ghz
if idd_ma < 2.35
  echo Error: supply current below half the planned 4.7 mA, the bias has not started
end
sp dec 50 100meg 10g
wrdata sp_sweep.txt s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
sp lin 17 2.40g 2.48g
wrdata sp_band.txt s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
.endc
.end
