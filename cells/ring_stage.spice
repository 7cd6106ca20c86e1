* ring_stage: CML delay stage with cross-coupled load, tuned by current, worst Vce 1.01 V typ, 0.92 V fast_hot
.subckt ring_stage INP INN OUTP OUTN TUNE IB VCC VSS

* 0.35 V swing at 3 mA
xrp VCC OUTP VSS rppd w=4u l=1.6u ; 117 ohm, 0.35 V at 3 mA
xrn VCC OUTN VSS rppd w=4u l=1.6u ; 117 ohm, 0.35 V at 3 mA

* delay load, sets 50 ps a stage with the wiring and two clock buffers
xcp OUTP VSS cap_cmim w=15.6u l=15.6u ; about 365 fF for 50 ps
xcn OUTN VSS cap_cmim w=15.6u l=15.6u ; about 365 fF for 50 ps

* input pair and cross-coupled pair
xq1 OUTN INP E1 VSS npn13G2 Nx=2 ; Nx=2 for up to 3 mA
xq2 OUTP INN E1 VSS npn13G2 Nx=2
xq3 OUTN OUTP E2 VSS npn13G2 Nx=2 ; Nx=2 for up to 1.5 mA
xq4 OUTP OUTN E2 VSS npn13G2 Nx=2

* input pair tail, 1.5 mA fixed plus ten times the tuning current
xmb IB IB VSS VSS sg13_hv_nmos w=10u l=1u ; 100 uA from IB, unit
xmm E1 IB VSS VSS sg13_hv_nmos w=10u l=1u m=15 ; 15 units, 1.5 mA
xmt TUNE TUNE VSS VSS sg13_hv_nmos w=10u l=1u ; a quarter of TUNE, unit
xmtm E1 TUNE VSS VSS sg13_hv_nmos w=10u l=1u m=10 ; 10 units

* cross-coupled tail, ten times (150 uA less the tuning current), so the total stays at 3 mA
xmr PR IB VSS VSS sg13_hv_nmos w=5u l=1u ; half unit, 50 uA
xpr PR PR VCC VCC sg13_hv_pmos w=20u l=0.5u
xpo DC PR VCC VCC sg13_hv_pmos w=20u l=0.5u m=3 ; 3x, 150 uA
xmts DC TUNE VSS VSS sg13_hv_nmos w=10u l=1u
xmd DC DC VSS VSS sg13_hv_nmos w=10u l=1u
xmc E2 DC VSS VSS sg13_hv_nmos w=10u l=1u m=10 ; 10 units, 1.5 mA at zero tuning

* wire loads
cw1 E1 VSS 3f
cw2 E2 VSS 3f
.ends ring_stage
