* clk_div: capture clock of lines 0 to 3 to clk_word (ring/8) and clk_out (ring/16), with a copy of clk_word on the other capture clock half a ring period later
* CK5 and CK1 keep the names of the phases that first fed them. In the lane they
* take phases 6 and 2, the capture clocks of lines 0 to 3 and 4 to 7.
* The /8 is a synchronous Johnson counter, so clk_word leaves one flop delay
* after the CK5 edge at every corner. d2 = q1 and (q0 or q2) instead of
* q1 flushes the illegal states within five clocks, so no reset is needed;
* xj2 forms it in its own input stage. With a cmos_oai21 and an inverter before a
* tspc_dff there, the design review at commit 2aaa469 (R18) found the counter
* dividing at 2.7 GHz and not at 3.0 GHz at slow_hot, whose ring top is 2.82 GHz.
.subckt clk_div CK5 CK1 CKW CKW2 CKO VDD VSS

* input clock drivers
xbuf5 CK5 ckl5 VDD VSS cmos_buf
xbuf1 CK1 ckl1 VDD VSS cmos_buf

* self-correcting Johnson counter, ring/8
xj0 d0 ckl5 q0 VDD VSS tspc_dff
xj1 q0 ckl5 q1 VDD VSS tspc_dff
xj2 q0 q2 q1 ckl5 q2 VDD VSS tspc_dff_ao21
xj3 q2 ckl5 q3 VDD VSS tspc_dff
xinv0 q3 d0 VDD VSS cmos_inv

* Word clock moved onto CK1, half a ring period after clk_word, so that the
* banks of lines 4 to 7 take the same eight ring periods as those of lines 0
* to 3. A CK1 flop on q3 would have only half a ring period less clock-to-Q,
* short of setup at the slow corners, so a lock-up latch passes q2 while CK1 is
* high and xrt2 takes it a ring period later, on the edge where it would have
* taken q3.
xlk q2 ckl1 l0 VDD VSS tspc_latch
xrt2 l0 ckl1 w2 VDD VSS tspc_dff

* clk_out, ring/16
xt16 d16 CKW q16 VDD VSS tspc_dff
xinv16 q16 d16 VDD VSS cmos_inv

* output drivers
xbufw q3 CKW VDD VSS cmos_buf
xbufw2 w2 CKW2 VDD VSS cmos_buf
xbufo q16 CKO VDD VSS cmos_buf

* wire loads
cck5 ckl5 VSS 8f  $ counter clock, four flops
cck1 ckl1 VSS 4f  $ a latch and a flop
cq0 q0 VSS 2f    $ two loads
cq2 q2 VSS 3f    $ three loads
cq3 q3 VSS 3f    $ counter output to two loads
cd0 d0 VSS 2f    $ feedback
cl0 l0 VSS 2f    $ local
cw2 w2 VSS 2f    $ local
cq16 q16 VSS 2f  $ local
.ends clk_div
