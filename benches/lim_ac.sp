limiter chain: lim_input and two lim_stage into eight latch inputs
.param vcm=1.25
.option warn=1

* TIA follower outputs as 50 ohm sources, INN a quiet DC level
vpat pat 0 pwl(0p 0 100p 0 133p -1 200p -1 233p 1 900p 1 933p -1 1500p -1 1533p 1 1600p 1 1633p -1 2100p -1 2133p 1 2300p 1 2333p -1 2700p -1 2733p 1 2800p 1 2833p -1 2900p -1 2933p 1 3000p 1 3033p -1 3300p -1 3333p 1 3700p 1 3733p -1 3900p -1 3933p 1 4000p 1 4033p -1 4300p -1 4333p 1 4400p 1 4433p -1 4500p -1 4533p 1 4700p 1 4733p -1 4900p -1 4933p 1)
vcmp mid 0 dc {vcm} ac 1
epat srcp mid pat 0 0.025
vcmn srcn 0 dc {vcm}
rsp srcp inp 50
rsn srcn inn 50

* supplies and bias outputs
vvcc vcc 0 dc {vcc}
ib1 vcc ib_in dc 100u
ib2 vcc ib_stage dc 200u

* chain
vsin vcc vcc_in dc 0
vss1 vcc vcc_s1 dc 0
vss2 vcc vcc_s2 dc 0
xin inp inn a_p a_n ib_in vcc_in 0 lim_input
xs1 a_p a_n b_p b_n ib_stage vcc_s1 0 lim_stage
vsb b_p b_p2 dc 0
xs2 b_p2 b_n outp outn ib_stage vcc_s2 0 lim_stage

* los_rect input until it exists
cl1 a_p 0 15f
cl2 a_n 0 15f

* route to the latches
cr1 outp 0 20f
cr2 outn 0 20f

* eight latches, master transparent, clocks at clk_buf follower levels
vckp ckp_s 0 dc {vcc-1.15}
vckn ckn_s 0 dc {vcc-0.85}
rckp ckp_s ckp 50
rckn ckn_s ckn 50
ib3 vcc ib_latch dc 800u
xl0 outp outn ckp ckn q0p q0n ib_latch vcc 0 latch
xl1 outp outn ckp ckn q1p q1n ib_latch vcc 0 latch
xl2 outp outn ckp ckn q2p q2n ib_latch vcc 0 latch
xl3 outp outn ckp ckn q3p q3n ib_latch vcc 0 latch
xl4 outp outn ckp ckn q4p q4n ib_latch vcc 0 latch
xl5 outp outn ckp ckn q5p q5n ib_latch vcc 0 latch
xl6 outp outn ckp ckn q6p q6n ib_latch vcc 0 latch
xl7 outp outn ckp ckn q7p q7n ib_latch vcc 0 latch

.control
op
let vce_in_pair = max(v(xin.c1)-v(xin.e1), v(xin.c2)-v(xin.e2))
let vce_in_cas = max(v(a_n)-v(xin.c1), v(a_p)-v(xin.c2))
echo "op_ib_in_v = $&v(ib_in)"
echo "op_ib_stage_v = $&v(ib_stage)"
echo "op_in_tail_v = $&v(xin.tail)"
echo "op_in_out_cm_v = $&v(a_p)"
echo "op_out_cm_v = $&v(outp)"
print v(a_p) v(a_n) v(b_p) v(b_n) v(outp) v(outn) v(xs1.e1) v(xs1.e2) v(xs2.e1) v(xs2.e2)
let i_in = i(vsin)*1000
let i_s1 = i(vss1)*1000
echo "op_lim_input_ma = $&i_in"
echo "op_lim_stage_ma = $&i_s1"

ac dec 40 100meg 100g
let gain = db((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac gain_db find gain at=100meg
let target = gain_db - 3
meas ac bw_hz when gain=target fall=1
let bw_ghz = bw_hz/1e9
let gin = db((v(a_p)-v(a_n))/(v(inp)-v(inn)))
meas ac gain_in_db find gin at=100meg
let gs2 = db((v(outp)-v(outn))/(v(b_p)-v(b_n)))
meas ac gain_s2_db find gs2 at=100meg
meas ac g1 find gain at=1g
meas ac g5 find gain at=5g
meas ac g10 find gain at=10g
meas ac gmaxv max gain
let cin = imag(-i(vcmp)/v(inp))/(2*pi*frequency)*1e15
meas ac cin_ff find cin at=5g
let cst = imag(i(vsb)/v(b_p2))/(2*pi*frequency)*1e15
meas ac cin_stage_ff find cst at=5g
echo "gain_db = $&gain_db"
echo "gain_in_db = $&gain_in_db"
echo "gain_s2_db = $&gain_s2_db"
echo "bw_ghz = $&bw_ghz"

tran 1p 5n
let vout = v(outp)-v(outn)
meas tran vmax max vout from=1n to=5n
meas tran vmin min vout from=1n to=5n
let swing_mv = (vmax-vmin)*1000
let va = v(a_p)-v(a_n)
meas tran vamax max va from=1n to=5n
meas tran vamin min va from=1n to=5n
let in_swing_mv = (vamax-vamin)*1000
echo "swing_mvppd = $&swing_mv"
echo "in_stage_mvppd = $&in_swing_mv"
let vq = v(xin.c1)-v(xin.e1)
let vq2 = v(a_n)-v(xin.c1)
let vq3 = v(outn)-v(xs2.e1)
let vq4 = v(xs2.e1)-v(xs2.et1)
let vq5 = v(b_n)-v(xs1.e1)
meas tran w1 max vq
meas tran w2 max vq2
meas tran w3 max vq3
meas tran w4 max vq4
meas tran w5 max vq5
echo "vce_in_pair_v = $&w1"
echo "vce_in_cascode_v = $&w2"
echo "vce_s2_pair_v = $&w3"
echo "vce_s2_tail_v = $&w4"
echo "vce_s1_pair_v = $&w5"
.endc
.end
