* cmos_oai21: Y = not((A1 or A2) and B), for the divider's state correction
.subckt cmos_oai21 A1 A2 B Y VDD VSS
xmp1 Y A1 p1 VDD sg13_lv_pmos w=1.6u l=0.13u   $ series pair, twice the single pMOS
xmp2 p1 A2 VDD VDD sg13_lv_pmos w=1.6u l=0.13u $ same as xmp1
xmp3 Y B VDD VDD sg13_lv_pmos w=0.8u l=0.13u   $ single pull-up
xmn1 Y B n1 VSS sg13_lv_nmos w=0.8u l=0.13u    $ series with the parallel pair
xmn2 n1 A1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u $ same as xmn1
xmn3 n1 A2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u $ same as xmn1
.ends cmos_oai21
