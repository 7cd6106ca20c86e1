DC-restore DAC: step, nonlinearity, output capacitance and noise
.param vin=0.9

* TIA input nodes held at their DC level, sensed by 0 V sources
vinp inp_s 0 dc {vin} ac 1
vsp inp_s inp dc 0
vinn inn_s 0 dc {vin} ac 1
vsn inn_s inn dc 0

vvdd vdd 0 dc {vdd}
ib vdd ib_dac dc 100u

* code inputs, CMOS levels through the logic's output resistance
vd8 d8s 0 dc 0
vd7 d7s 0 dc 0
vd6 d6s 0 dc 0
vd5 d5s 0 dc 1.2
vd4 d4s 0 dc 0
vd3 d3s 0 dc 0
vd2 d2s 0 dc 0
vd1 d1s 0 dc 0
vd0 d0s 0 dc 0
rd8 d8s d8 1k
rd7 d7s d7 1k
rd6 d6s d6 1k
rd5 d5s d5 1k
rd4 d4s d4 1k
rd3 d3s d3 1k
rd2 d2s d2 1k
rd1 d1s d1 1k
rd0 d0s d0 1k

xdac inp inn d8 d7 d6 d5 d4 d3 d2 d1 d0 ib_dac vdd 0 dcr_dac

* sensed sink currents as voltages for .noise, 1 V per A
hp np 0 vsp 1
hn nn 0 vsn 1

.control
op
set vsup = $&v(vdd)
set ilist = ( )
foreach c 0 1 30 31 32 33 34 35 47 48 49 50 51 63 64 65 511
  let vsup = $vsup
  let rest = $c
  let b8 = floor(rest/256)
  let rest = rest - 256*b8
  let v8 = b8*vsup
  alter vd8 dc = $&v8
  let b7 = floor(rest/128)
  let rest = rest - 128*b7
  let v7 = b7*vsup
  alter vd7 dc = $&v7
  let b6 = floor(rest/64)
  let rest = rest - 64*b6
  let v6 = b6*vsup
  alter vd6 dc = $&v6
  let b5 = floor(rest/32)
  let rest = rest - 32*b5
  let v5 = b5*vsup
  alter vd5 dc = $&v5
  let b4 = floor(rest/16)
  let rest = rest - 16*b4
  let v4 = b4*vsup
  alter vd4 dc = $&v4
  let b3 = floor(rest/8)
  let rest = rest - 8*b3
  let v3 = b3*vsup
  alter vd3 dc = $&v3
  let b2 = floor(rest/4)
  let rest = rest - 4*b2
  let v2 = b2*vsup
  alter vd2 dc = $&v2
  let b1 = floor(rest/2)
  let rest = rest - 2*b1
  let v1 = b1*vsup
  alter vd1 dc = $&v1
  let b0 = floor(rest/1)
  let rest = rest - 1*b0
  let v0 = b0*vsup
  alter vd0 dc = $&v0
  op
  let isink = i(vsp)*1e6
  let iped = i(vsn)*1e6
  set cur = $&isink
  set ped = $&iped
  set ilist = ( $ilist $cur )
end

* nonlinearity against the end-point line
compose codes values 0 1 30 31 32 33 34 35 47 48 49 50 51 63 64 65 511
let inet = vector(17)
let k = 0
foreach v $ilist
  let inet[k] = $v
  let k = k + 1
end
let iped_ua = $ped
let step = (inet[16]-inet[0])/511
let inl = (inet-inet[0])/step - codes
let dstep = vector(17)*0
let k = 1
while k < 17
  let dstep[k] = (inet[k]-inet[k-1])/step - 1
  let k = k + 1
end
let dnl32 = vecmax(abs(dstep[3,7]))
let inl32 = vecmax(abs(inl[2,7]))
let dnl49 = vecmax(abs(dstep[9,12]))
let inl49 = vecmax(abs(inl[8,12]))
let dnl64 = vecmax(abs(dstep[14,15]))
let i0 = inet[0]
let i511 = inet[16]
let zero_ua = inet[4] - iped_ua
print codes inet dstep inl
let step_local = (inet[12]-inet[2])/21
echo "step_ua = $&step"
echo "step_30_51_ua = $&step_local"
echo "code0_ua = $&i0"
echo "code511_ua = $&i511"
echo "pedestal_ua = $&iped_ua"
echo "zero_point_ua = $&zero_ua"
echo "dnl_32_lsb = $&dnl32"
echo "inl_32_lsb = $&inl32"
echo "dnl_49_lsb = $&dnl49"
echo "inl_49_lsb = $&inl49"
echo "dnl_64_lsb = $&dnl64"

* capacitance and noise at the settled code 49
alter vd8 dc = 0
alter vd7 dc = 0
alter vd6 dc = 0
alter vd5 dc = $vsup
alter vd4 dc = $vsup
alter vd3 dc = 0
alter vd2 dc = 0
alter vd1 dc = 0
alter vd0 dc = $vsup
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
