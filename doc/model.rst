The lane model
==============

The model is plain Python in ``model/``. It takes the figures that the block simulations give at one corner, collected in ``LaneParams``, and turns them into the rows that only a model can give: the ring's tuning range, jitter tolerance, lock time and the 1e-12 sensitivity estimate, with the sampling budget behind them. Nothing in it is fitted to the transistor lane. The lane bench compares the two on the latch-input eye.

``lane_model.rows(params, pulse)`` returns every figure as a dict in the rows' units, and ``lane_model.write_params`` puts the parameters, the loop and the rows of a run into ``params.json`` for the plots. A whole corner takes about 5 CPU seconds.

Parameters
----------

=============================== ============================================================ ===============================
parameter                       meaning                                                      from
=============================== ============================================================ ===============================
``table``                       ring frequency at integral codes 0 and 1023 of each band     ring runs at the corner
``prop_step``, ``prop_latency`` frequency step for one net vote, and its delay               ring_prop bench
``dac_step``                    DC-restore step at the centred code                          dac_dc bench
``ipp``, ``crossing``           input amplitude and the photocurrent at the crossing         front-end ramp and pattern runs
``pulse`` (optional)            TIA output for one bit at ``ipp``, less the dark run         front-end pattern and dark runs
``eye_ua``                      inner eye referred to the photocurrent, used without a pulse front end
``noise_rms``                   input-referred noise current                                 noise bench
``random_jitter_rms``           random jitter of the sampling clock                          assumed, 1 ps rms
=============================== ============================================================ ===============================

The plan's sampling budget supplies three more allowances that no bench measures yet: 5 ps of phase spacing error, 10 ps of latch aperture and setup, and, only when no pulse is given, 25 ps of ISI.

The eye
-------

The pulse is scaled so that its cursors, one UI apart, sum to ``ipp``, which refers it to the photocurrent. We build the PRBS7 waveform from it by superposition and take the median time at which it crosses the threshold (``crossing``). That is where a bang-bang loop puts its edge samples, because there the old and the new bit are read equally often. The data sample sits half a UI later. Around that point, peak distortion gives the worst '1' above the threshold and the worst '0' below it as the sampling point moves over a UI. The width over which both stay open is the eye's open width, and the UI less that width is the ISI item of the budget. The mean slope of the PRBS7 waveform through the threshold sets how input noise turns into timing noise at an edge sample.

The pulse is the pattern run's TIA output less a run of the same deck in the dark. The deck is still settling from its held start during the pattern, and a single dark level taken before the pulse gave it a false tail of -0.5 to -1.0 mV a cursor at typ (Design failures, front-end pulse against one dark level).

Without a pulse the eye is a diamond. Each side falls linearly from ``eye_ua``/2 at the sampling point to zero at half of the UI less 25 ps, and the crossing slope is ``eye_ua`` over that width.

The TIA output
--------------

At 50 uApp the limiters are in saturation, so the latch-input eye is mostly their swing and says little about the front end. The model bench therefore also gives the inner eye at the TIA's output pair, ahead of lim_input, by the same peak distortion on the same pulse but without the limiter's DC transfer (``tia_eye_model_mv``). The pair is taken as OUTN less OUTP, so that light is positive. The lane bench measures the same pair in the transistor lane with the latch-input eye's own measure and over the same payload bits, each bit placed by the TIA's own delay from the pattern run (``tia_delay_ps``), and prints ``tia_eye_height_mv`` and the difference ``tia_eye_error_pct``. No row of the specification holds these figures.

At typ the model gives 51.5 mV and the transistor lane 51.7 mV, 0.44% apart, against 808 and 806 mVppd (0.32%) at the latch inputs (lane bench, typ, schematic, commit edbec8e, 127 payload bits). The TIA stays linear at this input (53.5 mV on the pulse's main cursor), and the comparison then tests the front end's bandwidth and ISI, which the saturated latch-input eye hides.

The CDR loop
------------

``model/cdr.py`` steps the loop one bit at a time, a data sample and then an edge sample one ring slot (an eighth of a ring period) later. With the integral code giving ``f_int``, and ``a_even`` and ``a_odd`` the net proportional votes held over the two slots, the sampling instants advance as::

    T_slot = 1 / (8 f_int)
    t_edge = t_data + T_slot / (1 + prop_step * a_even)
    t_next = t_edge + T_slot / (1 + prop_step * a_odd)

The input carries sinusoidal jitter ``J(t) = A/2 * UI * sin(2 pi f_sj t)`` on every edge. A sample at time t reads the bit that holds at ``t - J(t) + n``, where n is Gaussian with::

    sigma_t = sqrt(random_jitter_rms^2 + (noise_rms / slope)^2)

so a sample far from a transition is always right and one close to it reads either bit. Each step's detector compares the previous data sample, the previous edge sample and this data sample. If the two data samples are equal there is no vote. Otherwise an edge sample that matches the new bit is an up vote (the clock is late, so the ring speeds up) and one that matches the old bit is a down vote.

A vote acts from ``prop_latency`` after its data sample for one ring period, so it covers eight slots. Its weight in each later slot is the part of that slot it overlaps. At 53 ps of latency the first slot gets 0.94, the next seven get 1 and the ninth 0.06.

The integral path follows the logic's rule. Every 32 bits the word's net vote is added to an accumulator. When it reaches +32 it drops by 32 and the code rises by one, and the same holds downward, with the code held between 0 and 1023. The ring sees a new code eight words later. Its frequency is linear in the code within the trained band, so one code is the band's span over 1023.

Each data sample's phase error is its distance from the centre of the bit it reads. It counts as an error once it is further than half the loop's open width from the centre. That width is the eye's open width less the phase spacing error, the aperture and the random jitter at 1e-12 (2 x 7.03 x ``random_jitter_rms``), because the loop simulation itself produces the dither and the tracking error. Every run uses PRBS7 and a fixed seed.

Loop figures
------------

================ ====================================================================================================================================================
figure           how it is found
================ ====================================================================================================================================================
dither           peak-to-peak phase error over 20000 bits after 4000 settling bits, with no input jitter
jitter tolerance the largest sinusoidal jitter at 4 MHz with no error in 20000 bits after 4000 settling bits, by ten bisection steps between 0 and 8 UIpp (see below)
lock time        the training sequence timed from the table, then the loop's own pull-in (below)
================ ====================================================================================================================================================

The jitter search stretches its count to 1.25 jitter periods at low frequencies. A loop that still passes at 8 UIpp reports 8, which is then a lower bound.

Lock time adds these steps from reset:

=============== ========================================================================================================================================================================================================================================
step            time
=============== ========================================================================================================================================================================================================================================
band search     one count for each band from 0 up to the first that reaches 2.5 GHz at code 1023: 64 reference cycles of settling, the fa_counter window of 1024 and 2 to act on it (6.98 us)
integral search ten counts of the binary search, twice when the first search ends above code 768 and the band above is searched too
trim            6 steps of TRIM_SETTLE word clocks (160), 4 words of delay, the window already running and 256 samples (8 words)
centring        one 256-bit window for each DAC step between the dark trim and the crossing
pull-in         from the loop simulation, started 0.2% off the target either way (the integral search's tolerance) at four phases across the UI, until the sampling point stays inside the open width and the integral code within 2 of the trained code
=============== ========================================================================================================================================================================================================================================

Waiting for light is not counted, since it has no fixed length.

The model picks the band as the sequencer does (Lane logic, Training). The first band that reaches 2.5 GHz at code 1023 gives a code by linear interpolation in the tuning table. When that code is above 768 and a band lies above, that band's code is found too, and the band whose code lies nearer 512 is kept, the lower one on a tie. The sequencer decides on the codes at which its searches stop, within 0.2% of the target, so near a tie the two may pick different bands.

When no band holds 2.5 GHz, because the top band stops short of it or because it falls between two bands, training ends in FAIL and the lane never carries data. The model then gives the ring rows and a jitter tolerance of 0 UIpp, and leaves out lock time and sensitivity, so those rows read as not measured at that corner. The bench skips the proportional-step run there, since no loop would use it, and the lane bench stops before its transistor lane.

Budget and sensitivity
----------------------

The timing budget follows the plan's table: ISI from the eye, the dither from the loop, the phase spacing and aperture allowances, random jitter at 1e-12, and the margin left of the UI. The voltage budget is taken on the worse side of the eye at ``ipp``. The sampling point is placed half of the dither, phase spacing and aperture away from the lock point, in whichever direction closes the eye more. From the side that is left there we take the threshold offset (one DAC step, where the centring loop leaves it) and Q times the noise.

The sensitivity estimate asks for the input at which that side meets Q = 7.03, the Q for a 1e-12 error rate. Peak distortion is linear in the input, so the side m and its closing rate k scale with s = Ipp / ``ipp``, and we solve::

    s * m - offset = Q * sqrt(noise_rms^2 + (s * k * random_jitter_rms)^2)

for s. The estimate assumes Gaussian input noise and random jitter, a threshold one DAC step off the crossing, a front end that stays linear below ``ipp``, and no sinusoidal jitter or supply noise. ``budget.sensitivity`` returns a line of text that states these values, for the model bench's log. It is an estimate from the model, and no simulated run is long enough to show a 1e-12 error rate.

The bathtub curve (``budget.error_rate``) gives the estimated error rate as the sampling point moves away from the lock point. The sampling instant spreads uniformly over the dither and as a Gaussian over the random jitter, and the threshold offset is put on whichever side gives more errors.

Typical figures
---------------

The figures below come from the model functions applied to the blocks of the lane bench's typical run of release 0.1 (schematic): band 5 of the ring (2.3778 to 2.5494 GHz), the ring_prop step and latency, the noise bench's 1.16 uA and the pulse of the front-end pattern run. The model bench has not produced them at a corner yet, and the ring rows and the band search wait for the table of every band.

=================================== ================
figure                              model, typ
=================================== ================
jitter tolerance at 4 MHz           2.55 UIpp
dither                              6.0 ps pp
inner eye and open width at ``ipp`` 45.8 uA, 93.0 ps
open width left for the loop        63.9 ps
timing noise at an edge sample      1.35 ps rms
pull-in from 0.2% off               0.65 us
sensitivity estimate                23.7 uApp
=================================== ================

The jitter tolerance against frequency is in ``doc/img/jitter_tolerance.png`` and the bathtub at 50 and 20 uApp in ``doc/img/bathtub.png``. ``make plots-model`` makes both from the typed-in case in ``tests/cases/lane_typ_model.json``. Its bathtub uses a diamond eye with the typical run's inner eye and open width, which is more pessimistic than the pulse eye. Pass ``MODEL_PARAMS=`` with a model run's ``params.json`` to plot that run instead.
