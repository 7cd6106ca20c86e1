* tspc_dff: true single-phase-clock flip-flop, rising edge, with a buffered output
.subckt tspc_dff D CK Q VDD VSS

* input p-latch, transparent while CK is low
xmp1 n1 D VDD VDD sg13_lv_pmos w=1.0u l=0.13u  $ two pMOS in series charge x, so twice the nMOS width
xmp2 x CK n1 VDD sg13_lv_pmos w=1.0u l=0.13u   $ same as xmp1
xmn1 x D VSS VSS sg13_lv_nmos w=0.5u l=0.13u   $ single pull-down, keeps the D input load small

* precharged stage, evaluates while CK is high
xmp3 y CK VDD VDD sg13_lv_pmos w=1.0u l=0.13u  $ must restore y within the low phase of a 2.7 GHz clock at slow_hot
xmn2 y x n2 VSS sg13_lv_nmos w=1.5u l=0.13u    $ the y discharge sets the falling clock-to-q delay
xmn3 n2 CK VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ same as xmn2

* output n-latch
xmp4 qb y VDD VDD sg13_lv_pmos w=1.6u l=0.13u  $ must lift qb quickly once y falls
xmn4 qb CK n3 VSS sg13_lv_nmos w=0.9u l=0.13u  $ series pair for the rising clock-to-q delay
xmn5 n3 y VSS VSS sg13_lv_nmos w=0.9u l=0.13u  $ same as xmn4, limited by the load on y

* output buffer, so the stored node never sees the load
xmp5 Q qb VDD VDD sg13_lv_pmos w=1.4u l=0.13u  $ drives a next flop and about 5 fF of wire
xmn6 Q qb VSS VSS sg13_lv_nmos w=1.0u l=0.13u  $ a little over half the pMOS width for equal edges

* wire loads
cx x VSS 0.5f   $ local
cy y VSS 0.5f   $ local
cqb qb VSS 0.5f $ local
.ends tspc_dff
