* bias_load: stand-in for a block's IB mirror input, about 0.9 V at 100 uA a unit
.subckt bias_load IN VSS units=1
xq IN IN e VSS npn13G2 Nx=1 selft=0 m={units}
xr e VSS VSS rppd w=1u l=5u m={units}
.ends bias_load
