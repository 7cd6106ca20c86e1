Logic bench
===========

The logic bench runs the RTL in Icarus through cocotb and closes every one of its loops around a word-level model of the lane, the plant in ``model/plant.py``. The plant takes the codes that the logic drives (band, integral code, DAC code and the two LOS codes) and returns what the demultiplexer and the LOS comparator would hand back, namely 32 data and 32 edge bits for each clk_word, the word clock's period and the LOS level. ``make logic`` runs every case and the reset test through signoff, and ``scripts/logic_bench.py`` prints ``failures``, ``cases`` and ``reset_unknowns``.

The plant
---------

The ring runs at ``table.frequency(band, int_code)``, and the proportional path multiplies that by ``1 + prop_step x v``, where v is the net vote that the latches held over the previous ring period. The step takes effect ``prop_latency`` after that period ends and lasts one ring period. More than 1% away from 2.5 GHz the proportional path cannot hold the phase, and the plant leaves the votes out there. Sampling times are kept in unit intervals of the 10 Gb/s data, so the phase error integrates the difference between four samples a ring period and the bit rate. Sinusoidal jitter moves the data against the ring when a case asks for it, and 1 ps rms of random jitter is added to every sample.

Eight latch lines sample on the ring's eight phases, data lines 0, 2, 4 and 6 and edge lines 1, 3, 5 and 7. Each line fills its own demultiplexer bank with its samples from the word's eight ring periods, bit c of the bank (Q_c) holding ring period c, so Q0 is the earliest. The words are then read from the banks through the lane's pin map: data_word[4c+j] is bit c of line 2j's bank and edge_word[4c+j] is bit c of line 2j+1's. With this map every word is one slice of the stream, bit 0 first, and edge_word[i] lies between data_word[i] and data_word[i+1]. A bank that held the wrong ring periods, or a pin map that differed from the lane's, would show in the words, which is what the plant is for (``tests/test_plant.py`` checks both on a noiseless plant, and that a bank one word late changes exactly its own pins).

Each latch compares the photocurrent at its sampling time with the threshold ``dark_threshold + (dac_code - 32) x dac_step``, after adding Gaussian noise of ``noise_rms``. The photocurrent is PRBS7 around the crossing level. At the centre of a bit it sits ``ipp/2`` from the crossing after a run, and ``eye_ua/2`` just after a transition, so the inner eye is ``eye_ua``. Between bits it moves linearly over a 45 ps rise time. The crossing level and the inner eye scale with the case's amplitude. Dark is a photocurrent of 0 plus the case's dark offset, and the expected centre code is ``32 + (crossing + offset - dark_threshold) / dac_step`` (46.05 at 50 uApp, 35.84 at 20 uApp and 369.49 at 1 mApp on the typical parameters).

A case can slow the ring against its table (``ring_scale``), as the die warming after training would.

LOS is a stand-in until the LOS block exists. The rectifier follows the peak-to-peak amplitude with a 1 us time constant and ignores the dark offset, because the real rectifier is AC-coupled. LOS asserts below 0.5 uApp per LOS_ASSERT_CODE and deasserts above 0.5 uApp per LOS_DEASSERT_CODE, which gives 13 and 18 uApp at the default codes of 26 and 36.

The inner loop over the samples of a word is in C (``model/plant_kernel.c``), compiled once into ``build/plant``. ``Plant(..., reference=True)`` runs the same loop in Python, and ``tests/test_plant.py`` checks that the two give the same bits and periods.

Harness
-------

``tests/logic/tb_logic.sv`` generates clk_ref at 156.25 MHz, clk_word from the periods that the plant returns and clk_out as clk_word divided by two. Each word is driven just after a rising edge of clk_word, as the banks launch it, and the logic captures it on the falling edge. The plant hands over eight words at a time. It reads the codes at the start of one batch and the words it computes from them are presented during the next, so a code reaches the data 8 to 16 words after it changes. That is longer than the lane's own delay from a code to the data, a few words, and every loop of the logic passes its cases with it. Batches of eight keep the whole bench under two minutes of CPU time. Registers are written and read between batches, and STATUS is read at every batch.

All cases run in one simulation and each one begins with a reset. Every case uses the typical parameters in ``tests/cases/lane_typ.json`` and a fixed seed of its own. Those parameters were typed in from a model bench run at typ on the schematic blocks, the ring's tuning table included. In that table 2.5 GHz lies in band 5 (2.378 to 2.565 GHz) near integral code 667 and in band 6 (2.487 to 2.680 GHz) near code 69, so training ends on band 5 with one integral search. Two cases swap in another corner's table and keep the other typical parameters. The register defaults are used throughout.

Cases
-----

A normal start is dark at reset, so the dark trim runs, with the light switched on once the logic reaches WAIT_LIGHT. "Centred" means that the DAC code is within 2 codes of the expected centre. "On frequency" means that the ring frequency of the final band and integral code is within 0.2% of 2.5 GHz.

==================== ================================================================ ===================================================================
case                 stimulus                                                         pass rule
==================== ================================================================ ===================================================================
light_20uapp         normal start at 20 uApp                                          reaches DATA, 0 PRBS errors in at least 1008 words, centred, on frequency
light_50uapp         normal start at 50 uApp                                          as light_20uapp
light_1000uapp       normal start at 1 mApp                                           as light_20uapp
step_down            normal start at 1 mApp, then 50 uApp once in DATA                still in DATA and centred on the 50 uApp centre 16000 words later
reset_under_light    50 uApp from reset                                               STATUS flags the skipped trim, then as light_50uapp
late_light           dark for 16384 words after reaching WAIT_LIGHT, then 50 uApp     never leaves WAIT_LIGHT while dark, then reaches DATA
los_during_lock      normal start at 1 mApp, light off once in LOCK, then on          LOS asserts in LOCK, back to WAIT_LIGHT, band and integral code held
                                                                                      and the DAC at the stored dark code for 2048 words, then DATA
dark_offset_8ua      dark with an 8 uA offset                                         the stored trim puts the threshold within one step (1.5 uA) of 8 uA
offset_beyond_reach  dark with a -60 uA offset, below the lowest threshold            FAIL with code 3
no_band              typical table at 0.65 times its frequencies, top band 2.31 GHz   FAIL with code 1
fast_cold_bands      fast_cold tuning table, normal start at 50 uApp                  as light_50uapp
jitter_4mhz          normal start at 50 uApp with 0.3 UIpp at 4 MHz                   as light_50uapp, over at least 4080 words
warming_slow_hot     slow_hot tuning table, normal start at 50 uApp, then the ring    never leaves DATA while the ring slows, no re-band flagged, then as
                     slows linearly by 0.25% over 16384 words in DATA                 light_50uapp
warming_reband       normal start at 50 uApp, then the ring slows linearly by 3%      BAND runs again and STATUS bit 10 is set, then DATA on a higher
                     over 24576 words in DATA                                         band, as light_50uapp
guard_both_bands     typical table with band 5 holding 2.5 GHz near code 1000 and     reaches DATA without a re-band flagged, as light_50uapp
                     band 6 near code 20 (6.4 MHz of overlap), normal start at 50 uApp
==================== ================================================================ ===================================================================

The fast_cold table in ``tests/cases/bands_fast_cold.json`` was typed in from the ring's tuning table at fast_cold (``ring_table`` of ``scripts/ring_sims.py``, schematic) before ring_tune's integral range was widened, so it keeps a case where both neighbouring bands hold 2.5 GHz outside the middle half. There 2.5 GHz lies near code 835 of band 1 and near code 111 of band 2, so BAND searches both and keeps band 1. The slow_hot table in ``tests/cases/ring_table_slow_hot.json`` comes from the ring's tuning table at slow_hot with the ring_tune whose integral range spans about 2.5 band steps, as its source line says. There 2.5 GHz lies near code 989 of band 10 and code 623 of band 11, so BAND searches both and keeps band 11. One integral step is 75 ppm there, so 0.25% of slowing moves the code by about 33.

The ring slows by about 350 ppm/K, so 0.25% is about 7 K of warming after training and 3% about 85 K. warming_slow_hot shows that the trained code has room for the first, and warming_reband that the guard on the integral code brings the lane back when the code runs out. In warming_reband the code of band 5 climbs from about 667 past 991, and band 6 then holds the slower ring near code 480. guard_both_bands has bands that overlap by less than the specification allows, so that both searches land inside the guard. It shows that the guard's arming keeps the lane in DATA there, where a guard that judged the code from the first tick of LOCK would send it back to BAND once a tick (a copy of the RTL without the arming stayed in BAND for 95,000 words).

offset_beyond_reach is the case in which calibration cannot succeed.

The PRBS counts cover only what was simulated. At 1008 to 17,457 words (32,000 to 559,000 bits) they show that the loops hold the data in the plant with 1.2 uA rms of noise and 1 ps rms of random jitter. They say nothing about a low error rate.

Results
-------

The figures below come from one run of the logic bench through signoff (``signoff sim signoff/azorx.toml logic``) at commit 70349cf, on the model plant. The whole bench, with the reset test, took 95.8 CPU-s. The slow_hot table then changed with ring_tune, and warming_slow_hot's row is from a run at commit 1e2f16b, where every other case gave the same result.

==================== ====== ==========================================================================================
case                 result figures
==================== ====== ==========================================================================================
light_20uapp         pass   0 errors in 1081 words, DAC 35 (centre 35.84), band 5, code 668, 2.50014 GHz
light_50uapp         pass   0 errors in 1079 words, DAC 47 (centre 46.05), band 5, code 667, 2.49995 GHz
light_1000uapp       pass   0 errors in 1073 words, DAC 370 (centre 369.49), band 5, code 668
step_down            pass   DAC 46 (centre 46.05) 16000 words after the step
reset_under_light    pass   trim skipped and flagged, 0 errors in 1077 words, DAC 46
late_light           pass   held WAIT_LIGHT for 16384 dark words, then DATA
los_during_lock      pass   band 5 and code 641 held, DAC at the dark code 28
dark_offset_8ua      pass   dark code 34, threshold 7.48 uA
offset_beyond_reach  pass   FAIL, code 3
no_band              pass   FAIL, code 1, after band 15
fast_cold_bands      pass   band 1, code 835, 0 errors in 1083 words, DAC 46
jitter_4mhz          pass   0 errors in 4155 words with 0.3 UIpp at 4 MHz, DAC 46
warming_slow_hot     pass   trained on band 11 at code 623, code 656 after 0.25% of slowing, 0 errors in 17457 words, no re-band
warming_reband       pass   trained on band 5 at code 667, re-band flagged, DATA again on band 6 at code 478, 0 errors in 1077 words
guard_both_bands     pass   band 5, code 1000, 0 errors in 1075 words, no re-band
==================== ====== ==========================================================================================

The reset test left 0 output bits unknown.

In every typical case the search stops within the 2-count tolerance (at code 640 in light_50uapp, after trials at 512 and 768) and the integral path carries the code to about 667 in LOCK. ``doc/img/training.png`` shows this for light_50uapp. It was made by ``make plots-training``, which runs that case again on its own.
