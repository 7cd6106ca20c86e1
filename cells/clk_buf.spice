* clk_buf: CML phase buffer, output high 0.55 V below VCC, worst Vce 1.34 V typ, 1.20 V fast_hot
.subckt clk_buf INP INN OUTP OUTN IB VCC VSS

* bias mirror, 50 uA a unit
xmb IB IB VSS VSS sg13_hv_nmos w=4u l=0.5u m=2
xmt tail IB VSS VSS sg13_hv_nmos w=4u l=0.5u m=20
xmfp inp_s IB VSS VSS sg13_hv_nmos w=4u l=0.5u m=4
xmfn inn_s IB VSS VSS sg13_hv_nmos w=4u l=0.5u m=4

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
.ends clk_buf
