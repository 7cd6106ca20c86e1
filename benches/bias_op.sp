bias: output currents, PTAT slope and compliance
.option warn=1 method=gear
.include benches/behavioural/bias_load.spice

* supplies
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vcc_comp vcc_comp 0 {vcc}
vdd_comp vdd_comp 0 {vdd}

* every output on its stand-in load
xbias ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 vcc vdd 0 bias
vm0 ib0 l0 0
vm1 ib1 l1 0
vm2 ib2 l2 0
vm3 ib3 l3 0
vm4 ib4 l4 0
vm5 ib5 l5 0
vm6 ib6 l6 0
vm7 ib7 l7 0
vm8 ib8 l8 0
vm9 ib9 l9 0
vm10 ib10 l10 0
vm11 ib11 l11 0
xl0 l0 0 bias_load units=1
xl1 l1 0 bias_load units=1
xl2 l2 0 bias_load units=1
xl3 l3 0 bias_load units=2
xl4 l4 0 bias_load units=8
xl5 l5 0 bias_load units=4
xl6 l6 0 bias_load units=1
xl7 l7 0 bias_load units=8
xl8 l8 0 bias_load units=4
xl9 l9 0 bias_load units=10
xl10 l10 0 bias_load units=1
xl11 l11 0 bias_load units=1

* compliance, IB0 forced
xcomp c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 vcc_comp vdd_comp 0 bias
vforce c0 0 0.9
xlc1 c1 0 bias_load units=1
xlc2 c2 0 bias_load units=1
xlc3 c3 0 bias_load units=2
xlc4 c4 0 bias_load units=8
xlc5 c5 0 bias_load units=4
xlc6 c6 0 bias_load units=1
xlc7 c7 0 bias_load units=8
xlc8 c8 0 bias_load units=4
xlc9 c9 0 bias_load units=10
xlc10 c10 0 bias_load units=1
xlc11 c11 0 bias_load units=1

* bench thermometer, read to start the temperature sweeps at the corner
bthermometer thermometer 0 v=temper
rthermometer thermometer 0 1meg

* core guess, since Newton from zero needs source stepping at the slow corners
.nodeset v(xbias.base)=0.8 v(xbias.c1)=0.55 v(xbias.c2)=0.55 v(xbias.kick)=1.1 v(xbias.n1)=0.43 v(xbias.s2)=0.3 v(xbias.s3)=0.3
.nodeset v(xbias.g1)={vcc-0.95} v(xbias.g2)={vcc-1.3} v(xbias.h0)={vcc-0.27}
.nodeset v(xbias.gz)={vcc-0.95} v(xbias.hz)={vcc-0.27} v(xbias.hsz)={vcc-0.1}
.nodeset v(xcomp.base)=0.8 v(xcomp.c1)=0.55 v(xcomp.c2)=0.55 v(xcomp.kick)=1.1 v(xcomp.n1)=0.43 v(xcomp.s2)=0.3 v(xcomp.s3)=0.3
.nodeset v(xcomp.g1)={vcc-0.95} v(xcomp.g2)={vcc-1.3} v(xcomp.h0)={vcc-0.27}
.nodeset v(xcomp.stk)=1.6 v(xcomp.dio)=0.8 v(xcomp.vz)=0.78 v(xcomp.gz)={vcc-0.95} v(xcomp.hz)={vcc-0.27} v(xcomp.hsz)={vcc-0.1}

.control
op
let total = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11
  let out = i(vm$k) * 1e6
  echo "ib$k = $&out"
  let total = total + out
end
let nominal = i(vm0) * 1e6
set nominal = $&nominal
let core = -(i(vcc) + i(vdd)) * 1e6 - total
echo "core_ua = $&core"
let core_vdd = -i(vdd) * 1e6
echo "core_vdd_ua = $&core_vdd"
let vce1 = v(xbias.c1) - v(xbias.e1)
let vce2 = v(xbias.c2) - v(xbias.e2)
let vce = vce1 * 1e3
if vce2 > vce1
  let vce = vce2 * 1e3
end
echo "vce_worst_mv = $&vce"

* compliance at 0.4 V and 1.5 V, both sweeps starting from the 0.9 V point
dc vforce 0.9 0.4 -0.1
let low = i(vforce)[5] * 1e6
echo "ib0_at_0v4 = $&low"
dc vforce 0.9 1.5 0.1
let high = i(vforce)[6] * 1e6
echo "ib0_at_1v5 = $&high"

* PTAT slope, from the corner temperature out to each end
let corner = v(thermometer)
set corner = $&corner
set hot = $nominal
set hot_temp = $corner
set cold = $nominal
set cold_temp = $corner
if $corner < 104
  dc temp $corner 105.5 1
  let hot = vecmax(i(vm0)) * 1e6
  let n9 = length(i(vm9))
  let hot9 = i(vm9)[n9 - 1] * 1e6
  echo "ib9_at_105c = $&hot9"
  let hot_temp = vecmax(v(thermometer))
  set hot = $&hot
  set hot_temp = $&hot_temp
end
if $corner > -39
  dc temp $corner -40.5 -1
  let cold = vecmin(i(vm0)) * 1e6
  let n9 = length(i(vm9))
  let cold9 = i(vm9)[n9 - 1] * 1e6
  echo "ib9_at_m40c = $&cold9"
  let cold_temp = vecmin(v(thermometer))
  set cold = $&cold
  set cold_temp = $&cold_temp
end
echo "ib0_at_m40c = $cold"
echo "ib0_at_105c = $hot"
let slope = ($hot - $cold) / ($hot_temp - $cold_temp) * 1e3
echo "ib0_slope_na_per_k = $&slope"
let ppm = slope * 1e-3 / $nominal * 1e6
echo "ib0_slope_ppm_per_k = $&ppm"
.endc
.end
