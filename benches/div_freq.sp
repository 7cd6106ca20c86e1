clk_div output frequencies and highest dividing input frequency
.include benches/behavioural/dmx_conv.spice
.include lane/clk_div.spice

.param fring = 2.5e9

vdd vdd 0 {vdd}

* phases 5 and 1 of the ring through converter stand-ins (sources inverted)
vck6 s6 0 pulse({vdd} 0 {0.5/fring} {min(30p, 0.25/fring)} {min(30p, 0.25/fring)} {0.5/fring - min(30p, 0.25/fring)} {1/fring})
vck2 s2 0 pulse(0 {vdd} {0.5/fring} {min(30p, 0.25/fring)} {min(30p, 0.25/fring)} {0.5/fring - min(30p, 0.25/fring)} {1/fring})
xc6 s6 ck6 vdd 0 dmx_conv
xc2 s2 ck2 vdd 0 dmx_conv
cck6 ck6 0 25f  $ four demux8 clock inputs and wire
cck2 ck2 0 25f  $ four demux8 clock inputs and wire

xdiv ck6 ck2 ckw ckw2 cko vdd 0 clk_div
cckw ckw 0 40f    $ logic clock tree and four demux8 (phase-5 group)
cckw2 ckw2 0 20f  $ four demux8
ccko cko 0 20f    $ logic clock tree

* counter starts in an illegal state (q0..q3 = 0 1 0 1) to show the correction
.ic v(xdiv.xj0.qb)=1.2 v(xdiv.xj1.qb)=0 v(xdiv.xj2.qb)=1.2 v(xdiv.xj3.qb)=0

.control
* ratio check: rising edges of each output against input edges over 64 input periods
let fmax = 0
let f = 2.5e9
let first = 1
while f < 10.1e9
  alterparam fring = $&f
  reset
  let tstop = 88/f
  tran 1p $&tstop 0 1p
  let t0 = 24/f
  let n = length(time)
  let ckhi = v(ck6) gt 0.6
  let whi = v(ckw) gt 0.6
  let w2hi = v(ckw2) gt 0.6
  let ohi = v(cko) gt 0.6
  let late = time[1,n-1] gt t0
  let ck_rises = (n-1)*mean(((ckhi[1,n-1] - ckhi[0,n-2]) gt 0.5)*late)
  let w_rises = (n-1)*mean(((whi[1,n-1] - whi[0,n-2]) gt 0.5)*late)
  let w2_rises = (n-1)*mean(((w2hi[1,n-1] - w2hi[0,n-2]) gt 0.5)*late)
  let o_rises = (n-1)*mean(((ohi[1,n-1] - ohi[0,n-2]) gt 0.5)*late)
  let good = (abs(8*w_rises - ck_rises) lt 6)*(abs(8*w2_rises - ck_rises) lt 6)*(abs(16*o_rises - ck_rises) lt 12)
  if first > 0.5
    * output frequencies from the first and last rising edges in the window
    let wedge = time[1,n-1]*((whi[1,n-1] - whi[0,n-2]) gt 0.5)*late
    let oedge = time[1,n-1]*((ohi[1,n-1] - ohi[0,n-2]) gt 0.5)*late
    let word_mhz = 1e-6*(w_rises - 1)/(vecmax(wedge) - vecmin(wedge + 1*(wedge lt 1e-15)))
    let out_mhz = 1e-6*(o_rises - 1)/(vecmax(oedge) - vecmin(oedge + 1*(oedge lt 1e-15)))
    let dt = (time[1,n-1] - time[0,n-2])*late
    let idd_ua = -1e6*mean(i(vdd)[1,n-1]*dt)/mean(dt)
    set m_word = "$&word_mhz"
    set m_out = "$&out_mhz"
    set m_idd = "$&idd_ua"
    set m_good0 = "$&good"
  end
  set m_good = "$&good"
  setplot const
  destroy all
  let first = 0
  if $m_good > 0.5
    let fmax = f
  else
    break
  end
  let f = f + 0.5e9
end
let fmax_ghz = fmax/1e9
echo "word_mhz = $m_word"
echo "out_mhz = $m_out"
echo "idd_ua = $m_idd"
echo "divides_at_2g5 = $m_good0"
echo "fmax_ghz = $&fmax_ghz"
.endc
.end
