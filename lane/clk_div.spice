* clk_div: phase-6 clock to clk_word (ring/8) and clk_out (ring/16), with a phase-2 copy of clk_word
* The /8 is a synchronous Johnson counter, so clk_word leaves one flop delay
* after the phase-6 edge at every corner. d2 = q1 and (q0 or q2) instead of
* q1 flushes the illegal states within five clocks, so no reset is needed.
.subckt clk_div CK6 CK2 CKW CKW2 CKO VDD VSS

* input clock drivers
xbuf6 CK6 ckl6 VDD VSS cmos_buf
xbuf2 CK2 ckl2 VDD VSS cmos_buf

* self-correcting Johnson counter, ring/8
xj0 d0 ckl6 q0 VDD VSS tspc_dff
xj1 q0 ckl6 q1 VDD VSS tspc_dff
xj2 d2 ckl6 q2 VDD VSS tspc_dff
xj3 q2 ckl6 q3 VDD VSS tspc_dff
xinv0 q3 d0 VDD VSS cmos_inv
xfix q0 q2 q1 d2n VDD VSS cmos_oai21
xinv2 d2n d2 VDD VSS cmos_inv

* Word clock moved onto phase 2. q1 is sampled because it settled a whole
* ring period before the phase-2 edge, where q2 and q3 settle only just before.
xrt2 q1 ckl2 w2 VDD VSS tspc_dff

* clk_out, ring/16
xt16 d16 CKW q16 VDD VSS tspc_dff
xinv16 q16 d16 VDD VSS cmos_inv

* output drivers
xbufw q3 CKW VDD VSS cmos_buf
xbufw2 w2 CKW2 VDD VSS cmos_buf
xbufo q16 CKO VDD VSS cmos_buf

* wire loads
cck6 ckl6 VSS 8f  $ counter clock, four flops
cck2 ckl2 VSS 3f  $ one flop
cq3 q3 VSS 3f    $ counter output to two loads
cd0 d0 VSS 2f    $ feedback
cd2 d2 VSS 2f    $ feedback
cw2 w2 VSS 2f    $ local
cq16 q16 VSS 2f  $ local
.ends clk_div
