* lim_stage: CML limiter stage with emitter peaking for the latch load, worst Vce 1.10 V typ, 1.07 V fast_hot (op bench), 1.17 V and 1.40 V with signal (lim_ac)
.subckt lim_stage INP INN OUTP OUTN IB VCC VSS

* switching pair
xq1 OUTN INP e1 VSS npn13G2 Nx=4
* Nx=4 for 7 ohm emitter resistance at 2.5 mA
xq2 OUTP INN e2 VSS npn13G2 Nx=4

* emitter peaking
xrd e1 e2 VSS rsil w=1u l=0.75u
* 13 ohm across the emitters, about 9.5 dB
xcd e1 e2 cap_cmim w=26u l=26u
* zero near 12 GHz to offset the latch load

* loads
xrl1 VCC OUTN VSS rppd w=3u l=0.65u
* 80 ohm, 0.4 V at 5 mA into 150 fF
xrl2 VCC OUTP VSS rppd w=3u l=0.65u

* split tails
xqt1 e1 IB et1 VSS npn13G2 Nx=2
xqt2 e2 IB et2 VSS npn13G2 Nx=2
xrt1 et1 VSS VSS rppd w=2u l=0.75u
* 132 ohm, 0.33 V of degeneration at 2.5 mA
xrt2 et2 VSS VSS rppd w=2u l=0.75u

* bias input, 1/25 of a tail
xqb IB IB eb VSS npn13G2 Nx=1
xrb eb VSS VSS rppd w=0.5u l=9.3u

* wire loads
cw1 OUTP VSS 5f
cw2 OUTN VSS 5f
cw3 e1 VSS 2f
cw4 e2 VSS 2f
.ends lim_stage
