* verlna compress bench: single-tone gain against input level
.include harness.sp

* supply, enable and mode
* hg is high through 1 kohm for the first sweep; the control lines move the 1 kohm to vss for lg.
Vdd vdd 0 dc {vdd}
Ren vdd en 1k
Rhgu vdd hg 1k
Rhgd hg 0 1e12

* differential source, 50 ohm a side
* The amplitudes are set for each level in the control lines.
Vemfp emf_p 0 dc 0 sin(0 0 2.44g 0)
Vemfn emf_n 0 dc 0 sin(0 0 2.44g 0)
Rsp emf_p rfin_p 50
Rsn emf_n rfin_n 50

* loads at the mixer's gate bias
Vm vm 0 dc {vmix}
Rlp rfout_p vm 500
Rln rfout_n vm 500

.control
set wr_singlescale
set wr_vecnames

* supply current, the run's own check
op
let idd_ma = -i(vdd)*1e3
print idd_ma
if idd_ma < 2.35
  echo Error: supply current below half the planned 4.7 mA, the bias has not started
end

* input levels, dBm available
* Three low levels 3 dB apart give the small-signal gain. 1 dB steps run through each knee (hg P1dB
* near -8 to -10.5 dBm, lg near -0.2 to +2 dBm) and in hg on to the point 3 dB above the knee that the
* model bench compares. meas/compress.py holds the same two lists.
set hg_levels = ( -36 -33 -30 -23 -16 -15 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5 -4 -3 )
set lg_levels = ( -26 -23 -20 -13 -7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 )

* hg sweep
* Each level runs 50 ns from its own operating point and keeps the last 40 ns, two Fourier windows
* of 48 cycles. The input's 45 ns bias time constant (Rb with Cin and Cgs) sets the length. At tt
* the gains of the two windows agreed within 0.009 dB at every level, and only within 0.03 dB in
* 40 ns runs.
save v(rfout_p) v(rfout_n) v(emf_p) v(emf_n)
save v(xdut.xmacro.pi_p) v(xdut.xmacro.pi_n) v(xdut.xmacro.po_p) v(xdut.xmacro.po_n) v(xdut.xmacro.xpad.k_p) v(xdut.xmacro.xpad.k_n)
save v(xdut.xmacro.xpad.gbp_p) v(xdut.xmacro.xpad.gbp_n) v(xdut.pw_p) v(xdut.pw_n) v(xdut.vdl)

* Keep the loop's vectors in the const plot, which destroy all leaves alone.
setplot const
let k = 0
foreach level_dbm $hg_levels
  let pin_dbm = $level_dbm
  let amp = sqrt(8*100*1e-3*10^(pin_dbm/10)) / 2
  alter @vemfp[sin] = [ 0 $&amp 2.44g 0 ]
  alter @vemfn[sin] = [ 0 -$&amp 2.44g 0 ]
  tran 10p 50n 10n 24p
  set level = "$&k"
  wrdata compress_{$level}.txt v(rfout_p) v(rfout_n) v(emf_p) v(emf_n)
  destroy all
  let k = k + 1
end

* lg sweep
* The pad's junction nodes, the bypass gates and wells go to files of their own, for the swing at
* P1dB.
alter rhgu 1e12
alter rhgd 1k
let k = 0
foreach level_dbm $lg_levels
  let pin_dbm = $level_dbm
  let amp = sqrt(8*100*1e-3*10^(pin_dbm/10)) / 2
  alter @vemfp[sin] = [ 0 $&amp 2.44g 0 ]
  alter @vemfn[sin] = [ 0 -$&amp 2.44g 0 ]
  tran 10p 50n 10n 24p
  set level = "$&k"
  wrdata compress_lg_{$level}.txt v(rfout_p) v(rfout_n) v(emf_p) v(emf_n)
  wrdata pad_lg_{$level}.txt v(xdut.xmacro.pi_p) v(xdut.xmacro.pi_n) v(xdut.xmacro.po_p) v(xdut.xmacro.po_n) v(xdut.xmacro.xpad.k_p) v(xdut.xmacro.xpad.k_n) v(xdut.xmacro.xpad.gbp_p) v(xdut.xmacro.xpad.gbp_n) v(xdut.pw_p) v(xdut.pw_n) v(xdut.vdl)
  destroy all
  let k = k + 1
end
.endc
.end
