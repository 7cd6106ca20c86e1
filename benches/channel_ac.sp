Channel AC: photocurrent to load current through diode, bond wire and pad

.include benches/fixtures/channel.spice

* Four copies of the channel, each driven by 1 A AC into its own IPH node.
* The cathode sits on a 2.5 V source (AC ground). The 50 ohm resistor
* stands in for the TIA input and the 150 fF capacitor for pad_esd.
Vcath cath 0 dc 2.5

* bare diode into a short
Ibare 0 iph_bare dc 0 ac 1
Xbare cath a_bare iph_bare pin_diode
Vbare a_bare 0 0

* diode into 50 ohm
Idiode 0 iph_diode dc 0 ac 1
Xdiode cath a_diode iph_diode pin_diode
Rdiode a_diode r_diode 50
Vdiode r_diode 0 0

* diode and bond wire into 50 ohm
Iwire 0 iph_wire dc 0 ac 1
Xwire_diode cath a_wire iph_wire pin_diode
Xwire a_wire p_wire bond_wire
Rwire p_wire r_wire 50
Vwire r_wire 0 0

* diode, bond wire and pad into 50 ohm
Ipad 0 iph_pad dc 0 ac 1
Xpad_diode cath a_pad iph_pad pin_diode
Xpad_wire a_pad p_pad bond_wire
Cpad p_pad 0 150f
Rpad p_pad r_pad 50
Vpad r_pad 0 0

.control
* 250 MHz steps to 250 GHz, so the response lands on the FFT grid of a 4 ns window
ac lin 1001 0 250G
set wr_vecnames
set wr_singlescale
wrdata channel_ac.txt i(vbare) i(vdiode) i(vwire) i(vpad)

* index 20 is 5 GHz on the 250 MHz grid
let diode_loss = -vdb(vbare#branch)[20]
let channel_loss = -vdb(vpad#branch)[20]
echo "diode_loss_5ghz_db = $&diode_loss"
echo "channel_loss_5ghz_db = $&channel_loss"
.endc

.end
