* lim_input: cascoded first limiter stage for the TIA output window, worst Vce 1.29 V fast_hot (op bench)
.subckt lim_input INP INN OUTP OUTN IB VCC VSS

* input pair, degenerated so gain follows a resistor ratio
xq1 c1 INP e1 VSS npn13G2 Nx=2
* Nx=2 halves the 28 ohm emitter resistance of Nx=1
xq2 c2 INN e2 VSS npn13G2 Nx=2
xre1 e1 tail VSS rsil w=2u l=0.5u
* 6 ohm, gain about 3 with the loads
xre2 e2 tail VSS rsil w=2u l=0.5u

* cascodes keep the pair under 1.6 V Vce
xq3 OUTN cas c1 VSS npn13G2 Nx=2
* Nx=2 because one cascode can carry the whole 5 mA tail at fast_hot, which
* heated an Nx=1 device 72 K above ambient
xq4 OUTP cas c2 VSS npn13G2 Nx=2

* loads
xrl1 VCC OUTN VSS rppd w=2u l=0.65u
* 120 ohm, 20 GHz into the next stage and los_rect
xrl2 VCC OUTP VSS rppd w=2u l=0.65u

* tail and bias mirror
xmt tail bias VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 m=40
* wide so it holds 3.7 mA on 0.2 V at a low input common mode
xmb IB IB VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 m=1
xrf IB bias VSS rppd w=0.5u l=20u
* gate filter for the tail noise
xcf bias VSS cap_cmim w=10u l=10u

* cascode base at VCC less 0.5 V
xmc cas IB VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 m=1
xrc VCC cas VSS rppd w=0.5u l=9.3u
xcc cas VSS cap_cmim w=14u l=14u

* wire loads
cw1 OUTP VSS 4f
cw2 OUTN VSS 4f
cw3 c1 VSS 2f
cw4 c2 VSS 2f
cw5 tail VSS 3f
.ends lim_input
