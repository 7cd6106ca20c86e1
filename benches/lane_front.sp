Front end with the photodiode, bias block and a latch load, driven by a photocurrent pattern

.include supplies.spice
xbias ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 vcc vdd 0 bias
.include front_hold.spice
xpd cath anode iph pin_diode
xbond anode pad bond_wire
.include front_codes.spice
xfe pad d8 d7 d6 d5 d4 d3 d2 d1 d0 lp ln ib0 ib1 ib2 ib3 vcc vdd 0 rx_front

* The eight latches' data inputs go in as their small-signal capacitance,
* 7.1 fF a side each at 2.5 GHz (latch bench). With real latches whose clocks
* are held, the front end's operating point does not converge.
clatp lp 0 5.6800e-14
clatn ln 0 5.6800e-14
.include bias_loads.spice
.include front_light.spice

.control
.include settings.spice
set wr_singlescale
set wr_vecnames
tran 0.5p $stop_time 0 $max_step
let s_tia = v(xfe.ton) - v(xfe.top)
let s_lat = v(lp) - v(ln)
let i_ph = v(iph) * 1m
wrdata $wave_file s_tia s_lat i_ph
.endc
.end
