One cml2cmos with its input held, for its reference's and replica's operating point

.include supplies.spice
.include levels.spice
ib vcc ib 100u
xcv dh dl out ib vcc vdd 0 cml2cmos

.control
.endc
.end
