cml2cmos at 2.5 GHz: clock from a clk_buf, data from a latch-level source
.option warn=1
* A 1 Tohm shunt on every node lets Newton pass the HBT thermal nodes at typ, which gave NaN without it.
.option rshunt=1e12

* start-up guesses, without which the fast_hot operating point does not converge
.nodeset v(ibb)=0.9 v(ibc)=0.9 v(ibd)=0.9 v(ibl)=0.9 v(xbuf.tail)={vcc-1.7} v(xbuf.top)={vcc-0.55}
.nodeset v(ckp)={vcc-0.85} v(ckn)={vcc-0.55}
.nodeset v(xbuf.inp_s)={vcc-1.18} v(xbuf.inn_s)={vcc-0.835} v(xlat.tailm)={vcc-1.43} v(xlat.tails)={vcc-1.44}
.nodeset v(xlat.mn)={vcc-0.255} v(xlat.edm)={vcc-0.9} v(qn)={vcc-0.33}

* supplies, measured separately for the converters under test
vccx vccx 0 {vcc}
vccd vccd 0 {vcc}
vddd vddd 0 {vdd}
vddx vddx 0 {vdd}
vddl vddl 0 {vdd}

* bias block stand-in
ibb vccx ibb 100u
ibc vccx ibc 100u
ibd vccx ibd 100u

* ring output stand-in, 0.35 V CML with 30 ps edges behind the stage's load resistance
vrp rp 0 pulse({vcc-0.37} {vcc-0.02} 100p 30p 30p 170p 400p)
vrn rn 0 pulse({vcc-0.02} {vcc-0.37} 100p 30p 30p 170p 400p)
rrp rp cinp 120
rrn rn cinn 120
xbuf cinp cinn ckp ckn ibb vccx 0 clk_buf

* the clock's other load, one latch clock pair
xlat dp dn ckp ckn qp qn ibl vccx 0 latch
ibl vccx ibl 100u
vdp dp 0 {vcc-0.02}
vdn dn 0 {vcc-0.42}

* clock converter into the lane's trunk and five clock drivers (four demux8 and clk_div)
xclk ckp ckn outc ibc vccd vddd 0 cml2cmos
cload1 outc 0 20f
xcd1 outc cd1 vddl 0 cmos_buf
xcd2 outc cd2 vddl 0 cmos_buf
xcd3 outc cd3 vddl 0 cmos_buf
xcd4 outc cd4 vddl 0 cmos_buf
xcd5 outc cd5 vddl 0 cmos_buf
ccd1 cd1 0 40f
ccd2 cd2 0 40f
ccd3 cd3 0 40f
ccd4 cd4 0 40f
ccd5 cd5 0 40f

* data converter from a latch-level line at 2.5 Gb/s through the latch's load resistance
vsp sp 0 pulse({vcc-0.37} {vcc-0.02} 100p 20p 20p 380p 800p)
vsn sn 0 pulse({vcc-0.02} {vcc-0.37} 100p 20p 20p 380p 800p)
rsp sp dinp 270
rsn sn dinn 270
cdp dinp 0 30f
cdn dinn 0 30f
xdat dinp dinn outd ibd vccx vddx 0 cml2cmos
cload2 outd 0 10f
xdd outd dd1 vddl 0 cmos_buf
cdd1 dd1 0 6f

.tran 0.5p 5n
.control
run
let ind = v(ckp)-v(ckn)
let dd = v(dinp)-v(dinn)
let half = v(vddd)[0]/2

* clock converter, one period after start-up
meas tran tinr when ind=0 rise=1 td=3.2n > /dev/null
meas tran tinf when ind=0 fall=1 td=$&tinr > /dev/null
meas tran toutr when v(outc)=$&half rise=1 td=$&tinr > /dev/null
meas tran toutf when v(outc)=$&half fall=1 td=$&tinf > /dev/null
meas tran toutr2 when v(outc)=$&half rise=1 td=$&toutf > /dev/null
let trise = toutr-tinr
let tfall = toutf-tinf
let delay = 0.5*(trise+tfall)*1e12
let spread = (trise-tfall)*1e12
let duty = 100*(toutf-toutr)/(toutr2-toutr)

* 20 to 80% edges and swing of the clock converter and of one clock driver behind it
let lo = 0.2*v(vddd)[0]
let hi = 0.8*v(vddd)[0]
meas tran tr20 when v(outc)=$&lo rise=1 td=$&tinr > /dev/null
meas tran tr80 when v(outc)=$&hi rise=1 td=$&tinr > /dev/null
meas tran tf80 when v(outc)=$&hi fall=1 td=$&tinf > /dev/null
meas tran tf20 when v(outc)=$&lo fall=1 td=$&tinf > /dev/null
let crise = (tr80-tr20)*1e12
let cfall = (tf20-tf80)*1e12
meas tran cdmax max v(cd1) from=3.2n to=5n > /dev/null
meas tran cdmin min v(cd1) from=3.2n to=5n > /dev/null
let cdswing = cdmax-cdmin

* data converter
meas tran tdr when dd=0 rise=1 td=3.2n > /dev/null
meas tran tdf when dd=0 fall=1 td=$&tdr > /dev/null
meas tran tdoutr when v(outd)=$&half rise=1 td=$&tdr > /dev/null
meas tran tdoutf when v(outd)=$&half fall=1 td=$&tdf > /dev/null
let ddelay = 0.5*(tdoutr-tdr+tdoutf-tdf)*1e12
let dspread = (tdoutr-tdr-tdoutf+tdf)*1e12
meas tran tdr20 when v(outd)=$&lo rise=1 td=$&tdr > /dev/null
meas tran tdr80 when v(outd)=$&hi rise=1 td=$&tdr > /dev/null
meas tran tdf80 when v(outd)=$&hi fall=1 td=$&tdf > /dev/null
meas tran tdf20 when v(outd)=$&lo fall=1 td=$&tdf > /dev/null
let drise = (tdr80-tdr20)*1e12
let dfall = (tdf20-tdf80)*1e12

meas tran icc avg i(vccd) from=3.2n to=4.8n > /dev/null
meas tran idd avg i(vddd) from=3.2n to=4.8n > /dev/null
meas tran iddx avg i(vddx) from=3.2n to=4.8n > /dev/null
let iccu = -icc*1e6
let iddu = -idd*1e6
let iddxu = -iddx*1e6
* worst Vce of the clock and data converters
let vcemax = 0
let vce = v(xclk.an)-v(xclk.taila)
meas tran vcek max vce from=0.5n to=5n > /dev/null
if vcek > vcemax
  let vcemax = vcek
end
let vce = v(xclk.ap)-v(xclk.taila)
meas tran vcek max vce from=0.5n to=5n > /dev/null
if vcek > vcemax
  let vcemax = vcek
end
let vce = v(vccd)-v(xclk.erep)
meas tran vcek max vce from=0.5n to=5n > /dev/null
if vcek > vcemax
  let vcemax = vcek
end
let vce = v(vccd)-v(xclk.ep)
meas tran vcek max vce from=0.5n to=5n > /dev/null
if vcek > vcemax
  let vcemax = vcek
end
let vce = v(vccd)-v(xclk.en)
meas tran vcek max vce from=0.5n to=5n > /dev/null
if vcek > vcemax
  let vcemax = vcek
end
let vce = v(xdat.an)-v(xdat.taila)
meas tran vcek max vce from=0.5n to=5n > /dev/null
if vcek > vcemax
  let vcemax = vcek
end
let vce = v(xdat.ap)-v(xdat.taila)
meas tran vcek max vce from=0.5n to=5n > /dev/null
if vcek > vcemax
  let vcemax = vcek
end
let vce = v(vccx)-v(xdat.ep)
meas tran vcek max vce from=0.5n to=5n > /dev/null
if vcek > vcemax
  let vcemax = vcek
end
let vce = v(vccx)-v(xdat.en)
meas tran vcek max vce from=0.5n to=5n > /dev/null
if vcek > vcemax
  let vcemax = vcek
end
echo "conv_worst_vce_v = $&vcemax"

* worst Vce of the clk_buf
let vcemax = 0
let vce = v(vccx)-v(xbuf.inp_s)
meas tran vcek max vce from=0.5n to=5n > /dev/null
if vcek > vcemax
  let vcemax = vcek
end
let vce = v(vccx)-v(xbuf.inn_s)
meas tran vcek max vce from=0.5n to=5n > /dev/null
if vcek > vcemax
  let vcemax = vcek
end
let vce = v(ckn)-v(xbuf.tail)
meas tran vcek max vce from=0.5n to=5n > /dev/null
if vcek > vcemax
  let vcemax = vcek
end
let vce = v(ckp)-v(xbuf.tail)
meas tran vcek max vce from=0.5n to=5n > /dev/null
if vcek > vcemax
  let vcemax = vcek
end
echo "buf_worst_vce_v = $&vcemax"

* highest gate level on the thin-oxide comparator
let lvmax = 0
foreach node xclk.fp xclk.fn xdat.fp xdat.fn
  meas tran vk max v($node) from=0.5n to=5n > /dev/null
  if vk > lvmax
    let lvmax = vk
  end
end
echo "conv_lv_gate_max_v = $&lvmax"

echo "delay_ps = $&delay"
echo "spread_ps = $&spread"
echo "duty_pct = $&duty"
echo "rise_ps = $&crise"
echo "fall_ps = $&cfall"
echo "driver_swing_v = $&cdswing"
echo "data_delay_ps = $&ddelay"
echo "data_spread_ps = $&dspread"
echo "data_rise_ps = $&drise"
echo "data_fall_ps = $&dfall"
echo "icc_ua = $&iccu"
echo "idd_ua = $&iddu"
echo "data_idd_ua = $&iddxu"
.endc
.end
