* clk_buf: CML phase buffer on a Vbe/R tail, output high 0.55 V below VCC, worst Vce 1.34 V typ, 1.47 V slow_cold
.subckt clk_buf INP INN OUTP OUTN IB VCC VSS

* The tail takes its reference from Vbe/R, not from the PTAT input, so that the common
* drop and the swing hold over temperature. The pair's Vce is two Vbe less the drop,
* and a PTAT drop overstressed it in the cold.

* input mirror, 50 uA a unit, then 50 uA sourced into the diode stack
xmbi IB IB VSS VSS sg13_hv_nmos w=4u l=0.5u m=2
xmsk skp IB VSS VSS sg13_hv_nmos w=4u l=0.5u
xmps1 skp skp VCC VCC sg13_hv_pmos w=10u l=1u
xmps2 stk skp VCC VCC sg13_hv_pmos w=10u l=1u

* Vbe/R, 50 uA, mirrored twice into the tail reference
xqd2 stk stk dio VSS npn13G2 Nx=1
xqd1 dio dio VSS VSS npn13G2 Nx=1
xqf mir stk vr VSS npn13G2 Nx=1
xrf vr VSS VSS rppd w=0.5u l=30.5u
xmp1 mir mir VCC VCC sg13_hv_pmos w=20u l=1u
xmp2 ref mir VCC VCC sg13_hv_pmos w=20u l=1u m=2

* tail mirror, 50 uA a unit
xmb ref ref VSS VSS sg13_hv_nmos w=4u l=0.5u m=2
xmt tail ref VSS VSS sg13_hv_nmos w=4u l=0.5u m=20
xmfp inp_s ref VSS VSS sg13_hv_nmos w=4u l=0.5u m=4
xmfn inn_s ref VSS VSS sg13_hv_nmos w=4u l=0.5u m=4

* input followers, 0.2 mA each, keep the pair out of saturation under a ring level near VCC
xq3 VCC INP inp_s VSS npn13G2 Nx=1
xq4 VCC INN inn_s VSS npn13G2 Nx=1

* pair, 1.0 mA
xq1 OUTN inp_s tail VSS npn13G2 Nx=1
xq2 OUTP inn_s tail VSS npn13G2 Nx=1
* 0.3 V swing
xr1 top OUTP VSS rppd w=2u l=2.06u
xr2 top OUTN VSS rppd w=2u l=2.06u
* The common drop of 0.55 V sets the output high. Higher saturates the latch clock pair, lower overstresses the cml2cmos input pair.
xrcm VCC top VSS rppd w=4u l=8.3u

* wire loads
cw1 inp_s VSS 1f
cw2 inn_s VSS 1f
cw3 tail VSS 1f
cw4 top VSS 2f
cw5 mir VSS 1f
cw6 ref VSS 1f
cw7 stk VSS 1f
cw8 skp VSS 1f
.ends clk_buf
