* cml2cmos: CML to 1.2 V CMOS through a self-biased level shift, worst Vce 1.46 V (slow_cold), 1.26 V (fast_hot)
.subckt cml2cmos INP INN OUT IB VCC VDD VSS

* bias mirror, 50 uA a unit
xmb IB IB VSS VSS sg13_hv_nmos w=4u l=0.5u m=2
xmta taila IB VSS VSS sg13_hv_nmos w=4u l=0.5u m=3
xmrc crep IB VSS VSS sg13_hv_nmos w=4u l=0.5u m=1

* input stage gives latch-level and clk_buf-level inputs one level, VCC-0.17 V common mode
xq1 an INP taila VSS npn13G2 Nx=1
xq2 ap INN taila VSS npn13G2 Nx=1
* 0.33 V at 0.15 mA, which steers the comparator fully at the slow corners
xr1 VCC ap VSS rppd w=0.5u l=4u
xr2 VCC an VSS rppd w=0.5u l=4u

* replica of the input stage's common mode and of one level-shift branch
xrr VCC crep VSS rppd w=0.5u l=6.1u
xqr VCC crep erep VSS npn13G2 Nx=1
xrlr erep fref VSS rppd w=0.5u l=15.5u
xmfr fref fref srep VSS sg13_lv_nmos w=2u l=0.13u
xrtr srep VSS VSS rppd w=1u l=5.56u

* Each shifted line sits one comparator Vgs plus 0.15 V above ground, whatever VCC and Vbe do.
xq3 VCC ap ep VSS npn13G2 Nx=1
xq4 VCC an en VSS npn13G2 Nx=1
xrlp ep fp VSS rppd w=0.5u l=15.5u
xrln en fn VSS rppd w=0.5u l=15.5u
xmfp fp fref sp VSS sg13_lv_nmos w=2u l=0.13u
xmfn fn fref sn VSS sg13_lv_nmos w=2u l=0.13u
xrtp sp VSS VSS rppd w=1u l=5.56u
xrtn sn VSS VSS rppd w=1u l=5.56u
* bypass the level-shift resistors, so edges pass without the 8 kohm time constant
xcp ep fp cap_cmim w=6u l=6u
xcn en fn cap_cmim w=6u l=6u

* comparator, a copy of two shift branches with a PMOS mirror load
xmn1 d1 fp tailc VSS sg13_lv_nmos w=2u l=0.13u
xmn2 y fn tailc VSS sg13_lv_nmos w=2u l=0.13u
xrtc tailc VSS VSS rppd w=2u l=5.56u
xmp1 d1 d1 VDD VDD sg13_lv_pmos w=2u l=0.13u
xmp2 y d1 VDD VDD sg13_lv_pmos w=2u l=0.13u

* Two inverters drive a clock trunk of about 40 fF. One inverter on the comparator gave 200 ps edges
* at slow_cold, because the mirror load cannot slew its gate and drain capacitance.
xmn5 yb y VSS VSS sg13_lv_nmos w=2u l=0.13u
xmp5 yb y VDD VDD sg13_lv_pmos w=2.5u l=0.13u
xmn6 OUT yb VSS VSS sg13_lv_nmos w=7u l=0.13u ng=2
xmp6 OUT yb VDD VDD sg13_lv_pmos w=9u l=0.13u ng=2

* wire loads
cw1 ap VSS 2f
cw2 an VSS 2f
cw3 fp VSS 2f
cw4 fn VSS 2f
cw5 d1 VSS 1f
cw6 y VSS 1f
cw7 yb VSS 1f
.ends cml2cmos
