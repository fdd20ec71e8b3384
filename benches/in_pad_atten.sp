* in_pad attenuation: differential insertion loss at 2.44 GHz, 50 ohm a side
Xpad vdd 0 en hg pin_p pin_n pout_p pout_n vpad pw_p pw_n dnw in_pad

* supply, enable, mode and the deep n-well
* hg starts low through 1 kohm (lg); the control lines move the 1 kohm to vdd for hg.
Vdd vdd 0 dc {vdd}
Ven en 0 dc {vdd}
Rhgu vdd hg 1e12
Rhgd hg 0 1k
Vdnw dnw 0 dc {vdd}

* vpad decoupled as at the top level; the wells keep the block's own feeds
Cpad vpad 0 5p

* sources and loads through ideal DC blocks
Vs_p src_p 0 dc 0 ac 0.5
Vs_n src_n 0 dc 0 ac 0.5 180
Rs_p src_p a_p 50
Rs_n src_n a_n 50
Cin_p a_p pin_p 1
Cin_n a_n pin_n 1
Cout_p pout_p b_p 1
Cout_n pout_n b_n 1
Rl_p b_p 0 50
Rl_n b_n 0 50

.control
op
let vpad_v = v(vpad)
print vpad_v

* lg: Sdd21 = 2 Vout,dd / Esrc,dd with 1 V of differential source
ac lin 1 2.44g 2.44g
let atten_lg_db = -db(2 * (v(b_p) - v(b_n)))
print atten_lg_db

* hg, for the record
alter rhgu 1k
alter rhgd 1e12
op
ac lin 1 2.44g 2.44g
let loss_hg_db = -db(2 * (v(b_p) - v(b_n)))
print loss_hg_db
.endc
.end
