* offset: dark trim search and input-referred offset of the front end
* 1 Gohm from every node to ground, because without it the transient stopped
* after a code step in some mismatch samples; it moves the typical residual by
* 0.02 uA. The integration method comes with the start.
.option warn=1 rshunt=1e9

.include supplies.spice
xbias ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 vcc vdd 0 bias
.include bias_loads.spice
.include offset_start.spice

* diode in the dark, bond wire and pad
* The measurement current is a DC level that the search below sets between
* pauses of the transient. Both signs are a stimulus only.
xpd cath anode iph pin_diode
xbond anode pad bond_wire
iph 0 iph dc 0

* CMOS code drivers behind 1 kohm, at the reset code 32
* The code edges have a 10 ns time constant, because a faster step of several
* hundred microamps at the TIA input stops the transient in some mismatch
* samples. Every code change settles for 200 ns, twenty time constants.
* Each capacitor returns to the rail of its bit at code 32, so the transient
* start sees that code at once. With cd5 to ground, two samples stopped in the
* bias core while d5 charged.
vd8 d8s 0 0
rd8 d8s d8 1k
cd8 d8 0 10p
vd7 d7s 0 0
rd7 d7s d7 1k
cd7 d7 0 10p
vd6 d6s 0 0
rd6 d6s d6 1k
cd6 d6 0 10p
vd5 d5s 0 {vdd}
rd5 d5s d5 1k
cd5 d5 vdd 10p
vd4 d4s 0 0
rd4 d4s d4 1k
cd4 d4 0 10p
vd3 d3s 0 0
rd3 d3s d3 1k
cd3 d3 0 10p
vd2 d2s 0 0
rd2 d2s d2 1k
cd2 d2 0 10p
vd1 d1s 0 0
rd1 d1s d1 1k
cd1 d1 0 10p
vd0 d0s 0 0
rd0 d0s d0 1k
cd0 d0 0 10p

* pause marks
* Each pause is a breakpoint, so the transient lands on it and takes small
* steps after it, where the codes and the measurement current change.
vmark mark 0 pwl(0 0 1u 1 1.2u 0 1.4u 1 1.6u 0 1.8u 1 2u 0 2.2u 1 2.4u 0 2.5u 1 2.6u 0
+ 2.8u 1 2.9u 0 3u 1 3.2u 0 3.3u 1 3.4u 0)
rmark mark 0 1k

xfe pad d8 d7 d6 d5 d4 d3 d2 d1 d0 lp ln ib0 ib1 ib2 ib3 vcc vdd 0 rx_front

* the eight latches' data inputs, 7.1 fF a side each
clatp lp 0 56.8f
clatn ln 0 56.8f

.control
* HBT self-heating is off in this bench. With it on, the operating point ends
* in NaN in the bias core, and so do large code steps in the transient.
alterparam npn13g2 selft=0
reset

* The operating point starts from nodesets that the bench finds in this
* sample's own runs. The front end settles for a microsecond before the
* first trial.

* one transient, paused after each settling time to read the latch inputs
* The largest step is 0.5 ns, because with 1 ns the transient stopped after a
* code step in one mismatch sample.
stop when time > 1u
tran 0.1n 4.2u 0 0.5n
let vhigh = v(vdd)[0]
let next_stop = 1u

* events 0 to 5 are the trim's trials, bits 5 down to 0. Events 6 to 14 find
* three thresholds, three settled points each: at the trimmed code, one code
* above it and the reset code 32.
let code = 0
let weight = 32
let event = 0
while event < 15
  if event < 6
    let apply = code + weight
    let level = 0
    let settle = 200n
  else
    let which = floor((event - 6) / 3)
    let point = event - 6 - 3 * which
    let settle = 100n
    if point = 0
      let settle = 200n
      if which = 0
        let apply = code
        let level = -0.75u
      end
      if which = 1
        let apply = code + 1
        let level = trimmed + 1.5u
      end
      if which = 2
        let apply = 32
        let level = trimmed + (32 - code) * step
      end
    end
    if point = 1
      let level = x0 + 0.5u
      if y0 > 0
        let level = x0 - 0.5u
      end
    end
    if point = 2
      let level = x1 - y1 * (x1 - x0) / (y1 - y0)
    end
  end

  * code drivers and measurement current
  let rest = apply
  let bit_weight = 256
  foreach bit 8 7 6 5 4 3 2 1 0
    if rest >= bit_weight
      alter vd$bit dc = $&vhigh
      let rest = rest - bit_weight
    else
      alter vd$bit dc = 0
    end
    let bit_weight = bit_weight / 2
  end
  alter iph dc = $&level

  * settle, then read the latch input difference
  let next_stop = next_stop + settle
  delete all
  stop when time > $&next_stop
  resume
  let last = length(time) - 1
  let now = time[last]
  if now < next_stop
    echo "Error: the transient stopped at $&now s"
    quit
  end
  let decision = v(lp)[last] - v(ln)[last]
  echo "event $&event: code $&apply, $&level A, $&decision V at $&now s"
  let unit_gate = v(xfe.xdac.bias)[last]
  if event = 0
    let first_gate = unit_gate
  end

  * keep the bit while the dark input still reads as one
  if event < 6
    if decision > 0
      let code = apply
    end
    let weight = floor(weight / 2)
    if event = 5
      if code = 0
        echo "Error: the dark trim ended at code 0"
        quit
      end
      if code = 63
        echo "Error: the dark trim ended at code 63"
        quit
      end
    end
  else
    if point = 0
      let x0 = level
      let y0 = decision
    end
    if point = 1
      let x1 = level
      let y1 = decision
      if abs(y1 - y0) < 1m
        echo "Error: the threshold at code $&apply is out of the measurement's reach"
        quit
      end
    end
    * the last secant step, between the two points nearest the threshold
    if point = 2
      if abs(decision) > 0.1
        echo "Error: the threshold at code $&apply did not converge"
        quit
      end
      * a point that lands on the threshold leaves no secant to take
      let found = level
      if abs(decision - y1) > 1u
        let found = level - decision * (level - x1) / (decision - y1)
      end
      if which = 0
        let trimmed = found
      end
      if which = 1
        let step = found - trimmed
      end
      if which = 2
        let reset = found
      end
    end
  end
  let event = event + 1
end

* a reference still settling shows here as drift of the unit gate
let drift = (unit_gate - first_gate) * 1e3
echo "DAC unit gate: $&first_gate V at the first trial, drift $&drift mV by the last point"

let residual = abs(trimmed) * 1e6
let untrimmed = abs(reset) * 1e6
let step = step * 1e6
echo "untrimmed_ua = $&untrimmed"
echo "residual_ua = $&residual"
echo "trim_code = $&code"
echo "step_ua = $&step"
.endc
.end
