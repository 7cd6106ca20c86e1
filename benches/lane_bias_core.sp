Bias block alone, each output in a diode-like load, for the core's operating point

.include supplies.spice
xbias ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 vcc vdd 0 bias
.include bias_loads.spice

* core start, with the output mirror's gates set below VCC
.nodeset v(xbias.base)=0.8 v(xbias.c1)=0.55 v(xbias.c2)=0.55 v(xbias.kick)=1.1 v(xbias.n1)=0.43
.nodeset v(xbias.s2)=0.3 v(xbias.s3)=0.3
* the bandgap line of IB9
.nodeset v(xbias.stk)=1.6 v(xbias.dio)=0.8 v(xbias.vz)=0.78
.include bias_start.spice

.control
op
echo "bias_base = $&v(xbias.base)"
echo "bias_c1 = $&v(xbias.c1)"
echo "bias_c2 = $&v(xbias.c2)"
echo "bias_kick = $&v(xbias.kick)"
echo "bias_n1 = $&v(xbias.n1)"
echo "bias_s2 = $&v(xbias.s2)"
echo "bias_s3 = $&v(xbias.s3)"
echo "bias_g1 = $&v(xbias.g1)"
echo "bias_g2 = $&v(xbias.g2)"
echo "bias_h0 = $&v(xbias.h0)"
echo "bias_stk = $&v(xbias.stk)"
echo "bias_dio = $&v(xbias.dio)"
echo "bias_vz = $&v(xbias.vz)"
echo "bias_gz = $&v(xbias.gz)"
echo "bias_hz = $&v(xbias.hz)"
echo "bias_hsz = $&v(xbias.hsz)"
echo "bias_sz = $&v(xbias.sz)"
.endc
.end
