* verlna startup bench: supply ramp from zero (rows startup, startup.settle_err_pct; power,
* startup.power_mw)
* VDD ramps 0 -> {vdd} in 10 us, EN tied to VDD through 1 kohm, .tran uic from all nodes at 0, run to
* 40 us. meas/settle.py: settle_err_pct = greatest |Idd - Ifinal| / Ifinal over 12-40 us (2 us after
* the ramp), Ifinal = mean over 35-40 us, and 100 when Ifinal is below half the planned 4.7 mA (a
* bias that never started); power_mw = Ifinal x vdd; idd_final_ma.
* Also printed here: vcas_v (the cascode stack's top) and pmos_vds_v (the headroom left to the PMOS
* mirror that feeds it), at 39 us.
.include harness.sp

* The supply ramp from 0 V.
Vdd vdd 0 pwl(0 0 10u {vdd} 40u {vdd})
Ren vdd en 1k
Rhg vdd hg 1k
* Inputs: 50 ohm to ground; outputs: 500 ohm to vmix.
Rsp rfin_p 0 50
Rsn rfin_n 0 50
Vm vm 0 dc {vmix}
Rlp rfout_p vm 500
Rln rfout_n vm 500
.control
set wr_singlescale
set wr_vecnames
save i(vdd) v(vdd) v(xdut.xmacro.ib_cas)
tran 10n 40u uic
meas tran vcas_v find v(xdut.xmacro.ib_cas) at=39u
let pmos_vds = v(vdd) - v(xdut.xmacro.ib_cas)
meas tran pmos_vds_v find pmos_vds at=39u
wrdata startup.txt i(vdd) v(vdd)
.endc
.end
