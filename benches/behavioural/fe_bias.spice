* fe_bias: one 100 uA bias output from VCC with a mirror's output capacitance
.subckt fe_bias IB VCC
Iout VCC IB 100u
Cout IB VCC 20f
.ends fe_bias
