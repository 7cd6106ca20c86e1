tspc_dff setup, hold and clock to Q in the demultiplexer, first rank and word bank
.include benches/behavioural/dmx_conv.spice

* The flops sit in a copy of one demux8 line: a cmos_buf drives each clock
* spine with eight flop clocks and 15 fF of wire, the first rank takes its
* data through xbufd and drives the next shift stage and a bank tap, and the
* bank flop takes a shift stage output and drives the 5 fF of a word pin.
* Times are measured at the flop pins at VDD/2, as the lane reports its slack.
*
* Setup is the least data-to-clock time, and hold the least clock-to-data
* time, at which the flop still takes the new value with a clock to Q no more
* than 10% over its nominal (data set up by more than 200 ps) and keeps it until
* its next clock edge (the end of the run for the bank). Each is the worst of
* both data polarities, found by bisection.

.param period = 400p
.param edge = 820p
.param lead = 200p
.param lag = 1n
.param old = 0
.param word_delay = 350p
.param bank_hold = 0

.csparam edge_time = {edge}
.csparam period_time = {period}

* search depth, which the lane bench trims to save time
.csparam searches = 10

vdd vdd 0 {vdd}

* line clock: the source falls at 20 ps, 420 ps, edge (820 ps) and 1220 ps,
* and ckl rises about 0.13 ns later; the stand-ins invert, so do the sources
vck cks 0 pulse({vdd} 0 {edge-2*period-15p} 30p 30p {period/2-30p} {period})
xcvc cks ck vdd 0 dmx_conv
xbufc ck ckl vdd 0 cmos_buf
cckl ckl 0 15f  $ clock spine past 8 flops

* word clock, standing in for clk_div's output: one edge at 300 ps that
* stores the old value, then the edge under test at edge + word_delay
vcw cws 0 pwl(0 {vdd} {edge-535p} {vdd} {edge-505p} 0 {edge-335p} 0 {edge-305p} {vdd}
+ {edge+word_delay-15p} {vdd} {edge+word_delay+15p} 0)
xcvw cws ckw vdd 0 dmx_conv
xbufw ckw ckwl vdd 0 cmos_buf
cckw ckwl 0 15f  $ clock spine past 8 flops

* first rank: new data lead before the edge, old again lag after it
vd ds 0 pwl(0 {vdd*(1-old)} {edge-lead-15p} {vdd*(1-old)} {edge-lead+15p} {vdd*old}
+ {edge+lag-15p} {vdd*old} {edge+lag+15p} {vdd*(1-old)})
xcvd ds d vdd 0 dmx_conv
xbufd d dl vdd 0 cmos_buf
cdl dl 0 3f
xff0 dl ckl s0 vdd 0 tspc_dff

* shift stages
xff1 s0 ckl s1 vdd 0 tspc_dff
xff2 s1 ckl s2 vdd 0 tspc_dff
xff3 s2 ckl s3 vdd 0 tspc_dff
xff4 s3 ckl s4 vdd 0 tspc_dff
xff5 s4 ckl s5 vdd 0 tspc_dff
cs0 s0 0 3f  $ shift link and bank tap
cs1 s1 0 3f
cs2 s2 0 3f
cs3 s3 0 3f
cs4 s4 0 3f
cs5 s5 0 3f

* The bank's data comes from a shift stage of its own, so that it moves on the
* edge whatever the first rank takes there. For setup it changes on the edge
* under test; for hold it changes a period before and back on that edge.
vsh shs 0 pwl(0 {vdd*old} {edge-565p} {vdd*old} {edge-535p} {vdd*(old+bank_hold*(1-2*old))}
+ {edge-165p} {vdd*(old+bank_hold*(1-2*old))} {edge-135p} {vdd*(1-old-bank_hold*(1-2*old))})
xsh shs ckl sh vdd 0 tspc_dff
xshn sh ckl shn vdd 0 tspc_dff
csh sh 0 3f   $ shift link and bank tap
cshn shn 0 3f

* word bank
xbk sh ckwl wq vdd 0 tspc_dff
xbk0 s0 ckwl q0 vdd 0 tspc_dff
xbk1 s1 ckwl q1 vdd 0 tspc_dff
xbk2 s2 ckwl q2 vdd 0 tspc_dff
xbk3 s3 ckwl q3 vdd 0 tspc_dff
xbk4 s4 ckwl q4 vdd 0 tspc_dff
xbk5 s5 ckwl q5 vdd 0 tspc_dff
xbk6 shn ckwl q6 vdd 0 tspc_dff
cwq wq 0 5f  $ word pin
cq0 q0 0 5f
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f
cq4 q4 0 5f
cq5 q5 0 5f
cq6 q6 0 5f

.control
* Vectors live in the const plot between runs; each run hands its
* measurements over as strings and its plot is then destroyed.
* Test 0 is the nominal run, 1 the setup search and 2 the hold search. Each
* run moves both flops: the first rank by the data source, the bank by its
* clock source, placed from the launch delay of the nominal run.
let tstop = edge_time + 780e-12
foreach test 0 1 2
  foreach polarity 0 1
    alterparam old = $polarity
    let data_way = 1 - 2*$polarity
    let bank_way = data_way
    let steps = searches
    let rank_hi = 150e-12
    let bank_hi = 150e-12
    if $test = 0
      let steps = 1
      alterparam lead = 200p
      alterparam lag = 1n
      alterparam word_delay = 350p
      alterparam bank_hold = 0
    end
    if $test = 1
      let rank_lo = -50e-12
      let bank_lo = -50e-12
      alterparam lag = 1n
      alterparam bank_hold = 0
    end
    if $test = 2
      let rank_lo = -100e-12
      let bank_lo = -100e-12
      let bank_way = -data_way
      alterparam lead = 200p
      alterparam bank_hold = 1
    end
    if $test > 0
      let rank_nominal = rank_cq_$polarity
      let bank_nominal = bank_cq_$polarity
      let launch = launch_$polarity
      let rank_pin = 1
      let bank_pin = 1
    end
    let step = 0
    while step < steps
      if $test > 0
        let rank_mid = (rank_hi + rank_lo)/2
        let bank_mid = (bank_hi + bank_lo)/2
      end
      if $test = 1
        let delay = launch + bank_mid
        alterparam lead = $&rank_mid
        alterparam word_delay = $&delay
      end
      if $test = 2
        let delay = launch - bank_mid
        alterparam lag = $&rank_mid
        alterparam word_delay = $&delay
      end
      * The step is held to 10 ps and crossings are interpolated. At typ a
      * 5 ps step moved the figures by 2.3 ps at most, about one bisection step.
      reset
      tran 1p $&tstop 0 10p

      * first crossing of level in direction way (1 up, -1 down) after a time, interpolated; 1 s if none
      let n = length(time)
      define hit(wave, level, after, way) (way*(wave[0,n-2] - level) lt 0)*(way*(wave[1,n-1] - level) ge 0)*(time[0,n-2] ge after)
      define xing(wave, level, after, way) vecmin(1 + hit(wave, level, after, way)*(time[0,n-2] + (level - wave[0,n-2])*(time[1,n-1] - time[0,n-2])/((wave[1,n-1] - wave[0,n-2])*hit(wave, level, after, way) + 1 - hit(wave, level, after, way)) - 1))
      let half = vecmax(v(vdd))/2

      * first rank
      let at_ck = xing(v(ckl), half, edge_time, 1)
      let at_next = xing(v(ckl), half, edge_time + period_time, 1)
      let at_data_in = xing(v(dl), half, edge_time - period_time/2, data_way)
      let at_data_out = xing(v(dl), half, at_data_in, -data_way)
      let at_q = xing(v(s0), half, at_ck, data_way)
      let at_q_back = xing(v(s0), half, at_q, -data_way)
      let rank_delay = at_q - at_ck
      let rank_margin = at_ck - at_data_in
      if $test = 2
        let rank_margin = at_data_out - at_ck
      end
      let rank_good = at_q_back gt at_next

      * bank
      let at_ckw = xing(v(ckwl), half, edge_time - period_time/2, 1)
      let at_data_move = xing(v(sh), half, edge_time, bank_way)
      let at_wq = xing(v(wq), half, at_ckw, data_way)
      let at_wq_back = xing(v(wq), half, at_wq, -data_way)
      let bank_delay = at_wq - at_ckw
      let bank_margin = at_ckw - at_data_move
      if $test = 2
        let bank_margin = at_data_move - at_ckw
      end
      let bank_good = at_wq_back gt tstop
      let launch_delay = at_data_move - at_ck

      set m_rank_delay = "$&rank_delay"
      set m_rank_margin = "$&rank_margin"
      set m_rank_good = "$&rank_good"
      set m_bank_delay = "$&bank_delay"
      set m_bank_margin = "$&bank_margin"
      set m_bank_good = "$&bank_good"
      set m_launch = "$&launch_delay"
      setplot const
      destroy all

      if $test = 0
        let rank_cq_$polarity = $m_rank_delay
        let bank_cq_$polarity = $m_bank_delay
        let launch_$polarity = $m_launch
      else
        if ($m_rank_good > 0.5) and ($m_rank_delay < 1.1*rank_nominal)
          let rank_hi = rank_mid
          let rank_pin = $m_rank_margin
        else
          let rank_lo = rank_mid
        end
        if ($m_bank_good > 0.5) and ($m_bank_delay < 1.1*bank_nominal)
          let bank_hi = bank_mid
          let bank_pin = $m_bank_margin
        else
          let bank_lo = bank_mid
        end
      end
      let step = step + 1
    end
    if $test > 0
      let rank_result_$test$polarity = rank_pin
      let bank_result_$test$polarity = bank_pin
    end
  end
end

* worse of the two polarities
let clk_q_ps = 1e12*(rank_cq_0 + rank_cq_1 + abs(rank_cq_0 - rank_cq_1))/2
let setup_ps = 1e12*(rank_result_10 + rank_result_11 + abs(rank_result_10 - rank_result_11))/2
let hold_ps = 1e12*(rank_result_20 + rank_result_21 + abs(rank_result_20 - rank_result_21))/2
let bank_clk_q_ps = 1e12*(bank_cq_0 + bank_cq_1 + abs(bank_cq_0 - bank_cq_1))/2
let bank_setup_ps = 1e12*(bank_result_10 + bank_result_11 + abs(bank_result_10 - bank_result_11))/2
let bank_hold_ps = 1e12*(bank_result_20 + bank_result_21 + abs(bank_result_20 - bank_result_21))/2
echo "clk_q_ps = $&clk_q_ps"
echo "setup_ps = $&setup_ps"
echo "hold_ps = $&hold_ps"
echo "bank_clk_q_ps = $&bank_clk_q_ps"
echo "bank_setup_ps = $&bank_setup_ps"
echo "bank_hold_ps = $&bank_hold_ps"
.endc
.end
