alex_pd current into PROP for no-transition, early and late patterns
.param vh={vcc} vl={vcc-0.35}

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vmd vcc vccd 0

* bias outputs
ibp vcc ibp 400u
ibt vdd ibt 100u

* latch outputs, one pattern a ring period: none, early, late, then the same inverted
vd0p sd0p 0 pwl(0p {vh} 1200p {vh} 1220p {vl})
rd0p sd0p d0p 50
vd0n sd0n 0 pwl(0p {vl} 1200p {vl} 1220p {vh})
rd0n sd0n d0n 50
ve0p se0p 0 pwl(0p {vh} 850p {vh} 870p {vl} 2050p {vl} 2070p {vh})
re0p se0p e0p 50
ve0n se0n 0 pwl(0p {vl} 850p {vl} 870p {vh} 2050p {vh} 2070p {vl})
re0n se0n e0n 50
vd1p sd1p 0 pwl(0p {vh} 500p {vh} 520p {vl} 1700p {vl} 1720p {vh})
rd1p sd1p d1p 50
vd1n sd1n 0 pwl(0p {vl} 500p {vl} 520p {vh} 1700p {vh} 1720p {vl})
rd1n sd1n d1n 50

* device under test, PROP current measured by vprop
xdut d0p d0n e0p e0n d1p d1n pdut ibp vccd 0 alex_pd
vprop prop pdut 0

* the other three detectors see no transition
vhi hi 0 {vcc}
vlo lo 0 {vcc-0.35}
rhi hi dh 50
rlo lo dl 50
xp1 dh dl dh dl dh dl prop ibp vcc 0 alex_pd
xp2 dh dl dh dl dh dl prop ibp vcc 0 alex_pd
xp3 dh dl dh dl dh dl prop ibp vcc 0 alex_pd

* PROP load in ring_tune at band 7, the stages' tuning inputs and steering bases
xt 0 vdd vdd vdd 0 0 0 0 0 0 0 0 0 0 prop tune steerp steern ibt vdd vcc 0 ring_tune
cwp prop 0 20f
xtl1 tune tune 0 0 sg13_hv_nmos w=10u l=1u m=4
xqlp clp steerp slp 0 npn13G2 Nx=4
xqln cln steern sln 0 npn13G2 Nx=4
xrcp vcc clp 0 rppd w=1u l=15u
xrcn vcc cln 0 rppd w=1u l=15u
xrlp slp 0 0 rppd w=1u l=15u
xrln sln 0 0 rppd w=1u l=15u
.option warn=1

.control
tran 0.5p 2.4n
meas tran ia1 avg i(vprop) from=150p to=400p > /dev/null
meas tran ia2 avg i(vprop) from=1350p to=1600p > /dev/null
meas tran ib1 avg i(vprop) from=550p to=800p > /dev/null
meas tran ib2 avg i(vprop) from=1750p to=2000p > /dev/null
meas tran ic1 avg i(vprop) from=950p to=1200p > /dev/null
meas tran ic2 avg i(vprop) from=2150p to=2400p > /dev/null
meas tran vprop avg v(prop) from=150p to=400p > /dev/null
meas tran idut avg i(vmd) from=150p to=400p > /dev/null
let none = (ia1+ia2)/2*1e6
let early = (ib1+ib2)/2*1e6
let late = (ic1+ic2)/2*1e6
let vcef = vcc - v(xdut.efp)
let vcel = v(xdut.a1) - v(xdut.s1)
let vceu = vcc - v(xdut.a1)
let vcemax = maximum(vcef) gt maximum(vcel) ? maximum(vcef) : maximum(vcel)
let vcemax = vcemax gt maximum(vceu) ? vcemax : maximum(vceu)
let itot = (idut + ia1)*1e3
echo "prop_none_ua = $&none"
echo "prop_early_ua = $&early"
echo "prop_late_ua = $&late"
echo "pd_icc_ma = $&itot"
echo "pd_vce_max_v = $&vcemax"
.endc
.end
