Eight clk_buf on IB7 with static inputs, for their tail reference's operating point

.include supplies.spice
xbias ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 vcc vdd 0 bias
.include bias_hold.spice
.include bias_loads.spice
.include levels.spice

* buffers, inputs as the ring's start pattern
xcb0 dh dl k0p k0n ib7 vcc 0 clk_buf
ck0p k0p 0 25f
ck0n k0n 0 25f
xcb1 dh dl k1p k1n ib7 vcc 0 clk_buf
ck1p k1p 0 25f
ck1n k1n 0 25f
xcb2 dl dh k2p k2n ib7 vcc 0 clk_buf
ck2p k2p 0 25f
ck2n k2n 0 25f
xcb3 dl dh k3p k3n ib7 vcc 0 clk_buf
ck3p k3p 0 25f
ck3n k3n 0 25f
xcb4 dl dh k4p k4n ib7 vcc 0 clk_buf
ck4p k4p 0 25f
ck4n k4n 0 25f
xcb5 dl dh k5p k5n ib7 vcc 0 clk_buf
ck5p k5p 0 25f
ck5n k5n 0 25f
xcb6 dh dl k6p k6n ib7 vcc 0 clk_buf
ck6p k6p 0 25f
ck6n k6n 0 25f
xcb7 dh dl k7p k7n ib7 vcc 0 clk_buf
ck7p k7p 0 25f
ck7n k7n 0 25f

.control
.endc
.end
