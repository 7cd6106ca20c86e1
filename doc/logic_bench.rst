Logic bench
===========

The logic bench runs the RTL in Icarus through cocotb and closes every one of its loops around a word-level model of the lane, the plant in ``model/plant.py``. The plant takes the codes that the logic drives (band, integral code, DAC code and the two LOS codes) and returns what the demultiplexer and the LOS comparator would hand back, namely 32 data and 32 edge bits for each clk_word, the word clock's period and the LOS level. ``make logic`` runs every case and the reset test through signoff, and ``scripts/logic_bench.py`` prints ``failures``, ``cases`` and ``reset_unknowns``.

The plant
---------

The ring runs at ``table.frequency(band, int_code)``, and the proportional path multiplies that by ``1 + prop_step x v``, where v is the net vote that the latches held over the previous ring period. The step takes effect ``prop_latency`` after that period ends and lasts one ring period. More than 1% away from 2.5 GHz the proportional path cannot hold the phase, and the plant leaves the votes out there. Sampling times are kept in unit intervals of the 10 Gb/s data, so the phase error integrates the difference between four samples a ring period and the bit rate. Sinusoidal jitter moves the data against the ring when a case asks for it, and 1 ps rms of random jitter is added to every sample.

Each latch compares the photocurrent at its sampling time with the threshold ``dark_threshold + (dac_code - 32) x dac_step``, after adding Gaussian noise of ``noise_rms``. The photocurrent is PRBS7 around the crossing level. At the centre of a bit it sits ``ipp/2`` from the crossing after a run, and ``eye_ua/2`` just after a transition, so the inner eye is ``eye_ua``. Between bits it moves linearly over a 45 ps rise time. The crossing level and the inner eye scale with the case's amplitude. Dark is a photocurrent of 0 plus the case's dark offset, and the expected centre code is ``32 + (crossing + offset - dark_threshold) / dac_step`` (48.67 at 50 uApp, 38.67 at 20 uApp and 365.33 at 1 mApp).

LOS is a stand-in until the LOS block exists. The rectifier follows the peak-to-peak amplitude with a 1 us time constant and ignores the dark offset, because the real rectifier is AC-coupled. LOS asserts below 0.5 uApp per LOS_ASSERT_CODE and deasserts above 0.5 uApp per LOS_DEASSERT_CODE, which gives 13 and 18 uApp at the default codes of 26 and 36.

The inner loop over the samples of a word is in C (``model/plant_kernel.c``), compiled once into ``build/plant``. ``Plant(..., reference=True)`` runs the same loop in Python, and ``tests/test_plant.py`` checks that the two give the same bits and periods.

Harness
-------

``tests/logic/tb_logic.sv`` generates clk_ref at 156.25 MHz, clk_word from the periods that the plant returns and clk_out as clk_word divided by two. The plant hands over eight words at a time. It reads the codes at the start of one batch and the words it computes from them are presented during the next, so a code reaches the data 8 to 16 words after it changes. That is longer than the lane's own delay from a code to the data, a few words, and every loop of the logic passes its cases with it. Batches of eight keep the bench near a minute of CPU time. Registers are written and read between batches, and STATUS is read at every batch.

All cases run in one simulation and each one begins with a reset. Every case uses the typical parameters in ``tests/cases/lane_typ.json`` and a fixed seed of its own. The tuning table there is a placeholder until the ring's table at typ exists. It has 16 bands spaced 40 MHz apart, each 80 MHz wide, starting at 2.22 GHz. The register defaults are used throughout.

Cases
-----

A normal start is dark at reset, so the dark trim runs, with the light switched on once the logic reaches WAIT_LIGHT. "Centred" means that the DAC code is within 2 codes of the expected centre. "On frequency" means that the ring frequency of the final band and integral code is within 0.2% of 2.5 GHz.

==================== =========================================================== ===================================================================
case                 stimulus                                                    pass rule
==================== =========================================================== ===================================================================
light_20uapp         normal start at 20 uApp                                     reaches DATA, 0 PRBS errors in at least 1008 words, centred, on frequency
light_50uapp         normal start at 50 uApp                                     as light_20uapp
light_1000uapp       normal start at 1 mApp                                      as light_20uapp
step_down            normal start at 1 mApp, then 50 uApp once in DATA           still in DATA and centred on the 50 uApp centre 16000 words later
reset_under_light    50 uApp from reset                                          STATUS flags the skipped trim, then as light_50uapp
late_light           dark for 16384 words after reaching WAIT_LIGHT, then 50 uApp never leaves WAIT_LIGHT while dark, then reaches DATA
los_during_lock      normal start at 1 mApp, light off once in LOCK, then on      LOS asserts in LOCK, back to WAIT_LIGHT, band and integral code held
                                                                                 and the DAC at the stored dark code for 2048 words, then DATA
dark_offset_8ua      dark with an 8 uA offset                                    the stored trim puts the threshold within one step (1.5 uA) of 8 uA
offset_beyond_reach  dark with a -60 uA offset, below the lowest threshold       FAIL with code 3
no_band              tuning table at 0.8 times the typical, top band 2.32 GHz    FAIL with code 1
fast_cold_bands      fast_cold band spacing, normal start at 50 uApp             as light_50uapp
jitter_4mhz          normal start at 50 uApp with 0.3 UIpp at 4 MHz               as light_50uapp, over at least 4080 words
==================== =========================================================== ===================================================================

The fast_cold table in ``tests/cases/bands_fast_cold.json`` is a placeholder too, marked as such in the file, until the ring's table at fast_cold exists. It takes the typical placeholder and scales its band spacing and width by 1.4 (56 MHz apart, 112 MHz wide) from the same start, so that a band still holds 2.5 GHz. Scaling every frequency by 1.4 would put even band 0 above 3.1 GHz.

offset_beyond_reach is the case in which calibration cannot succeed.

The PRBS counts cover only what was simulated. At 1008 to 4080 words (32,000 to 130,000 bits) they show that the loops hold the data in the plant with 1.2 uA rms of noise and 1 ps rms of random jitter. They say nothing about a low error rate.

Results
-------

The figures below come from one run of the logic bench through signoff (``make logic``), on the model plant with the typical parameters. The whole bench, with the reset test, took 55.2 CPU-s.

==================== ====== ============================================================
case                 result figures
==================== ====== ============================================================
light_20uapp         pass   0 errors in 1077 words, DAC 38 (centre 38.67), band 5, code 1023, 2.50000 GHz
light_50uapp         pass   0 errors in 1081 words, DAC 49 (centre 48.67), band 5, code 1023
light_1000uapp       pass   0 errors in 1075 words, DAC 366 (centre 365.33), band 5, code 1023
step_down            pass   DAC 49 (centre 48.67) 16000 words after the step
reset_under_light    pass   trim skipped and flagged, 0 errors in 1075 words, DAC 49
late_light           pass   held WAIT_LIGHT for 16384 dark words, then DATA
los_during_lock      pass   band 5 and code 960 held, DAC at the dark code 32
dark_offset_8ua      pass   dark code 37, threshold 7.5 uA
offset_beyond_reach  pass   FAIL, code 3
no_band              pass   FAIL, code 1, after band 15
fast_cold_bands      pass   band 3, code 1023, 0 errors in 1079 words, DAC 49
jitter_4mhz          pass   0 errors in 4151 words with 0.3 UIpp at 4 MHz, DAC 48
==================== ====== ============================================================

The reset test left 0 output bits unknown.

Every typical case ends at band 5 and code 1023 because the placeholder table puts the top of band 5 exactly at 2.5 GHz. The binary search stops near code 960 (within the 2-count tolerance), and the integral path carries the code to the top of the band in LOCK. ``doc/img/training.png`` shows this for light_50uapp. It was made by ``make plots-training``, which runs that case again on its own.
