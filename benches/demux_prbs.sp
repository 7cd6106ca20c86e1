demux8 and clk_div: PRBS5 on one line of each capture group at 2.5 Gb/s
.include benches/behavioural/dmx_conv.spice
.include lane/demux8.spice
.include lane/clk_div.spice

* PRBS5 (x^5 + x^3 + 1) as a 31-bit integer, bit k first in time
.param pattern = 440580895
.param tring = 400p

vdd vdd 0 {vdd}

* ring phases 5 and 1 through converter stand-ins (sources inverted)
vck6 s6 0 pulse({vdd} 0 {250p-15p} 30p 30p {tring/2-30p} {tring})
vck2 s2 0 pulse({vdd} 0 {50p-15p} 30p 30p {tring/2-30p} {tring})
xc6 s6 ck6 vdd 0 dmx_conv
xc2 s2 ck2 vdd 0 dmx_conv
cck6 ck6 0 25f  $ three more demux8 and the wire
cck2 ck2 0 25f  $ three more demux8 and the wire

* latch lines of phases 0 and 4: bit n from phase time n*tring, 10 ps RC edge, converter
bl0 l0s 0 v = {vdd} * (1 - (floor(pattern/pow(2, floor(time/tring) - 31*floor(time/(31*tring))))
+ - 2*floor(pattern/pow(2, floor(time/tring) - 31*floor(time/(31*tring)) + 1))))
bl4 l4s 0 v = {vdd} * (1 - (floor(pattern/pow(2, floor((time-200p)/tring) - 31*floor((time-200p)/(31*tring))))
+ - 2*floor(pattern/pow(2, floor((time-200p)/tring) - 31*floor((time-200p)/(31*tring)) + 1))))
rl0 l0s l0r 1k
cl0 l0r 0 10f
rl4 l4s l4r 1k
cl4 l4r 0 10f
xl0 l0r line0 vdd 0 dmx_conv
xl4 l4r line4 vdd 0 dmx_conv
cline0 line0 0 10f  $ converter to demux wire
cline4 line4 0 10f  $ converter to demux wire

* divider and the two demultiplexers
xdiv ck6 ck2 ckw ckw2 cko vdd 0 clk_div
xa line0 ck6 ckw qa7 qa6 qa5 qa4 qa3 qa2 qa1 qa0 vdd 0 demux8
xb line4 ck2 ckw2 qb7 qb6 qb5 qb4 qb3 qb2 qb1 qb0 vdd 0 demux8

* loads: logic inputs and routing
cckw ckw 0 40f    $ logic clock tree and three more demux8 (phase-5 group)
cckw2 ckw2 0 20f  $ three more demux8 (phase-1 group)
ccko cko 0 20f    $ logic clock tree
cqa0 qa0 0 10f
cqa1 qa1 0 10f
cqa2 qa2 0 10f
cqa3 qa3 0 10f
cqa4 qa4 0 10f
cqa5 qa5 0 10f
cqa6 qa6 0 10f
cqa7 qa7 0 10f
cqb0 qb0 0 10f
cqb1 qb1 0 10f
cqb2 qb2 0 10f
cqb3 qb3 0 10f
cqb4 qb4 0 10f
cqb5 qb5 0 10f
cqb6 qb6 0 10f
cqb7 qb7 0 10f

.control
let words = 12
let settle = 8n
let tstop = settle + (words + 2)*3.2n
tran 1p $&tstop 0 1p

* supply current, averaged over whole word periods
let n = length(time)
let dt = (time[1,n-1] - time[0,n-2])*(time[1,n-1] gt settle)*(time[1,n-1] lt settle + words*3.2n)
let idd = -mean(i(vdd)[1,n-1]*dt)/mean(dt)
let idd_ua = 1e6*idd

* sample each bank half a word period after its word clock
define tup(sig, after) vecmin(time + 1 - (sig gt 0.6)*(time gt after))
let ta = tup(v(ckw), settle) + 1.6n
let tb = tup(v(ckw2), settle) + 1.6n
let pattern = 440580895
let bits = words*8
let qa = 0*vector(bits)
let qb = 0*vector(bits)
let w = 0
while w < words
  let sa = (time gt ta + w*3.2n)*(time lt ta + w*3.2n + 3p)
  let sb = (time gt tb + w*3.2n)*(time lt tb + w*3.2n + 3p)
  let qa[8*w+0] = vecmax(v(qa0)*sa) gt 0.6
  let qa[8*w+1] = vecmax(v(qa1)*sa) gt 0.6
  let qa[8*w+2] = vecmax(v(qa2)*sa) gt 0.6
  let qa[8*w+3] = vecmax(v(qa3)*sa) gt 0.6
  let qa[8*w+4] = vecmax(v(qa4)*sa) gt 0.6
  let qa[8*w+5] = vecmax(v(qa5)*sa) gt 0.6
  let qa[8*w+6] = vecmax(v(qa6)*sa) gt 0.6
  let qa[8*w+7] = vecmax(v(qa7)*sa) gt 0.6
  let qb[8*w+0] = vecmax(v(qb0)*sb) gt 0.6
  let qb[8*w+1] = vecmax(v(qb1)*sb) gt 0.6
  let qb[8*w+2] = vecmax(v(qb2)*sb) gt 0.6
  let qb[8*w+3] = vecmax(v(qb3)*sb) gt 0.6
  let qb[8*w+4] = vecmax(v(qb4)*sb) gt 0.6
  let qb[8*w+5] = vecmax(v(qb5)*sb) gt 0.6
  let qb[8*w+6] = vecmax(v(qb6)*sb) gt 0.6
  let qb[8*w+7] = vecmax(v(qb7)*sb) gt 0.6
  let w = w + 1
end

* latency search: Q0 of word w against pattern bit (8w + offset) mod 31, Q7 the latest
let position = vector(bits)
let best_a = bits
let best_b = bits
let lat_a = -1
let lat_b = -1
let offset = 0
while offset < 31
  let m = position + offset - 31*floor((position + offset)/31)
  let expect = floor(pattern/2^m) - 2*floor(pattern/2^(m+1))
  let err_a = bits*mean(abs(qa - expect))
  let err_b = bits*mean(abs(qb - expect))
  if err_a < best_a
    let best_a = err_a
    let lat_a = offset
  end
  if err_b < best_b
    let best_b = err_b
    let lat_b = offset
  end
  let offset = offset + 1
end
let bit_errors = best_a + best_b
let bits_checked = 2*bits

echo "bit_errors = $&bit_errors"
echo "bits_checked = $&bits_checked"
echo "errors_phase5_group = $&best_a"
echo "errors_phase1_group = $&best_b"
echo "idd_ua = $&idd_ua"
.endc
.end
