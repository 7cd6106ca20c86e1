Block interfaces
================

The blocks connect at the levels below. A block that needs another level at its input makes it itself (an emitter follower, for example), so a driver never has to know who it drives. Every level holds at the five locked corners (typ, slow_hot, slow_cold, fast_cold, fast_hot), with VCC 2.375 to 2.625 V and VDD 1.14 to 1.26 V.

Supplies and bias
-----------------

====== ========================================================================
port   convention
====== ========================================================================
VCC    2.5 V HBT supply, the deck parameter ``vcc``
VDD    1.2 V CMOS supply, the deck parameter ``vdd``
VSS    ground and substrate
IB     100 uA flows into each IB port from the bias block. The block ends it in its own diode-connected mirror input, whose voltage stays between 0.4 V and 1.5 V. Where one bias output feeds N identical blocks, it carries N times 100 uA.
====== ========================================================================

The bias outputs are assigned as follows.

====== ============================ =========
output loads                        current
====== ============================ =========
IB0    tia                          100 uA
IB1    dcr_dac                      100 uA
IB2    lim_input                    100 uA
IB3    two lim_stage                200 uA
IB4    eight latch                  800 uA
IB5    four ring_stage              400 uA
IB6    ring_tune                    100 uA
IB7    eight clk_buf                800 uA
IB8    four alex_pd                 400 uA
IB9    ten cml2cmos                 1000 uA
IB10   los_rect (not built yet)     100 uA
IB11   los_comp (not built yet)     100 uA
====== ============================ =========

The bias outputs are PTAT. dcr_dac takes IB1 only as the tail current of its reference amplifier and sets its step from a bandgap current of its own, so the step does not follow IB1 over temperature.

Signal levels
-------------

=========================== ==================================================================================
interface                   convention
=========================== ==================================================================================
pad_esd CORE to tia INP     photodiode anode through the pad, DC near one Vbe (0.8 to 1.0 V)
tia OUTP/OUTN to lim_input  emitter-follower outputs, common mode 1.25 V (1.05 to 1.45 V over corners), 50 mVppd at 50 uApp. OUTN is low-passed near 100 MHz.
dcr_dac INP/INN             current sinks on the TIA input nodes, output compliance down to 0.6 V
CML outputs                 collector nodes with load resistors to VCC. The high level sits within 50 mV of VCC and the single-ended swing is 0.3 to 0.4 V (limiter 0.4 V).
lim_stage to latch DP/DN    CML, 0.4 V single-ended, eight latches in parallel. Each latch data input presents at most 15 fF per side.
ring_stage to clk_buf       CML, 0.3 to 0.4 V single-ended. Each clk_buf input presents at most 10 fF per side.
latch QP/QN                 CML, 0.3 to 0.4 V single-ended, to one cml2cmos and to the alex_pd of its slots
clk_buf OUTP/OUTN           high VCC - 0.55 V and low VCC - 0.85 V from 214 ohm into one latch clock (phases 1 and 5 also drive a cml2cmos)
alex_pd PROP                each detector sinks Ip (1 + early - late) with Ip = 50 uA. ring_tune loads PROP with 416 ohm to VCC (21 mV a vote) and steers each ring stage's tails by PROP against a reference at the no-vote level. An early vote lowers the frequency.
ring_tune TUNE              one tuning current, shared by the four ring_stage TUNE ports
cml2cmos OUT                1.2 V CMOS rail to rail
band, int, dac codes        1.2 V CMOS levels, static during a lane run
=========================== ==================================================================================

Phases and sampling
-------------------

The ring has four stages. Stage k's OUTP is phase k and its OUTN is phase k+4, so neighbouring phases are 50 ps apart at 2.5 GHz. Data latches D0 to D3 sample on phases 0, 2, 4 and 6 and edge latches E0 to E3 on phases 1, 3, 5 and 7. alex_pd k takes D(k), E(k) and D(k+1), with D4 being D0 of the next ring period. Converters on phases 2 and 6 give two CMOS capture clocks. The demux lines from phases 0 to 3 are captured on the phase-6 clock and those from phases 4 to 7 on the phase-2 clock, as the plan has it. With the converters on the bias block's PTAT line the clock path through its converter and buffer lagged the data path by about 75 ps, so the capture sat one phase earlier for a while. On the bandgap line both converters have nearly the same delay (244 and 237 ps at typ, conv_tran), and phases 5 and 1 left the last line of each group without setup at the slow corners.

clk_div counts on the phase-6 clock and gives clk_word (CKW, ring/8) and clk_out (CKO, ring/16). The word banks of lines 0 to 3 take clk_word itself. The banks of lines 4 to 7 take CKW2, a copy of clk_word on the phase-2 clock that rises half a ring period after it, because their first rank captures each ring period half a ring period after lines 0 to 3 do. A lock-up latch passes the counter's q2 while the phase-2 clock is high and the retiming flop takes it a ring period later, on the edge where it would have taken q3, so that flop's data settles a ring period, less the latch delay, before its edge.

Word interface
--------------

Every clk_word period the logic receives 32 data and 32 edge bits that are one contiguous slice of the stream. Bit 0 is the earliest, and edge bit i lies between data bits i and i+1 (edge bit 31 between data bit 31 and the next word's data bit 0). Ring period c of the word (c = 0 to 7, 0 the earliest) gives four data and four edge bits:

=============== ======================== =====================================================================
word bit        source                   bank
=============== ======================== =====================================================================
data_word[4c]   data latch on phase 0    demux8 of line 0, Q_c, on clk_word
data_word[4c+1] data latch on phase 2    demux8 of line 2, Q_c, on clk_word
data_word[4c+2] data latch on phase 4    demux8 of line 4, Q_c, on CKW2
data_word[4c+3] data latch on phase 6    demux8 of line 6, Q_c, on CKW2
edge_word[4c+j] edge latch on phase 2j+1 demux8 of line 2j+1, Q_c (lines 1 and 3 on clk_word, 5 and 7 on CKW2)
=============== ======================== =====================================================================

So line 2j's bank output Q_c drives pin DW[4c+j] and line 2j+1's drives EW[4c+j]. For example, the sample that the phase-4 latch takes in the word's third ring period (c = 2) is data_word[10].

The banks launch on the rising edge of clk_word (lines 0 to 3) and half a ring period later (lines 4 to 7, on CKW2). The logic captures both words on the falling edge of clk_word, four ring periods (1.6 ns at 2.5 GHz) after the launch, which leaves more than a ring period on either side of the capture at every corner. For the logic's timing the words are inputs on clk_word's falling edge, with the input delays below taken from clk_word's rising edge at the lane's CLKW pin.

The table gives the latest delay from clk_word's rising edge at the CLKW pin to a word pin's change, in ps, from the lane bench runs of commit 352a9df (schematic, every bank's pins over the payload). The earliest change of lines 0 to 3 was 150 ps at fast_cold in the lane bench of the CI run of commit 48aa708, before the capture clocks moved to phases 6 and 2. The banks of lines 0 to 3 take clk_word itself, so their launch does not depend on the capture phase.

========== ==================== ====================
corner     lines 0 to 3, latest lines 4 to 7, latest
========== ==================== ====================
typ        235                  391
slow_hot   328                  474
slow_cold  323                  473
fast_cold  172                  341
fast_hot   180                  345
========== ==================== ====================

The flow should therefore constrain data_word and edge_word against clk_word's falling edge with an input delay of at most 0.5 ns and at least 0.15 ns after the rising edge, which leaves about 1.1 ns of setup and 1.7 ns of hold at the logic's pins at 2.5 GHz (the bench prints the measured margins as capture_setup_ps and capture_hold_ps). During the band search the ring runs up to its top frequency (4.40 GHz at fast_cold in the model bench), where half a clk_word period is 0.91 ns, still longer than the latest launch.
