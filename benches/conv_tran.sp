cml2cmos at 2.5 GHz on the bias block: clock from a clk_buf, data from a latch-level source
.option warn=1
* A 1 Tohm shunt on every node lets Newton pass the HBT thermal nodes at typ, which gave NaN without it.
.option rshunt=1e12
* The bias block and the converters' references need more Newton iterations at the slow corners.
.option itl1=500 itl2=200

* supplies, measured separately for the converters under test
vccx vccx 0 {vcc}
vccd vccd 0 {vcc}
vddd vddd 0 {vdd}
vddx vddx 0 {vdd}
vddb vddb 0 {vdd}
vddl vddl 0 {vdd}

* bias block, with each output shared as in the lane. scripts/conv_tran.py holds its core and seeds
* the buffers' and converters' references, without which the operating point fails.
xbias ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 vccx vddb 0 bias
* blocks left out, each output a resistor near 0.9 V at its current; IB10 and IB11 stay open
rload0 ib0 0 9k
rload1 ib1 0 9k
rload2 ib2 0 9k
rload3 ib3 0 4.5k
rload5 ib5 0 2.25k
rload6 ib6 0 9k
rload8 ib8 0 2.25k
rload4 ib4 0 1.125k
vdh dh 0 {vcc}
vdl dl 0 {vcc-0.35}

* ring output stand-in, 0.35 V CML with 30 ps edges behind the stage's load resistance
vrp rp 0 pulse({vcc-0.37} {vcc-0.02} 100p 30p 30p 170p 400p)
vrn rn 0 pulse({vcc-0.02} {vcc-0.37} 100p 30p 30p 170p 400p)
rrp rp cinp 120
rrn rn cinn 120
xcb0 cinp cinn ckp ckn ib7 vccx 0 clk_buf
* the seven other phase buffers on IB7, held
xcb1 dh dl cb1p cb1n ib7 vccx 0 clk_buf
xcb2 dh dl cb2p cb2n ib7 vccx 0 clk_buf
xcb3 dh dl cb3p cb3n ib7 vccx 0 clk_buf
xcb4 dl dh cb4p cb4n ib7 vccx 0 clk_buf
xcb5 dl dh cb5p cb5n ib7 vccx 0 clk_buf
xcb6 dl dh cb6p cb6n ib7 vccx 0 clk_buf
xcb7 dl dh cb7p cb7n ib7 vccx 0 clk_buf

* The clock's other load is one latch clock pair, 15 fF a side, and the lane's 10 fF of wire.
* The latch itself is left out, because with it the operating point fails every fallback.
cckp ckp 0 25f
cckn ckn 0 25f
.nodeset v(xcb0.tail)={vcc-1.7} v(xcb0.top)={vcc-0.55} v(ckp)={vcc-0.85} v(ckn)={vcc-0.55}
.nodeset v(xcb0.inp_s)={vcc-1.18} v(xcb0.inn_s)={vcc-0.835}

* clock converter into the lane's trunk and five clock drivers (four demux8 and clk_div)
xclk ckp ckn outc ib9 vccd vddd 0 cml2cmos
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
xdat dinp dinn outd ib9 vccx vddx 0 cml2cmos
cload2 outd 0 10f
xdd outd dd1 vddl 0 cmos_buf
cdd1 dd1 0 6f

* the eight other converters on IB9, held
xcv2 dh dl cv2 ib9 vccx vddb 0 cml2cmos
xcv3 dh dl cv3 ib9 vccx vddb 0 cml2cmos
xcv4 dh dl cv4 ib9 vccx vddb 0 cml2cmos
xcv5 dh dl cv5 ib9 vccx vddb 0 cml2cmos
xcv6 dl dh cv6 ib9 vccx vddb 0 cml2cmos
xcv7 dl dh cv7 ib9 vccx vddb 0 cml2cmos
xcv8 dl dh cv8 ib9 vccx vddb 0 cml2cmos
xcv9 dl dh cv9 ib9 vccx vddb 0 cml2cmos


.tran 0.5p 5n
.control
save all @n.xclk.xmtc.nsg13_lv_nmos[ids] @n.xclk.xmt.nsg13_hv_nmos[ids] @n.xclk.xmpc.nsg13_lv_pmos[ids]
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

* comparator input swing (peak differential), comparator and input tail currents of the clock converter
let cmpin = v(xclk.fp)-v(xclk.fn)
meas tran cmpmax max cmpin from=3.2n to=5n > /dev/null
meas tran cmpmin min cmpin from=3.2n to=5n > /dev/null
let cmpswing = 500*(cmpmax-cmpmin)
let icmpv = @n.xclk.xmtc.nsg13_lv_nmos[ids]
meas tran icmp avg icmpv from=3.2n to=4.8n > /dev/null
let icmpu = icmp*1e6
meas tran vtailc avg v(xclk.tailc) from=3.2n to=4.8n > /dev/null
let itailv = @n.xclk.xmt.nsg13_hv_nmos[ids]
meas tran itail avg itailv from=3.2n to=4.8n > /dev/null
let itailu = itail*1e6
let irefv = @n.xclk.xmpc.nsg13_lv_pmos[ids]
meas tran iref avg irefv from=3.2n to=4.8n > /dev/null
let irefu = iref*1e6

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
let vce = v(vccx)-v(xcb0.inp_s)
meas tran vcek max vce from=0.5n to=5n > /dev/null
if vcek > vcemax
  let vcemax = vcek
end
let vce = v(vccx)-v(xcb0.inn_s)
meas tran vcek max vce from=0.5n to=5n > /dev/null
if vcek > vcemax
  let vcemax = vcek
end
let vce = v(ckn)-v(xcb0.tail)
meas tran vcek max vce from=0.5n to=5n > /dev/null
if vcek > vcemax
  let vcemax = vcek
end
let vce = v(ckp)-v(xcb0.tail)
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
echo "cmp_swing_mv = $&cmpswing"
echo "cmp_current_ua = $&icmpu"
echo "cmp_tail_v = $&vtailc"
echo "input_tail_ua = $&itailu"
echo "reference_ua = $&irefu"
.endc
.end
