* latch: HBT CML master-slave flip-flop on the rising edge of CKP, worst Vce 1.06 V typ, 0.97 V fast_hot
.subckt latch DP DN CKP CKN QP QN IB VCC VSS

* bias mirror, 50 uA a unit
xmb IB IB VSS VSS sg13_hv_nmos w=4u l=0.5u m=2
xmtm tailm IB VSS VSS sg13_hv_nmos w=4u l=0.5u m=20
xmts tails IB VSS VSS sg13_hv_nmos w=4u l=0.5u m=26

* master, transparent while CKP is low
xq1 mn DP edm VSS npn13G2 Nx=1
xq2 mp DN edm VSS npn13G2 Nx=1
xq3 mn mp elm VSS npn13G2 Nx=1
xq4 mp mn elm VSS npn13G2 Nx=1
xq5 edm CKN tailm VSS npn13G2 Nx=1
xq6 elm CKP tailm VSS npn13G2 Nx=1
* 0.25 V at 1.0 mA, enough to switch the slave pair
xr1 VCC mp VSS rppd w=2u l=1.67u
xr2 VCC mn VSS rppd w=2u l=1.67u

* slave, transparent while CKP is high
xq7 QN mp eds VSS npn13G2 Nx=1
xq8 QP mn eds VSS npn13G2 Nx=1
xq9 QN QP els VSS npn13G2 Nx=1
xq10 QP QN els VSS npn13G2 Nx=1
xq11 eds CKP tails VSS npn13G2 Nx=1
xq12 els CKN tails VSS npn13G2 Nx=1
* 0.35 V at 1.3 mA
xr3 VCC QP VSS rppd w=2u l=1.65u
xr4 VCC QN VSS rppd w=2u l=1.65u

* wire loads
cw1 mp VSS 3f
cw2 mn VSS 3f
cw3 QP VSS 5f
cw4 QN VSS 5f
cw5 edm VSS 1f
cw6 elm VSS 1f
cw7 eds VSS 1f
cw8 els VSS 1f
.ends latch
