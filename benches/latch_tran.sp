latch sampling 10 Gb/s PRBS7 on a 2.5 GHz clock from a clk_buf
.option warn=1
.param amp=0.4

* supplies, the latch under test on its own
vccx vccx 0 {vcc}
vccl vccl 0 {vcc}
vddd vddd 0 {vdd}

* bias block stand-in
ibb vccx ibb 100u
ibl vccx ibl 100u
ibc vccx ibc 100u
ibq vccx ibq 100u

* start-up guesses, without which the fast_hot operating point does not converge
.nodeset v(ibb)=0.9 v(ibl)=0.9 v(ibc)=0.9 v(ibq)=0.9 v(xbuf.tail)={vcc-1.7} v(xbuf.top)={vcc-0.55}
.nodeset v(ckp)={vcc-0.85} v(ckn)={vcc-0.55}

* ring output stand-in, 0.35 V CML with 30 ps edges behind the stage's load resistance
vrp rp 0 pulse({vcc-0.37} {vcc-0.02} 100p 30p 30p 170p 400p)
vrn rn 0 pulse({vcc-0.02} {vcc-0.37} 100p 30p 30p 170p 400p)
rrp rp cinp 120
rrn rn cinn 120
xbuf cinp cinn ckp ckn ibb vccx 0 clk_buf
* phases 1 and 5 also drive a clock converter
xckc ckp ckn ckout ibc vccx vddd 0 cml2cmos
cck ckout 0 30f

* PRBS7 from an all-ones seed, 88 bits at 10 Gb/s with 20 ps (20-80%) edges
vbit bit 0 pwl(0p 1 768.5p 1 801.5p 0 1368.5p 0 1401.5p 1 1468.5p 1 1501.5p 0 1968.5p 0 2001.5p 1 2168.5p 1 2201.5p 0 2568.5p 0 2601.5p 1 2668.5p 1 2701.5p 0 2768.5p 0 2801.5p 1 2868.5p 1 2901.5p 0 3168.5p 0 3201.5p 1 3568.5p 1 3601.5p 0 3768.5p 0 3801.5p 1 3868.5p 1 3901.5p 0 4168.5p 0 4201.5p 1 4268.5p 1 4301.5p 0 4368.5p 0 4401.5p 1 4568.5p 1 4601.5p 0 4768.5p 0 4801.5p 1 5068.5p 1 5101.5p 0 5168.5p 0 5201.5p 1 5268.5p 1 5301.5p 0 5368.5p 0 5401.5p 1 5468.5p 1 5501.5p 0 5668.5p 0 5701.5p 1 6168.5p 1 6201.5p 0 6268.5p 0 6301.5p 1 6368.5p 1 6401.5p 0 6768.5p 0 6801.5p 1 7068.5p 1 7101.5p 0 7368.5p 0 7401.5p 1 7468.5p 1 7501.5p 0 7668.5p 0 7701.5p 1 7768.5p 1 7801.5p 0 7968.5p 0 8001.5p 1 8168.5p 1 8201.5p 0 8268.5p 0 8301.5p 1 8468.5p 1 8501.5p 0 8568.5p 0 8601.5p 1 8668.5p 1 8701.5p 0 8768.5p 0 8801.5p 1)
* last limiter stage stand-in: common mode 0.22 V below VCC, amp single-ended swing, 50 ohm
bdp dsp 0 v={vcc}-0.22+{amp}*(v(bit)-0.5)
bdn dsn 0 v={vcc}-0.22-{amp}*(v(bit)-0.5)
rdp dsp dp 50
rdn dsn dn 50
* the other seven latch inputs, 15 fF a side each
cdp dp 0 105f
cdn dn 0 105f

xdut dp dn ckp ckn qp qn ibl vccl 0 latch

* output loads: one cml2cmos and three alex_pd inputs (10 fF a side each)
xqc qp qn qout ibq vccx vddd 0 cml2cmos
cqo qout 0 20f
cqp qp 0 30f
cqn qn 0 30f

.tran 0.5p 8.8n
.control
run
let ckd = v(ckp)-v(ckn)
let qd = v(qp)-v(qn)

* clock to Q on a rising (k = 8) and a falling (k = 9) output
meas tran tck8 when ckd=0 rise=1 td=3.28n > /dev/null
meas tran tq8 when qd=0 cross=1 td=$&tck8 > /dev/null
meas tran tck9 when ckd=0 rise=1 td=3.68n > /dev/null
meas tran tq9 when qd=0 cross=1 td=$&tck9 > /dev/null
let tcq = 0.5*(tq8-tck8+tq9-tck9)*1e12
echo "clk_to_q_ps = $&tcq"

meas tran qmax max v(qp) from=2n to=8.8n > /dev/null
meas tran qmin min v(qp) from=2n to=8.8n > /dev/null
let swing = (qmax-qmin)*1e3
echo "swing_mv = $&swing"
meas tran icc avg i(vccl) from=2n to=8.8n > /dev/null
let iccu = -icc*1e6
echo "icc_ua = $&iccu"

* worst Vce of the latch under test over the run
let vcemax = 0
let vce = v(xdut.mn)-v(xdut.edm)
meas tran vcek max vce from=0.5n to=8.8n > /dev/null
if vcek > vcemax
  let vcemax = vcek
end
let vce = v(xdut.mp)-v(xdut.edm)
meas tran vcek max vce from=0.5n to=8.8n > /dev/null
if vcek > vcemax
  let vcemax = vcek
end
let vce = v(xdut.mn)-v(xdut.elm)
meas tran vcek max vce from=0.5n to=8.8n > /dev/null
if vcek > vcemax
  let vcemax = vcek
end
let vce = v(xdut.mp)-v(xdut.elm)
meas tran vcek max vce from=0.5n to=8.8n > /dev/null
if vcek > vcemax
  let vcemax = vcek
end
let vce = v(xdut.edm)-v(xdut.tailm)
meas tran vcek max vce from=0.5n to=8.8n > /dev/null
if vcek > vcemax
  let vcemax = vcek
end
let vce = v(xdut.elm)-v(xdut.tailm)
meas tran vcek max vce from=0.5n to=8.8n > /dev/null
if vcek > vcemax
  let vcemax = vcek
end
let vce = v(qn)-v(xdut.eds)
meas tran vcek max vce from=0.5n to=8.8n > /dev/null
if vcek > vcemax
  let vcemax = vcek
end
let vce = v(qp)-v(xdut.eds)
meas tran vcek max vce from=0.5n to=8.8n > /dev/null
if vcek > vcemax
  let vcemax = vcek
end
let vce = v(qn)-v(xdut.els)
meas tran vcek max vce from=0.5n to=8.8n > /dev/null
if vcek > vcemax
  let vcemax = vcek
end
let vce = v(qp)-v(xdut.els)
meas tran vcek max vce from=0.5n to=8.8n > /dev/null
if vcek > vcemax
  let vcemax = vcek
end
let vce = v(xdut.eds)-v(xdut.tails)
meas tran vcek max vce from=0.5n to=8.8n > /dev/null
if vcek > vcemax
  let vcemax = vcek
end
let vce = v(xdut.els)-v(xdut.tails)
meas tran vcek max vce from=0.5n to=8.8n > /dev/null
if vcek > vcemax
  let vcemax = vcek
end
echo "worst_vce_v = $&vcemax"

* sampled bits on phase 0 at ring edges 100 ps + 400 ps k
* least single-ended input for 20 correct decisions, large amplitudes first
set least = 400
foreach a 100 40 20 10 5 2
  alterparam amp={$a}m
  reset
  run
  compose expect values 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0
  let qd = v(qp)-v(qn)
  let errors = 0
  let k = 2
  while k < 22
    let tk = 100e-12 + 400e-12*k + 250e-12
    meas tran qk find qd at=$&tk > /dev/null
    if (qk > 0) ne (expect[k] > 0.5)
      let errors = errors + 1
    end
    let k = k + 1
  end
  if errors = 0
    set least = $a
  end
end
echo "least_input_mv = $least"
.endc
.end
