* noise: input-referred noise current at the photocurrent source, to 7.5 GHz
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
noise v(outp, outn) iph dec 50 1e6 7.5e9
setplot noise1
let density = inoise_spectrum * inoise_spectrum
let power = integ(density)
let irn = sqrt(power[length(power) - 1]) * 1e6
echo "irn_ua = $&irn"
setplot noise2
print inoise_total
.endc
.end
