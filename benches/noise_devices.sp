* verlna noise_devices bench, schematic only (signoff --schematic): noise by device and NF spectrum
.include harness.sp

* supply and enable
Vdd vdd 0 dc {vdd}
Ren vdd en 1k
Rhg vdd hg 1k

* source as in noise.sp: one EMF, noiseless 50 ohm a side
Vin emf 0 dc 0 ac 1
Eemfp emf_p 0 emf 0 0.5
Eemfn emf_n 0 emf 0 -0.5
Rsp emf_p rfin_p 50 noisy=0
Rsn emf_n rfin_n 50 noisy=0

* noiseless loads at the mixer's gate bias
Vm vm 0 dc {vmix}
Rlp rfout_p vm 500 noisy=0
Rln rfout_n vm 500 noisy=0

.control
set wr_singlescale
set wr_vecnames
op
let idd_ma = -i(vdd)*1e3
print idd_ma
if idd_ma < 2.35
  echo Error: supply current below half the planned 4.7 mA, the bias has not started
end

* contributions in the band
* A summary count of 1 makes .noise keep each noise generator's output density at every point
* (onoise.m.PATH or onoise_r.PATH for a device, with a suffix for each of its generators). The
* names depend on the netlist, so the whole plot is written, its scale twice.
noise v(rfout_p, rfout_n) vin lin 17 2.40g 2.48g 1
setplot noise1
wrdata noise_devices.txt all

* NF spectrum
* The second run's spectra land in noise3, after the first run's noise1 and noise2.
noise v(rfout_p, rfout_n) vin lin 201 1.5g 3.5g
setplot noise3
wrdata noise_sweep.txt inoise_spectrum
.endc
.end
