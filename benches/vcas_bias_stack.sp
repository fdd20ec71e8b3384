* vcas_bias stack voltage: cg_p and cg_n with 40 uA forced into ib
Xbias ib 0 cg_p cg_n vcas_bias

* Bias current as bias_gm's mirror delivers it at tt
Iib 0 ib dc 40u

.control
op
let vcas_v = v(cg_p)
let vcas_n_v = v(cg_n)
print vcas_v vcas_n_v
.endc
.end
