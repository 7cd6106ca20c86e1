* ring_tune: band and integral current DACs and proportional summing node for the ring
.subckt ring_tune BAND3 BAND2 BAND1 BAND0 INT9 INT8 INT7 INT6 INT5 INT4 INT3 INT2 INT1 INT0 PROP TUNE IB VDD VCC VSS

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

* band sum mirrored to Y, and a twenty-fifth of it to the integral reference
xpb NBS NBS VDD VDD sg13_lv_pmos w=100u l=2u ; wide, keeps NBS above 0.35 V
xpbo NBM NBS VDD VDD sg13_lv_pmos w=100u l=2u
xpbi NI NBS VDD VDD sg13_lv_pmos w=4u l=2u ; 1/25 of the band sum
xmbd NBM NBM VSS VSS sg13_lv_nmos w=20u l=4u
xmbo Y NBM VSS VSS sg13_lv_nmos w=20u l=4u

* integral reference, a fixed 17 uA plus a twenty-fifth of the band current, over 2800 units
* The integral step then grows with the band, so that it stays near 90 ppm of frequency
* across the ring's tuning curve while the integral range still spans a band step.
xmi NP IB VSS VSS sg13_lv_nmos w=1u l=4u
xpi1 NP NP VDD VDD sg13_lv_pmos w=2u l=4u
xpi2 NI NP VDD VDD sg13_lv_pmos w=2u l=4u m=5
xmid NI NI VSS VSS sg13_lv_nmos w=1u l=4u m=2800 ; integral unit near 9 nA at band 0

* integral DAC
xmi0 NI0 NI VSS VSS sg13_lv_nmos w=1u l=4u m=1
xmi1 NI1 NI VSS VSS sg13_lv_nmos w=1u l=4u m=2
xmi2 NI2 NI VSS VSS sg13_lv_nmos w=1u l=4u m=4
xmi3 NI3 NI VSS VSS sg13_lv_nmos w=1u l=4u m=8
xmi4 NI4 NI VSS VSS sg13_lv_nmos w=1u l=4u m=16
xmi5 NI5 NI VSS VSS sg13_lv_nmos w=1u l=4u m=32
xmi6 NI6 NI VSS VSS sg13_lv_nmos w=1u l=4u m=64
xmi7 NI7 NI VSS VSS sg13_lv_nmos w=1u l=4u m=128
xmi8 NI8 NI VSS VSS sg13_lv_nmos w=1u l=4u m=256
xmi9 NI9 NI VSS VSS sg13_lv_nmos w=1u l=4u m=512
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

* PROP source, 450 uA: 200 uA mean of four alex_pd plus 250 uA for the common gate
xmf NF IB VSS VSS sg13_lv_nmos w=1u l=4u m=4
xmcf PF VG NF VSS sg13_hv_nmos w=10u l=0.5u
xpfd PF PF VCC VCC sg13_hv_pmos w=10u l=0.5u
xpf PROP PF VCC VCC sg13_hv_pmos w=10u l=0.5u m=45 ; 45x 10 uA

* common-gate bias holds PROP 0.3 V below VCC
xrr VCC RR VSS rhigh w=0.5u l=11u ; 30 kohm, 0.3 V at 10 uA
xpr VCG VCG RR VCC sg13_hv_pmos w=4u l=0.5u
xmcr VCG VG NR VSS sg13_hv_nmos w=10u l=0.5u
xmr2 NR IB VSS VSS sg13_lv_nmos w=1u l=4u m=4

* common gate and 1/28 return into X
xpcg Z VCG PROP VCC sg13_hv_pmos w=4u l=0.5u m=25 ; 25x replica density
xmz Z Z VSS VSS sg13_hv_nmos w=10u l=1u m=28 ; 28:1 return
xmzo X Z VSS VSS sg13_hv_nmos w=10u l=1u

* wire loads
cw1 X VSS 5f
cw2 Z VSS 5f
cw3 Y VSS 5f
.ends ring_tune
