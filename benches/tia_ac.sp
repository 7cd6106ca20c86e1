* tia_ac: transimpedance and bandwidth from the photocurrent inside the diode
.option warn=1

.include benches/fixtures/channel.spice

* supplies and bias
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
xbias ibt ibd ibl ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 vcc vdd 0 bias
* unused bias outputs into their blocks' mirror-input level
rib3 ib3 0 4.5k
rib4 ib4 0 1.1k
rib5 ib5 0 2.2k
rib6 ib6 0 9k
rib7 ib7 0 1.1k
rib8 ib8 0 2.2k
rib9 ib9 0 900
rib10 ib10 0 9k
rib11 ib11 0 9k
* the bias core starts from near its solution, or the operating point fails
.nodeset v(xbias.base)=0.8 v(xbias.c1)=0.6 v(xbias.c2)=0.62 v(xbias.kick)=1.15 v(xbias.n1)=0.42
.nodeset v(xbias.s2)=0.35 v(xbias.s3)=0.35 v(xbias.g1)={vcc-0.93} v(xbias.g2)={vcc-1.29} v(xbias.h0)={vcc-0.25}
.nodeset v(xbias.gz)={vcc-0.93} v(xbias.hz)={vcc-0.25} v(xbias.hsz)={vcc-0.1}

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
echo "peaking_db = $&peaking"
.endc
.end
