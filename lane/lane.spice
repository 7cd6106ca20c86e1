* lane: the whole receiver data path from the pad to the 64 demultiplexed bits
.subckt lane PAD D8 D7 D6 D5 D4 D3 D2 D1 D0 BAND3 BAND2
+ BAND1 BAND0 INT9 INT8 INT7 INT6 INT5 INT4 INT3 INT2 INT1 INT0
+ DW0 DW1 DW2 DW3 DW4 DW5 DW6 DW7 DW8 DW9 DW10 DW11
+ DW12 DW13 DW14 DW15 DW16 DW17 DW18 DW19 DW20 DW21 DW22 DW23
+ DW24 DW25 DW26 DW27 DW28 DW29 DW30 DW31 EW0 EW1 EW2 EW3
+ EW4 EW5 EW6 EW7 EW8 EW9 EW10 EW11 EW12 EW13 EW14 EW15
+ EW16 EW17 EW18 EW19 EW20 EW21 EW22 EW23 EW24 EW25 EW26 EW27
+ EW28 EW29 EW30 EW31 CLKW CLKO VCC VDD VSS

* supply splits by block group, each a 0 V source whose current the lane bench reads
* (the front end splits its own supplies)
vbiascc VCC VCC_BIAS 0
vbiasdd VDD VDD_BIAS 0
vringcc VCC VCC_RING 0
vringdd VDD VDD_RING 0
vbufcc VCC VCC_BUF 0
vlatcc VCC VCC_LAT 0
vdetcc VCC VCC_DET 0
vconvcc VCC VCC_CONV 0
vconvdd VDD VDD_CONV 0
vdmxdd VDD VDD_DMX 0

* bias
xbias IB0 IB1 IB2 IB3 IB4 IB5 IB6 IB7 IB8 IB9 IB10 IB11 VCC_BIAS VDD_BIAS VSS bias

* front end to the latch inputs
xfront PAD D8 D7 D6 D5 D4 D3 D2 D1 D0 LP LN IB0 IB1 IB2 IB3 VCC VDD VSS rx_front

* ring, eight phases
xring PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 BAND3 BAND2 BAND1 BAND0 INT9 INT8 INT7 INT6 INT5 INT4 INT3 INT2 INT1 INT0
+ PROP IB5 IB6 VDD_RING VCC_RING VSS ring

* phase buffers and samplers: latch k on phase k, data on even phases, edges on odd
xcb0 PH0 PH4 CK0P CK0N IB7 VCC_BUF VSS clk_buf
xcb1 PH1 PH5 CK1P CK1N IB7 VCC_BUF VSS clk_buf
xcb2 PH2 PH6 CK2P CK2N IB7 VCC_BUF VSS clk_buf
xcb3 PH3 PH7 CK3P CK3N IB7 VCC_BUF VSS clk_buf
xcb4 PH4 PH0 CK4P CK4N IB7 VCC_BUF VSS clk_buf
xcb5 PH5 PH1 CK5P CK5N IB7 VCC_BUF VSS clk_buf
xcb6 PH6 PH2 CK6P CK6N IB7 VCC_BUF VSS clk_buf
xcb7 PH7 PH3 CK7P CK7N IB7 VCC_BUF VSS clk_buf
xlat0 LP LN CK0P CK0N Q0P Q0N IB4 VCC_LAT VSS latch
xlat1 LP LN CK1P CK1N Q1P Q1N IB4 VCC_LAT VSS latch
xlat2 LP LN CK2P CK2N Q2P Q2N IB4 VCC_LAT VSS latch
xlat3 LP LN CK3P CK3N Q3P Q3N IB4 VCC_LAT VSS latch
xlat4 LP LN CK4P CK4N Q4P Q4N IB4 VCC_LAT VSS latch
xlat5 LP LN CK5P CK5N Q5P Q5N IB4 VCC_LAT VSS latch
xlat6 LP LN CK6P CK6N Q6P Q6N IB4 VCC_LAT VSS latch
xlat7 LP LN CK7P CK7N Q7P Q7N IB4 VCC_LAT VSS latch

* phase detectors: slot j takes D(j), E(j) and D(j+1)
xpd0 Q0P Q0N Q1P Q1N Q2P Q2N PROP IB8 VCC_DET VSS alex_pd
xpd1 Q2P Q2N Q3P Q3N Q4P Q4N PROP IB8 VCC_DET VSS alex_pd
xpd2 Q4P Q4N Q5P Q5N Q6P Q6N PROP IB8 VCC_DET VSS alex_pd
xpd3 Q6P Q6N Q7P Q7N Q0P Q0N PROP IB8 VCC_DET VSS alex_pd

* converters: eight latch lines and the phase-2 and phase-6 capture clocks
xcv0 Q0P Q0N LINE0 IB9 VCC_CONV VDD_CONV VSS cml2cmos
xcv1 Q1P Q1N LINE1 IB9 VCC_CONV VDD_CONV VSS cml2cmos
xcv2 Q2P Q2N LINE2 IB9 VCC_CONV VDD_CONV VSS cml2cmos
xcv3 Q3P Q3N LINE3 IB9 VCC_CONV VDD_CONV VSS cml2cmos
xcv4 Q4P Q4N LINE4 IB9 VCC_CONV VDD_CONV VSS cml2cmos
xcv5 Q5P Q5N LINE5 IB9 VCC_CONV VDD_CONV VSS cml2cmos
xcv6 Q6P Q6N LINE6 IB9 VCC_CONV VDD_CONV VSS cml2cmos
xcv7 Q7P Q7N LINE7 IB9 VCC_CONV VDD_CONV VSS cml2cmos
xcvc2 CK2P CK2N CKC2 IB9 VCC_CONV VDD_CONV VSS cml2cmos
xcvc6 CK6P CK6N CKC6 IB9 VCC_CONV VDD_CONV VSS cml2cmos

* divider and demultiplexers: phases 0 to 3 captured on phase 6, 4 to 7 on phase 2
* With the converters on the bandgap line the data and clock converters have the same delay, and
* phases 5 and 1 left line 7 with -71 ps of setup slack at slow_hot.
xdiv CKC6 CKC2 CLKW CLKW2 CLKO VDD_DMX VSS clk_div
xdmx0 LINE0 CKC6 CLKW DW28 DW24 DW20 DW16 DW12 DW8 DW4 DW0 VDD_DMX VSS demux8
xdmx1 LINE1 CKC6 CLKW EW28 EW24 EW20 EW16 EW12 EW8 EW4 EW0 VDD_DMX VSS demux8
xdmx2 LINE2 CKC6 CLKW DW29 DW25 DW21 DW17 DW13 DW9 DW5 DW1 VDD_DMX VSS demux8
xdmx3 LINE3 CKC6 CLKW EW29 EW25 EW21 EW17 EW13 EW9 EW5 EW1 VDD_DMX VSS demux8
xdmx4 LINE4 CKC2 CLKW2 DW30 DW26 DW22 DW18 DW14 DW10 DW6 DW2 VDD_DMX VSS demux8
xdmx5 LINE5 CKC2 CLKW2 EW30 EW26 EW22 EW18 EW14 EW10 EW6 EW2 VDD_DMX VSS demux8
xdmx6 LINE6 CKC2 CLKW2 DW31 DW27 DW23 DW19 DW15 DW11 DW7 DW3 VDD_DMX VSS demux8
xdmx7 LINE7 CKC2 CLKW2 EW31 EW27 EW23 EW19 EW15 EW11 EW7 EW3 VDD_DMX VSS demux8

* wire loads: the phase lines, the converter outputs and the CMOS clock trunks
cwck0p CK0P VSS 10f
cwck0n CK0N VSS 10f
cwck1p CK1P VSS 10f
cwck1n CK1N VSS 10f
cwck2p CK2P VSS 10f
cwck2n CK2N VSS 10f
cwck3p CK3P VSS 10f
cwck3n CK3N VSS 10f
cwck4p CK4P VSS 10f
cwck4n CK4N VSS 10f
cwck5p CK5P VSS 10f
cwck5n CK5N VSS 10f
cwck6p CK6P VSS 10f
cwck6n CK6N VSS 10f
cwck7p CK7P VSS 10f
cwck7n CK7N VSS 10f
cwq0p Q0P VSS 10f
cwq0n Q0N VSS 10f
cwq1p Q1P VSS 10f
cwq1n Q1N VSS 10f
cwq2p Q2P VSS 10f
cwq2n Q2N VSS 10f
cwq3p Q3P VSS 10f
cwq3n Q3N VSS 10f
cwq4p Q4P VSS 10f
cwq4n Q4N VSS 10f
cwq5p Q5P VSS 10f
cwq5n Q5N VSS 10f
cwq6p Q6P VSS 10f
cwq6n Q6N VSS 10f
cwq7p Q7P VSS 10f
cwq7n Q7N VSS 10f
cwline0 LINE0 VSS 10f
cwline1 LINE1 VSS 10f
cwline2 LINE2 VSS 10f
cwline3 LINE3 VSS 10f
cwline4 LINE4 VSS 10f
cwline5 LINE5 VSS 10f
cwline6 LINE6 VSS 10f
cwline7 LINE7 VSS 10f
cwckc2 CKC2 VSS 20f
cwckc6 CKC6 VSS 20f
cwprop PROP VSS 30f
* IB10 and IB11 feed the loss-of-signal blocks, which are not built yet
.ends lane
