dcr_dac on IB1 with its inputs at the TIA's input level, sink current at two codes

.include supplies.spice
xbias ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 vcc vdd 0 bias
.include bias_start.spice
.include bias_loads.spice
.include dac_inputs.spice
.include dac_codes.spice
xdac inp inn d8 d7 d6 d5 d4 d3 d2 d1 d0 ib1 vdd 0 dcr_dac

.control
op
let sink = i(vsp)*1e6
echo "dac_low_ua = $&sink"
echo "dac_a = $&v(xdac.a)"
echo "dac_b = $&v(xdac.b)"
echo "dac_bias = $&v(xdac.bias)"
echo "dac_dl = $&v(xdac.dl)"
echo "dac_gref = $&v(xdac.gref)"
echo "dac_iref = $&v(xdac.iref)"
echo "dac_kick = $&v(xdac.kick)"
echo "dac_nref = $&v(xdac.nref)"
echo "dac_tail = $&v(xdac.tail)"
echo "dac_vcas = $&v(xdac.vcas)"
echo "dac_vcash = $&v(xdac.vcash)"
echo "dac_vcasm = $&v(xdac.vcasm)"

* the drivers whose bit differs in the high code
.include dac_alters.spice
op
let sink = i(vsp)*1e6
echo "dac_high_ua = $&sink"
.endc
.end
