clk_div output frequencies, word clock alignment and highest dividing ring frequency
.option warn=1
* A 100 Mohm shunt on every node: without it the TSPC flops' dynamic nodes took the
* operating point at slow_cold past every fallback. It draws at most 12 nA a node.
.option rshunt=1e8
.include lane/clk_div.spice

.param fring = 2.5e9

vdd vdd 0 {vdd}
vddd vddd 0 {vdd}  $ the divider's own supply

* Phases 5 and 1 from clock drivers with real edges. The lane's converters
* are too slow for the lane's 40 fF at the slow corners, so this deck times
* the divider alone and div_conv puts the lane's clock path in front.
vck5 s5 0 pulse(0 {vdd} {0.5/fring} {min(30p, 0.25/fring)} {min(30p, 0.25/fring)} {0.5/fring - min(30p, 0.25/fring)} {1/fring})
vck1 s1 0 pulse({vdd} 0 {0.5/fring} {min(30p, 0.25/fring)} {min(30p, 0.25/fring)} {0.5/fring - min(30p, 0.25/fring)} {1/fring})
xc5 s5 ckc5 vdd 0 cmos_buf
xc1 s1 ckc1 vdd 0 cmos_buf
cckc5 ckc5 0 40f  $ four demux8 clock inputs and the lane's 20 fF trunk
cckc1 ckc1 0 40f  $ four demux8 clock inputs and the lane's 20 fF trunk

xdiv ckc5 ckc1 ckw ckw2 cko vddd 0 clk_div
cckw ckw 0 40f    $ logic clock tree and four demux8 (phase-5 group)
cckw2 ckw2 0 20f  $ four demux8
ccko cko 0 20f    $ logic clock tree

* counter starts in an illegal state (q0..q3 = 0 1 0 1) to show the correction
.ic v(xdiv.xj0.qb)=1.2 v(xdiv.xj1.qb)=0 v(xdiv.xj2.qb)=1.2 v(xdiv.xj3.qb)=0

.control
* Each frequency runs 88 ring periods and checks the last 64. The output
* counts are checked against the input's, and the phase-1 word clock CKW2
* must rise half a ring period after clk_word (within a quarter period) on
* every word, because a retiming that slips a period keeps the count but
* moves the phase-1 word banks.
* The frequency list comes from scripts/div_freq.py: 50 MHz steps from 2.5 GHz
* to the corner's ring_top, where the band search runs the ring.
let fmax = 0
let first = 1
let tested = 0
foreach fset FREQUENCIES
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

  * lag of the phase-1 word clock on each of the first seven words in the window
  let lag_min = 100
  let lag_max = -100
  let word = 1
  while word < 8
    let tw = 0
    let tw2 = 0
    meas tran tw when v(ckw)=$&half rise=$&word td=$&t0 > /dev/null
    meas tran tw2 when v(ckw2)=$&half rise=1 td=$&tw > /dev/null
    let lag = (tw2 - tw)*f
    if lag < lag_min
      let lag_min = lag
    end
    if lag > lag_max
      let lag_max = lag
    end
    let word = word + 1
  end
  let good = (abs(8*w_rises - ck_rises) lt 6)*(abs(8*w2_rises - ck_rises) lt 6)*(abs(16*o_rises - ck_rises) lt 12)
  let good = good*(abs(lag_min - 0.5) lt 0.25)*(abs(lag_max - 0.5) lt 0.25)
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
    set m_lag0 = "$&lag_min"
  end
  set m_good = "$&good"
  set m_lag_min = "$&lag_min"
  set m_lag_max = "$&lag_max"
  echo "f $fset: good $m_good, CKW2 after clk_word by $m_lag_min to $m_lag_max ring periods"
  setplot const
  destroy all
  let first = 0
  let tested = f
  if $m_good > 0.5
    let fmax = f
  else
    break
  end
end
let fmax_ghz = fmax/1e9
let tested_ghz = tested/1e9
echo "word_mhz = $m_word"
echo "out_mhz = $m_out"
echo "idd_ua = $m_idd"
echo "divides_at_2g5 = $m_good0"
echo "w2_lag_periods = $m_lag0"
echo "fmax_ghz = $&fmax_ghz"
echo "last_tested_ghz = $&tested_ghz"
.endc
.end
