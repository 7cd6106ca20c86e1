* cml2cmos: CML to 1.2 V CMOS on the bias block's bandgap current, worst Vce 1.50 V (fast_cold), 1.27 V (fast_hot)
.subckt cml2cmos INP INN OUT IB VCC VDD VSS

* Every HBT here has self-heating off. None dissipates more than about 0.1 mW, under 1 K
* in npn13G2's 11 kK/W, and with ten converters beside the bias block the thermal nodes
* took the operating point to NaN.

* IB is the bias block's bandgap line, Vbe/R plus a PTAT share over rppd. The input swing,
* tail current into an rppd load, then holds in volts, and every current follows only the
* rppd sheet (-12% to +15% over the corners). The PTAT line lost a third of the swing and
* of the comparator current in the cold.

* IB input and mirrors, 10 uA a unit
xmnb IB IB VSS VSS sg13_hv_nmos w=4u l=2u m=10        $ 100 uA from IB9
xmnq pq IB VSS VSS sg13_hv_nmos w=4u l=2u             $ 10 uA turned up to the VDD side
xmpq pq pq VDD VDD sg13_lv_pmos w=4u l=1u
xmpc nc pq VDD VDD sg13_lv_pmos w=4u l=1u             $ 10 uA into the comparator tails' diode
* The tails sit at 0.15 to 0.19 V, near triode, and take about 7% less than the
* ratio at the slow corners. A reference under a replica of a comparator input made up
* for that, but the ring deck's operating point at slow_cold failed with it.
xmnc nc nc VSS VSS sg13_lv_nmos w=4u l=1u

* input stage, latch-level and clk_buf-level inputs to one level near VCC
xmt taila IB VSS VSS sg13_hv_nmos w=4u l=2u m=18    $ 180 uA; with 150 uA the clock's duty at slow_hot was 30%
xq1i an INP taila VSS npn13G2 Nx=1 selft=0
xq2i ap INN taila VSS npn13G2 Nx=1 selft=0
xr1 VCC ap VSS rppd w=0.5u l=4u                     $ 0.38 V swing, 0.32 to 0.34 V at the comparator at every corner
xr2 VCC an VSS rppd w=0.5u l=4u

* common-mode replica
* The replica follower carries only the shift current, a third of a real follower's, so
* its resistor drops 35 mV more than the input stage's mean to make up the Vbe.
xmrc crep IB VSS VSS sg13_hv_nmos w=4u l=2u m=3     $ 30 uA
xrr VCC crep VSS rppd w=0.5u l=13u
xqr VCC crep erep VSS npn13G2 Nx=1 selft=0
xrlr erep fref VSS rppd w=0.5u l=13u b=3
xmfr fref fref srep VSS sg13_lv_nmos w=0.5u l=0.13u   $ a comparator input's current density
xrtr srep VSS VSS rppd w=0.5u l=22u

* followers and level shift
* The shift current (VCC - Vbe - Vgs)/R still moves with the corner, from 14 to 30 uA,
* but it only places the comparator's common mode one Vgs plus 0.15 to 0.3 V up.
xq3 VCC ap ep VSS npn13G2 Nx=1 selft=0
xq4 VCC an en VSS npn13G2 Nx=1 selft=0
* The follower's own sink sets the falling edge. 40 uA slewed 0.3 V in 150 ps at
* slow_cold and the clock converter stopped.
xmsp ep IB VSS VSS sg13_hv_nmos w=1u l=0.5u m=5     $ about 77 uA
xmsn en IB VSS VSS sg13_hv_nmos w=1u l=0.5u m=5
xrlp ep fp VSS rppd w=0.5u l=13u b=3                $ 28 k
xrln en fn VSS rppd w=0.5u l=13u b=3
xmfp fp fref sp VSS sg13_lv_nmos w=0.5u l=0.13u
xmfn fn fref sn VSS sg13_lv_nmos w=0.5u l=0.13u
xrtp sp VSS VSS rppd w=0.5u l=22u
xrtn sn VSS VSS rppd w=0.5u l=22u
* edges bypass the shift resistors
xcp ep fp cap_cmim w=6u l=6u
xcn en fn cap_cmim w=6u l=6u

* comparator, two mirror halves with their inputs swapped
* A mirror comparator's output rises and falls at different speeds, since only one edge
* waits for the diode node. With the halves swapped each clock edge has one fast and one
* slow half, and the cross-coupled pairs below hold the two paths complementary.
xmn1 d1 fp tailc VSS sg13_lv_nmos w=2u l=0.13u
xmn2 y fn tailc VSS sg13_lv_nmos w=2u l=0.13u
xmtc tailc nc VSS VSS sg13_lv_nmos w=4u l=1u m=20   $ 200 uA
xmp1 d1 d1 VDD VDD sg13_lv_pmos w=3u l=0.13u
xmp2 y d1 VDD VDD sg13_lv_pmos w=3u l=0.13u
xmn3 d2 fn taild VSS sg13_lv_nmos w=2u l=0.13u
xmn4 z fp taild VSS sg13_lv_nmos w=2u l=0.13u
xmtd taild nc VSS VSS sg13_lv_nmos w=4u l=1u m=20   $ 200 uA
xmp3 d2 d2 VDD VDD sg13_lv_pmos w=3u l=0.13u
xmp4 z d2 VDD VDD sg13_lv_pmos w=3u l=0.13u

* first inverters, small to keep the comparator fast
xmn5 yb y VSS VSS sg13_lv_nmos w=1u l=0.13u
xmp5 yb y VDD VDD sg13_lv_pmos w=2u l=0.13u
xmn7 zb z VSS VSS sg13_lv_nmos w=1u l=0.13u
xmp7 zb z VDD VDD sg13_lv_pmos w=2u l=0.13u
* cross-coupled pair, weak
* About 1.4 times wider, both pairs held their state and the output stopped at slow_hot.
* At 0.35u and 0.7u the clock's duty at slow MOS and -40 C with fast passives was 55.5%.
xmn8 yb zb VSS VSS sg13_lv_nmos w=0.25u l=0.13u
xmp8 yb zb VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmn9 zb yb VSS VSS sg13_lv_nmos w=0.25u l=0.13u
xmp9 zb yb VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* second inverters
* The nMOS (2.5u against 4u of pMOS) is the stronger, which makes up for the trunk driver's
* later rise. With 2.5u and 5u the duty was 38% at slow_hot, and with 3u and 4u 54 to 55%
* at slow MOS in the cold.
xmn11 yc yb VSS VSS sg13_lv_nmos w=2.5u l=0.13u
xmp11 yc yb VDD VDD sg13_lv_pmos w=4u l=0.13u
xmn12 zc zb VSS VSS sg13_lv_nmos w=2.5u l=0.13u
xmp12 zc zb VDD VDD sg13_lv_pmos w=4u l=0.13u
* second cross-coupled pair
xmn13 yc zc VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xmp13 yc zc VDD VDD sg13_lv_pmos w=1.6u l=0.13u
xmn14 zc yc VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xmp14 zc yc VDD VDD sg13_lv_pmos w=1.6u l=0.13u

* output driver into a clock trunk of about 40 fF, in phase with y
* pMOS twice the nMOS
xmn6 OUT zc VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
xmp6 OUT zc VDD VDD sg13_lv_pmos w=12u l=0.13u ng=2
* dummy driver, the same gate load on yc
xmn10 yd yc VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
xmp10 yd yc VDD VDD sg13_lv_pmos w=12u l=0.13u ng=2

* wire loads
cw1 ap VSS 2f
cw2 an VSS 2f
cw3 fp VSS 2f
cw4 fn VSS 2f
cw5 d1 VSS 1f
cw6 y VSS 1f
cw7 yb VSS 1f
cw8 d2 VSS 1f
cw9 z VSS 1f
cw10 zb VSS 1f
cw11 yc VSS 1f
cw12 zc VSS 1f
.ends cml2cmos
