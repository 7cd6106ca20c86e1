DC-restore DAC: step, nonlinearity, full scale, supply current, output capacitance and noise
.option warn=1
* The bias block's loop is stiff at slow_cold, so each code's point needs tighter
* tolerances and more iterations to converge from its neighbour
.option reltol=1e-5 itl1=500 itl2=200
.param vin=0.9

* TIA input nodes held at their DC level, sensed by 0 V sources
vinp inp_s 0 dc {vin} ac 1
vsp inp_s inp dc 0
vinn inn_s 0 dc {vin} ac 1
vsn inn_s inn dc 0

* supplies and bias, IB1 feeds the DAC as in the lane
vcc vcc 0 {vcc}
vvdd vdd 0 dc {vdd}
xbias ib0 ib_dac ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 vcc vdd 0 bias
* unused bias outputs into their blocks' mirror-input level
rib0 ib0 0 9k
rib2 ib2 0 9k
rib3 ib3 0 4.5k
rib4 ib4 0 1.1k
rib5 ib5 0 2.2k
rib6 ib6 0 9k
rib7 ib7 0 1.1k
rib8 ib8 0 2.2k
rib9 ib9 0 900
rib10 ib10 0 9k
rib11 ib11 0 9k
* the bias core starts from near its solution, or the operating point fails
.nodeset v(xbias.base)=0.8 v(xbias.c1)=0.6 v(xbias.c2)=0.62 v(xbias.kick)=1.15 v(xbias.n1)=0.42
.nodeset v(xbias.s2)=0.35 v(xbias.s3)=0.35 v(xbias.g1)={vcc-0.93} v(xbias.g2)={vcc-1.29} v(xbias.h0)={vcc-0.25}
.nodeset v(xbias.gz)={vcc-0.93} v(xbias.hz)={vcc-0.25} v(xbias.hsz)={vcc-0.1}

* code inputs: a swept index mapped to the codes below, split into CMOS bit levels
* behind the logic's output resistance, so each point starts from its neighbour's solution
vindex index 0 dc 0
bcode code 0 v = pwl(v(index), 0,0, 1,1, 2,29, 3,30, 4,31, 5,32, 6,33, 7,34, 8,35, 9,48, 10,49,
+ 11,50, 12,63, 13,64, 14,127, 15,128, 16,255, 17,256, 18,362, 19,363, 20,364, 21,365, 22,366,
+ 23,367, 24,368, 25,383, 26,384, 27,447, 28,448, 29,511)
bd8 d8s 0 v = {vdd}*(floor((v(code) + 0.5)/256) - 2*floor((v(code) + 0.5)/512))
bd7 d7s 0 v = {vdd}*(floor((v(code) + 0.5)/128) - 2*floor((v(code) + 0.5)/256))
bd6 d6s 0 v = {vdd}*(floor((v(code) + 0.5)/64) - 2*floor((v(code) + 0.5)/128))
bd5 d5s 0 v = {vdd}*(floor((v(code) + 0.5)/32) - 2*floor((v(code) + 0.5)/64))
bd4 d4s 0 v = {vdd}*(floor((v(code) + 0.5)/16) - 2*floor((v(code) + 0.5)/32))
bd3 d3s 0 v = {vdd}*(floor((v(code) + 0.5)/8) - 2*floor((v(code) + 0.5)/16))
bd2 d2s 0 v = {vdd}*(floor((v(code) + 0.5)/4) - 2*floor((v(code) + 0.5)/8))
bd1 d1s 0 v = {vdd}*(floor((v(code) + 0.5)/2) - 2*floor((v(code) + 0.5)/4))
bd0 d0s 0 v = {vdd}*(floor((v(code) + 0.5)/1) - 2*floor((v(code) + 0.5)/2))
rd8 d8s d8 1k
rd7 d7s d7 1k
rd6 d6s d6 1k
rd5 d5s d5 1k
rd4 d4s d4 1k
rd3 d3s d3 1k
rd2 d2s d2 1k
rd1 d1s d1 1k
rd0 d0s d0 1k

* the DAC's own supply current is sensed apart from the bias block's
vsdd vdd vdd_dac dc 0
xdac inp inn d8 d7 d6 d5 d4 d3 d2 d1 d0 ib_dac vdd_dac 0 dcr_dac

* sensed sink currents as voltages for .noise, 1 V per A
hp np 0 vsp 1
hn nn 0 vsn 1

.control
dc vindex 0 29 1
let codes = v(code)
let inet = i(vsp)*1e6
let iped = i(vsn)*1e6
let isupply = i(vsdd)*1e6

* step and nonlinearity against the end-point line, at the listed codes
let last = length(codes) - 1
let step = (inet[last] - inet[0])/(codes[last] - codes[0])
let inl = (inet - inet[0])/step - (codes - codes[0])
let dnl = codes*0
let step_min = step
let min_code = 0
let k = 1
while k <= last
  if abs(codes[k] - codes[k - 1] - 1) < 0.01
    let dnl[k] = (inet[k] - inet[k - 1])/step - 1
    if inet[k] - inet[k - 1] < step_min
      let step_min = inet[k] - inet[k - 1]
      let min_code = codes[k]
    end
  end
  let k = k + 1
end
let dnl_worst = vecmax(abs(dnl))
let inl_worst = vecmax(abs(inl))
let dnl_code = 0
let k = 0
while k <= last
  if abs(dnl[k]) = dnl_worst
    let dnl_code = codes[k]
  end
  let k = k + 1
end
print codes inet dnl inl

* local steps over six codes, indices into the code list
let step_32 = (inet[8] - inet[2])/6
let step_365 = (inet[24] - inet[18])/6
let fullscale = inet[last] - iped[last]
let iped_ua = iped[5]
let zero_ua = inet[5] - iped[5]
let supply_32 = isupply[5]
let supply_max = vecmax(isupply)
let ib_v = v(ib_dac)[5]
echo "step_ua = $&step"
echo "step_32_ua = $&step_32"
echo "step_365_ua = $&step_365"
echo "step_min_ua = $&step_min"
echo "step_min_code = $&min_code"
echo "fullscale_ua = $&fullscale"
echo "pedestal_ua = $&iped_ua"
echo "zero_point_ua = $&zero_ua"
echo "dnl_worst_lsb = $&dnl_worst"
echo "dnl_worst_code = $&dnl_code"
echo "inl_worst_lsb = $&inl_worst"
echo "supply_ua = $&supply_32"
echo "supply_max_ua = $&supply_max"
echo "ib_v = $&ib_v"

* capacitance and noise at the settled code 49
alter vindex dc = 10
ac lin 1 1g 1g
let cinp_ff = abs(imag(i(vinp)))/(2*pi*1e9)*1e15
echo "cout_inp_ff = $&cinp_ff"
let cinn_ff = abs(imag(i(vinn)))/(2*pi*1e9)*1e15
echo "cout_inn_ff = $&cinn_ff"
noise v(np) vinp dec 20 1meg 7.5g
let np_ua = onoise_total*1e6
echo "noise_inp_ua = $&np_ua"
set npv = $&np_ua
noise v(nn) vinp dec 20 1meg 7.5g
let nn_ua = onoise_total*1e6
echo "noise_inn_ua = $&nn_ua"
let npw = $npv
let ntot = sqrt(npw*npw + nn_ua*nn_ua)
echo "noise_ua = $&ntot"
.endc
.end
