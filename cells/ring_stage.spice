* ring_stage: CML delay stage with cross-coupled load, tuned by current, worst Vce 1.01 V typ, 0.92 V fast_hot, 1.09 V slow_cold
.subckt ring_stage INP INN OUTP OUTN TUNE STEERP STEERN IB VCC VSS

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

* input pair tail, 1.45 mA fixed and the steering pair's 50 uA plus ten times the tuning current
xmb IB IB VSS VSS sg13_hv_nmos w=10u l=1u ; 100 uA from IB, unit
xmm E1 IB VSS VSS sg13_hv_nmos w=29u l=1u m=5 ; 14.5 units, 1.45 mA
xmt TUNE TUNE VSS VSS sg13_hv_nmos w=10u l=1u ; a quarter of TUNE, unit
xmtm E1 TUNE VSS VSS sg13_hv_nmos w=10u l=1u m=10 ; 10 units

* cross-coupled tail, ten times (145 uA less the tuning current) and the steering pair's 50 uA,
* so the total stays at 3 mA
xmr PR IB VSS VSS sg13_hv_nmos w=5u l=1u ; half unit, 50 uA
xpr PR PR VCC VCC sg13_hv_pmos w=20u l=0.5u
xpo DC PR VCC VCC sg13_hv_pmos w=29u l=0.5u m=2 ; 2.9x, 145 uA
xmts DC TUNE VSS VSS sg13_hv_nmos w=10u l=1u
xmd DC DC VSS VSS sg13_hv_nmos w=10u l=1u
xmc E2 DC VSS VSS sg13_hv_nmos w=10u l=1u m=10 ; 10 units, 1.45 mA at zero tuning

* proportional steering between the two tails
* Each emitter has its own 50 uA sink and the degeneration sits between them, so it drops
* no DC and the step per vote is the ratio of this rppd to the PROP load in ring_tune.
* The collectors reach the tails through 190 ohm, because with the pair tied straight to E1
* and E2 the ring's transient operating point fails at slow_hot. The drop is 10 mV.
xqs1 C1 STEERP S1 VSS npn13G2 Nx=1 ; Nx=1 at 50 uA
xqs2 C2 STEERN S2 VSS npn13G2 Nx=1
xrc1 E1 C1 VSS rppd w=2u l=1.2u ; 190 ohm
xrc2 E2 C2 VSS rppd w=2u l=1.2u
xrs S1 S2 VSS rppd w=1u l=30u ; 7.9 kohm, well above 2/gm (1 kohm), 0.14% a vote at typ
xms1 S1 IB VSS VSS sg13_hv_nmos w=5u l=1u ; half unit, 50 uA
xms2 S2 IB VSS VSS sg13_hv_nmos w=5u l=1u ; half unit, 50 uA

* wire loads
cw1 E1 VSS 3f
cw2 E2 VSS 3f
cw3 S1 VSS 2f
cw4 S2 VSS 2f
cw5 C1 VSS 2f
cw6 C2 VSS 2f
.ends ring_stage
