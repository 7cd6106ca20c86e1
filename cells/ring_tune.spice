* ring_tune: band and integral current DACs, proportional load and level shift for the ring, worst Vce 1.01 V slow_cold
.subckt ring_tune BAND3 BAND2 BAND1 BAND0 INT9 INT8 INT7 INT6 INT5 INT4 INT3 INT2 INT1 INT0 PROP TUNE STEERP STEERN IB VDD VCC VSS

* reference, 40 units of 2.5 uA
xmr IB IB VSS VSS sg13_lv_nmos w=1u l=4u m=40 ; diode, IB node at 0.46 V typ

* band DAC, about 8 uA a step, and a standing unit that keeps its mirror out of weak inversion
xmb0 NB0 IB VSS VSS sg13_lv_nmos w=2.8u l=4u m=1 ; band LSB
xmb1 NB1 IB VSS VSS sg13_lv_nmos w=2.8u l=4u m=2
xmb2 NB2 IB VSS VSS sg13_lv_nmos w=2.8u l=4u m=4
xmb3 NB3 IB VSS VSS sg13_lv_nmos w=2.8u l=4u m=8 ; band MSB
xsb0 NBS BAND0 NB0 VSS sg13_lv_nmos w=2u l=0.13u m=1
xsb1 NBS BAND1 NB1 VSS sg13_lv_nmos w=2u l=0.13u m=2
xsb2 NBS BAND2 NB2 VSS sg13_lv_nmos w=2u l=0.13u m=4
xsb3 NBS BAND3 NB3 VSS sg13_lv_nmos w=2u l=0.13u m=8
xmp NBS IB VSS VSS sg13_lv_nmos w=1u l=4u m=3 ; standing 3 units

* band sum mirrored to Y
* The kit's LV PMOS loses most of its current above about 20u a finger (a single 100u finger
* carries what a 4u one should), so these are 10u fingers.
xpb NBS NBS VDD VDD sg13_lv_pmos w=10u l=2u m=10 ; NBS above 0.5 V at band 15
xpbo NBM NBS VDD VDD sg13_lv_pmos w=10u l=2u m=9 ; 0.9 of the sum, top of band 15 near 2.83 GHz at slow_hot
xmbd NBM NBM VSS VSS sg13_lv_nmos w=20u l=4u
xmbo Y NBM VSS VSS sg13_lv_nmos w=20u l=4u

* integral reference, 1.5 band LSBs over 700 units
* Full scale is 2.4 to 2.8 band steps at every corner, so the middle half of each band reaches
* the middle half of the next, and the trained code can sit near mid-range. The step is then
* 75 to 145 ppm of frequency at 2.5 GHz.
* xmi copies the band LSB device. With a 1u unit here, the 2.8u LSB moved 13% against it
* between slow_cold and fast_hot, and the integral range in band steps with it.
* The units are narrow and long because the diode's Vgs is also its Vds. At 1u/4u it fell
* to 36 mV at fast_hot, and the DAC copied the reference 1.5 times over.
xmi NP IB VSS VSS sg13_lv_nmos w=2.8u l=4u
xpi1 NP NP VDD VDD sg13_lv_pmos w=2u l=4u m=4
xpi2 NI NP VDD VDD sg13_lv_pmos w=2u l=4u m=6
xmid NI NI VSS VSS sg13_lv_nmos w=0.5u l=24u m=700 ; 157 mV at fast_hot

* integral DAC
xmi0 NI0 NI VSS VSS sg13_lv_nmos w=0.5u l=24u m=1
xmi1 NI1 NI VSS VSS sg13_lv_nmos w=0.5u l=24u m=2
xmi2 NI2 NI VSS VSS sg13_lv_nmos w=0.5u l=24u m=4
xmi3 NI3 NI VSS VSS sg13_lv_nmos w=0.5u l=24u m=8
xmi4 NI4 NI VSS VSS sg13_lv_nmos w=0.5u l=24u m=16
xmi5 NI5 NI VSS VSS sg13_lv_nmos w=0.5u l=24u m=32
xmi6 NI6 NI VSS VSS sg13_lv_nmos w=0.5u l=24u m=64
xmi7 NI7 NI VSS VSS sg13_lv_nmos w=0.5u l=24u m=128
xmi8 NI8 NI VSS VSS sg13_lv_nmos w=0.5u l=24u m=256
xmi9 NI9 NI VSS VSS sg13_lv_nmos w=0.5u l=24u m=512
xsi0 Y INT0 NI0 VSS sg13_lv_nmos w=0.5u l=0.13u
xsi1 Y INT1 NI1 VSS sg13_lv_nmos w=0.5u l=0.13u
xsi2 Y INT2 NI2 VSS sg13_lv_nmos w=0.5u l=0.13u
xsi3 Y INT3 NI3 VSS sg13_lv_nmos w=0.5u l=0.13u
xsi4 Y INT4 NI4 VSS sg13_lv_nmos w=0.5u l=0.13u
xsi5 Y INT5 NI5 VSS sg13_lv_nmos w=0.5u l=0.13u
xsi6 Y INT6 NI6 VSS sg13_lv_nmos w=0.5u l=0.13u
xsi7 Y INT7 NI7 VSS sg13_lv_nmos w=0.5u l=0.13u
xsi8 Y INT8 NI8 VSS sg13_lv_nmos w=1u l=0.13u
xsi9 Y INT9 NI9 VSS sg13_lv_nmos w=2u l=0.13u

* cascode gate, one HV Vgs above an LV Vgs
xrg VCC VG VSS rhigh w=0.5u l=18u ; about 50 kohm, 20 uA
xmg1 VG VG VGL VSS sg13_hv_nmos w=10u l=0.5u
xmg2 VGL VGL VSS VSS sg13_lv_nmos w=2u l=1u

* DAC sum crosses into VCC under an HV cascode
xmc X VG Y VSS sg13_hv_nmos w=80u l=0.5u ; wide, low Vov at 170 uA
xpx X X VCC VCC sg13_hv_pmos w=20u l=0.5u
xpt TUNE X VCC VCC sg13_hv_pmos w=20u l=0.5u m=4 ; TUNE is 4x X, one share a stage

* fixed share of X
xmx Y IB VSS VSS sg13_lv_nmos w=0.98u l=4u m=4 ; 9.8 uA, band 0 at integral 0 near 2.15 GHz at fast_cold

* PROP load and its reference, matched rppd
* The four detectors sink 200 uA from PROP with no vote and 50 uA more or less a vote.
* REF carries a quarter of that through four times the resistance, so it sits at PROP's
* no-vote level.
xrl VCC PROP VSS rppd w=4u l=6u ; 416 ohm, 21 mV a vote
xrf VCC REF VSS rppd w=1u l=6u ; 4x, drop of the 200 uA mean at 50 uA
xmf NF IB VSS VSS sg13_lv_nmos w=1u l=4u m=20 ; 50 uA
xmcf REF VG NF VSS sg13_hv_nmos w=10u l=0.5u

* followers, one Vbe down to the stages' steering pairs
* Their loads are resistors because a cascode on VG would couple each vote's step into the
* DAC cascode and move TUNE for about 2 ns.
xqp VCC PROP STEERP VSS npn13G2 Nx=1 ; Nx=1 at 55 uA
xqn VCC REF STEERN VSS npn13G2 Nx=1
xrep STEERP VSS VSS rhigh w=0.5u l=11u ; 30 kohm, 55 uA from 1.65 V
xren STEERN VSS VSS rhigh w=0.5u l=11u

* wire loads
cw1 X VSS 5f
cw2 Y VSS 5f
cw3 REF VSS 5f
.ends ring_tune
