clk_div behind the lane's clock path, clk_buf and cml2cmos on phases 5 and 1
.option warn=1
.include lane/clk_div.spice

.param fring = 2.5e9
.param ring_edge = 30p

* start-up guesses for the clock buffers, as in the converter bench
.nodeset v(ib5)=0.9 v(ib1)=0.9 v(ibc5)=0.9 v(ibc1)=0.9 v(ibl)=0.9
.nodeset v(xcb5.tail)={vcc-1.7} v(xcb5.top)={vcc-0.55} v(xcb1.tail)={vcc-1.7} v(xcb1.top)={vcc-0.55}
* Converter input collectors near VCC, so that Newton does not start the pair saturated
.nodeset v(xcv5.an)={vcc-0.17} v(xcv5.ap)={vcc-0.17} v(xcv1.an)={vcc-0.17} v(xcv1.ap)={vcc-0.17}

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}  $ the divider's own supply

* bias block stand-in, one 100 uA unit a block as in the converter bench
ib5 vcc ib5 100u
ib1 vcc ib1 100u
ibc5 vcc ibc5 100u
ibc1 vcc ibc1 100u
ibl vcc ibl 100u

* ring phases 5 and 1, 0.35 V CML behind the ring stage's load resistance
vph5 s5 0 pulse({vcc-0.37} {vcc-0.02} {0.5/fring} {ring_edge} {ring_edge} {0.5/fring-ring_edge} {1/fring})
vph1 s1 0 pulse({vcc-0.02} {vcc-0.37} {0.5/fring} {ring_edge} {ring_edge} {0.5/fring-ring_edge} {1/fring})
rph5 s5 ph5 120
rph1 s1 ph1 120

* phase buffers and converters as in the lane
xcb5 ph5 ph1 ck5p ck5n ib5 vcc 0 clk_buf
xcb1 ph1 ph5 ck1p ck1n ib1 vcc 0 clk_buf
xcv5 ck5p ck5n ckc5 ibc5 vcc vdd 0 cml2cmos
xcv1 ck1p ck1n ckc1 ibc1 vcc vdd 0 cml2cmos

* the phase-5 buffer's sampler, data held
xlat dp dn ck5p ck5n qp qn ibl vcc 0 latch
vdp dp 0 {vcc-0.02}
vdn dn 0 {vcc-0.42}
cck5p ck5p 0 10f  $ phase line
cck5n ck5n 0 10f  $ phase line
cck1p ck1p 0 10f  $ phase line
cck1n ck1n 0 10f  $ phase line
cckc5 ckc5 0 40f  $ four demux8 clock inputs and the lane's 20 fF trunk
cckc1 ckc1 0 40f  $ four demux8 clock inputs and the lane's 20 fF trunk

xdiv ckc5 ckc1 ckw ckw2 cko vddd 0 clk_div
cckw ckw 0 40f    $ logic clock tree and four demux8 (phase-5 group)
cckw2 ckw2 0 20f  $ four demux8
ccko cko 0 20f    $ logic clock tree

* counter starts in an illegal state (q0..q3 = 0 1 0 1) to show the correction
.ic v(xdiv.xj0.qb)=1.2 v(xdiv.xj1.qb)=0 v(xdiv.xj2.qb)=1.2 v(xdiv.xj3.qb)=0

.control
* The lane's frequency only, 88 ring periods with the last 64 checked as in div_freq
let fmax = 0
let first = 1
foreach fset 2.5e9
  let f = $fset
  alterparam fring = $fset
  reset
  let tstop = 88/f
  tran 1p $&tstop 0 1p
  let t0 = 24/f
  let n = length(time)
  let half = v(vdd)[0]/2
  let ckhi = v(ckc5) gt half
  let whi = v(ckw) gt half
  let w2hi = v(ckw2) gt half
  let ohi = v(cko) gt half
  let late = time[1,n-1] gt t0
  let ck_rises = (n-1)*mean(((ckhi[1,n-1] - ckhi[0,n-2]) gt 0.5)*late)
  let w_rises = (n-1)*mean(((whi[1,n-1] - whi[0,n-2]) gt 0.5)*late)
  let w2_rises = (n-1)*mean(((w2hi[1,n-1] - w2hi[0,n-2]) gt 0.5)*late)
  let o_rises = (n-1)*mean(((ohi[1,n-1] - ohi[0,n-2]) gt 0.5)*late)

  * lead of the phase-1 word clock on each of the first seven words in the window
  let lead_min = 100
  let lead_max = -100
  let word = 1
  while word < 8
    let tw = 0
    let tw2 = 0
    meas tran tw when v(ckw)=$&half rise=$&word td=$&t0 > /dev/null
    let tfrom = tw - 8/f
    meas tran tw2 when v(ckw2)=$&half rise=1 td=$&tfrom > /dev/null
    let lead = (tw - tw2)*f
    if lead < lead_min
      let lead_min = lead
    end
    if lead > lead_max
      let lead_max = lead
    end
    let word = word + 1
  end
  let good = (abs(8*w_rises - ck_rises) lt 6)*(abs(8*w2_rises - ck_rises) lt 6)*(abs(16*o_rises - ck_rises) lt 12)
  let good = good*(abs(lead_min - 1.5) lt 0.4)*(abs(lead_max - 1.5) lt 0.4)
  if first > 0.5
    * output frequencies from the first and last rising edges in the window
    let wedge = time[1,n-1]*((whi[1,n-1] - whi[0,n-2]) gt 0.5)*late
    let oedge = time[1,n-1]*((ohi[1,n-1] - ohi[0,n-2]) gt 0.5)*late
    let word_mhz = 1e-6*(w_rises - 1)/(vecmax(wedge) - vecmin(wedge + 1*(wedge lt 1e-15)))
    let out_mhz = 1e-6*(o_rises - 1)/(vecmax(oedge) - vecmin(oedge + 1*(oedge lt 1e-15)))
    let dt = (time[1,n-1] - time[0,n-2])*late
    let idd_ua = -1e6*mean(i(vddd)[1,n-1]*dt)/mean(dt)
    set m_word = "$&word_mhz"
    set m_out = "$&out_mhz"
    set m_idd = "$&idd_ua"
    set m_good0 = "$&good"
    set m_lead0 = "$&lead_min"
  end
  set m_good = "$&good"
  set m_lead_min = "$&lead_min"
  set m_lead_max = "$&lead_max"
  echo "f $fset: good $m_good, word clock lead $m_lead_min to $m_lead_max ring periods"
  setplot const
  destroy all
  let first = 0
  if $m_good > 0.5
    let fmax = f
  else
    break
  end
end
let fmax_ghz = fmax/1e9
echo "word_mhz = $m_word"
echo "out_mhz = $m_out"
echo "idd_ua = $m_idd"
echo "divides_at_2g5 = $m_good0"
echo "w2_lead_periods = $m_lead0"
echo "fmax_ghz = $&fmax_ghz"
.endc
.end
