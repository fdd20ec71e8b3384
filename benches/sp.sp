* verlna sp bench: mixed-mode S-parameters, K and delta
.include harness.sp

* supply, enable and mode
* hg is high through 1 kohm for the first sweeps; the control lines move the 1 kohm to vss for lg.
Vdd vdd 0 dc {vdd}
Ren vdd en 1k
Rhgu vdd hg 1k
Rhgd hg 0 1e12

* ports: 50 ohm inputs at DC 0 V, 500 ohm outputs at the mixer's gate bias
Vp1 rfin_p 0 dc 0 portnum 1 z0 50
Vp2 rfin_n 0 dc 0 portnum 2 z0 50
Vp3 rfout_p 0 dc {vmix} portnum 3 z0 500
Vp4 rfout_n 0 dc {vmix} portnum 4 z0 500

.control
set wr_singlescale
set wr_vecnames
op

* supply current, the run's own check
let idd_ma = -i(vdd)*1e3

* Lg's R at the corner and temperature
* ngspice reports a resistor's R before its tc1, so the temperature factor is taken from Ld_p,
* which carries DC (drop over current), and applied to Lg_p's R (doc/notes/coil-r-print.md).
let ld_r_ohm = abs(v(xdut.xld_p.m) - v(xdut.d_p)) / abs(@r.xdut.xld_p.rcoil[i])
let coil_r_ohm = @r.xdut.xlg_p.rcoil[resistance] * ld_r_ohm / @r.xdut.xld_p.rcoil[resistance]

* self-resonance of each coil's winding, 1/(2 pi sqrt(L Cw)), from the instance's own values
let srf_lg_ghz = 1e-9 / (2*pi*sqrt(@l.xdut.xlg_p.lcoil[inductance] * @c.xdut.xlg_p.cw[capacitance]))
let srf_ld_ghz = 1e-9 / (2*pi*sqrt(@l.xdut.xld_p.lcoil[inductance] * @c.xdut.xld_p.cw[capacitance]))
let srf_ls_ghz = 1e-9 / (2*pi*sqrt(@l.xdut.xls_p.lcoil[inductance] * @c.xdut.xls_p.cw[capacitance]))
print idd_ma coil_r_ohm srf_lg_ghz srf_ld_ghz srf_ls_ghz
if idd_ma < 2.35
  echo Error: supply current below half the planned 4.7 mA, the bias has not started
end

* sweeps: 0.1 to 10 GHz for K and delta, the band for the rows
sp dec 50 100meg 10g
wrdata sp_sweep.txt s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
sp lin 17 2.40g 2.48g
wrdata sp_band.txt s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4

* the same sweeps in lg
alter rhgu 1e12
alter rhgd 1k
op
let idd_lg_ma = -i(vdd)*1e3
print idd_lg_ma
sp dec 50 100meg 10g
wrdata sp_lg_sweep.txt s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
sp lin 17 2.40g 2.48g
wrdata sp_lg_band.txt s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
.endc
.end
