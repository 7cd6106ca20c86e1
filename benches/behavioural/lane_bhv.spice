* Behavioural stand-ins for lane bring-up, one per leaf block, with the cells' ports.
* Never used by a bench that signoff judges.

.subckt pad_esd PAD CORE VCC VSS
Cpad PAD VSS 150f
Rlink PAD CORE 1
.ends pad_esd

* inverting TIA: 1 kohm, 7.5 GHz, input held near 0.9 V by 40 ohm
.subckt tia INP INN OUTP OUTN IB VCC VSS
Vsp INP sp 0
Rinp sp vin 40
Vin vin VSS 0.9
Vsn INN sn 0
Rinn sn vin 40
Bp op VSS V = 1.25 - 1000*i(Vsp)
Rp op OUTP 100
Cp OUTP VSS 212f
Bn on VSS V = 1.25 - 1000*i(Vsn)
Rn on OUTN 1k
Cn OUTN VSS 1.6p
Rib IB VSS 8k
.ends tia

.subckt dcr_dac INP INN D8 D7 D6 D5 D4 D3 D2 D1 D0 IB VDD VSS
Bsink INP VSS I = 1.5u*((v(D0)>0.6)*1 + (v(D1)>0.6)*2 + (v(D2)>0.6)*4 + (v(D3)>0.6)*8 + (v(D4)>0.6)*16
+ + (v(D5)>0.6)*32 + (v(D6)>0.6)*64 + (v(D7)>0.6)*128 + (v(D8)>0.6)*256)
Iped INN VSS 48.75u
Rib IB VSS 8k
.ends dcr_dac

.subckt lim_input INP INN OUTP OUTN IB VCC VSS
Bp op VSS V = v(VCC) - 0.2 - 0.2*tanh(1.6*(v(INP)-v(INN))/0.4)
Bn on VSS V = v(VCC) - 0.2 + 0.2*tanh(1.6*(v(INP)-v(INN))/0.4)
Rp op OUTP 100
Rn on OUTN 100
Cp OUTP VSS 80f
Cn OUTN VSS 80f
Rib IB VSS 8k
.ends lim_input

.subckt lim_stage INP INN OUTP OUTN IB VCC VSS
Bp op VSS V = v(VCC) - 0.2 - 0.2*tanh(3.2*(v(INP)-v(INN))/0.4)
Bn on VSS V = v(VCC) - 0.2 + 0.2*tanh(3.2*(v(INP)-v(INN))/0.4)
Rp op OUTP 100
Rn on OUTN 100
Cp OUTP VSS 80f
Cn OUTN VSS 80f
Rib IB VSS 8k
.ends lim_stage

* master-slave sampler: master tracks while the clock is low, slave while high
.subckt latch DP DN CKP CKN QP QN IB VCC VSS
Bm m VSS V = (v(CKP) < v(CKN)) ? tanh(20*(v(DP)-v(DN))) : v(mh)
Rm m mh 1k
Cm mh VSS 5f
Bs s VSS V = (v(CKP) > v(CKN)) ? v(mh) : v(sh)
Rs s sh 1k
Cs sh VSS 5f
Bp op VSS V = v(VCC) - 0.2 + 0.2*tanh(4*v(sh))
Bn on VSS V = v(VCC) - 0.2 - 0.2*tanh(4*v(sh))
Rp op QP 100
Rn on QN 100
Cp QP VSS 50f
Cn QN VSS 50f
Rib IB VSS 8k
.ends latch

.subckt clk_buf INP INN OUTP OUTN IB VCC VSS
Bp op VSS V = v(VCC) - 0.2 + 0.2*tanh(8*(v(INP)-v(INN)))
Bn on VSS V = v(VCC) - 0.2 - 0.2*tanh(8*(v(INP)-v(INN)))
Rp op OUTP 100
Rn on OUTN 100
Cp OUTP VSS 50f
Cn OUTN VSS 50f
Rib IB VSS 8k
.ends clk_buf

.subckt cml2cmos INP INN OUT IB VCC VDD VSS
Bo o VSS V = v(VDD)*(0.5 + 0.5*tanh(20*(v(INP)-v(INN))))
Ro o OUT 200
Co OUT VSS 50f
Rib IB VSS 8k
.ends cml2cmos

* delay stage whose delay falls as TUNE current rises: the load capacitance is
* the control
.subckt ring_stage INP INN OUTP OUTN TUNE IB VCC VSS
Vt TUNE tq 0.9
Rt tq VSS 1e9
Bp op VSS V = v(VCC) - 0.2 - 0.2*tanh(6*(v(INP)-v(INN)))
Bn on VSS V = v(VCC) - 0.2 + 0.2*tanh(6*(v(INP)-v(INN)))
Rp op OUTP R = 1000/(1 + 2000*abs(i(Vt)))
Rn on OUTN R = 1000/(1 + 2000*abs(i(Vt)))
Cp OUTP VSS 40f
Cn OUTN VSS 40f
Rib IB VSS 8k
.ends ring_stage

.subckt ring_tune BAND3 BAND2 BAND1 BAND0 INT9 INT8 INT7 INT6 INT5 INT4 INT3 INT2 INT1 INT0 PROP TUNE IB VDD VCC VSS
Vp PROP pj 0.9
Rpj pj VSS 1e9
Bt TUNE VSS I = 4*(100u + 20u*((v(BAND3)>0.6)*8 + (v(BAND2)>0.6)*4 + (v(BAND1)>0.6)*2 + (v(BAND0)>0.6))
+ + 0.05u*((v(INT9)>0.6)*512 + (v(INT8)>0.6)*256 + (v(INT7)>0.6)*128 + (v(INT6)>0.6)*64 + (v(INT5)>0.6)*32
+ + (v(INT4)>0.6)*16 + (v(INT3)>0.6)*8 + (v(INT2)>0.6)*4 + (v(INT1)>0.6)*2 + (v(INT0)>0.6)) - i(Vp))
Rib IB VSS 8k
.ends ring_tune

* early/late vote: current out of PROP is Ip times (xor(D0,E0) - xor(E0,D1))
.subckt alex_pd D0P D0N E0P E0N D1P D1N PROP IB VCC VSS
Bv PROP VSS I = 2u*(((v(D0P)>v(D0N)) != (v(E0P)>v(E0N))) - ((v(E0P)>v(E0N)) != (v(D1P)>v(D1N))))
Rib IB VSS 8k
.ends alex_pd

.subckt tspc_dff D CK Q VDD VSS
Bm m VSS V = (v(CK) < 0.6) ? v(D) : v(mh)
Rm m mh 1k
Cm mh VSS 5f
Bs s VSS V = (v(CK) > 0.6) ? v(mh) : v(sh)
Rs s sh 1k
Cs sh VSS 5f
Bq q VSS V = v(VDD)*(0.5 + 0.5*tanh(20*(v(sh)-0.6)))
Rq q Q 100
Cq Q VSS 10f
.ends tspc_dff

.subckt bias IB0 IB1 IB2 IB3 IB4 IB5 IB6 IB7 IB8 IB9 IB10 IB11 VCC VDD VSS
I0 VCC IB0 100u
I1 VCC IB1 100u
I2 VCC IB2 100u
I3 VCC IB3 200u
I4 VCC IB4 800u
I5 VCC IB5 400u
I6 VCC IB6 100u
I7 VCC IB7 800u
I8 VCC IB8 400u
I9 VCC IB9 1000u
R10 IB10 VSS 1k
R11 IB11 VSS 1k
.ends bias
