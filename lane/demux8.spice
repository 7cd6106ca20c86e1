* demux8: one 2.5 Gb/s latch line to an eight-bit word, shift register and word bank
* CK is the line's capture clock (phase 5 or phase 1) and CKW the word clock
* derived from the same phase, which reaches the bank about four gate delays
* after CK and so samples the shift register well inside its bit.
.subckt demux8 D CK CKW Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0 VDD VSS

* local clock drivers
xbufc CK ckl VDD VSS cmos_buf
xbufw CKW ckwl VDD VSS cmos_buf

* The data passes a driver of the same cell as the clock, so most of the
* clock driver's delay is matched and the capture stays near the CK edge.
xbufd D dl VDD VSS cmos_buf

* first rank, whose setup and hold the lane reports (pins dl and ckl)
xff0 dl ckl s0 VDD VSS tspc_dff

* shift register on the capture clock
xff1 s0 ckl s1 VDD VSS tspc_dff
xff2 s1 ckl s2 VDD VSS tspc_dff
xff3 s2 ckl s3 VDD VSS tspc_dff
xff4 s3 ckl s4 VDD VSS tspc_dff
xff5 s4 ckl s5 VDD VSS tspc_dff
xff6 s5 ckl s6 VDD VSS tspc_dff
xff7 s6 ckl s7 VDD VSS tspc_dff

* word bank, Q0 the earliest bit in time
xbk0 s7 ckwl Q0 VDD VSS tspc_dff
xbk1 s6 ckwl Q1 VDD VSS tspc_dff
xbk2 s5 ckwl Q2 VDD VSS tspc_dff
xbk3 s4 ckwl Q3 VDD VSS tspc_dff
xbk4 s3 ckwl Q4 VDD VSS tspc_dff
xbk5 s2 ckwl Q5 VDD VSS tspc_dff
xbk6 s1 ckwl Q6 VDD VSS tspc_dff
xbk7 s0 ckwl Q7 VDD VSS tspc_dff

* wire loads
cckl ckl VSS 15f  $ clock spine past 8 flops
cckw ckwl VSS 15f  $ clock spine past 8 flops
cdl dl VSS 3f     $ local
cs0 s0 VSS 3f     $ shift link and bank tap
cs1 s1 VSS 3f
cs2 s2 VSS 3f
cs3 s3 VSS 3f
cs4 s4 VSS 3f
cs5 s5 VSS 3f
cs6 s6 VSS 3f
cs7 s7 VSS 3f
.ends demux8
