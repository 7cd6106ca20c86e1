Design review
=============

The plan was reviewed before design work by reviewers who had only the specification, the plan and the locked limits. They worked concrete cases by hand and reported faults that they could show. A second reading of the plan added cases 8 and 9. Each row gives the failing case, its severity, what the design does about it and the run that covers it now or the release that adds that run.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - After the dark trim the code sits at 32 and the threshold at the zero level. A loop that only balances ones and zeros stops anywhere from code 34 to 49 at 50 uApp, leaving 0.6 uA of zero-side margin against 1.4 uA rms of noise, and near 34 instead of 365 at 1 mApp.
     - high
     - The loop balances ones and zeros to pull the threshold into the eye, then centres it with the edge samples taken where D(k) and D(k+1) differ, which read one and zero equally only at the crossing level. The lane starts from the centred code that the model computes, not from a balanced one.
     - The lane prints one-side and zero-side margins at the latch inputs. The logic bench's cases light_20uapp, light_50uapp, light_1000uapp and step_down end within 2 codes of the expected centre (logic bench, model plant, typical parameters).
   * - 2
     - All eight demultiplexers clocked from one converter on phase 0: some line always changes within 25 ps of that edge, and converter delay drifts by tens of picoseconds over corners.
     - high
     - Converters on two phases four apart, each group's lines captured on the other group's phase and merged into clk_word after the first rank. The plan's phases 6 and 2 left lines 0 and 4 with -19 and -17 ps of hold slack in the first typical lane run, because the clock path lags the data by about 75 ps, so the capture moved to phases 5 and 1.
     - The lane prints the setup and hold slack of every first-rank flop against the tspc_dff bench's setup and hold.
   * - 3
     - The TIA's input and feedback node near 0.9 V leaves a limiter no room for a tail. Taking the output from the gain collector puts 1.8 V across an uncascoded HBT, and tails on VSS under VCC-level inputs reach 1.63 V to 1.73 V against the model's 1.6 V.
     - high
     - Cascoded TIA gain stage with follower outputs at a stated common mode, a first limiter stage of its own (lim_input) matched to it, degenerated or sg13_hv_nmos tails, and the fast_hot corner in the locked set.
     - Each HBT block's netlist states its worst Vce. The lane prints overstress_count at every corner with warn=1.
   * - 4
     - TRIM needed LOS asserted, but a DC-coupled rectifier reads offset, the DAC pedestal and each trial as signal, so reset under light, late light and a pulled fiber all ended in FAIL.
     - high
     - AC-coupled rectifier, codes reset to band 0, integral minimum and DAC 32, TRIM entered on LOS or on no data transitions and skipped under light, WAIT_LIGHT with no time-out, LOS in LOCK or DATA returns to WAIT_LIGHT.
     - The logic bench's cases reset_under_light, late_light, los_during_lock, dark_offset_8ua, no_band and offset_beyond_reach, on the model plant with a stand-in LOS. The LOS blocks themselves come in release 1.0.
   * - 5
     - A band that reaches 2.70 GHz at slow_hot runs at 3.4 to 3.8 GHz at fast_cold, so clk_word runs at up to 475 MHz against a 400 MHz timing target.
     - high
     - The model prints the top ring frequency at every corner and the logic is timed at it. The band search runs upward from band 0 with the integral at minimum, and the first divider stage must toggle at the top frequency.
     - benches/div_freq.sp divides from 2.5 GHz to 5.0 GHz (the top of its sweep) at fast_cold and to 2.7 GHz at slow_hot (not at 3.0), with the TSPC counter on a clock from cmos_buf drivers, schematic. The model bench prints ring_top_ghz at every corner (4.40 GHz at fast_cold from ring_table on commit fda0e50, schematic), above the 3.8 GHz the plan assumed, so the logic's flow must be timed at it (release 1.0).
   * - 6
     - At slow_hot kT rises by 1.26 and base resistance by 1.38, so the noise items sum to 1.73 uA and a fuller estimate to 1.81 to 1.85 uA against 1.8 uA. The dummy side is as noisy as the signal side.
     - medium
     - The dummy half's output is low-passed near 100 MHz inside the TIA, so only its DC reaches the limiter, and the DAC's drain capacitance counts in the input capacitance.
     - The noise deck at every corner.
   * - 7
     - A successive approximation on sign decisions ends anywhere within one step, and the dark trim lands near the 31/32 carry of a binary DAC, where nonlinearity is about eight times the unit mismatch. The worst of 20 samples reaches about 1.9 uA against 2 uA.
     - medium
     - A pedestal of 32.5 steps, so the search rounds, and the six low bits thermometer-coded.
     - The DAC bench prints the step and the nonlinearity around codes 32 and 49. The offset deck with 20 mismatch samples and the logic's own search rule comes in release 0.2.
   * - 8
     - After DATA at 800 uApp the code settles near 299. Power drops to 50 uApp, lim_input sees about -400 mV of offset and stays switched, LOS asserts, and WAIT_LIGHT holds a code near 260 with no time-out, so LOS never deasserts under good light.
     - high
     - On entry to WAIT_LIGHT the logic reloads the stored dark-trim code, or 32 if TRIM was skipped. The model's LOS includes lim_input saturation.
     - The logic bench's los_during_lock case checks that the DAC returns to the stored dark code in WAIT_LIGHT, and step_down that it re-centres after a drop from 1 mApp to 50 uApp. The model's LOS does not yet include lim_input saturation (listed in signoff/pending).
   * - 9
     - Reset sets the lowest integral code and only LOCK enables the integral loop, so BAND can stop at 2.56 GHz at fast_cold with the integral already at its lower limit. The proportional path removes only 25 MHz, votes nearly cancel and LOCK times out.
     - high
     - Before LOCK the logic binary-searches the integral code with fa_counter until the ring is within 0.2% of 2.5 GHz, and moves to the neighbouring band if the search ends at a limit. The lane's first-cut model already picks band and integral code from the ring's tuning table rather than from the first band above the target.
     - The logic bench's fast_cold_bands case, on the tuning table that ring_table measured at fast_cold, and the RTL smoke test's band move at a limit.

Review of the first landing
---------------------------

The netlists of the first landing were read as a designer would read them, and its lane deck was run. Rows R1 to R8 are the faults found there.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The whole-lane deck never reaches t = 0. Its operating point fails every fallback, and uic starts fail at the first point.
     - high
     - The lane was rebuilt from behavioural stand-ins with the start rerun as blocks joined. The analog core converges, but the phase detectors, the converters and the TSPC demultiplexers each defeat the whole deck's operating point. The start is now built from pieces of the lane level (analog core, then samplers, detectors and converters, then the demultiplexers alone) and the real run holds every net at those voltages for its own operating point and lets go at t = 0.
     - The lane bench prints bit_errors and bits_checked at typ, fast_cold and fast_hot (0 in 127 each, CI run of commit e7fd930). Its start now converges at all five corners, and the lane runs to its end at slow_hot and slow_cold, but the bench stops at the received words there (signoff/pending gives the two faults), so those corners print no count yet.
   * - R2
     - The lane costs 105 CPU-s per simulated ns at a 1 ps step, so five corners do not fit a two-core CI machine.
     - high
     - Partly mended. The block transients run at a 2 ps step (the same decisions and eye as 1 ps) and the whole lane at 3 ps, which takes 25% fewer Newton iterations than 2 ps with the same decisions and eye (4 ps flipped two edge samples and moved a setup slack 6 ps, see Design failures, "Time step of the lane"). The bench stops 4.5 ns after the last bit (one word period of the demultiplexer), runs one front-end pattern, trims the flop characterisation to the setup and hold it needs, takes the ring's band and code from the logic trained on the model instead of a search by ring runs, and builds the start from pieces. In the CI run of commit e7fd930 the typical lane bench, with its model part, took 2279 CPU-s (38 minutes): 1122 for the lane's transient, 546 for its start (500 of them in the second piece's gmin stepping), 366 for the buffers' reference, the tuning table and the proportional step, 101 for the flop and 73 for the front end and DAC. The other corners took 2186 to 3810 CPU-s. A corner is still 18 minutes or more over the 20-minute target, and five lane corners with five model corners, the offset bench and the faults do not fit a two-core CI machine's 120 minutes.
     - The lane prints its CPU seconds per run and in all (cpu_s), and the README gives them.
   * - R3
     - The ring deck fed bias output IB9, sized for ten converters, into two, so each ran at five times its current.
     - high
     - Every block deck of the lane bench loads every bias output as the lane does: the ring deck carries all ten converters on IB9, outputs whose blocks a deck leaves out get the bias core run's diode-like loads, and IB10 and IB11, which the lane leaves open, stay open.
     - The model bench builds the ring tuning table at all five corners from decks loaded as the lane is (ring_table in scripts/ring_sims.py).
   * - R4
     - The proportional path stepped the ring 1.15% a vote through about 2 ns of mirrors, so the sampling phase wandered 50 to 110 ps pp against an 8 ps budget.
     - high
     - The detectors' current now develops a voltage on a 416 ohm load at PROP, which two followers shift down to a small HBT steering pair in every ring stage. The pair moves current between the input-pair and cross-coupled tails, degenerated by 7.9 kohm, so the step is a ratio of two rppd and no MOS mirror sits in the path. At typ one vote moves the ring 0.141% (3.54 MHz) within 53 ps.
     - benches/ring_prop.sp prints the step per vote and the latency (0.141%, 53 ps at typ, 0.122% and 58 ps at fast_hot, 0.152% and 59 ps at slow_cold, schematic). The lane prints phase_wander_ps, the sampling phase's peak-to-peak wander. The model's CDR loop takes both with the model bench (release 0.2).
   * - R5
     - clk_div's CKW2 retiming flop samples q1 200 ps after the edge that moved it, which misses setup at a slow corner.
     - high
     - A lock-up latch passes q0 while phase 1 is high, and xrt2 takes it on the next phase-1 edge, so its setup is a ring period less the latch delay and CKW2 keeps its edge. At 2.5 GHz the retiming has 207 ps of setup and 58 ps of hold slack at typ, 123 and 118 ps at slow_cold and 112 and 130 ps at slow_hot, where the old sampling gave 27, -66 and -77 ps of setup.
     - benches/div_freq.sp fails a frequency where CKW2's advance on clk_word moves from 1.5 ring periods (it held from 2.5 to 5.0 GHz at fast_cold). The lane prints setup_slack_ps_retime and hold_slack_ps_retime beside the first rank's slack.
   * - R6
     - The DAC's reference was the PTAT bias output, so its step ran from 0.97 to 2.22 uA over the corners.
     - medium
     - dcr_dac makes its own bandgap current (Vbe/R1 plus ln 8 VT/R0, all rppd) held by an error amplifier, and IB1 only helps bias that amplifier. The step follows the rppd sheet alone, which the kit moves by -9% and +11% at the slow and fast corners, and it moves by less than 0.5% from -40 to 105 C at each process corner (temperature sweep of the DAC alone on a fixed IB). A DC run of the DAC on the bias block (dac_step) gives the lane and model bench the step at their corner.
     - The dac_dc bench prints the step at code 32 and near 365, the full scale above the pedestal and the DAC's supply current at every corner. On the schematic with the bias block in the deck the step at code 32 is 1.52 uA (typ), 1.41 (slow_cold), 1.37 (slow_hot), 1.69 (fast_cold) and 1.70 (fast_hot), and dac_step gives 1.50 uA at typ. At slow_hot the sweep lands on wrong solutions above code 127, so its higher codes are void there (not mended yet). tests/test_dac_sims.py checks the step's arithmetic and that a missing or garbled current fails.
   * - R7
     - tia_ac and noise do not converge at slow_hot and fast_hot with the bias block in the deck.
     - high
     - Mended. The decks run with Newton's node damping on, from the first point of a transient with the bias core held (every net, thermal nodes too, as nodesets) and, where that fails, from the deck's own bias nodesets. A result that only ngspice's transient operating point reached is refused. Both decks now converge at all five corners, slow_hot from the second start (170 CPU-s, of which the failed first start takes 155). Why the operating point fails from a single start is not known (see the design failures).
     - tia_ac and noise through signoff at each corner. The TIA rows stay in signoff/pending for the extracted TIA, and the schematic misses the bandwidth row at slow_hot (5.87 GHz).
   * - R8
     - The behavioural lane had never been run, so the bit path had never seen a lane's waveform.
     - medium
     - Behavioural stand-ins for every leaf block (no kit device), run through the same lane deck, received_bits and compare_bits. The first run showed holes at both ends of the merged bit stream, now cut to the span every line covers.
     - tests/test_lane_bhv.py: no errors in 127 bits, and exactly one error, at the right bit, when one sent bit is flipped.

Review at commit d7b467f
------------------------

The netlists, levels, benches and logic at commit d7b467f were read as a designer would read them, with a CI run of that commit and its waveforms. Rows R9 to R15 are the faults found there. R13 is mended on the schematic, and holds on the drawn TIA's extraction too (7.12 GHz at slow_hot in the CI run of commit 1cc7939). R15 is mended in the RTL, and the flow that signs it off is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R9
     - The 32-bit word that reaches the logic is not a slice of the bit stream. Read in the logic's order, the typical lane's words give 46 errors in 122 bits, because data line 2j drove DW[8j+c] and the phase-1 banks took CKW2 1.5 ring periods before clk_word, so the two halves of a word were six ring periods apart. The integral path and the PRBS checker cannot work on such words.
     - high
     - Line 2j's bank output Q_c now drives DW[4c+j] and line 2j+1's drives EW[4c+j], so bit 0 is the earliest and edge bit i lies between data bits i and i+1. clk_div retimes q2 instead of q0 onto phase 1, so CKW2 rises half a ring period after clk_word and every bank holds the same eight ring periods. The logic captures both words on clk_word's falling edge. doc/interfaces.rst gives the pin map and the launch timing. The logic bench's plant fills eight per-line banks and reads them through the same pin map.
     - tests/test_plant.py: on a noiseless plant the words are the sent stream, bit 0 first, and edge_word[i] reads data bit i or i+1 as the clock is early or late; a bank one word late changes exactly its own pins. Every logic-bench case runs on the banked plant (15 of 15 pass, logic bench at commit 70349cf, model plant). The lane bench reads the words at clk_word's falling edge and gives 0 errors in 127 bits at typ, slow_hot, fast_cold and fast_hot, with 0 of 63 edge bits off their data neighbours (CI run of commit 48aa708, schematic). With the old wiring the behavioural lane gives no alignment better than chance (52 errors in 127, a run outside the tests).
   * - R10
     - The lane bench rebuilt each line's order from the waveform's own clocks, so it checked latch lines and not words, and it read the banks 150 ps after their clock, which at slow_hot caught about half of them mid-change (they change 125 to 169 ps after it).
     - high
     - The lane's bits are judged at the logic's ports. All 64 pins are read at every falling edge of clk_word, the data words are joined bit 0 first and aligned with one latency, and the check fails on a capture spacing other than one word or a bank that does not launch exactly once between captures. Edge bits are checked against equal data neighbours, and the words pass through prbs_check in Icarus. The analog figures, the first-rank, retiming and bank slacks, each bank's delay to its pins and the capture margins are printed before the bit check. tspc_char measures the aperture of the first rank and of the bank on a copy of one demux8 line's clock drivers and loads. The per-line decoder stays as a diagnostic in the log.
     - tests/test_words.py, on a synthetic lane built from the pin map: the check fails where one line's bank is a capture late, two lines are swapped, a capture edge is missing or doubled or a bank launches twice, and passes on the correct lane. tests/test_lane_bhv.py: 0 errors in 127 bits on the behavioural lane, and exactly one error, at its place, for one flipped bit. In the CI run of commit 48aa708 the slow_hot lane prints every figure and gives 0 errors in 127 bits on the words, with 16 ps of worst first-rank setup slack, 55 ps of worst bank hold slack and the words settled 1156 ps before the capture edge (schematic).
   * - R11
     - cml2cmos took its input tail from the PTAT bias and its comparator current from (VCC - Vbe - Vgs)/R, so at slow_cold both fell by about a third and the two clock converters stopped, leaving no complete word.
     - high
     - The bias block's IB9 is now a bandgap line (a Vbe/R share and a PTAT share over rppd, 976 uA at typ, within 0.3% from -40 to 105 C), and cml2cmos mirrors its input tail, replica, followers' sinks and comparator tails from it. The comparator is two mirror halves with swapped inputs whose output paths are held complementary, so the clock's duty no longer follows the mirror's slow edge. The comparator's input swing holds within 5%, but its current follows the rppd sheet (-19% to +22% against typ), over the 10% asked, because no resistor of the kit spreads less than rppd. Since the data converter is now as slow as the clock converter, the capture clocks moved to phases 6 and 2 (Design failures, clock converter at slow MOS in the cold, and capture clocks after the converter change).
     - conv_tran on the bias block at the five corners (48.9 to 50.4% duty) and at the four crossings outside CI (48.5 to 52.4%), commit 3d46c32. The lane carries 127 bits without error on the words at all five corners, slow_cold included (lane bench runs of commit 352a9df, schematic), and CI runs it at every corner.
   * - R12
     - BAND took the first band whose top reached 2.5 GHz, so the integral code landed near the top of its band (1011 of 1023 at slow_hot) and saturated after about 2.5 K of warming, with nothing to re-band in LOCK or DATA.
     - high
     - When the search lands above code 768, BAND searches the band above too and keeps the code nearer 512. In LOCK and DATA an integral code below 32 or above 991 sets STATUS bit 10 and runs BAND again, with the DAC code and DARK_CODE held, and then LOCK. The model picks the band by the same rule. ring_tune's integral reference now copies the band DAC's LSB device (1.5 LSBs over 700 units, with no share of the band sum), and the band-sum PMOS mirror is built of 10u fingers, because one 100u finger of the kit's LV PMOS carries what a 4u one should. The integral range is then 2.40 to 2.74 band steps at every corner, so some band holds 2.5 GHz between codes 256 and 768 at the five corners and the four crossings. One integral step is 75 to 145 ppm of 2.5 GHz, under a tenth of one proportional vote.
     - The logic bench's warming_slow_hot (on the slow_hot table of the new ring_tune the search keeps band 11 at code 623 over band 10 at 989, and after the ring slows 0.25% in DATA the code is 656 with 0 errors in 17,457 words, logic bench at commit 1e2f16b) and warming_reband (3% slower on the typical table, BAND runs again and DATA returns on band 6 at code 478), logic bench at commit 70349cf, model plant. The smoke test's two band-choice checks (make rtl-smoke) and tests/test_model.py's band-search tests. The model bench's ring rows at every corner, and tests/test_ring_sims.py, which checks every corner's table for a band that holds 2.5 GHz between codes 256 and 768 (model bench on commit fda0e50, schematic: band 5 at code 628 at typ, 11 at 623 at slow_hot, 11 at 333 at slow_cold, 1 at 573 at fast_cold, 1 at 421 at fast_hot). In the CI run of commit 48aa708 the lane trains to integral codes 628 (typ), 622 (slow_hot), 718 (slow_cold), 573 (fast_cold) and 420 (fast_hot), and prints them.
   * - R13
     - The TIA's bandwidth on the schematic is 5.87 GHz at slow_hot, before the wiring that the layout adds, against at least 6 GHz extracted.
     - high
     - The input HBTs of both halves are on five emitters instead of three, at the same current. The schematic gives 7.42 GHz at slow_hot and 9.65 GHz at slow_cold, at least 59.9 dBohm and at most 1.26 uA of noise at every corner, with 0.2 dB of peaking or less. The TIA decks have two more starts for their operating point at slow_hot (Design failures, TIA bandwidth at slow_hot, and AC decks at slow_hot with the five-emitter input HBTs).
     - tia_ac and noise at all five corners through signoff, schematic, commit a97a7e1. The planted feedback fault gives 56.3 dBohm at slow_hot and 56.4 dBohm at slow_cold. The lane bench at slow_hot on commit 82f7e92, with the same TIA, gives 0 errors in 127 bits, a 697 mVppd eye 2.7% from the model and no overstress warning. In the CI run of commit 5740678 tia_ac gives 7.42 GHz at slow_hot and 9.65 GHz at slow_cold, the noise bench prints the transfer at all five corners (59.9 to 61.5 dBohm, 7.42 to 15.6 GHz), and the lane carries 127 bits without error at every corner. The bandwidth row is met on the schematic, so it has left signoff/pending. The TIA is now drawn, and tia_ac on its extraction in the drawn TIA's configuration gives 7.42 GHz and 61.3 dBohm at slow_hot and 9.66 GHz and 61.5 dBohm at slow_cold (layout of commit 46c79a5). The planted feedback fault is now drawn as well as netlisted, a feedback resistor 0.6 um long, and gives 57.1 dBohm at slow_cold on the extraction.
   * - R14
     - The lane's cost is device evaluation, not the solver (72 of 88 s of a 1.5 ns piece is the matrix load), and KLU refuses .ic on a node with no matrix element. The lane bench took 1,508 to 2,442 CPU-s a corner and .ci/run 44.5 minutes on 8 cores in the review's CI run.
     - medium
     - The second start piece holds the front end and the ring out, with the nets that they drive held, so true gmin stepping runs over the bias block, the clock buffers, the samplers, detectors and converters alone (92 CPU-s at typ instead of 261). tspc_char searches the first rank and the bank in the same transients (42 to 55 CPU-s a corner). The lane's tail grew from 4.5 to 5.6 ns, because the last word is now read at clk_word's falling edge, four ring periods after its launch. The step, the block decks and the rest of the start are as they were.
     - The README's per-corner table from the CI run of commit 48aa708: the lane bench took 793 (typ) to 1383 (slow_hot) CPU-s, and .ci/run took 26 minutes of wall time on 8 cores. CPU seconds move with the machine's load, so a busier or two-core machine gives more.
   * - R15
     - The clk_word logic misses a 2.1 ns period by about 2.8 ns on the kit's slow library, so the flow cannot close as the logic stands.
     - high
     - The sequencer's loops_run level (TRIM, WAIT_LIGHT, LOCK and DATA, after the final code has settled) enables every loop register, so in BAND, RESET and FAIL, where the ring may reach ring_top, only the word capture, the synchronisers, int_code's load and the quiet flag work. The integral accumulator keeps its shifted totals and their signs in flops, the codes beside int_code and the PRBS counts' high bytes plus one are kept ready, cdc_bus decides a cycle ahead, and the sequencer registers the count's comparison and then the search's outcome. doc/logic.rst gives the clock and rate table and the latencies.
     - ``make timing`` (Yosys onto the slow library, OpenSTA at the slow and fast libraries, ideal clocks, 5% derate) on commit b9d0382: no negative slack at either library, worst setup 99 ps on clk_word at ring_top and 156 ps at 2.5 GHz / 8, at the slow library; on the RTL of commit 85b6cfa the same script, with no register held in BAND, gives -1.20 ns on clk_word at ring_top and -1.41 ns on clk_ref (a run outside the tests). The logic bench passes 15 of 15 cases at commit b9d0382, and with the vote-swap fault planted on a copy it fails 9 of them. The flow of release 1.0 is not built, so its rows stay in signoff/pending.


Review at commit 2aaa469
------------------------

The netlists, the layout script of the drawn TIA, the benches and the logic at commit 2aaa469 were read as a designer would read them, with a CI run of that commit and its waveforms. Rows R16 to R20 are the faults found there. R16 and R17 are mended below. Of R18, the divider's test at the ring's top is mended and the first rank's capture window is not; it stands in ``signoff/pending``. R19 (the front end at 1 mApp) and R20 (the thresholds of loss-of-signal detection) are not mended yet; the LOS rows and the overload bench stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R16
     - The front end's start was marginal. The offset bench's operating point converged only through ngspice's transient fallback on the schematic, and on the TIA's extraction its 5 us transient start failed in 8 of 20 mismatch samples at typ. tia_ac at slow_hot converged only with the junction gmin raised to 1e-10 S, and with the planted feedback fault from none of its starts.
     - high
     - The cause is ngspice's first guess, not a second state of the circuit: every operating point opens with each HBT at Vbe = Vcrit (about 23 mA at 105 C) and its thermal node at ambient, and nodesets reach only the nets (Design failures, tia_ac and noise at slow_hot from ngspice's first guess). The AC decks' second start marks every HBT ``off``, so it opens at zero bias and takes its junction voltages from the held nets; the junction-gmin and shunt starts are gone, and the op bench takes the same starts. Each offset sample builds its own start: the bias core, then the DAC reference on it, then the deck's first point with the core held, whose nets seed the trim run as nodesets, so its operating point is solved free and the DAC reference starts settled. A trim run that stops with a collapsed time step is run again with another integration setting (Design failures, offset bench start on the drawn TIA).
     - In the CI run of commit 1cc7939, on the extraction, tia_ac and noise converge at all five corners, from the off start at slow_hot and the held start elsewhere, with no transient fallback. In the same run the planted feedback fault, now drawn, gives 56.9 dBohm at slow_hot and 57.1 dBohm at slow_cold and is caught; on the first layout's extraction tia_ac and noise with the fault converged at all five corners, 55.6 to 57.1 dBohm (front_ac of commit 0c38fe9, outside CI). The offset bench gives its figures in 20 of 20 samples on the extraction, worst residual 1.47 uA (signoff sim at typ, commit a3b7614, sample 14 through the Gear setting), and in 20 of 20 on the schematic (1.30 uA, commit ae7ab58). The op bench converges at all five corners (commit 6632b78). The bias core's own run and the DAC step run, which only seed these starts, still reach their operating point through ngspice's transient fallback at some corners.
   * - R17
     - In the drawn TIA the follower sat about 20 um from Rf and Cf, so fbp extracted 9.6 fF and fbn 9.8 fF against the 3 fF that the schematic had assumed, while 5 fF more on fbp had given 1.5 to 3.5 dB of peaking near 21 GHz.
     - medium
     - Each half is folded around its feedback tap: the cascode, inner-feedback HBT and input HBT in one row, the follower under the cascode with Cls over it, and the level shift, Rf, Cf and the sink on the inner-feedback HBT's base column. Cls is turned over so that its top plate, not its bottom plate, sits on the tap. The block shrank from 11,385 to 7,489 um2.
     - ``make net-caps`` on the layout of commit 86e4036: fbp 4.89 fF and fbn 4.91 fF, INP 4.46, x1p 5.22, n1p 2.52 and OUTP 3.73 fF. In the CI run of commit 1cc7939 the peaking on the extraction is 0.09 to 0.19 dB at the five corners, and the bandwidth 7.12 GHz at slow_hot, where the more damped loop gives 0.30 GHz less than the first layout.
   * - R18
     - The first rank of the demultiplexers had 13 ps of hold at typ, 1 ps at slow_cold and 16 ps of setup at slow_hot (lane bench, CI run of commit 2aaa469, schematic), because a capture group's four lines change over 150 ps of the 400 ps ring period. div_freq divided at 2.7 GHz and not at 3.0 GHz at slow_hot, with nothing tested between, while the ring's top there is 2.82 GHz.
     - high
     - div_freq steps 50 MHz up to each corner's ring_top and checks CKW2's half-period place. The counter's correction is in xj2's input stage. The capture window is not mended. Three designs with each pair of lines on its own capture clock are recorded in Design failures (capture window with each pair of lines on its own clock); the best kept the first rank at 57 ps or more at every corner, but its divider's moves between phases had -79 ps of setup at slow_hot and the words had errors there.
     - div_freq of commit fd01411 divides to the first 50 MHz step at or above the ring top at every corner, with CKW2 0.34 to 0.42 ring periods after clk_word, and past the top at slow_hot to 3.2 GHz (schematic, outside CI). The lane keeps its words error-free at every corner (lane bench, extracted TIA: slow_cold and slow_hot in signoff sim runs of commit 74e8066, the other corners in a CI run of commit fd01411 on a clean clone that a machine restart stopped before its verdict), but the first rank has 13 ps of hold at typ and 0.6 ps at slow_cold, the banks 46 ps of setup at fast_cold and 48 ps of hold at slow_hot, and the phase-2 retiming 34 ps of hold at fast_cold, all under 50 ps, so the window stands in ``signoff/pending``. tspc_char over ten mismatch samples at slow_cold spreads the first rank's setup by sigma 1.6 ps and its hold by 3.0 ps (commit fd01411, outside CI).

Of the review's lesser points, the model's latch-input eye at 50 uApp is the limiters' saturated swing and says little about the TIA. The model and lane benches now also give the eye at the TIA's output pair (The lane model, The TIA output). Its first comparison showed that the model's pulse carried the front-end deck's settling (Design failures, front-end pulse against one dark level). With the pulse taken against a dark run, the model gives 51.5 mV against the transistor lane's 51.7 mV at typ, 0.44% apart (lane bench, typ, schematic, commit edbec8e).
