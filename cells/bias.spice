* bias: PTAT reference with cascoded outputs, and IB9 on a bandgap current over rppd, worst Vce 0.96 V typ, 0.79 V fast_hot (power-up; 0.55 V and 0.64 V settled)
.subckt bias IB0 IB1 IB2 IB3 IB4 IB5 IB6 IB7 IB8 IB9 IB10 IB11 VCC VDD VSS

* delta-Vbe core on VDD
* Self-heating is off in the core HBTs. They dissipate about 10 uW (0.1 K), and the
* kit's thermal node returns NaN at zero bias, which stops the operating point.
xq1 c1 base e1 VSS npn13G2 Nx=1 selft=0          $ unit emitter, 20 uA
xq2 c2 base e2 VSS npn13G2 Nx=1 selft=0 m=8      $ eight units, ln 8 = 2.08
xre1 e1 VSS VSS rppd w=1u l=9.4u                 $ 2.5 k, 50 mV, cuts the core gm
xre2 e3 VSS VSS rppd w=1u l=9.4u                 $ matches xre1
xrptat e2 e3 VSS rppd w=1u l=10.4u               $ 54 mV over 2.76 k, 20 uA at 27 C
xmp1 c1 c1 VDD VDD sg13_lv_pmos w=4u l=1u m=2    $ 10 uA a unit
xmp2 c2 c1 VDD VDD sg13_lv_pmos w=4u l=1u m=2    $ copies Q1 current onto Q2 collector

* base driver
* The Miller cap is stable only while gm of xmp3 exceeds the core gm (gm1 - gm2),
* hence the emitter resistors and the 50 uA in xrbase.
xmp3 base c2 VDD VDD sg13_lv_pmos w=20u l=0.5u   $ only 0.27 V Vsd at slow_cold
xrbase base VSS VSS rppd w=0.5u l=30u            $ 16 k, 50 uA, keeps gm of xmp3 well above the core gm
xccomp c2 base cap_cmim w=36u l=36u              $ 2 pF, about 1 % overshoot at every corner

* start-up
xmp5 kick c1 VDD VDD sg13_lv_pmos w=4u l=1u m=2   $ core copy, 20 uA when running
xms2 kick VDD VSS VSS sg13_lv_nmos w=0.5u l=10u  $ weak sink, a few uA, holds the kick on while the core is off
xms1 VSS kick c2 VDD sg13_lv_pmos w=4u l=1u      $ pulls c2 near Vtp, so xmp3 drives the base up

* copy to the VCC side
xmp4 n1 c1 VDD VDD sg13_lv_pmos w=4u l=1u m=2    $ third copy of the core current
xmn1 n1 n1 VSS VSS sg13_lv_nmos w=2u l=1u m=2    $ 10 uA a unit
xmn2 s2 n1 VSS VSS sg13_lv_nmos w=2u l=1u m=10   $ 100 uA into the output reference
xmn3 s3 n1 VSS VSS sg13_lv_nmos w=2u l=1u m=5    $ 50 uA into the cascode bias
xmnc2 g1 VDD s2 VSS sg13_hv_nmos w=40u l=0.5u    $ keeps xmn2 below VDD
xmnc3 g2 VDD s3 VSS sg13_hv_nmos w=20u l=0.5u    $ keeps xmn3 below VDD

* output reference on VCC
xmh0 h0 g1 VCC VCC sg13_hv_pmos w=80u l=1u ng=8       $ 100 uA unit
xmhc0 g1 g2 h0 VCC sg13_hv_pmos w=80u l=1u ng=8       $ cascode, gate of the unit taken below it
xmhb g2 g2 VCC VCC sg13_hv_pmos w=8u l=1u        $ low-voltage cascode bias
xcg1 VCC g1 cap_cmim w=20u l=20u                 $ 0.6 pF, holds the gate line
xcg2 VCC g2 cap_cmim w=20u l=20u                 $ 0.6 pF

* bandgap current for IB9, a Vbe/R share plus a PTAT share, 100 uA a unit at 27 C
* The converters multiply IB9 by rppd loads and need their swing and current to hold
* over temperature, which the PTAT line alone loses by a third in the cold.
xmsz hsz g1 VCC VCC sg13_hv_pmos w=16u l=1u ng=2      $ a fifth of an output unit, 20 uA PTAT
xmszc stk g2 hsz VCC sg13_hv_pmos w=16u l=1u ng=2     $ cascode
xqd2 stk stk dio VSS npn13G2 Nx=1 selft=0             $ two-diode stack, 2 Vbe
xqd1 dcl dio VSS VSS npn13G2 Nx=1 selft=0
* 20 mV in the lower diode's collector, which changes no Vbe. With the collector on the base,
* the ring decks' real runs at slow_hot stopped on a singular matrix at its inner collector.
xrdc dio dcl VSS rppd w=1u l=3.8u
xqf gz stk vz VSS npn13G2 Nx=1 selft=0                $ follower leaves one Vbe across xrz
xrz vz VSS VSS rppd w=0.5u l=20.6u                    $ 10.7 k, about 70 uA of Vbe/R
xmnz sz n1 VSS VSS sg13_lv_nmos w=2u l=1u m=3         $ 30 uA PTAT share, which cancels the Vbe share's slope
xmnzc gz VDD sz VSS sg13_hv_nmos w=20u l=0.5u         $ keeps xmnz below VDD
xmz0 hz gz VCC VCC sg13_hv_pmos w=80u l=1u ng=8       $ 100 uA unit, both shares
xmzc0 gz g2 hz VCC sg13_hv_pmos w=80u l=1u ng=8       $ cascode on the PTAT line's bias
xcgz VCC gz cap_cmim w=20u l=20u                      $ 0.6 pF, holds the gate line

* wire loads
cw_gz gz VSS 50f
cw_g1 g1 VSS 50f                                 $ gate line along 42 output units
cw_g2 g2 VSS 50f
cw_ib0 IB0 VSS 100f                              $ each IB route to its block, about 1 mm
cw_ib1 IB1 VSS 100f
cw_ib2 IB2 VSS 100f
cw_ib3 IB3 VSS 100f
cw_ib4 IB4 VSS 100f
cw_ib5 IB5 VSS 100f
cw_ib6 IB6 VSS 100f
cw_ib7 IB7 VSS 100f
cw_ib8 IB8 VSS 100f
cw_ib9 IB9 VSS 100f
cw_ib10 IB10 VSS 100f
cw_ib11 IB11 VSS 100f

* outputs, 100 uA a unit, an open output only loses its own current
xmo0 h_0 g1 VCC VCC sg13_hv_pmos w=80u l=1u ng=8
xmco0 IB0 g2 h_0 VCC sg13_hv_pmos w=80u l=1u ng=8
xmo1 h_1 g1 VCC VCC sg13_hv_pmos w=80u l=1u ng=8
xmco1 IB1 g2 h_1 VCC sg13_hv_pmos w=80u l=1u ng=8
xmo2 h_2 g1 VCC VCC sg13_hv_pmos w=80u l=1u ng=8
xmco2 IB2 g2 h_2 VCC sg13_hv_pmos w=80u l=1u ng=8
xmo3 h_3 g1 VCC VCC sg13_hv_pmos w=80u l=1u ng=8 m=2
xmco3 IB3 g2 h_3 VCC sg13_hv_pmos w=80u l=1u ng=8 m=2
xmo4 h_4 g1 VCC VCC sg13_hv_pmos w=80u l=1u ng=8 m=8
xmco4 IB4 g2 h_4 VCC sg13_hv_pmos w=80u l=1u ng=8 m=8
xmo5 h_5 g1 VCC VCC sg13_hv_pmos w=80u l=1u ng=8 m=4
xmco5 IB5 g2 h_5 VCC sg13_hv_pmos w=80u l=1u ng=8 m=4
xmo6 h_6 g1 VCC VCC sg13_hv_pmos w=80u l=1u ng=8
xmco6 IB6 g2 h_6 VCC sg13_hv_pmos w=80u l=1u ng=8
xmo7 h_7 g1 VCC VCC sg13_hv_pmos w=80u l=1u ng=8 m=8
xmco7 IB7 g2 h_7 VCC sg13_hv_pmos w=80u l=1u ng=8 m=8
xmo8 h_8 g1 VCC VCC sg13_hv_pmos w=80u l=1u ng=8 m=4
xmco8 IB8 g2 h_8 VCC sg13_hv_pmos w=80u l=1u ng=8 m=4
xmo9 h_9 gz VCC VCC sg13_hv_pmos w=80u l=1u ng=8 m=10   $ bandgap line, the ten converters
xmco9 IB9 g2 h_9 VCC sg13_hv_pmos w=80u l=1u ng=8 m=10
xmo10 h_10 g1 VCC VCC sg13_hv_pmos w=80u l=1u ng=8
xmco10 IB10 g2 h_10 VCC sg13_hv_pmos w=80u l=1u ng=8
xmo11 h_11 g1 VCC VCC sg13_hv_pmos w=80u l=1u ng=8
xmco11 IB11 g2 h_11 VCC sg13_hv_pmos w=80u l=1u ng=8

.ends bias
