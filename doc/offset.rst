Dark trim and offset
====================

The offset bench (``benches/offset.sp`` run by ``scripts/offset.py``, ``make offset``) runs the dark trim on the transistor front end and measures what is left of the offset. The deck holds ``rx_front`` with the bias block, the PIN diode in the dark, the bond wire and the pad, and the eight latch inputs as their capacitance. The DAC code comes from CMOS code drivers behind 1 kohm. signoff runs it at the typical corner once for each of the 20 mismatch samples of the offset rows.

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

The whole search is one transient that pauses at each code change (``stop`` and ``resume`` in the control block), because an operating point from scratch fails at the large trial codes. Each sample builds its own start in its own runs (``scripts/offset.py``). The bias core runs alone, then the DAC step deck on it, whose reference nets are kept. The offset deck's first point is then solved with the core held by ``.ic`` and the reference's nets as nodesets, and every net of that point becomes a nodeset of the trim run. The trim run's operating point is therefore solved free, and the DAC reference, which charges about 100 pF of unit gates through 82 kohm, starts settled. The bench prints the unit gate voltage at the first trial and how far it has moved by the last point. HBT self-heating is turned off in the deck (``alterparam npn13g2 selft=0``), because with it on the operating point ends in NaN in the bias core and large code steps stop the transient. The code edges have a 10 ns time constant (10 pF behind each driver's 1 kohm), and every code change is followed by 200 ns of settling, twenty time constants. Each edge capacitor returns to the rail of its bit at code 32, so the transient start sees code 32 from its first step. Together with 1 Gohm from every node to ground and a largest step of 0.5 ns, this keeps the transient going after the large code steps. A few samples in twenty still stop with a collapsed time step, each under one integration setting only, so a run that stops is run again with the next of trapezoidal integration, Gear, and trapezoidal with reltol=1e-4 (Design failures, offset bench start on the drawn TIA). At the typical corner without mismatch, self-heating moves the threshold at code 32 by about 0.2 uA (a settled hot transient against the cold operating point), and the shunts move the residual by 0.02 uA.

With the search over codes 0 to 63 the DAC sinks at most 94.5 uA from the TIA input, and the run below printed no Vce warning in any sample.

Results
-------

The table comes from the offset bench at the typical corner on the drawn TIA's extraction, with the other blocks as schematics, 20 mismatch samples with signoff's seeds 1 to 20, run through ``signoff sim`` three samples at a time (commit a3b7614, about 45 CPU-s a sample). Every sample ran through and trimmed. Sample 14 stopped with trapezoidal integration 8 ns into a code step and ran through with Gear; the other 19 ran with trapezoidal integration.

====== ============== ========= ========= ============ ================
sample untrimmed uA   code      step uA   residual uA  unit gate drift
====== ============== ========= ========= ============ ================
1      2.40           33        1.472     0.918        -0.14 mV
2      11.57          24        1.501     0.455        0.47 mV
3      39.88          6         1.514     0.777        1.67 mV
4      5.08           35        1.535     0.408        -0.25 mV
5      6.60           27        1.497     0.813        0.30 mV
6      5.08           35        1.597     0.309        -0.25 mV
7      24.68          15        1.489     1.059        1.10 mV
8      2.48           33        1.388     1.127        -0.14 mV
9      2.71           30        1.436     0.131        0.12 mV
10     10.30          38        1.500     1.312        -0.44 mV
11     7.61           36        1.558     1.468        -0.32 mV
12     15.35          22        1.542     0.162        0.62 mV
13     5.26           35        1.569     0.511        -0.25 mV
14     14.05          41        1.543     0.356        -0.62 mV
15     22.79          46        1.543     1.229        -0.93 mV
16     8.26           37        1.564     0.559        -0.38 mV
17     18.44          44        1.517     0.106        -0.81 mV
18     24.08          47        1.507     0.822        -0.98 mV
19     7.01           36        1.547     0.865        -0.32 mV
20     8.82           26        1.588     0.701        0.36 mV
====== ============== ========= ========= ============ ================

The worst residual is 1.47 uA (sample 11, code 36, where the step at the trimmed code is 1.56 uA), against the specification's 2 uA. The untrimmed threshold reaches 39.9 uA, and its rms over the 20 samples is 15.3 uA, well above the 3 uA sigma of the plan. The trimmed codes range from 6 to 47, and the steps at those codes from 1.39 to 1.60 uA. The same bench on the schematic (commit ae7ab58, 20 of 20 samples) gave a worst residual of 1.30 uA. The mismatch draws follow the order of the devices in the netlist, so the samples of the extraction and of the schematic are different draws, and the two tables cannot be compared sample by sample.

The unit gate drift is the change of the DAC's unit gate voltage from the first trial to the last point, 400 ns after the code returns from the trimmed code to 32. It is about 0.06 mV for each code that the step back adds, with the sign of the step, so it follows the code step and not the start. The points at the trimmed code follow a step of at most one code, and their drift was not printed.

Note that the search on sign decisions always ends with the threshold between one step below the dark level and the dark level, so the residual is spread over a whole step (0 to 1.5 uA plus the unit's mismatch), not half a step. The extra half step in the pedestal moves which code is reached, not this spread. The bench reads the latch input difference, so the eight latches' own offsets are not part of these figures.
