Channel pulse response: one 100 ps bit of 50 uA through diode, bond wire and pad

.include benches/fixtures/channel.spice

* The same four channels as the AC deck. Each is driven by the same bit:
* linear edges of 33.3 ps from 0 to 100% (20 ps from 20 to 80%), centred
* on 100 ps and 200 ps. Vsense reads the drive current of the first copy.
Vcath cath 0 dc 2.5

* bare diode into a short
Ibare 0 d_bare pwl(0 0 83.333p 0 116.667p 50u 183.333p 50u 216.667p 0)
Vsense d_bare iph_bare 0
Xbare cath a_bare iph_bare pin_diode
Vbare a_bare 0 0

* diode into 50 ohm
Idiode 0 iph_diode pwl(0 0 83.333p 0 116.667p 50u 183.333p 50u 216.667p 0)
Xdiode cath a_diode iph_diode pin_diode
Rdiode a_diode r_diode 50
Vdiode r_diode 0 0

* diode and bond wire into 50 ohm
Iwire 0 iph_wire pwl(0 0 83.333p 0 116.667p 50u 183.333p 50u 216.667p 0)
Xwire_diode cath a_wire iph_wire pin_diode
Xwire a_wire p_wire bond_wire
Rwire p_wire r_wire 50
Vwire r_wire 0 0

* diode, bond wire and pad into 50 ohm
Ipad 0 iph_pad pwl(0 0 83.333p 0 116.667p 50u 183.333p 50u 216.667p 0)
Xpad_diode cath a_pad iph_pad pin_diode
Xpad_wire a_pad p_pad bond_wire
Cpad p_pad 0 150f
Rpad p_pad r_pad 50
Vpad r_pad 0 0

.control
tran 0.5p 4n 0 0.5p
set wr_vecnames
set wr_singlescale
wrdata channel_tran.txt i(vsense) i(vbare) i(vdiode) i(vwire) i(vpad)

let peak = 1e6 * maximum(i(vpad))
echo "channel_pulse_peak_ua = $&peak"
.endc

.end
