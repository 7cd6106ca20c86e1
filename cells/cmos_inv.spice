* cmos_inv: small inverter for divider feedback and local clock phases
.subckt cmos_inv A Y VDD VSS
xmp1 Y A VDD VDD sg13_lv_pmos w=1.0u l=0.13u  $ drives one flop input and local wire
xmn1 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ half the pMOS width for equal edges
.ends cmos_inv
