* tspc_dff_ao21: tspc_dff whose input stage takes Q = (A1 or A2) and B, for the divider's state correction
* The input stage is the and-or's complement, so the correction adds no gate to
* the counter's loop. A cmos_oai21 and an inverter before a tspc_dff gave d2 124 ps
* after q1 at slow_hot, and the counter stopped dividing at 2.6 GHz.
.subckt tspc_dff_ao21 A1 A2 B CK Q VDD VSS

* input stage, x = not((A1 or A2) and B) while CK is low; x can only fall while CK is high
xmpb n1 B VDD VDD sg13_lv_pmos w=1.5u l=0.13u    $ B low lifts x alone: three in series at most, so 1.5u
xmpa1 n1 A1 n2 VDD sg13_lv_pmos w=1.5u l=0.13u   $ A1 and A2 both low lift x
xmpa2 n2 A2 VDD VDD sg13_lv_pmos w=1.5u l=0.13u  $ same as xmpa1
xmpck x CK n1 VDD sg13_lv_pmos w=1.5u l=0.13u    $ clocked pull-up, as in tspc_dff
xmnb x B n3 VSS sg13_lv_nmos w=1.0u l=0.13u      $ two in series, twice tspc_dff's 0.5u
xmna1 n3 A1 VSS VSS sg13_lv_nmos w=1.0u l=0.13u  $ same as xmnb
xmna2 n3 A2 VSS VSS sg13_lv_nmos w=1.0u l=0.13u  $ same as xmnb

* precharged stage, evaluates while CK is high, as in tspc_dff
xmp3 y CK VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xmn2 y x n4 VSS sg13_lv_nmos w=1.5u l=0.13u
xmn3 n4 CK VSS VSS sg13_lv_nmos w=1.5u l=0.13u

* output n-latch, as in tspc_dff
xmp4 qb y VDD VDD sg13_lv_pmos w=1.6u l=0.13u
xmn4 qb CK n5 VSS sg13_lv_nmos w=0.9u l=0.13u
xmn5 n5 y VSS VSS sg13_lv_nmos w=0.9u l=0.13u

* output buffer, as in tspc_dff
xmp5 Q qb VDD VDD sg13_lv_pmos w=1.4u l=0.13u
xmn6 Q qb VSS VSS sg13_lv_nmos w=1.0u l=0.13u

* wire loads
cx x VSS 0.7f   $ local, a wider input stage than tspc_dff's
cy y VSS 0.5f   $ local
cqb qb VSS 0.5f $ local
.ends tspc_dff_ao21
