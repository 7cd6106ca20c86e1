Dark trim and offset
====================

The offset bench (``benches/offset.sp``, ``make offset``) runs the dark trim on the transistor front end and measures what is left of the offset. The deck holds ``rx_front`` with the bias block, the PIN diode in the dark, the bond wire and the pad, and the eight latch inputs as their capacitance. The DAC code comes from CMOS code drivers behind 1 kohm. signoff runs it at the typical corner once for each of the 20 mismatch samples of the offset rows.

How the bench works
-------------------

The search is the logic's own rule. The code starts at 0, and for each bit from 5 down to 0 the bench sets the bit, lets the front end settle for 200 ns and reads the sign of the latch input difference. A positive difference means that the dark input still reads as one, so the threshold is still below the dark level and the bit is kept. The majority of 256 data samples in the logic is this sign, because the bench has no noise. A final code of 0 or 63 is a failed trim and voids the run.

The threshold at a code is the photocurrent at which the latch input difference crosses zero. The bench finds it from three settled points with a DC measurement current on the diode's photocurrent node, the last two joined by a secant. It does this at the trimmed code, one code above it and the reset code 32, and prints:

=============== ==============================================================
figure          meaning
=============== ==============================================================
``residual_ua`` magnitude of the threshold at the trimmed code (row offset_residual, at most 2 uA)
``untrimmed_ua`` magnitude of the threshold at the reset code 32 (stretch row offset_untrimmed)
``trim_code``   the code that the search ends on
``step_ua``     the threshold's step from the trimmed code to the one above
=============== ==============================================================

The whole search is one transient that pauses at each code change (``stop`` and ``resume`` in the control block), because an operating point from scratch fails at the large trial codes. HBT self-heating is turned off in the deck (``alterparam npn13g2 selft=0``), because with it on the operating point ends in NaN in the bias core and large code steps stop the transient. The code edges are slowed to 1 ns, and Gear integration, 1 Gohm from every node to ground and a largest step of 0.5 ns cut the remaining failures after code steps, though two samples still stop (see below). At the typical corner without mismatch, self-heating moves the threshold at code 32 by about 0.2 uA (a settled hot transient against the cold operating point), and the shunts move the residual by 0.02 uA.

During the first trial the DAC sinks 384 uA from the TIA input, and the TIA's input HBT (``xq1p``) reaches a Vce of up to 2.14 V, over the kit's 1.6 V limit, in every sample. ngspice prints only the first five such warnings a run, so later trials were not checked.

Results
-------

The table comes from the offset bench at the typical corner on the schematic, 20 mismatch samples with signoff's seeds 1 to 20, one sample at a time (about 87 CPU seconds a sample). Samples 5 and 7 gave no figures: their transients stopped within a nanosecond of the code step from 64 to 32, with the time step collapsing at the bias core's HBT. The same two samples ran through with other integration settings during the bench's bring-up, so this is a numerical failure and not a failed trim, but a voided sample fails the row.

====== ============== ========= ========= ============
sample untrimmed uA   code      step uA   residual uA 
====== ============== ========= ========= ============
1      2.79           33        1.659     1.111       
2      0.58           32        1.409     0.583       
3      3.88           29        1.563     0.785       
4      6.40           27        1.419     0.627       
5      void (the transient stopped after the code step from 64 to 32)
6      1.10           32        1.567     1.097       
7      void (the transient stopped after the code step from 64 to 32)
8      5.49           35        1.538     0.832       
9      1.15           32        1.434     1.150       
10     16.82          21        1.542     0.567       
11     18.22          43        1.549     1.056       
12     8.29           26        1.608     1.253       
13     10.04          39        1.325     0.350       
14     9.38           25        1.370     0.034       
15     4.08           29        1.473     0.356       
16     9.30           37        1.609     1.178       
17     5.39           35        1.394     1.214       
18     6.19           35        1.653     1.306       
19     0.34           31        1.354     1.010       
20     12.34          23        1.502     1.196       
====== ============== ========= ========= ============

Over the 18 samples that ran, the worst residual is 1.31 uA (sample 18, where the step at the trimmed code is 1.65 uA), against the specification's 2 uA. The untrimmed threshold reaches 18.2 uA, and its rms over the 18 samples is 8.5 uA, well above the 3 uA sigma of the plan. The trimmed codes stay between 21 and 43, inside the thermometer-coded part of the DAC, and the steps at those codes range from 1.32 to 1.66 uA.

Note that the search on sign decisions always ends with the threshold between one step below the dark level and the dark level, so the residual is spread over a whole step (0 to 1.5 uA plus the unit's mismatch), not half a step. The extra half step in the pedestal moves which code is reached, not this spread. The bench reads the latch input difference, so the eight latches' own offsets are not part of these figures.
