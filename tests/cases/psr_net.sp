* psr_net: a small network of known signal and supply gains for meas/psr.py, with the psr bench's
* node and source names. Each half: the input pin divides its EMF by 2 (50 ohm source, 50 ohm to
* ground); a VCVS chain sums gd x v(rfin) and k x v(vdd) into x; an RC of 100 ohm and 0.65 pF (pole
* at 2.449 GHz) takes x to the output, low-pass (filt=lp) or high-pass (filt=hp). The halves differ
* only in k (kp, kn), so VDD leaks into the differential output as (kp - kn) H.
.param gd=20 kp=0.03 kn=0.005
Vdd vdd 0 dc 1.8 ac 0
Vemfp emf_p 0 dc 0 ac 0
Vemfn emf_n 0 dc 0 ac 0
Rsp emf_p rfin_p 50
Rsn emf_n rfin_n 50
Rip rfin_p 0 50
Rin rfin_n 0 50
Egp xp mp rfin_p 0 {gd}
Ekp mp 0 vdd 0 {kp}
Egn xn mn rfin_n 0 {gd}
Ekn mn 0 vdd 0 {kn}
