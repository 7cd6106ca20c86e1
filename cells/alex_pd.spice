* alex_pd: Alexander phase detector, two Gilbert XORs steering current into PROP, worst Vce 1.16 V typ, 1.08 V fast_hot
.subckt alex_pd D0P D0N E0P E0N D1P D1N PROP IB VCC VSS

* bias
xmb IB IB VSS VSS sg13_hv_nmos w=40u l=1u ; 100 uA from IB, wide for low Vov
xmf1 EFP IB VSS VSS sg13_hv_nmos w=80u l=1u ; 200 uA follower
xmf2 EFN IB VSS VSS sg13_hv_nmos w=80u l=1u ; 200 uA follower
xml1 S1 IB VSS VSS sg13_hv_nmos w=20u l=1u ; 50 uA, one vote (Ip)
xml2 S2 IB VSS VSS sg13_hv_nmos w=20u l=1u ; 50 uA, one vote (Ip)

* E0 level shift for both lower pairs
xqf1 VCC E0P EFP VSS npn13G2 Nx=1 ; one Vbe down
xqf2 VCC E0N EFN VSS npn13G2 Nx=1

* late = D0 xor E0, its true side goes to VCC
xq11 A1 EFP S1 VSS npn13G2 Nx=1 ; Nx=1 at 50 uA
xq12 B1 EFN S1 VSS npn13G2 Nx=1
xq13 PROP D0P A1 VSS npn13G2 Nx=1
xq14 VCC D0N A1 VSS npn13G2 Nx=1
xq15 VCC D0P B1 VSS npn13G2 Nx=1
xq16 PROP D0N B1 VSS npn13G2 Nx=1

* early = E0 xor D1, its true side goes to PROP
xq21 A2 EFP S2 VSS npn13G2 Nx=1
xq22 B2 EFN S2 VSS npn13G2 Nx=1
xq23 VCC D1P A2 VSS npn13G2 Nx=1
xq24 PROP D1N A2 VSS npn13G2 Nx=1
xq25 PROP D1P B2 VSS npn13G2 Nx=1
xq26 VCC D1N B2 VSS npn13G2 Nx=1

* wire loads
cw1 EFP VSS 3f
cw2 EFN VSS 3f
cw3 A1 VSS 2f
cw4 B1 VSS 2f
cw5 A2 VSS 2f
cw6 B2 VSS 2f
.ends alex_pd
