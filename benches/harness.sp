* verlna bench harness, included by every bench: the circuit and its next stage.
* The outputs each carry the following mixer's RF gate (mixer_load), fed from its own supply vdd_mix
* at {vdd}, not counted in verlna's power. Each bench adds its own supply source Vdd (at {vdd}, or a
* ramp), EN and hg drive (through 1 kohm), input source (50 ohm a side at DC 0 V) and output
* terminations (500 ohm a side at the mixer's gate bias vmix = 0.55 V).
.include ../circuits/verlna.sp
.include ../circuits/mixer_load.sp
.param vdd=1.8 vmix=0.55
Vmix vdd_mix 0 dc {vdd}
Xdut vdd 0 en hg rfin_p rfin_n rfout_p rfout_n verlna
Xmix rfout_p rfout_n vdd_mix 0 mixer_load
