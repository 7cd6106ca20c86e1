Whole transistor lane from the photodiode to the 64 word pins
.include supplies.spice
xpd cath anode iph pin_diode
xbond anode pad bond_wire
.include lane_codes.spice
xlane pad d8 d7 d6 d5 d4 d3 d2 d1 d0 band3 band2 band1 band0 int9 int8 int7 int6 int5 int4 int3 int2 int1 int0
+ dw0 dw1 dw2 dw3 dw4 dw5 dw6 dw7 dw8 dw9 dw10 dw11 dw12 dw13 dw14 dw15 dw16 dw17 dw18 dw19 dw20 dw21 dw22 dw23 dw24 dw25 dw26 dw27 dw28 dw29 dw30 dw31
+ ew0 ew1 ew2 ew3 ew4 ew5 ew6 ew7 ew8 ew9 ew10 ew11 ew12 ew13 ew14 ew15 ew16 ew17 ew18 ew19 ew20 ew21 ew22 ew23 ew24 ew25 ew26 ew27 ew28 ew29 ew30 ew31
+ clkw clko vcc vdd 0 lane

* word pins and clocks, each into the logic's input
cdw0 dw0 0 5f
cdw1 dw1 0 5f
cdw2 dw2 0 5f
cdw3 dw3 0 5f
cdw4 dw4 0 5f
cdw5 dw5 0 5f
cdw6 dw6 0 5f
cdw7 dw7 0 5f
cdw8 dw8 0 5f
cdw9 dw9 0 5f
cdw10 dw10 0 5f
cdw11 dw11 0 5f
cdw12 dw12 0 5f
cdw13 dw13 0 5f
cdw14 dw14 0 5f
cdw15 dw15 0 5f
cdw16 dw16 0 5f
cdw17 dw17 0 5f
cdw18 dw18 0 5f
cdw19 dw19 0 5f
cdw20 dw20 0 5f
cdw21 dw21 0 5f
cdw22 dw22 0 5f
cdw23 dw23 0 5f
cdw24 dw24 0 5f
cdw25 dw25 0 5f
cdw26 dw26 0 5f
cdw27 dw27 0 5f
cdw28 dw28 0 5f
cdw29 dw29 0 5f
cdw30 dw30 0 5f
cdw31 dw31 0 5f
cew0 ew0 0 5f
cew1 ew1 0 5f
cew2 ew2 0 5f
cew3 ew3 0 5f
cew4 ew4 0 5f
cew5 ew5 0 5f
cew6 ew6 0 5f
cew7 ew7 0 5f
cew8 ew8 0 5f
cew9 ew9 0 5f
cew10 ew10 0 5f
cew11 ew11 0 5f
cew12 ew12 0 5f
cew13 ew13 0 5f
cew14 ew14 0 5f
cew15 ew15 0 5f
cew16 ew16 0 5f
cew17 ew17 0 5f
cew18 ew18 0 5f
cew19 ew19 0 5f
cew20 ew20 0 5f
cew21 ew21 0 5f
cew22 ew22 0 5f
cew23 ew23 0 5f
cew24 ew24 0 5f
cew25 ew25 0 5f
cew26 ew26 0 5f
cew27 ew27 0 5f
cew28 ew28 0 5f
cew29 ew29 0 5f
cew30 ew30 0 5f
cew31 ew31 0 5f
cclkw clkw 0 10f
cclko clko 0 10f

.include lane_light.spice
.include lane_phases.spice
.include lane_start.spice

* The wave file carries every clock, first-rank and bank pin that the
* bench's slack and word checks read, the supplies' currents and each
* block group's share of them.
.control
.include settings.spice
set wr_singlescale
set wr_vecnames
tran 0.5p $stop_time 0 $max_step
let s_lat = v(xlane.lp) - v(xlane.ln)
let ck0 = v(xlane.ck0p) - v(xlane.ck0n)
let ck1 = v(xlane.ck1p) - v(xlane.ck1n)
let ck2 = v(xlane.ck2p) - v(xlane.ck2n)
let ck3 = v(xlane.ck3p) - v(xlane.ck3n)
let ck4 = v(xlane.ck4p) - v(xlane.ck4n)
let ck5 = v(xlane.ck5p) - v(xlane.ck5n)
let ck6 = v(xlane.ck6p) - v(xlane.ck6n)
let ck7 = v(xlane.ck7p) - v(xlane.ck7n)
let i_vcc = -i(vcc)
let i_vdd = -i(vdd)
let s_tia = v(xlane.xfront.ton) - v(xlane.xfront.top)
let i_tia_dac_vcc = i(v.xlane.xfront.vtia)
let i_tia_dac_vdd = i(v.xlane.xfront.vdac)
let i_limiters_vcc = i(v.xlane.xfront.vlim)
let i_samplers_vcc = i(v.xlane.vlatcc)
let i_clock_buffers_vcc = i(v.xlane.vbufcc)
let i_ring_vcc = i(v.xlane.vringcc)
let i_ring_vdd = i(v.xlane.vringdd)
let i_detectors_vcc = i(v.xlane.vdetcc)
let i_converters_vcc = i(v.xlane.vconvcc)
let i_converters_vdd = i(v.xlane.vconvdd)
let i_demux_divider_vdd = i(v.xlane.vdmxdd)
let i_bias_vcc = i(v.xlane.vbiascc)
let i_bias_vdd = i(v.xlane.vbiasdd)
wrdata lane_wave.txt s_lat ck0 xlane.xdmx0.dl xlane.xdmx0.ckl xlane.xdmx0.ckwl xlane.xdmx0.s0 ck1 xlane.xdmx1.dl xlane.xdmx1.ckl xlane.xdmx1.ckwl xlane.xdmx1.s0 ck2 xlane.xdmx2.dl xlane.xdmx2.ckl xlane.xdmx2.ckwl xlane.xdmx2.s0 ck3 xlane.xdmx3.dl xlane.xdmx3.ckl xlane.xdmx3.ckwl xlane.xdmx3.s0 ck4 xlane.xdmx4.dl xlane.xdmx4.ckl xlane.xdmx4.ckwl xlane.xdmx4.s0 ck5 xlane.xdmx5.dl xlane.xdmx5.ckl xlane.xdmx5.ckwl xlane.xdmx5.s0 ck6 xlane.xdmx6.dl xlane.xdmx6.ckl xlane.xdmx6.ckwl xlane.xdmx6.s0 ck7 xlane.xdmx7.dl xlane.xdmx7.ckl xlane.xdmx7.ckwl xlane.xdmx7.s0 xlane.xdiv.l0 xlane.xdiv.ckl1 clkw dw0 dw1 dw2 dw3 dw4 dw5 dw6 dw7 dw8 dw9 dw10 dw11 dw12 dw13 dw14 dw15 dw16 dw17 dw18 dw19 dw20 dw21 dw22 dw23 dw24 dw25 dw26 dw27 dw28 dw29 dw30 dw31 ew0 ew1 ew2 ew3 ew4 ew5 ew6 ew7 ew8 ew9 ew10 ew11 ew12 ew13 ew14 ew15 ew16 ew17 ew18 ew19 ew20 ew21 ew22 ew23 ew24 ew25 ew26 ew27 ew28 ew29 ew30 ew31 i_vcc i_vdd s_tia i_tia_dac_vcc i_tia_dac_vdd i_limiters_vcc i_samplers_vcc i_clock_buffers_vcc i_ring_vcc i_ring_vdd i_detectors_vcc i_converters_vcc i_converters_vdd i_demux_divider_vdd i_bias_vcc i_bias_vdd
.endc
.end
