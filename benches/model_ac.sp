* verlna model bench: gain and supply path at 2.44 GHz, at VDD and VDD +- 50 mV, then in lg
.include harness.sp

* supply, enable and mode
* hg is high through 1 kohm for the hg runs; the control lines move the 1 kohm to vss for lg.
Vdd vdd 0 dc {vdd}
Ren vdd en 1k
Rhgu vdd hg 1k
Rhgd hg 0 1e12

* DM source: two EMFs in antiphase, 50 ohm each
Vemfp emf_p 0 dc 0 ac 0.5
Vemfn emf_n 0 dc 0 ac 0.5 180
Rsp emf_p rfin_p 50
Rsn emf_n rfin_n 50

* loads at the mixer's gate bias
Vm vm 0 dc {vmix}
Rlp rfout_p vm 500
Rln rfout_n vm 500

.control
set wr_singlescale
set wr_vecnames
op
let idd_ma = -i(vdd)*1e3
let vdd_nom = v(vdd)
print idd_ma vdd_nom

* supply steps, kept as variables because vectors stay in their own plot
let vlow = vdd_nom - 0.05
let vhigh = vdd_nom + 0.05
set vnom = $&vdd_nom
set vlow = $&vlow
set vhigh = $&vhigh
if idd_ma < 2.35
  echo Error: supply current below half the planned 4.7 mA, the bias has not started
end

* DM gain at the nominal supply, and M1's gate-source voltage over 2.44 GHz +- 500 MHz
ac lin 101 1.94g 2.94g
wrdata model_dm.txt v(rfout_p) v(rfout_n) v(emf_p) v(emf_n)
wrdata model_sel.txt v(rfout_p) v(rfout_n) v(emf_p) v(emf_n) v(xdut.g_p) v(xdut.g_n) v(xdut.s_p) v(xdut.s_n)

* supply to output, no DM drive
alter @vemfp[acmag] = 0
alter @vemfn[acmag] = 0
alter @vdd[acmag] = 1
ac lin 3 2.43g 2.45g
wrdata model_vdd.txt v(rfout_p) v(rfout_n) v(vdd)

* DM gain 50 mV below and above
alter @vemfp[acmag] = 0.5
alter @vemfn[acmag] = 0.5
alter @vdd[acmag] = 0
alter @vdd[dc] = $vlow
op
let vdd_low = v(vdd)
print vdd_low
ac lin 3 2.43g 2.45g
wrdata model_dm_low.txt v(rfout_p) v(rfout_n) v(emf_p) v(emf_n)
alter @vdd[dc] = $vhigh
op
let vdd_high = v(vdd)
print vdd_high
ac lin 3 2.43g 2.45g
wrdata model_dm_high.txt v(rfout_p) v(rfout_n) v(emf_p) v(emf_n)

* DM gain and supply to output in lg, at the nominal supply
alter @vdd[dc] = $vnom
alter rhgu 1e12
alter rhgd 1k
op
let idd_lg_ma = -i(vdd)*1e3
print idd_lg_ma
ac lin 101 1.94g 2.94g
wrdata model_dm_lg.txt v(rfout_p) v(rfout_n) v(emf_p) v(emf_n)
wrdata model_sel_lg.txt v(rfout_p) v(rfout_n) v(emf_p) v(emf_n) v(xdut.g_p) v(xdut.g_n) v(xdut.s_p) v(xdut.s_n)
alter @vemfp[acmag] = 0
alter @vemfn[acmag] = 0
alter @vdd[acmag] = 1
ac lin 3 2.43g 2.45g
wrdata model_vdd_lg.txt v(rfout_p) v(rfout_n) v(vdd)
.endc
.end
