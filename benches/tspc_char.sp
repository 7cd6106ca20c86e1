tspc_dff clock-to-q, setup, hold and toggle frequency
.include benches/behavioural/dmx_conv.spice

.param period = 400p
.param edge = 1000p
.param lead = 200p
.param lag = 1n
.param old = 0
.param fdiv = 4e9

* search depth and the toggle sweep, which the lane bench trims to save time
.csparam searches = 10
.csparam toggle_sweep = 1

vdd vdd 0 {vdd}

* aperture: the converter stand-ins invert, so the sources are inverted
vck cks 0 pulse({vdd} 0 {edge-2*period-15p} 30p 30p {period/2-30p} {period})
vd ds 0 pwl(0 {vdd*(1-old)} {edge-lead-15p} {vdd*(1-old)} {edge-lead+15p} {vdd*old}
+ {edge+lag-15p} {vdd*old} {edge+lag+15p} {vdd*(1-old)})
xck cks ck vdd 0 dmx_conv
xd ds d vdd 0 dmx_conv
xff d ck q vdd 0 tspc_dff
cq q 0 4f  $ next flop and wire

* toggle: divide by two with an inverter in the loop, as in clk_div
vt ts 0 pulse({vdd} 0 20p {min(30p, 0.25/fdiv)} {min(30p, 0.25/fdiv)} {0.5/fdiv - min(30p, 0.25/fdiv)} {1/fdiv})
xt ts tck vdd 0 dmx_conv
xtff tdn tck tq vdd 0 tspc_dff
xtinv tq tdn vdd 0 cmos_inv
ctq tq 0 4f

.control
* Vectors live in the const plot between runs; each run hands its
* measurements over as strings and its plot is then destroyed.

* nominal clock-to-q with 200 ps of setup, both data polarities
foreach polarity 0 1
  alterparam old = $polarity
  reset
  tran 0.5p 1.6n 0 0.5p
  define tup(sig, after) vecmin(time + 1 - (sig gt 0.6)*(time gt after))
  define tdown(sig, after) vecmin(time + 1 - (sig lt 0.6)*(time gt after))
  let tck = tup(v(ck), 0.9n)
  if $polarity = 0
    let delay = tup(v(q), tck) - tck
  else
    let delay = tdown(v(q), tck) - tck
  end
  set delay_$polarity = "$&delay"
  setplot const
  destroy all
end
let tcq_rise = $delay_0
let tcq_fall = $delay_1
let tcq_worst = tcq_rise
if tcq_fall > tcq_rise
  let tcq_worst = tcq_fall
end

* setup: binary search on the data lead, pass = right value within 110% of the nominal delay
let setup_worst = -1
foreach polarity 0 1
  alterparam old = $polarity
  let nominal = tcq_rise
  if $polarity = 1
    let nominal = tcq_fall
  end
  let hi = 150e-12
  let lo = -50e-12
  let pass_pin = 1
  let step = 0
  while step < searches
    let mid = (hi + lo)/2
    alterparam lead = $&mid
    reset
    tran 0.5p 1.6n 0 0.5p
    let tck = tup(v(ck), 0.9n)
    if $polarity = 0
      let tdata = tup(v(d), 0.5n)
      let tq = tup(v(q), tck)
    else
      let tdata = tdown(v(d), 0.5n)
      let tq = tdown(v(q), tck)
    end
    let margin = tck - tdata
    let delay = tq - tck
    set m_margin = "$&margin"
    set m_delay = "$&delay"
    setplot const
    destroy all
    if $m_delay < 1.1*nominal
      let hi = mid
      let pass_pin = $m_margin
    else
      let lo = mid
    end
    let step = step + 1
  end
  if pass_pin > setup_worst
    let setup_worst = pass_pin
  end
end

* hold: data set up 200 ps early, then leaves after the edge; binary search on the lag
alterparam lead = 200p
let hold_worst = -1
foreach polarity 0 1
  alterparam old = $polarity
  let nominal = tcq_rise
  if $polarity = 1
    let nominal = tcq_fall
  end
  let hi = 150e-12
  let lo = -100e-12
  let pass_pin = 1
  let step = 0
  while step < searches
    let mid = (hi + lo)/2
    alterparam lag = $&mid
    reset
    tran 0.5p 1.6n 0 0.5p
    let tck = tup(v(ck), 0.9n)
    if $polarity = 0
      let tdata = tdown(v(d), tck - 0.15n)
      let tq = tup(v(q), tck)
      let late = vecmin(v(q) + 2*(time lt 1.3n) + 2*(time gt 1.38n))
      let good = late gt 0.6
    else
      let tdata = tup(v(d), tck - 0.15n)
      let tq = tdown(v(q), tck)
      let late = vecmax(v(q) - 2*(time lt 1.3n) - 2*(time gt 1.38n))
      let good = late lt 0.6
    end
    let margin = tdata - tck
    let delay = tq - tck
    set m_margin = "$&margin"
    set m_delay = "$&delay"
    set m_good = "$&good"
    setplot const
    destroy all
    if ($m_good > 0.5) and ($m_delay < 1.1*nominal)
      let hi = mid
      let pass_pin = $m_margin
    else
      let lo = mid
    end
    let step = step + 1
  end
  if pass_pin > hold_worst
    let hold_worst = pass_pin
  end
end
alterparam lag = 1n

* toggle: highest clock frequency, in 0.25 GHz steps, at which tq runs at exactly half rate
let fmax = 0
let f = 2e9
if toggle_sweep = 0
  let f = 13e9
end
while f < 12.1e9
  alterparam fdiv = $&f
  reset
  let tstop = 24/f
  tran 0.5p $&tstop 0 0.5p
  let t0 = 8/f
  let n = length(time)
  let qhi = v(tq) gt 0.6
  let ckhi = v(tck) gt 0.6
  let late = time[1,n-1] gt t0
  let qrises = (n-1)*mean(((qhi[1,n-1] - qhi[0,n-2]) gt 0.5)*late)
  let ckrises = (n-1)*mean(((ckhi[1,n-1] - ckhi[0,n-2]) gt 0.5)*late)
  set m_q = "$&qrises"
  set m_ck = "$&ckrises"
  setplot const
  destroy all
  if (abs(2*$m_q - $m_ck) < 1.5) and ($m_ck > 12)
    let fmax = f
  else
    break
  end
  let f = f + 0.25e9
end

let tcq_ps = 1e12*tcq_worst
let tcq_rise_ps = 1e12*tcq_rise
let tcq_fall_ps = 1e12*tcq_fall
let setup_ps = 1e12*setup_worst
let hold_ps = 1e12*hold_worst
let toggle_ghz = fmax/1e9
echo "tcq_ps = $&tcq_ps"
echo "tcq_rise_ps = $&tcq_rise_ps"
echo "tcq_fall_ps = $&tcq_fall_ps"
echo "setup_ps = $&setup_ps"
echo "hold_ps = $&hold_ps"
echo "toggle_ghz = $&toggle_ghz"
.endc
.end
