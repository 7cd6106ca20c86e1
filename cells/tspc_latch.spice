* tspc_latch: single-phase latch, transparent while CK is high, with a buffered output
.subckt tspc_latch D CK Q VDD VSS

* input stage, x = not D while CK is high, and x can only rise while CK is low
xmp1 x D VDD VDD sg13_lv_pmos w=1.0u l=0.13u   $ single pull-up
xmn1 x CK n1 VSS sg13_lv_nmos w=1.5u l=0.13u   $ series pair, wider for a quick fall after the opening edge
xmn2 n1 D VSS VSS sg13_lv_nmos w=1.5u l=0.13u  $ same as xmn1

* second stage, y = not x while CK is high, and y can only rise while CK is low
xmp2 y x VDD VDD sg13_lv_pmos w=1.6u l=0.13u   $ single pull-up, sets the rising delay
xmn3 y CK n2 VSS sg13_lv_nmos w=1.5u l=0.13u   $ series pair, as wide as xmn1
xmn4 n2 x VSS VSS sg13_lv_nmos w=1.5u l=0.13u  $ same as xmn3

* Output buffer, so the stored node never sees the load. Its two small stages
* also delay Q after the opening edge, which is the hold margin of a flop
* that samples Q on the same clock.
xmp5 qb y VDD VDD sg13_lv_pmos w=1.0u l=0.13u  $ light load on the stored node
xmn5 qb y VSS VSS sg13_lv_nmos w=0.7u l=0.13u  $ a little over half the pMOS width
xmp6 Q qb VDD VDD sg13_lv_pmos w=1.6u l=0.13u  $ drives a flop input and about 3 fF of wire
xmn6 Q qb VSS VSS sg13_lv_nmos w=0.8u l=0.13u  $ half the pMOS width

* wire loads
cx x VSS 0.5f   $ local
cy y VSS 0.5f   $ local
cqb qb VSS 0.5f $ local
.ends tspc_latch
