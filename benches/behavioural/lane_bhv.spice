* Behavioural stand-ins for the lane's leaf blocks, with the cells' ports and levels

* CMOS bridges and delays
* The CMOS blocks are XSPICE digital models between bridges, because as
* B-sources the flops and gates took most of the lane's run time. Their outputs
* switch between 0 and 1.2 V, so the behavioural lane is meant for the nominal VDD.
.model cmos_in adc_bridge(in_low=0.55 in_high=0.65 rise_delay=1p fall_delay=1p)
.model cml_in adc_bridge(in_low=-0.02 in_high=0.02 rise_delay=1p fall_delay=1p)
.model cmos_out dac_bridge(out_low=0 out_high=1.2 t_rise=12p t_fall=12p)
.model converter_delay d_buffer(rise_delay=34p fall_delay=34p)
.model buffer_delay d_buffer(rise_delay=18p fall_delay=18p)
.model inverter_delay d_inverter(rise_delay=10p fall_delay=10p)
.model or_delay d_or(rise_delay=8p fall_delay=8p)
.model and_delay d_and(rise_delay=8p fall_delay=8p)
.model tspc_flop d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=1p fall_delay=1p ic=0)
.model tspc_transparent d_dlatch(data_delay=30p enable_delay=30p set_delay=30p reset_delay=30p rise_delay=1p fall_delay=1p ic=0)

.subckt pad_esd PAD CORE VCC VSS
Cpad PAD VSS 150f
Rstrap PAD CORE 3
.ends pad_esd

* Each analog stand-in keeps its state on a 1 fF node, which a B-source or
* G-source current drives against a resistor that sets the time constant.

* inverting TIA, 1 kohm on OUTP, input held near one Vbe
.subckt tia INP INN OUTP OUTN IB VCC VSS
Vbase base VSS 0.9
Rinp INP base 40
Rinn INN base 40
Cdummy INN VSS 370f

* OUTP pole at 7.5 GHz, OUTN at 100 MHz
Gsp sp VSS INP base 1.179m
Rsp sp VSS 21.2k
Csp sp VSS 1f
Gsn sn VSS INN base 15.6u
Rsn sn VSS 1.6meg
Csn sn VSS 1f

* followers at 1.25 V
Vcm cm VSS 1.25
Eop op cm sp VSS 1
Eon on cm sn VSS 1
Rop op OUTP 20
Ron on OUTN 20
Rib IB VSS 9k
.ends tia

* sinks on INP of 1.5 uA a code step, pedestal of 32.5 steps on INN
* The codes are static CMOS levels, so each bit counts as its voltage over VDD.
.subckt dcr_dac INP INN D8 D7 D6 D5 D4 D3 D2 D1 D0 IB VDD VSS
Bcode INP VSS I = 1.5u*(v(D0) + 2*v(D1) + 4*v(D2) + 8*v(D3) + 16*v(D4) + 32*v(D5) + 64*v(D6)
+ + 128*v(D7) + 256*v(D8))/v(VDD)
Ipedestal INN VSS 48.75u
Rib IB VSS 9k
.ends dcr_dac

* limiters, gain 3.2 and 0.4 V single-ended from VCC
.subckt lim_input INP INN OUTP OUTN IB VCC VSS
Cinp INP VSS 10f
Cinn INN VSS 10f
Bs VSS state I = 1f/5p*tanh(8*v(INP, INN))
Rs state VSS 5k
Cs state VSS 1f
Rp VCC OUTP 50
Rn VCC OUTN 50
Ip OUTP VSS 4m
In OUTN VSS 4m
Gp VSS OUTP state VSS 4m
Gn OUTN VSS state VSS 4m
Cp OUTP VSS 20f
Cn OUTN VSS 20f
Rib IB VSS 9k
.ends lim_input

.subckt lim_stage INP INN OUTP OUTN IB VCC VSS
Cinp INP VSS 10f
Cinn INN VSS 10f
Bs VSS state I = 1f/5p*tanh(8*v(INP, INN))
Rs state VSS 5k
Cs state VSS 1f
Rp VCC OUTP 50
Rn VCC OUTN 50
Ip OUTP VSS 4m
In OUTN VSS 4m
Gp VSS OUTP state VSS 4m
Gn OUTN VSS state VSS 4m
Cp OUTP VSS 20f
Cn OUTN VSS 20f
Rib IB VSS 9k
.ends lim_stage

* master-slave sampler on the rising edge of CKP
* Each half regenerates while its clock is closed, so a held decision stays
* at full swing for the whole ring period. The 0.05 offset in the
* regeneration keeps a half from resting at zero.
.subckt latch DP DN CKP CKN QP QN IB VCC VSS
Cdp DP VSS 7f
Cdn DN VSS 7f
Cckp CKP VSS 15f
Cckn CKN VSS 15f

* master, transparent while CKP is low
Bm VSS master I = 1f/3p*((0.5 - 0.5*tanh(25*v(CKP, CKN)))*tanh(10*v(DP, DN))
+ + (0.5 + 0.5*tanh(25*v(CKP, CKN)))*tanh(2*v(master) + 0.05))
Rm master VSS 3k
Cm master VSS 1f

* slave, transparent while CKP is high
Bs VSS slave I = 1f/15p*((0.5 + 0.5*tanh(25*v(CKP, CKN)))*v(master)
+ + (0.5 - 0.5*tanh(25*v(CKP, CKN)))*tanh(2*v(slave) + 0.05))
Rs slave VSS 15k
Cs slave VSS 1f

* 0.35 V from VCC
Rp VCC QP 100
Rn VCC QN 100
Ip QP VSS 1.75m
In QN VSS 1.75m
Gp VSS QP slave VSS 1.75m
Gn QN VSS slave VSS 1.75m
Rib IB VSS 9k
.ends latch

* phase buffer, 0.55 V to 0.85 V below VCC from 214 ohm
.subckt clk_buf INP INN OUTP OUTN IB VCC VSS
Cinp INP VSS 8f
Cinn INN VSS 8f
Bs VSS state I = 1f/6p*tanh(8*v(INP, INN))
Rs state VSS 6k
Cs state VSS 1f
Vtop VCC top 0.7
Rp top OUTP 214
Rn top OUTN 214
Gp top OUTP state VSS 0.701m
Gn OUTN top state VSS 0.701m
Rib IB VSS 9k
.ends clk_buf

* CML to rail-to-rail CMOS, about 40 ps
.subckt cml2cmos INP INN OUT IB VCC VDD VSS
Cinp INP VSS 5f
Cinn INN VSS 5f
Ediff diff VSS INP INN 1
Ain [diff] [sign] cml_in
Adelay sign delayed converter_delay
Aout [delayed] [OUT] cmos_out
Rib IB VSS 9k
.ends cml2cmos

* delay stage whose speed follows its share of the tuning current
* The state moves at a rate proportional to the current, so the ring's
* frequency is nearly linear in TUNE (2.5 GHz at 170 uA a stage). The
* steering pair adds 3 % of that rate a volt, about 0.06 % for one vote's 21 mV.
* The state swings about +-0.8 while running, which the output scales to 0.34 V.
.subckt ring_stage INP INN OUTP OUTN TUNE STEERP STEERN IB VCC VSS
Rtune TUNE VSS 4k
Bs VSS state I = 1f/69.79p*(v(TUNE)/0.68)*(1 + 0.03*v(STEERP, STEERN))*(tanh(8*v(INP, INN)) - v(state))
* The leak keeps the operating point regular while TUNE still sits at 0 V.
Rleak state VSS 1g
Cs state VSS 1f
Rp VCC OUTP 50
Rn VCC OUTN 50
Ip OUTP VSS 3.6m
In OUTN VSS 3.6m
Gp VSS OUTP state VSS 4.3m
Gn OUTN VSS state VSS 4.3m
Rib IB VSS 9k
.ends ring_stage

* band and integral codes to TUNE, 680 uA at band 5, integral 775
* A band step is 8 % and an integral step 90 ppm of that current, each bit
* counted as its voltage over VDD.
.subckt ring_tune BAND3 BAND2 BAND1 BAND0 INT9 INT8 INT7 INT6 INT5 INT4 INT3 INT2 INT1 INT0 PROP TUNE STEERP STEERN IB VDD VCC VSS
Bt VCC TUNE I = 680u*(0.53025 + 0.08*(v(BAND0) + 2*v(BAND1) + 4*v(BAND2) + 8*v(BAND3))/v(VDD)
+ + 90u*(v(INT0) + 2*v(INT1) + 4*v(INT2) + 8*v(INT3) + 16*v(INT4) + 32*v(INT5) + 64*v(INT6)
+ + 128*v(INT7) + 256*v(INT8) + 512*v(INT9))/v(VDD))

* PROP load and its no-vote reference, 21 mV a vote
Rload VCC PROP 416
Vref VCC ref 83.2m

* followers to the steering pairs
Esp sp ref2 PROP VSS 1
Vsp ref2 VSS -0.8
Esn sn ref3 ref VSS 1
Vsn ref3 VSS -0.8
Rsp sp STEERP 100
Rsn sn STEERN 100
Rib IB VSS 9k
.ends ring_tune

* sinks Ip (1 + early - late) from PROP, Ip = 50 uA
.subckt alex_pd D0P D0N E0P E0N D1P D1N PROP IB VCC VSS
Cd0p D0P VSS 3f
Cd0n D0N VSS 3f
Ce0p E0P VSS 6f
Ce0n E0N VSS 6f
Cd1p D1P VSS 3f
Cd1n D1N VSS 3f
Bvote PROP VSS I = 50u*(1 + 0.5*tanh(10*v(E0P, E0N))*(tanh(10*v(D0P, D0N)) - tanh(10*v(D1P, D1N))))
Rib IB VSS 9k
.ends alex_pd

* rising-edge flop, about 40 ps from clock to Q
.subckt tspc_dff D CK Q VDD VSS
Ain [D CK] [data clock] cmos_in
Aflop data clock NULL NULL stored NULL tspc_flop
Aout [stored] [Q] cmos_out
.ends tspc_dff

* latch, transparent while CK is high
.subckt tspc_latch D CK Q VDD VSS
Ain [D CK] [data enable] cmos_in
Alatch data enable NULL NULL stored NULL tspc_transparent
Aout [stored] [Q] cmos_out
.ends tspc_latch

.subckt cmos_inv A Y VDD VSS
Ain [A] [input] cmos_in
Agate input output inverter_delay
Aout [output] [Y] cmos_out
.ends cmos_inv

.subckt cmos_buf A Y VDD VSS
Ain [A] [input] cmos_in
Agate input output buffer_delay
Aout [output] [Y] cmos_out
.ends cmos_buf

* rising-edge flop on (A1 or A2) and B
.subckt tspc_dff_ao21 A1 A2 B CK Q VDD VSS
Ain [A1 A2 B CK] [first second third clock] cmos_in
Aor [first second] either or_delay
Aand [either third] data and_delay
Aflop data clock NULL NULL stored NULL tspc_flop
Aout [stored] [Q] cmos_out
.ends tspc_dff_ao21

* mirrored outputs, each falling off as its node nears VCC
.subckt bias IB0 IB1 IB2 IB3 IB4 IB5 IB6 IB7 IB8 IB9 IB10 IB11 VCC VDD VSS
B0 VCC IB0 I = 100u*tanh(v(VCC, IB0)/0.2)
B1 VCC IB1 I = 100u*tanh(v(VCC, IB1)/0.2)
B2 VCC IB2 I = 100u*tanh(v(VCC, IB2)/0.2)
B3 VCC IB3 I = 200u*tanh(v(VCC, IB3)/0.2)
B4 VCC IB4 I = 800u*tanh(v(VCC, IB4)/0.2)
B5 VCC IB5 I = 400u*tanh(v(VCC, IB5)/0.2)
B6 VCC IB6 I = 100u*tanh(v(VCC, IB6)/0.2)
B7 VCC IB7 I = 800u*tanh(v(VCC, IB7)/0.2)
B8 VCC IB8 I = 400u*tanh(v(VCC, IB8)/0.2)
B9 VCC IB9 I = 1000u*tanh(v(VCC, IB9)/0.2)
B10 VCC IB10 I = 100u*tanh(v(VCC, IB10)/0.2)
B11 VCC IB11 I = 100u*tanh(v(VCC, IB11)/0.2)
.ends bias
