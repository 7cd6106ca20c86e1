ring oscillation frequency at one band and integral code
.param band=8 intcode=512 vote=0

* code bits
.param b3={floor(band/8)-2*floor(band/16)} b2={floor(band/4)-2*floor(band/8)}
.param b1={floor(band/2)-2*floor(band/4)} b0={band-2*floor(band/2)}
.param i9={floor(intcode/512)-2*floor(intcode/1024)} i8={floor(intcode/256)-2*floor(intcode/512)}
.param i7={floor(intcode/128)-2*floor(intcode/256)} i6={floor(intcode/64)-2*floor(intcode/128)}
.param i5={floor(intcode/32)-2*floor(intcode/64)} i4={floor(intcode/16)-2*floor(intcode/32)}
.param i3={floor(intcode/8)-2*floor(intcode/16)} i2={floor(intcode/4)-2*floor(intcode/8)}
.param i1={floor(intcode/2)-2*floor(intcode/4)} i0={intcode-2*floor(intcode/2)}

* one detector votes (1 late, -1 early), the other three see no transition
.param e0={1-max(vote,0)} d1={1-abs(vote)}

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vmr vcc vccr 0
vmp vcc vccp 0

* bias outputs
ibs vcc ibs 400u
ibt vdd ibt 100u
ibp vcc ibp 400u

* codes from CMOS drivers
vc3 c3 0 {b3*vdd}
vc2 c2 0 {b2*vdd}
vc1 c1 0 {b1*vdd}
vc0 c0 0 {b0*vdd}
rc3 c3 band3 1k
rc2 c2 band2 1k
rc1 c1 band1 1k
rc0 c0 band0 1k
vn9 n9 0 {i9*vdd}
vn8 n8 0 {i8*vdd}
vn7 n7 0 {i7*vdd}
vn6 n6 0 {i6*vdd}
vn5 n5 0 {i5*vdd}
vn4 n4 0 {i4*vdd}
vn3 n3 0 {i3*vdd}
vn2 n2 0 {i2*vdd}
vn1 n1 0 {i1*vdd}
vn0 n0 0 {i0*vdd}
rn9 n9 int9 1k
rn8 n8 int8 1k
rn7 n7 int7 1k
rn6 n6 int6 1k
rn5 n5 int5 1k
rn4 n4 int4 1k
rn3 n3 int3 1k
rn2 n2 int2 1k
rn1 n1 int1 1k
rn0 n0 int0 1k

.include lane/ring.spice
xr ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 band3 band2 band1 band0 int9 int8 int7 int6 int5 int4 int3 int2 int1 int0 prop ibs ibt vdd vccr 0 ring

* eight clock buffers, each phase drives two, their latch clock inputs as 15 fF
ibc vcc ibc 800u
xb0 ph0 ph4 k0p k0n ibc vcc 0 clk_buf
xb1 ph1 ph5 k1p k1n ibc vcc 0 clk_buf
xb2 ph2 ph6 k2p k2n ibc vcc 0 clk_buf
xb3 ph3 ph7 k3p k3n ibc vcc 0 clk_buf
xb4 ph4 ph0 k4p k4n ibc vcc 0 clk_buf
xb5 ph5 ph1 k5p k5n ibc vcc 0 clk_buf
xb6 ph6 ph2 k6p k6n ibc vcc 0 clk_buf
xb7 ph7 ph3 k7p k7n ibc vcc 0 clk_buf
ck0p k0p 0 15f
ck0n k0n 0 15f
ck1p k1p 0 15f
ck1n k1n 0 15f
ck2p k2p 0 15f
ck2n k2n 0 15f
ck3p k3p 0 15f
ck3n k3n 0 15f
ck4p k4p 0 15f
ck4n k4n 0 15f
ck5p k5p 0 15f
ck5n k5n 0 15f
ck6p k6p 0 15f
ck6n k6n 0 15f
ck7p k7p 0 15f
ck7n k7n 0 15f

* latch outputs held static, 100 ohm source
vhi hi 0 {vcc}
vlo lo 0 {vcc-0.35}
rhi hi dh 100
rlo lo dl 100
vd0p s0p 0 {vcc}
vd0n s0n 0 {vcc-0.35}
ve0p s1p 0 {vcc-0.35+0.35*e0}
ve0n s1n 0 {vcc-0.35*e0}
vd1p s2p 0 {vcc-0.35+0.35*d1}
vd1n s2n 0 {vcc-0.35*d1}
rs0p s0p d0p 100
rs0n s0n d0n 100
rs1p s1p e0p 100
rs1n s1n e0n 100
rs2p s2p d1p 100
rs2n s2n d1n 100
xp0 d0p d0n e0p e0n d1p d1n prop ibp vccp 0 alex_pd
xp1 dh dl dh dl dh dl prop ibp vccp 0 alex_pd
xp2 dh dl dh dl dh dl prop ibp vccp 0 alex_pd
xp3 dh dl dh dl dh dl prop ibp vccp 0 alex_pd

.ic v(ph0)={vcc} v(ph1)={vcc} v(ph2)={vcc-0.35} v(ph3)={vcc-0.35} v(ph4)={vcc-0.35} v(ph5)={vcc-0.35} v(ph6)={vcc} v(ph7)={vcc}
.option warn=1

.control
tran 0.5p 4n
meas tran t1 when v(ph0)=v(ph4) rise=3 > /dev/null
meas tran t2 when v(ph0)=v(ph4) rise=6 > /dev/null
meas tran vhigh max v(ph0) from=2n to=4n > /dev/null
meas tran vlow min v(ph0) from=2n to=4n > /dev/null
meas tran iring avg i(vmr) from=2n to=4n > /dev/null
let freq = 3/(t2-t1)/1e9
let swing = (vhigh-vlow)*1000
let icc = iring*1000
let vce1 = v(ph4)-v(xr.xs0.e1)
let vce2 = v(ph4)-v(xr.xs0.e2)
let vcemax = maximum(vce1) gt maximum(vce2) ? maximum(vce1) : maximum(vce2)
echo "freq_ghz = $&freq"
echo "swing_mv = $&swing"
echo "ring_icc_ma = $&icc"
echo "stage_vce_max_v = $&vcemax"
.endc
.end
