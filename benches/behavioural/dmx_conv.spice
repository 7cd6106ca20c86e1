* dmx_conv: cml2cmos stand-in, a small inverter fed by an inverted 30 ps source
.subckt dmx_conv IN OUT VDD VSS
xmp1 OUT IN VDD VDD sg13_lv_pmos w=2u l=0.13u
xmn1 OUT IN VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends dmx_conv
