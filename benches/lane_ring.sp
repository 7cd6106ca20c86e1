Ring with ring_tune, its eight clk_buf, their converters and four phase detectors

.include supplies.spice
xbias ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 vcc vdd 0 bias
.include bias_loads.spice
.include ring_codes.spice
xring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 band3 band2 band1 band0 int9 int8 int7 int6 int5 int4 int3 int2 int1 int0
+ prop ib5 ib6 vdd vcc 0 ring

* clock buffers, each output with 15 fF of latch clock and 10 fF of wire
xcb0 ph0 ph4 k0p k0n ib7 vcc 0 clk_buf
ck0p k0p 0 25f
ck0n k0n 0 25f
xcb1 ph1 ph5 k1p k1n ib7 vcc 0 clk_buf
ck1p k1p 0 25f
ck1n k1n 0 25f
xcb2 ph2 ph6 k2p k2n ib7 vcc 0 clk_buf
ck2p k2p 0 25f
ck2n k2n 0 25f
xcb3 ph3 ph7 k3p k3n ib7 vcc 0 clk_buf
ck3p k3p 0 25f
ck3n k3n 0 25f
xcb4 ph4 ph0 k4p k4n ib7 vcc 0 clk_buf
ck4p k4p 0 25f
ck4n k4n 0 25f
xcb5 ph5 ph1 k5p k5n ib7 vcc 0 clk_buf
ck5p k5p 0 25f
ck5n k5n 0 25f
xcb6 ph6 ph2 k6p k6n ib7 vcc 0 clk_buf
ck6p k6p 0 25f
ck6n k6n 0 25f
xcb7 ph7 ph3 k7p k7n ib7 vcc 0 clk_buf
ck7p k7p 0 25f
ck7n k7n 0 25f

* the capture-clock converters on phases 2 and 6
xcv2 k2p k2n c2 ib9 vcc vdd 0 cml2cmos
xcv6 k6p k6n c6 ib9 vcc vdd 0 cml2cmos
cc2 c2 0 30f
cc6 c6 0 30f
cwprop prop 0 30f

* IB9 feeds all ten converters in the lane. The eight on latch lines load it here by their input
* diodes alone, the only path that IB has into a converter. With the whole converters the
* deck's operating point at slow_cold failed every seed option on some bands.
xmib9 ib9 ib9 0 0 sg13_hv_nmos w=4u l=2u m=80
.include ring_seed.spice

* detectors, static or with a vote pattern
.include levels.spice
.include ring_detectors.spice

.include ring_phases.spice
.include bias_hold.spice

.control
.include settings.spice
set wr_singlescale
set wr_vecnames
tran 0.5p $stop_time 0 $max_step
let ck0 = v(k0p) - v(k0n)
let ph = v(ph0) - v(ph4)
wrdata $wave_file ck0 ph
.endc
.end
