* verlna psr bench: supply rejection (row psr, psr.psr_db; stretch row psr_stretch)
* Two .ac runs of one operating point: (a) a DM drive at the ports' reference impedances,
* 2.40-2.48 GHz, for adm = least |Sdd21|; (b) VDD driven, 1 MHz-3 GHz, for aps_dm, the greatest
* |v(rfout_p) - v(rfout_n)| / |v(vdd)|. psr_db = 20 log10(adm / aps_dm) (meas/psr.py).
* EN rides VDD (tied to it through 1 kohm). Run with mismatch samples: the halves' mismatch (coils,
* transistors, MIMs, resistors) is what turns the supply's common-mode path differential.
* Also printed: idd_ma, adm_db, aps_dm_max_db, aps_cm_max_db, f_worst_hz, psr_pin_db (information).
* Both runs are repeated with hg low for the row psr_lg (psr.psr_lg_db).
.include harness.sp

Vdd vdd 0 dc {vdd}
Ren vdd en 1k
* hg rides VDD through 1 kohm for the row; the control lines move the 1 kohm to vss for lg.
Rhgu vdd hg 1k
Rhgd hg 0 1e12
* DM source: two EMFs in antiphase (set in the control lines), 50 ohm each.
Vemfp emf_p 0 dc 0 ac 0
Vemfn emf_n 0 dc 0 ac 0
Rsp emf_p rfin_p 50
Rsn emf_n rfin_n 50
Vm vm 0 dc {vmix}
Rlp rfout_p vm 500
Rln rfout_n vm 500

.control
set wr_singlescale
set wr_vecnames
op
let idd_ma = -i(vdd)*1e3
print idd_ma
if idd_ma < 2.35
  echo Error: supply current below half the planned 4.7 mA, the bias has not started
end
alter @vemfp[acmag] = 0.5
alter @vemfn[acmag] = 0.5
alter @vemfn[acphase] = 180
alter @vdd[acmag] = 0
ac lin 17 2.40g 2.48g
wrdata psr_dm.txt v(rfout_p) v(rfout_n) v(rfin_p) v(rfin_n) v(emf_p) v(emf_n)
alter @vemfp[acmag] = 0
alter @vemfn[acmag] = 0
alter @vdd[acmag] = 1
ac dec 100 1meg 3g
wrdata psr_vdd.txt v(rfout_p) v(rfout_n) v(vdd)

* the same in lg (row psr_lg)
alter rhgu 1e12
alter rhgd 1k
op
alter @vemfp[acmag] = 0.5
alter @vemfn[acmag] = 0.5
alter @vdd[acmag] = 0
ac lin 17 2.40g 2.48g
wrdata psr_lg_dm.txt v(rfout_p) v(rfout_n) v(rfin_p) v(rfin_n) v(emf_p) v(emf_n)
alter @vemfp[acmag] = 0
alter @vemfn[acmag] = 0
alter @vdd[acmag] = 1
ac dec 100 1meg 3g
wrdata psr_lg_vdd.txt v(rfout_p) v(rfout_n) v(vdd)
.endc
.end
