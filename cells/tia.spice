* tia: nested-feedback TIA, worst Vce 1.43 V fast_cold, 1.40 V fast_hot (op bench)
.subckt tia INP INN OUTP OUTN IB VCC VSS

* bias
Xqref IB IB eref VSS npn13G2 Nx=1              ; IB mirror input, 0.1 mA
Xrref eref VSS VSS rppd w=0.5u l=6.76u         ; 3.6 k, 0.36 V degeneration
Xrcas VCC vcas VSS rppd w=0.5u l=10.6u         ; 5.6 k, about 0.13 mA into the stack
Xrcs vcas cas1 VSS rppd w=0.5u l=2.9u          ; 1.6 k lifts vcas 0.2 V above two Vbe
Xqc1 cas1 cas1 cas2 VSS npn13G2 Nx=1           ; stack tracks Vbe, so Q1 keeps Vce near one Vbe
Xqc2 cas2 cas2 VSS VSS npn13G2 Nx=1
Xccas vcas VSS cap_cmim w=20u l=20u            ; 0.6 pF holds the cascode bases quiet

* signal half
Xq1p x1p INP VSS VSS npn13G2 Nx=5              ; 1.8 mA, Nx=5 for bandwidth at slow_hot and less noise than Nx=3
Xrbp VCC x1p VSS rppd w=1u l=3.8u              ; 1.05 k bleed carries most of Q1's current around R1
Xq2p n1p vcas x1p VSS npn13G2 Nx=1             ; cascode, 0.47 mA, holds Q1 near one Vbe
Xr1p VCC n1p VSS rppd w=1u l=3.62u             ; 1 k, gm1 R1 near 55 before the inner loop
Xq3p VCC n1p OUTP VSS npn13G2 Nx=2             ; output follower, 0.69 mA
Xrlsp OUTP fbp VSS rppd w=1u l=1.53u           ; 460 ohm, 0.33 V level shift, first part of RF
Xclsp fbp OUTP cap_cmim w=4.1u l=4.1u          ; 26 fF cancels the fbp pole, Rls Cls near RF Cfbp
Xqkp fbp IB ekp VSS npn13G2 Nx=2               ; 0.65 mA sink for the level shift
Xrekp ekp VSS VSS rppd w=1u l=1.65u            ; 490 ohm, 0.33 V degeneration
Xqfp x1p fbp efp VSS npn13G2 Nx=1              ; active inner feedback into the cascode node
Xrefp efp VSS VSS rppd w=1u l=2.0u             ; gmf near 1.3 mS, inner loop gain below 1
Xrfp fbp INP VSS rppd w=1u l=2.38u             ; 680 ohm, 1.14 k outer loop with the level shift
Xcfp fbp INP cap_cmim w=1.4u l=1.4u            ; 3 fF keeps the loop stable when the bond wire isolates the diode

* dummy half, a copy of the signal half
Xcdp INN VCC cap_cmim w=12u l=12u              ; 220 fF stands for the diode
Xcdn INN VSS cap_cmim w=10u l=10u              ; 150 fF stands for the pad
Xq1n x1n INN VSS VSS npn13G2 Nx=5
Xrbn VCC x1n VSS rppd w=1u l=3.8u
Xq2n n1n vcas x1n VSS npn13G2 Nx=1
Xr1n VCC n1n VSS rppd w=1u l=3.62u
Xq3n VCC n1n outr VSS npn13G2 Nx=2
Xrlsn outr fbn VSS rppd w=1u l=1.53u
Xclsn fbn outr cap_cmim w=4.1u l=4.1u
Xqkn fbn IB ekn VSS npn13G2 Nx=2
Xrekn ekn VSS VSS rppd w=1u l=1.65u
Xqfn x1n fbn efn VSS npn13G2 Nx=1
Xrefn efn VSS VSS rppd w=1u l=2.0u
Xrfn fbn INN VSS rppd w=1u l=2.38u
Xcfn fbn INN cap_cmim w=1.4u l=1.4u

* dummy output filter, near 100 MHz
* The limiter's base current drops across Xrflt, so it is kept low. Its DC
* part is trimmed with the rest of the offset, and its signal part gives a
* slow tail near 1 mV on OUTN.
Xrflt outr OUTN VSS rppd w=0.5u l=0.92u        ; 600 ohm
Xcflt OUTN VSS cap_cmim w=42u l=42u            ; 2.65 pF

.ends tia
