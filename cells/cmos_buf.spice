* cmos_buf: two-inverter clock driver for one demux8 or divider clock net
.subckt cmos_buf A Y VDD VSS
xmp1 yb A VDD VDD sg13_lv_pmos w=2u l=0.13u     $ about 4 fF on the converter output
xmn1 yb A VSS VSS sg13_lv_nmos w=1u l=0.13u     $ half the pMOS width for equal edges
xmp2 Y yb VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4  $ fan-out of four into about 55 fF of clock gates and wire
xmn2 Y yb VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2  $ half the pMOS width
cyb yb VSS 1f  $ wire between the inverters
.ends cmos_buf
