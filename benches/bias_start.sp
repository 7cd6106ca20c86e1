bias: start-up from 0 V supplies
.option warn=1
.include benches/behavioural/bias_load.spice

* both rails together, VDD first, VCC first
vcc_both vcc_both 0 pwl(0 0 1u {vcc})
vdd_both vdd_both 0 pwl(0 0 1u {vdd})
vcc_late vcc_late 0 pwl(0 0 2u 0 3u {vcc})
vdd_early vdd_early 0 pwl(0 0 1u {vdd})
vcc_early vcc_early 0 pwl(0 0 1u {vcc})
vdd_late vdd_late 0 pwl(0 0 2u 0 3u {vdd})

* IB10 and IB11 left open as in the lane
xboth a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 vcc_both vdd_both 0 bias
vma0 a0 la0 0
vma4 a4 la4 0
xla0 la0 0 bias_load units=1
xla1 a1 0 bias_load units=1
xla2 a2 0 bias_load units=1
xla3 a3 0 bias_load units=2
xla4 la4 0 bias_load units=8
xla5 a5 0 bias_load units=4
xla6 a6 0 bias_load units=1
xla7 a7 0 bias_load units=8
xla8 a8 0 bias_load units=4
xla9 a9 0 bias_load units=10

xvdd b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 vcc_late vdd_early 0 bias
vmb0 b0 lb0 0
xlb0 lb0 0 bias_load units=1
xlb1 b1 0 bias_load units=1
xlb2 b2 0 bias_load units=1
xlb3 b3 0 bias_load units=2
xlb4 b4 0 bias_load units=8
xlb5 b5 0 bias_load units=4
xlb6 b6 0 bias_load units=1
xlb7 b7 0 bias_load units=8
xlb8 b8 0 bias_load units=4
xlb9 b9 0 bias_load units=10

xvcc c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 vcc_early vdd_late 0 bias
vmc0 c0 lc0 0
xlc0 lc0 0 bias_load units=1
xlc1 c1 0 bias_load units=1
xlc2 c2 0 bias_load units=1
xlc3 c3 0 bias_load units=2
xlc4 c4 0 bias_load units=8
xlc5 c5 0 bias_load units=4
xlc6 c6 0 bias_load units=1
xlc7 c7 0 bias_load units=8
xlc8 c8 0 bias_load units=4
xlc9 c9 0 bias_load units=10

.control
* trapezoidal integration fails on the HBT snap as the core turns on
set method=gear
tran 2n 6u
let last = length(time) - 1
let value = i(vma0)[last] * 1e6
echo "start_ib0 = $&value"
let value = i(vma4)[last] * 1e6
echo "start_ib4 = $&value"
let value = i(vmb0)[last] * 1e6
echo "start_vdd_first_ib0 = $&value"
let value = i(vmc0)[last] * 1e6
echo "start_vcc_first_ib0 = $&value"

* time to 90 % of the settled IB0, rails together
let target = 0.9 * i(vma0)[last]
let k = 0
while i(vma0)[k] < target
  let k = k + 1
end
let value = time[k] * 1e9
echo "start_time_ns = $&value"

* worst core Vce over the three sequences
let vce = vecmax(v(xboth.c2) - v(xboth.e2))
let vce = vecmax(vce) * 1e3
let other = vecmax(v(xvdd.c2) - v(xvdd.e2)) * 1e3
if other > vce
  let vce = other
end
let other = vecmax(v(xvcc.c2) - v(xvcc.e2)) * 1e3
if other > vce
  let vce = other
end
let other = vecmax(v(xboth.c1) - v(xboth.e1)) * 1e3
if other > vce
  let vce = other
end
echo "start_vce_worst_mv = $&vce"
.endc
.end
