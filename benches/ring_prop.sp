ring proportional step and latency for detector votes stepped in time
.param band=5 intcode=775

* code bits
.param b3={floor(band/8)-2*floor(band/16)} b2={floor(band/4)-2*floor(band/8)}
.param b1={floor(band/2)-2*floor(band/4)} b0={band-2*floor(band/2)}
.param i9={floor(intcode/512)-2*floor(intcode/1024)} i8={floor(intcode/256)-2*floor(intcode/512)}
.param i7={floor(intcode/128)-2*floor(intcode/256)} i6={floor(intcode/64)-2*floor(intcode/128)}
.param i5={floor(intcode/32)-2*floor(intcode/64)} i4={floor(intcode/16)-2*floor(intcode/32)}
.param i3={floor(intcode/8)-2*floor(intcode/16)} i2={floor(intcode/4)-2*floor(intcode/8)}
.param i1={floor(intcode/2)-2*floor(intcode/4)} i0={intcode-2*floor(intcode/2)}

* vote schedule
* The first vote waits 9 ns. The start from .ic kicks TUNE by about 4 mV through the tail
* mirrors, and TUNE settles back with a 2 ns time constant while the period moves by up to
* 0.3%. Detector 0 then votes early (D1 falls), late
* from 12 ns (E0 falls), and from 15 ns all four vote early. Edges are 20 ps, and the times
* below are their midpoints.
.param vh={vcc} vl={vcc-0.35}
.param tearly=9n tlate=12n tfour=15n
.csparam tearly={tearly} tlate={tlate} tfour={tfour}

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

* latch outputs, 100 ohm source
* D0 stays high throughout. Detector 0 steps through none, early, late and early, and
* detectors 1 to 3 hold none until they vote early with it.
vhi hi 0 {vcc}
vlo lo 0 {vcc-0.35}
rhi hi dh 100
rlo lo dl 100
ve0p se0p 0 pwl(0 {vh} {tlate-10p} {vh} {tlate+10p} {vl} {tfour-10p} {vl} {tfour+10p} {vh})
ve0n se0n 0 pwl(0 {vl} {tlate-10p} {vl} {tlate+10p} {vh} {tfour-10p} {vh} {tfour+10p} {vl})
vd1p sd1p 0 pwl(0 {vh} {tearly-10p} {vh} {tearly+10p} {vl})
vd1n sd1n 0 pwl(0 {vl} {tearly-10p} {vl} {tearly+10p} {vh})
vfp sfp 0 pwl(0 {vh} {tfour-10p} {vh} {tfour+10p} {vl})
vfn sfn 0 pwl(0 {vl} {tfour-10p} {vl} {tfour+10p} {vh})
re0p se0p e0p 100
re0n se0n e0n 100
rd1p sd1p d1p 100
rd1n sd1n d1n 100
rfp sfp fp 100
rfn sfn fn 100
xp0 dh dl e0p e0n d1p d1n prop ibp vccp 0 alex_pd
xp1 dh dl dh dl fp fn prop ibp vccp 0 alex_pd
xp2 dh dl dh dl fp fn prop ibp vccp 0 alex_pd
xp3 dh dl dh dl fp fn prop ibp vccp 0 alex_pd

.ic v(ph0)={vcc} v(ph1)={vcc} v(ph2)={vcc-0.35} v(ph3)={vcc-0.35} v(ph4)={vcc-0.35} v(ph5)={vcc-0.35} v(ph6)={vcc} v(ph7)={vcc}
.option warn=1

.control
tran 0.5p 18n

* phase-0 crossings, both directions
let ncross = 200
let crossing = vector(ncross)*0 - 1
let n = 0
dowhile n lt ncross
  let tc = -1
  meas tran tc when v(ph0)=v(ph4) cross=$&n+1 > /dev/null
  let crossing[n] = tc
  let n = n + 1
end

* line fits of crossing time against crossing count
* Each window after a vote starts 0.6 ns after its edge and ends at the next edge.
compose wstart values 6.5e-9 9.6e-9 12.6e-9 15.6e-9
compose wstop values 9e-9 12e-9 15e-9 18e-9
let slope = vector(4)*0
let offset = vector(4)*0
let count = vector(4)*0
let w = 0
dowhile w lt 4
  let s0 = 0
  let sx = 0
  let sy = 0
  let sxx = 0
  let sxy = 0
  let n = 0
  dowhile n lt ncross
    let y = crossing[n]
    if y ge wstart[w]
      if y le wstop[w]
        let s0 = s0 + 1
        let sx = sx + n
        let sy = sy + y
        let sxx = sxx + n*n
        let sxy = sxy + n*y
      end
    end
    let n = n + 1
  end
  let count[w] = s0
  let slope[w] = (s0*sxy - sx*sy)/(s0*sxx - sx*sx)
  let offset[w] = (sy - slope[w]*sx)/s0
  let w = w + 1
end

* frequencies and steps
* Two crossings make a period. The step per vote is half the change from early to late, so
* it is positive when an early vote lowers the frequency. The four-detector figure is the
* change from late to four early, per vote.
let fnone = 1/(2*slope[0])
let fearly = 1/(2*slope[1])
let flate = 1/(2*slope[2])
let ffour = 1/(2*slope[3])
let freq = fnone/1e9
let step = (flate - fearly)/2/fnone*100
let stepmhz = (flate - fearly)/2/1e6
let stepfour = (flate - ffour)/5/fnone*100
let fewest = minimum(count)

* latency at each vote edge
* The period over the last two crossings spans one ring period, so after a step change of
* the ring's period it reaches half its change half a period later. The latency is the time
* of that half-change, less half a period, from the vote edge. The levels before and after
* are averages over 1 ns before the edge and from 0.6 to 1.4 ns after it.
let edge = vector(3)
let edge[0] = tearly
let edge[1] = tlate
let edge[2] = tfour
let latency = vector(3)*0 - 1
let missing = 0
let e = 0
dowhile e lt 3
  let te = edge[e]
  let npre = 0
  let spre = 0
  let npost = 0
  let spost = 0
  let n = 2
  dowhile n lt ncross
    if crossing[n] gt 0
      let period = crossing[n] - crossing[n-2]
      if crossing[n] gt te - 1e-9
        if crossing[n] le te
          let npre = npre + 1
          let spre = spre + period
        end
      end
      if crossing[n] ge te + 0.6e-9
        if crossing[n] le te + 1.4e-9
          let npost = npost + 1
          let spost = spost + period
        end
      end
    end
    let n = n + 1
  end
  let before = spre/npre
  let after = spost/npost
  let half = (before + after)/2
  let n = 3
  let found = 0
  dowhile n lt ncross
    if found eq 0
      if crossing[n] gt te
        let period = crossing[n] - crossing[n-2]
        if (period - half)*(after - before) ge 0
          let last = crossing[n-1] - crossing[n-3]
          let thalf = crossing[n-1] + (half - last)/(period - last)*(crossing[n] - crossing[n-1])
          let latency[e] = (thalf - period/2 - te)*1e12
          let found = 1
        end
      end
    end
    let n = n + 1
  end
  let missing = missing + 1 - found
  let e = e + 1
end
let worst = maximum(latency)
let lateearly = latency[0]
let latelate = latency[1]
let latefour = latency[2]

* supply currents with no vote
* PROP's 200 uA is drawn through ring_tune, so it counts in the ring's current.
meas tran iring avg i(vmr) from=6.5n to=9n > /dev/null
meas tran ipd avg i(vmp) from=6.5n to=9n > /dev/null
let ringicc = iring*1000
let pdicc = ipd*1000

* worst Vce of the ring's HBTs: stage 0 core and steering pair, ring_tune followers
let vcecore1 = maximum(v(ph4) - v(xr.xs0.e1))
let vcecore2 = maximum(v(ph4) - v(xr.xs0.e2))
let vcesteer1 = maximum(v(xr.xs0.e1) - v(xr.xs0.s1))
let vcesteer2 = maximum(v(xr.xs0.e2) - v(xr.xs0.s2))
let vcefollow1 = maximum(v(vccr) - v(xr.steerp))
let vcefollow2 = maximum(v(vccr) - v(xr.steern))
let vce = vector(6)
let vce[0] = vcecore1
let vce[1] = vcecore2
let vce[2] = vcesteer1
let vce[3] = vcesteer2
let vce[4] = vcefollow1
let vce[5] = vcefollow2
let vcemax = maximum(vce)

echo "freq_ghz = $&freq"
echo "prop_step_pct = $&step"
echo "prop_step_mhz = $&stepmhz"
echo "prop_step_four_pct = $&stepfour"
if missing eq 0
  echo "latency_ps = $&worst"
  echo "latency_early_ps = $&lateearly"
  echo "latency_late_ps = $&latelate"
  echo "latency_four_ps = $&latefour"
end
echo "fit_crossings_min = $&fewest"
echo "ring_icc_ma = $&ringicc"
echo "pd_icc_ma = $&pdicc"
echo "ring_vce_max_v = $&vcemax"
.endc
.end
