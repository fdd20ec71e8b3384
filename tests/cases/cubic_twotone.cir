* meas/twotone.py test: a behavioural cubic y = a1 x - a3 x^3 (a1 = 5, a3 = 83.33 /V^2, so
* IIP3 = -10 dBm from 100 ohm: A_IIP3^2 = 4 a1 / (3 a3) = 0.08 V^2 = 8 * 100 ohm * 0.1 mW),
* x = two tones at 2.40 and 2.44 GHz of -30 dBm available each (EMF amplitude sqrt(8e-4) V),
* written as the iip3 bench writes its output. reltol 1e-4: at the default 1e-3 the cubic's
* -40 dBc products come out 0.05 dB low.
.param a1=5 a3=83.3333333 amp=0.0282842712
.option reltol=1e-4
V1 x1 0 sin(0 {amp} 2.40g)
V2 x x1 sin(0 {amp} 2.44g)
By y 0 v = {a1}*v(x) - {a3}*v(x)*v(x)*v(x)
Ep rfout_p vcm y 0 0.5
En rfout_n vcm y 0 -0.5
Vcm vcm 0 0.55
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 80n 0 5p
wrdata twotone.txt v(rfout_p) v(rfout_n)
.endc
.end
