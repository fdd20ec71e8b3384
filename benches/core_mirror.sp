* lna_core mirror ratio: one half's drain current over the bias current into vb
Vdd vdd 0 dc {vdd}
Xcore g_p g_n 0 0 d_p d_n cg cg vb 0 lna_core

* Bias and cascode gates, as the top level feeds them
Vib vdd ib dc 0
Iib ib vb dc 293u
Vcas cg 0 dc 1.13
Rgp vb g_p 10k
Rgn vb g_n 10k

* Drains at vdd through ammeters
Vdp vdd d_p dc 0
Vdn vdd d_n dc 0

.control
op
let mirror_ratio = i(vdp) / i(vib)
let mirror_ratio_n = i(vdn) / i(vib)
print mirror_ratio mirror_ratio_n
.endc
.end
