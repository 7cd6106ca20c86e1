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

The whole search is one transient that pauses at each code change (``stop`` and ``resume`` in the control block), because an operating point from scratch fails at the large trial codes. Each sample builds its own start in its own runs (``scripts/offset.py``). The bias core runs alone, then the DAC step deck on it, whose reference nets are kept. The offset deck's first point is then solved with the core held by ``.ic`` and the reference's nets as nodesets, and every net of that point becomes a nodeset of the trim run. The trim run's operating point is therefore solved free, and the DAC reference, which charges about 100 pF of unit gates through 82 kohm, starts settled. The bench prints the unit gate voltage at the first trial and how far it has moved by the last point. HBT self-heating is turned off in the deck (``alterparam npn13g2 selft=0``), because with it on the operating point ends in NaN in the bias core and large code steps stop the transient. The code edges have a 10 ns time constant (10 pF behind each driver's 1 kohm), and every code change is followed by 200 ns of settling, twenty time constants. Each edge capacitor returns to the rail of its bit at code 32, so the transient start sees code 32 from its first step. Together with trapezoidal integration, 1 Gohm from every node to ground and a largest step of 0.5 ns, this keeps the transient going after the large code steps. At the typical corner without mismatch, self-heating moves the threshold at code 32 by about 0.2 uA (a settled hot transient against the cold operating point), and the shunts move the residual by 0.02 uA.

With the search over codes 0 to 63 the DAC sinks at most 94.5 uA from the TIA input, and the run below printed no Vce warning in any sample.

Results
-------

The table comes from the offset bench at the typical corner on the schematic, 20 mismatch samples with signoff's seeds 1 to 20 and 10 ns code edges, run through ``signoff sim`` two samples at a time (27 minutes on two cores, about 150 s of CPU time a sample). Every sample ran through and trimmed. The earlier run with 1 ns edges lost samples 2 and 13 to a stopped transient after a 16-code step, and with the slower edges the other 18 samples' entries below changed by at most 0.001 uA and 0.01 mV.

====== ============== ========= ========= ============ ================
sample untrimmed uA   code      step uA   residual uA  unit gate drift
====== ============== ========= ========= ============ ================
1      20.37          45        1.536     0.319        -0.82 mV
2      3.68           34        1.495     0.721        -0.15 mV
3      1.89           30        1.461     0.987        0.16 mV
4      2.22           33        1.519     0.665        -0.10 mV
5      13.01          40        1.537     0.904        -0.54 mV
6      11.48          24        1.561     0.853        0.51 mV
7      8.21           37        1.423     0.938        -0.33 mV
8      9.37           26        1.589     0.010        0.39 mV
9      9.85           38        1.485     0.954        -0.39 mV
10     35.95          9         1.611     1.720        1.51 mV
11     10.68          39        1.438     0.428        -0.44 mV
12     9.27           37        1.538     1.470        -0.33 mV
13     0.98           32        1.564     0.975        -0.04 mV
14     11.80          40        1.494     0.126        -0.53 mV
15     13.22          40        1.461     1.435        -0.54 mV
16     11.77          24        1.655     1.317        0.53 mV
17     8.11           26        1.425     0.523        0.40 mV
18     9.33           38        1.544     0.025        -0.39 mV
19     5.66           35        1.554     0.892        -0.21 mV
20     5.04           28        1.558     1.196        0.27 mV
====== ============== ========= ========= ============ ================

The worst residual is 1.72 uA (sample 10, code 9, where the step at the trimmed code is 1.61 uA), against the specification's 2 uA. The untrimmed threshold reaches 35.9 uA, and its rms over the 20 samples is 12.5 uA, well above the 3 uA sigma of the plan. The trimmed codes range from 9 to 45, and the steps at those codes from 1.42 to 1.66 uA. No sample printed a Vce warning.

The unit gate drift is the change of the DAC's unit gate voltage from the first trial to the last point, 400 ns after the code returns from the trimmed code to 32. It is about 0.06 mV for each code that the step back adds, with the sign of the step, so it follows the code step and not the start. The points at the trimmed code follow a step of at most one code, and their drift was not printed.

Note that the search on sign decisions always ends with the threshold between one step below the dark level and the dark level, so the residual is spread over a whole step (0 to 1.5 uA plus the unit's mismatch), not half a step. The extra half step in the pedestal moves which code is reached, not this spread. The bench reads the latch input difference, so the eight latches' own offsets are not part of these figures.
