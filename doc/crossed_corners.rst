Crossed corners
===============

The five locked corners move process, supply and temperature together. The specification's ranges also allow them to cross, so before the corners count as closed we ran the shortest bench of every leaf block once at four crossings. These runs are outside CI and gate nothing. Every figure below comes from the schematic of this release, with one ngspice thread a run.

The crossings
-------------

==================== ====== ====== ============ ====== ======= ======= =======
crossing             MOS    HBT    res and cap  diode  temp    VDD     VCC
==================== ====== ====== ============ ====== ======= ======= =======
x_slow_cold_high     ss     wcs    wcs          ss     -40 C   1.26 V  2.625 V
x_fast_hot_low       ff     bcs    bcs          ff     105 C   1.14 V  2.375 V
x_fastdev_slowpass   ff     bcs    wcs          ff     105 C   1.14 V  2.375 V
x_slowdev_fastpass   ss     wcs    bcs          ss     -40 C   1.14 V  2.375 V
==================== ====== ====== ============ ====== ======= ======= =======

Each bench deck ran as it stands in ``benches/``, with the crossing's model sections, temperature and supplies placed in front of it. Every deck takes its supplies from the ``vdd`` and ``vcc`` parameters, so no deck needed a change. The TIA decks (tia_ac, noise) ran through their own seeded start in ``scripts/front_ac.py``. HBT overstress was counted as the ``exceeded`` lines that ``.option warn=1`` prints. dac_dc does not set that option, but the DAC has no HBT.

Bias stand-ins
--------------

The block decks feed every IB port from an ideal 100 uA unit, while in the lane the bias block gives a PTAT current. bias_op gives IB0 from 68.7 to 143.0 uA at the crossings (table below), so a block that depends on IB times a resistor sees levels in the lane that its deck never shows. Where this matters, the deck was run a second time with every stand-in scaled to the bias block's IB0 at that corner. These runs are marked PTAT in the tables. They are a closer picture of the lane than the decks as they stand.

Results
-------

A figure is a pass when it meets the specification's row or, where no row applies, the block's budget in the plan. The need is given in parentheses, a miss is set in bold, and every other figure is a pass. The limiter's swing is judged against the latch, which resolves 5 mV, and the 200 mVppd eye row. The plan's 800 mVppd is a typical budget, and the lowest swing (552 mVppd with PTAT stand-ins at x_slowdev_fastpass) is below it. IB0 stays inside the range that bias_op gives at the locked corners (64.5 uA at slow_cold to 148.2 uA at fast_hot).

===================== =========== ================================== ================ ============== ================== ==================
block                 bench       figure (need)                      x_slow_cold_high x_fast_hot_low x_fastdev_slowpass x_slowdev_fastpass
===================== =========== ================================== ================ ============== ================== ==================
bias                  bias_op     IB0, uA (PTAT by design)           68.7             143.0          119.2              78.0
bias                  bias_op     IB0 change from 0.4 to 1.5 V       < 0.1%           < 0.1%         < 0.1%             < 0.1%
tia, pad_esd          tia_ac      transimpedance, dBohm (>= 58)      61.4             no op          61.4               no op
tia, pad_esd          tia_ac      bandwidth, GHz (>= 6)              7.93             no op          6.03               no op
tia, pad_esd          noise       input noise, uA (<= 1.8)           1.09             no op          1.27               no op
tia, pad_esd          tia_ac      ideal IB0: dBohm; GHz                               59.8; 7.87                        59.8; 8.61
tia, pad_esd          noise       ideal IB0: uA                                       1.31                              1.15
lim_input, lim_stage  lim_ac      gain, dB; bandwidth, GHz           30.9; 9.4        24.1; 17.7     27.8; 15.8         27.4; 10.7
lim_input, lim_stage  lim_ac      swing at 50 mVppd, mVppd           919              663            895                733
lim_input, lim_stage  lim_ac      PTAT: gain, dB; swing, mVppd       27.3; 610        28.3; 1047     29.8; 1099         24.9; 552
latch, clk_buf        latch_tran  least input at 10 Gb/s, mV         5                5              5                  5
latch, clk_buf        latch_tran  clock to Q, ps; swing, mV          15.2; 419        12.5; 355      14.5; 417          13.1; 349
cml2cmos, clk_buf     conv_tran   clock delay, ps; duty, %           139; 49.4        126; 50.5      127; 48.0          163; 58.8
cml2cmos, clk_buf     conv_tran   PTAT: clock delay, ps; duty, %     154; 52.7        116; 49.2      123; 48.0          162; **76.7**
cml2cmos, clk_buf     conv_tran   data rise-fall spread, ps          -0.8             -1.8           5.4                -24.7
cml2cmos, clk_buf     conv_tran   PTAT: data spread, ps              -7.9             1.1            4.8                **-43.5**
cml2cmos, clk_buf     conv_tran   clk_buf worst Vce, V (< 1.6)       1.43             1.22           1.10               1.56
cml2cmos, clk_buf     conv_tran   PTAT: clk_buf worst Vce, V         1.58             1.11           1.11               **1.63**
alex_pd               pd_vote     PROP none, early, late, uA         52, 104, 5       52, 104, 5     52, 104, 5         51, 101, 5
alex_pd               pd_vote     PTAT: none, early, late, uA        36, 72, 5        74, 147, 5     62, 123, 5         40, 79, 5
ring_stage, ring_tune ring_freq   band 8, integral 512, GHz          2.395            3.314          2.397              3.270
ring_stage, ring_tune ring_freq   PTAT: lowest code, GHz (<= 2.30)   < 1.5 (a)        2.252          1.539              2.077
ring_stage, ring_tune ring_freq   PTAT: highest code, GHz (>= 2.70)  3.00             4.27           3.09               4.00
tspc_dff, cmos_buf    tspc_char   first rank setup; hold (<= 100 ps) 82; 51           65; 39         65; 39             **109**; 66
tspc_dff, cmos_buf    tspc_char   bank setup; hold, ps               86; 47           69; 37         69; 37             113; 63
tspc_dff, cmos_buf    tspc_char   clock to Q, rank; bank, ps         127; 125         106; 103       106; 103           165; 162
tspc_dff, cmos_inv    tspc_toggle toggle, GHz                        5.25             6.25           6.25               4.00
dcr_dac               dac_dc      step over codes 30 to 51, uA (1.5) 1.483            1.511          1.509              1.477
dcr_dac               dac_dc      step over codes 0 to 511, uA       1.497            1.474          1.433              1.453
every HBT             all         overstress warnings (0)            0                0              0                  0
every HBT             PTAT runs   overstress warnings (0)            0                0              0                  **5** (b)
===================== =========== ================================== ================ ============== ================== ==================


(a) Band 0 with integral code 0 crossed three times but not six in the 4 ns run, so the deck's measure failed. The frequency is below about 1.5 GHz, and whether the ring keeps running there was not checked.

(b) Five warnings each in conv_tran (clk_buf pair transistor xq1, on every clock edge) and in ring_freq at the highest code (clk_buf pair transistors, from 30 ps after the start). ngspice prints at most five a run by default, so the true count is higher.

The four tspc_dff rows are newer than the rest. They come from tspc_char and tspc_toggle of commit 427c6ac, which put the flop on the demultiplexer's loaded clock and moved the toggle sweep to a deck of its own, run once at each crossing with seven search steps as the lane runs tspc_char. The flop has its wider precharge pMOS there. The release that was crossed gave 68; 34, 55; 30, 55; 30 and 127; 45 ps of setup and hold and 4.00, 5.00, 5.00 and 3.25 GHz of toggle rate, from a sharp clock and the narrower precharge. Neither deck has a resistor, capacitor or HBT of the kit, so x_slowdev_fastpass gives them the MOS model, temperature and VDD of slow_cold, and x_fastdev_slowpass those of x_fast_hot_low. Each pair of crossings gave the same figures, and tspc_char gave the same at x_slowdev_fastpass as at slow_cold.

The CPU time of one run was about 5 to 35 s for bias_op, dac_dc, lim_ac, pd_vote, conv_tran and the seeded TIA decks that converged, 120 to 150 s for a TIA deck whose start failed, 45 to 80 s for ring_freq, 160 to 235 s for latch_tran and 230 to 360 s for tspc_char of the crossed release. tspc_char of commit 427c6ac took 51 to 54 s and tspc_toggle 45 to 66 s.

Ring tuning after the integral-range change
-------------------------------------------

ring_tune's integral range was widened after the runs above (Design failures, integral range too short for a centred code), so we ran the tuning table again at the four crossings on commit fda0e50. Each run is ring_table of ``scripts/ring_sims.py`` (a TUNE current sweep and four ring runs) with the bias block in the deck, as the model bench runs it, and the crossing's model sections, temperature and supplies in front. These runs are outside signoff and gate nothing. Every crossing meets the ring rows, and at every crossing some band holds 2.5 GHz between integral codes 256 and 768.

==================== ============ ============= ============= ======================= ========== =====
crossing             lowest, GHz  highest, GHz  least overlap band, code for 2.5 GHz  step, ppm  CPU s
                     (<= 2.30)    (>= 2.70)     MHz (>= 10)   nearest mid-range
==================== ============ ============= ============= ======================= ========== =====
x_slow_cold_high     1.423        2.959         118.3         10, 580                 88         112
x_fast_hot_low       2.241        4.212         165.3         1, 383                  129        226
x_fastdev_slowpass   1.530        3.031         132.7         9, 649                  90         235
x_slowdev_fastpass   2.071        3.969         141.6         2, 564                  120        171
==================== ============ ============= ============= ======================= ========== =====

The thinnest margin is x_fast_hot_low's lowest frequency, 59 MHz under the 2.30 GHz row.

TIA with five-emitter input HBTs
--------------------------------

The TIA's input HBTs moved from three emitters to five for bandwidth at slow_hot (Design failures, TIA bandwidth at slow_hot), so we ran tia_ac once more at x_fastdev_slowpass, the crossing with the least bandwidth before. The run is ``scripts/front_ac.py`` on commit 9d13685 with the crossing's model sections, temperature and supplies in front, outside signoff. It gives 61.47 dBohm and 7.36 GHz with 0.12 dB of peaking, where the three-emitter TIA gave 61.39 dBohm and 6.17 GHz. noise gives 1.12 uA there, against 1.27 uA for the three-emitter TIA in the first crossing runs. Both decks converged from their held start, in 7 and 9 CPU-s.

Clock converter on the bandgap line
-----------------------------------

cml2cmos now takes every current from the bias block's bandgap line (IB9), and we ran conv_tran at the four crossings on commit 3d46c32, with the bias block in the deck as in the lane. Each run is ``scripts/conv_tran.py`` with the crossing's model sections, temperature and supplies in front, outside signoff.

==================== ======== ======== ============= ============= ========== =========
crossing             duty, %  delay,   comparator    comparator    reference  worst
                     (45-55)  ps       swing, mV     half, uA      unit, uA   Vce, V
==================== ======== ======== ============= ============= ========== =========
x_slow_cold_high     48.5     259      335           164           8.83       1.49
x_fast_hot_low       50.1     226      319           218           10.91      1.25
x_fastdev_slowpass   48.9     239      331           186           9.01       1.24
x_slowdev_fastpass   52.4     280      318           178           10.40      1.46
==================== ======== ======== ============= ============= ========== =========

bias_op of the same commit gives IB9 886.5, 1085.0 and 891.1 uA at x_slow_cold_high, x_fast_hot_low and x_fastdev_slowpass (975.9 uA at typ), with IB0 as in the table above. At x_slowdev_fastpass its operating point failed in every fallback, with the two bias copies that the deck holds, and the converter's reference unit in conv_tran there, 10.40 uA, stands in. The line follows the rppd sheet, so it is lowest with slow passives.

The duty meets 45 to 55% at every crossing, and no HBT reaches 1.5 V. The converter's five locked corners are in Design failures (clock converter at slow MOS in the cold with the bias block's current). The bias core's first start stopped on a singular matrix at x_slow_cold_high, and its fallback with the emitter nodes set converged.

What failed
-----------

TIA decks without an operating point
   At x_fast_hot_low and x_slowdev_fastpass the seeded start of tia_ac and noise failed in both steps. The seed run without self-heating failed dynamic and true gmin stepping and source stepping, and its transient start stopped on the TIA's reference HBT (xqref). The real run, left without nodesets, then stopped at its operating point on the bias core's HBT (xq1). ``signoff/pending`` lists the same failure at slow_hot (and for noise at fast_hot), which were not rerun here. With the bias block replaced by ideal currents equal to its IB0 at that crossing, both decks converge at once and meet the rows (59.8 dBohm and 7.87 GHz, 1.31 uA at x_fast_hot_low). So the block works there, and the fault is the deck's start with the bias block in it, which stays listed with the TIA rows in ``signoff/pending``. The lowest bandwidth of any run is 6.03 GHz at x_fastdev_slowpass, where fast HBTs run hot into slow resistors and capacitors. It meets the 6 GHz row by 0.5%.

   With the TIA decks' later starts (a held transient start, then the deck's own) both decks converge at those crossings on commit e33f413, run through ``scripts/front_ac.py`` with the crossing's model sections in front: tia_ac gives 59.79 dBohm and 7.35 GHz at x_fast_hot_low and 59.78 dBohm and 7.86 GHz at x_slowdev_fastpass, and noise 1.26 and 1.12 uA. At x_fastdev_slowpass tia_ac gives 61.39 dBohm and 6.17 GHz, which meets the 6 GHz row by 3%.

clk_buf overstress with the PTAT bias at -40 C
   The clock buffer's output high sits IB times its common resistor below VCC, and that drop is PTAT (about 0.43 V at -40 C instead of 0.55 V). At the same time the input follower's and the pair's Vbe grow in the cold, so the off-side pair transistor's Vce is two Vbe plus 0.02 V minus the drop. With the stand-ins scaled to the bias block's output, conv_tran gives 1.63 V and five warnings at x_slowdev_fastpass, and 1.61 V and five warnings at the locked slow_cold (stand-ins at its 64.5 uA). The decks as they stand give 1.56 V and 1.46 V there, so the overstress is only seen with the lane's own bias. The buffer's tail now follows a Vbe/R reference, which holds the drop near 0.55 V, and the same runs give at most 1.49 V (Design failures, clock buffer overstress in the cold with the bias block's current). The table above keeps the figures of the release that was crossed.

Clock converter duty cycle at slow MOS and -40 C
   With the PTAT stand-ins the clock converter's duty cycle is 76.7% at x_slowdev_fastpass and 66.7% at slow_cold, against 48 to 53% elsewhere, and the data converter's rising and falling delays differ by 43.5 ps and 26.5 ps. The deck as it stands gives 51% at slow_cold. With the clock buffer's drop later held near 0.55 V, the PTAT runs give 69.5% at slow_cold and 80.4% at x_slowdev_fastpass, so the buffer's level is not the cause. The converter's own PTAT currents are the next suspect, and the cause was not traced. The converter now takes its currents from the bias block's bandgap line, and the duty holds within 45 to 55% at every crossing (section above).

TSPC setup at slow MOS and -40 C
   tspc_char gives 127 ps of setup at x_slowdev_fastpass and at slow_cold, over the 100 ps that each first-rank flop has on either side of its clock edge. These runs used the flop before its precharge pMOS was widened for the divider, after which tspc_char gave 95 ps of setup at slow_cold (seven search steps, schematic). That deck clocked the flop from a sharp edge. On the demultiplexer's loaded clock (tspc_char of commit 427c6ac) the wider flop gives 109 ps at x_slowdev_fastpass and slow_cold and 110 ps at slow_hot, so the miss stands at the locked slow corners too. It is not mended.

Divider and DAC
---------------

div_freq ran on the divider with its lock-up latch (commit e3e4c16, with its clk_div, tspc_latch and div_freq deck), before the flop's precharge pMOS was widened. At x_slowdev_fastpass it divides a 2.5 GHz ring to 312.5 and 156.25 MHz with the phase-1 word clock 1.64 ring periods ahead of clk_word, which its deck accepts. At 2.7 GHz the word clock's advance jumps to 2.52 periods, so the retiming slips a ring period and the deck stops there (fmax 2.5 GHz, 266 CPU-s). That is a miss against the plan, which times the divider at the ring's highest frequency. The flop with the wider precharge, which divides at 2.7 GHz at slow_hot, was not run at this crossing.

dac_dc above is the DAC of this release. The DAC with its bandgap reference (commit 87bfd6a, with the dac_dc deck that includes the real bias block) was run at x_slow_cold_high only, in 594 CPU-s. It gives a step of 1.384 uA over the whole range (1.388 uA near code 32), 7.7% under 1.5 uA, and 662 uA at full scale. Its worst step is -449.5 uA at code 363, a DNL of 326 LSB at code 364. Whether that point is a real fault of the new cell or a wrong solution of the deck's DC sweep was not checked. The other three crossings were not run with it.

We ran both decks once more on commit e33f413, outside signoff. div_freq at x_slowdev_fastpass, on the flop with the wider precharge, still does not divide at 2.5 GHz: it prints no good division there and 7.64 ring periods of lead for the phase-2 word clock, so its fmax search finds no frequency at all. The lane at the locked slow_cold divides (its words form), so the miss is in the crossing of slow MOS with fast passives at low supply, which is not mended. dac_dc at x_slow_cold_high gives 1.382 uA a step near code 32 (7.9% under 1.5 uA) and a worst DNL of 0.06 LSB at code 31, but its full-scale point read 41.8 uA and its step at code 365 read zero after the DC sweep's operating point fell back to a transient, so the sweep above the low codes is void there, as it is at slow_hot, and the earlier 326 LSB point was not seen again.

What was not run
----------------

div_freq of this release, and of the divider's first change, was started at x_slow_cold_high and stopped before its end, because the divider is being replaced and the time ran out. The divider's change ran at x_slowdev_fastpass only. latch_tran, tia_ac and noise were not rerun with PTAT stand-ins, and ring_freq at band 8 was run only with the 100 uA units. No block was mended in these runs. The clk_buf overstress was mended afterwards. The TSPC setup and the converter's duty cycle bear on prbs_errors, whose row in ``signoff/pending`` does not name them yet. The divider's 2.7 GHz miss is left to its own change.
