ring_tune's TUNE current into four ring-stage diodes against band and integral code

.include supplies.spice
xbias ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 vcc vdd 0 bias
.include bias_loads.spice
.include tune_codes.spice
xt band3 band2 band1 band0 int9 int8 int7 int6 int5 int4 int3 int2 int1 int0 prop tuneo steerp steern ib6 vdd vcc 0 ring_tune
vtune tuneo tune 0
.include tune_diodes.spice
.include bias_hold.spice
.option reltol=1e-5 abstol=1e-14

* one transient's first point a code, each with the codes altered and the plots destroyed before it
.control
.include tune_sweep.spice
.endc
.end
