* net_caps test netlist: IN 3.75 fF, OUT 2.5 fF, VSS 2.0 fF, mid 0.25 fF
.subckt amp IN OUT VSS
Xr IN OUT VSS rppd l=1u w=1u b=0
Cw0 IN VSS 1.5f
Cw1 IN OUT 2e-15
Cw2 OUT VSS 0.5fF ; unit after the scale factor
Cw3 in mid
+ 250a
Cw4 mid mid 1f
.ends amp
