* tia_ac: transimpedance and bandwidth from the photocurrent inside the diode
.option warn=1

.include benches/fixtures/channel.spice
.include benches/behavioural/fe_bias.spice

* supplies and bias
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
xbias_tia ibt vcc fe_bias
xbias_dac ibd vcc fe_bias
xbias_lim ibl vcc fe_bias

* diode, bond wire and pad
iph 0 iph dc 0 ac 1
xdiode vcc anode iph pin_diode
xwire anode pad bond_wire
xpad pad inp vcc 0 pad_esd

* DAC at code 32, no light
vcode d5 0 {vdd}
xdac inp inn 0 0 0 d5 0 0 0 0 0 ibd vdd 0 dcr_dac

xtia inp inn outp outn ibt vcc 0 tia
xlim outp outn limp limn ibl vcc 0 lim_input

.control
ac dec 100 10e6 40e9
let zt = db(v(outp) - v(outn))
meas ac zt100 find zt at=100e6
let edge = zt100 - 3
meas ac f3db when zt=edge fall=1
meas ac peak max zt
let bw = f3db / 1e9
let peaking = peak - zt100
echo "zt_dbohm = $&zt100"
echo "bw_ghz = $&bw"
echo "peaking $&peaking dB"
.endc
.end
