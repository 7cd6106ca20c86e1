Design failures
===============

Each note gives what failed, its cause and the fix. They are grouped by block in the order the blocks were brought up, and the lane's own bring-up comes last.

Front end
---------

TIA oscillation near 25 GHz
   Above about 20 GHz the bond wire hides the diode's capacitance, and the TIA's input resistance went negative from 17 to 37 GHz. AC sweeps did not show it, step transients did. Fixed with 3 fF across the feedback resistor and 26 fF across the level-shift resistor, which cancels the pole at the tap. Typical bandwidth fell from 11.7 to 7.9 GHz.

TIA input damping
   An R-C damping network at the input took slow_hot bandwidth down to 4.9 GHz and raised noise to 1.72 uA. It was dropped in favour of the two capacitors above.

TIA level shift
   A level-shift divider to ground cut loop gain by 2.4 and left 1.7 GHz of bandwidth. The feedback resistor is now split with a current sink at the tap.

TIA sinks without current
   The sink mirror's base was tied to the emitter node, so the sinks carried nothing. The base now goes to IB.

TIA cascode bias
   The cascode bias was too low and left the input HBT with its base-collector junction 0.15 V forward. A series resistor in the bias stack lifts it.

Dummy filter offset
   A 1.5 k dummy filter carried the limiter's base current and gave up to 10 mV of offset at slow_hot, with a 3 mV slow tail on OUTN. It is now 600 ohm with 2.65 pF, which leaves about 4 mV of offset (trimmed by the DAC) and a 1.3 mV tail.

TIA sink degeneration
   The sinks had 0.25 V of emitter degeneration, under the 0.3 V rule. Both bias resistors were raised.

TIA bandwidth at slow_hot
   The TIA gave 5.87 GHz at slow_hot (tia_ac, schematic, commit 85b6cfa), too little margin for the wiring that the drawn TIA adds ahead of a 6 GHz row judged on the extracted layout. Smaller feedback resistors could not pay for it, because fast_hot had only 59.9 dBohm of transimpedance against the 59 dBohm we hold on the schematic. We swept one size at a time in the tia_ac deck with the bias block replaced by ideal currents equal to its output at each corner, which reproduces the deck's figures within 0.02 GHz. The input HBTs on five emitters instead of three, at the same 1.8 mA, gave the most: 7.42 GHz at slow_hot and 9.65 GHz at slow_cold, 0.1 dB more transimpedance, and 1.25 uA of noise at slow_hot against 1.44 uA in the same deck. A weaker inner loop (7.36 GHz) or a larger R1 (6.50 GHz) also helped, but with 0.8 and 1.5 dB of peaking, and a bigger follower or cascode gave only 6.2 GHz. The cost is overshoot on a 50 uA step, 6.7% against 1.0% before at fast_cold and 5.8% against 3.8% at slow_hot (same deck, transient, the peak in the first 300 ps over the level 500 ps after the step). Through signoff the TIA now gives 7.42 GHz at slow_hot and 9.65 GHz at slow_cold, and 59.9 to 61.5 dBohm and 0.82 to 1.26 uA over the five corners (tia_ac and noise, schematic, commit a97a7e1).

   In the same deck 7 fF more on OUTP or 5 fF more on the feedback tap raise a peak near 21 GHz, 1.5 to 3.5 dB over the low-frequency level, with the old input HBTs as with the new. A feedback capacitor of about 4 fF (1.6 um square) instead of 3 fF holds the OUTP case to 0.8 dB. The layout must keep both nets short or take the larger capacitor.

Drawn TIA opens at every strap
   The first drawn TIA had 58 nets against the schematic's 22, and LVS found every VCC, VSS and IB pin short of devices. The layout script put a Metal3 to Metal4 via only where a route turned, so a straight drop onto a strap or trunk ended on it without a via. Every route point now gets a via.

Drawn TIA TopMetal1 tabs (DRC TM1.a, TM1.b)
   The tabs that bring the MIM top plates out ended 0.5 um inside the MIM edge. The PCell insets its TopMetal1 from the MIM more as the capacitor grows (0.07 um at 1.4 um, 0.33 um at 12 um), so on the 10, 12, 20 and 42 um capacitors tab and plate left narrow steps and gaps, 12 places under the 1.64 um TopMetal1 width and one notch. A tab now runs 2 um into its plate, and on capacitors under 4 um it covers the plate whole.

Drawn TIA via notch (DRC M3.b, M4.b)
   The vcas route turned 0.9 um short of the 20 um capacitor's top-plate via, so two 0.61 um via pads stood 0.2 um apart with a 0.5 um wire between them, which leaves a notch under 0.21 um on Metal3 and Metal4. The capacitor moved 0.9 um out.

tia_ac at slow_hot without the wire loads
   Once the wire-load capacitors left the TIA schematic, tia_ac at slow_hot failed its operating point from all four starts, on the schematic and on the drawn TIA's extraction alike. Each run warned of a singular matrix at the output follower's inner collector and thermal node and ended with NaN in the bias core. The capacitors carry no DC current, so only the matrix's structure had changed. We tried the held start's nodesets with ``noopiter``, with ``noopiter gminsteps=0``, with ``itl1=1000 gminsteps=20 srcsteps=20``, with a 1 Gohm shunt, and a transient operating point of 2 us from the held start or from zero, with and without a supply ramp. All failed. The held start converges with the junction gmin raised from 1e-12 to 1e-10 S, which is 0.1 nA at 1 V. It became the second start of the AC decks, after the held start, and has since been replaced (next note). At slow_cold it gives 9.65507 GHz against 9.65503 GHz with the default gmin, and the same transimpedance to five digits.

tia_ac and noise at slow_hot from ngspice's first guess
   The junction start above left 1e-10 S of gmin in the solution, and with the planted feedback fault no start converged at slow_hot. The cause is ngspice's first guess, not a second state of the circuit. Every operating point opens with each HBT at Vbe = Vcrit, about 23 mA at 105 C whatever its size, and with its thermal node at ambient. Nodesets hold only the nets, so the error of that guess is left to the HBTs' inner nodes, where Newton does not settle at 105 C with the typical or slow HBT parameters. From the held start at slow_hot it stayed in its nodeset phase, every net at its nodeset, for 45 iterations and then met the singular matrix at the output follower's inner collector. Scaling every nodeset by 0.9999 gave NaN within two iterations instead, so the first step sits on a knife edge, and capacitors alone (wire loads or the extraction) could tip it by changing the pivot order. One npn13G2 in a deck of its own shows the same. Diode-connected at 20 uA with a nodeset on its node, it fails at 100 C and above without self-heating and at 60 C with it, and converges without the nodeset. Every start that converged at slow_hot found the same operating point, OUTP within 5 uV.

   An HBT marked ``off`` opens at zero bias and, once the nodeset phase is over, takes its junction voltages from the held nets. The AC decks' second start is now the held start with every HBT marked off by ``alter`` in the control block. At slow_hot it converges in 15 iterations, also with every nodeset scaled by 0.95 or 1.05 and with the fault, and gives 61.3115 dBohm and 7.42036 GHz, the junction start's figures to the last digit printed. At -40 C it fails with NaN, also for one self-heating HBT alone, so the plain held start stays first. The junction and 1 Tohm shunt starts are gone. tia_ac and noise now converge on the drawn TIA's extraction at all five corners, with and without the fault, from the off start at slow_hot and the held start elsewhere (signoff sim with front_ac of commit 0c38fe9). The failed held start still costs 70 to 180 CPU-s a run at slow_hot.

   The op bench had no operating point at typ, slow_hot and slow_cold, because its ``op`` started from the cold seed's ``.ic`` lines, which an operating point ignores. It now runs its deck through the same starts as the AC decks and converges at all five corners, from the off start at slow_hot and the held start elsewhere (op, extracted TIA, commit 6632b78).

Front-end runs at fast_hot with the drawn TIA
   With the TIA's extraction in place of its schematic, the lane bench's front-end ramp at fast_hot failed its first time step (timestep too small at 10 ps, on lim_input's input HBT). Its transient held every net at the voltages of a run without self-heating and let them go at t = 0, and from there ngspice could not follow. With the junctions' gmin at 1e-10 S a copy of the failed deck went through, but in the bench, where the seed run takes the same option, the ramp failed again on a bias HBT. Held only at the bias core, as the deck itself holds it, the ramp runs. When any of the three front-end runs (ramp, pattern and dark) fails from the cold seed, all three are now run again that way, so that the pattern and dark runs settle alike.

Folded TIA via stacks side by side (DRC V3.a, V3.b)
   In the folded layout Cls and Cf take their plates' pins at the ends of Rls and Rf. The top-plate via stood 1.6 um out from the MIM and the bottom-plate via 1.1 um, so with the top-plate via on one resistor head, the bottom-plate via sat 0.5 um off the other head's via. The two stacks overlapped and left Via3 cuts that were neither 0.19 um squares nor 0.22 um apart, in 16 places. The rcas top via and the VCC strap's route via, 0.04 um apart, did the same, and so did R1's lower via and the follower's collector route, 0.42 um apart. Every MIM pin now sits 1.6 um from its plate, so those stacks coincide, rcas lands on the strap with its own stack, and the follower's VCC line runs 0.9 um below its collector.

Folded TIA dummy capacitors against the drops (LVS, DRC M4.b)
   Moving the MIM pins out by 0.5 um put the pad capacitor's VSS via on the INN drop, and LVS found INN shorted to VSS. The same move left the diode capacitor's VCC via 0.1 um from the OUTN drop, and once the capacitors were shifted the pad capacitor's VSS drop stood 0.15 um from the sink degeneration's, both under the 0.21 um Metal4 space. Both pins of the pad capacitor now sit on its inner side, on the sink degeneration's VSS column, and the diode capacitor moved 1.35 um out.

Folded TIA TopMetal1 between ccas and cflt (DRC TM1.b)
   With both large capacitors side by side under the halves, ccas's top-plate tab ended 1.3 um from cflt's TopMetal1, under the 1.64 um space. ccas moved 0.5 um toward the ring.

Limiter and DAC
---------------

Limiter gain
   An npn13G2 with Nx=1 has 28.5 ohm of emitter resistance and 108 ohm of base resistance, so a stage gave 4 to 5 dB. Pairs are now Nx=2 to 4 with less degeneration.

Limiter bandwidth under the latch load
   With the eight real latches on it, the last stage reached 7.7 GHz at 4 mA. It now runs 5 mA into 80 ohm loads with emitter peaking.

lim_input cascodes in high injection
   At the start code 49 the first stage is switched, and one Nx=1 cascode carried about 3 mA of the 5 mA fast_hot tail at 1.3 V. Its thermal node sat 72 K above the 105 C ambient, and the front end's transfer run lost its time step within 60 ps of t = 0 (the same run without self-heating went through). At fast_cold the same cascodes ran at a Vbe near 0.96 V, and the transfer run's seed stalled in its first time steps. The cascodes are now Nx=2, like the pair. The hotter one rises 33 K at fast_hot (the lim_stage tails, at up to 38 K, are now the hottest HBTs), and the front end runs at all five corners in 51 to 74 CPU-s. With Nx=1 the fast_cold seed was stopped after 123 CPU-s without leaving its first steps; with Nx=2 the whole transfer run took 18 CPU-s.

DAC cascode in triode
   The unit cascode gate sat at 0.57 V, so the units ran in triode. The gate bias diode was resized to put it at 0.86 V.

DAC full scale
   Code 511 reached only 613 uA because the shared cascode starved. The binary bits got a cascode of their own with a 1.03 V gate.

DAC step followed the bias current
   The DAC mirrored its units from bias output IB1, which is PTAT (64.5 uA at slow_cold, 148 uA at fast_hot), so its step ran from 0.97 to 2.22 uA instead of 1.5 uA. The lane converted threshold shifts to codes with a constant 1.5 uA and picked code 37 at fast_hot where 41 centres, 9 uA off, and at slow_cold code 511 reached only 463 uA above the pedestal, short of the 500 uA that 1 mApp needs. The DAC now makes its own reference, a bandgap current (Vbe/R1 plus ln 8 VT/R0, both rppd) held by an error amplifier whose tail IB1 feeds. Its step then follows only the rppd sheet, which the kit moves by -9 % and +11 % at the slow and fast corners, and a DC run of the DAC (dac_step) gives the lane and model bench the step at their corner.

DAC reference resting with both HBTs off
   In the first DAC deck with the bandgap reference, the operating point at code 362 at typ settled with the core at a tenth of its current and the amplifier's inputs at 0.12 V. Its start-up compared a copy of the core current with a fixed sink, and both were subthreshold there. With a follower that lifts node a until an NMOS on node a pulls its gate down, the slow_cold sweep still stopped at 0.57 V on both inputs. There both HBTs are off, each branch is only its R1, and the two inputs are equal for any current. Making the second R1 6 % shorter puts node a above node b in that region, so the amplifier always drives up to the one operating point.

Samplers and converters
-----------------------

cml2cmos through an HV PMOS pair
   With about 1.4 V of gate drive the pair never switched on a 0.25 V input. Replaced by a self-biased HBT level shift.

cml2cmos folded cascode
   The fold node through an HV PMOS had a time constant near 100 ps at 50 uA, and a resistor-fed fold lost most of the signal to the source resistor. Both were dropped for an LV NMOS comparator with a mirror load.

cml2cmos differential cascode switch
   Fed by mirrored currents, both pull-downs conducted and both outputs sat low. Replaced by the mirror-load comparator.

cml2cmos gate level
   An HV NMOS Vgs as the level reference put the comparator gates at 1.28 to 1.39 V, over the 1.32 V thin-oxide limit, and the pair went into triode. An LV NMOS with a 1.5 k replica reference now sets about 0.8 V.

cml2cmos delay
   Two output inverters gave 185 ps, because a fan-out-of-four delay is 40 to 60 ps in this kit before layout. One inverter with crossed inputs gives 134 ps.

clk_buf output level
   Follower outputs at VCC minus Vbe put 1.77 V across the off side of the cml2cmos input pair at slow_cold. The output high is now set by a shared load resistor at VCC minus 0.55 V, with followers at the input.

Latch output swing
   The slave's outputs swung 422 mV. Its load was cut to about 247 ohm.

Ring and phase detector
-----------------------

Ring operating point
   The operating point gave NaN at slow_hot with only some phases held. All eight phases are now held in one consistent pattern.

Ring stage current
   Holding the stage total constant by injecting current from a PMOS burnt ten times the tuning current a stage. The current is now subtracted at one tenth scale in a diode ahead of the cross-coupled tail.

ring_tune IB level
   The IB input sat at 0.34 V, under the 0.4 V bias compliance. Larger units bring it to 0.46 V.

Proportional step and latency
   The detectors' PROP current reached the stage tails through a common-gate PMOS, a 28:1 mirror, a PMOS mirror and each stage's TUNE mirror, about 2 ns, and moved the ring 1.15% a vote, so the bang-bang loop dithered 50 to 110 ps. PROP now has a 416 ohm load, and followers drive a small steering pair in each stage between the two tails. One vote moves the ring 0.141% within 53 ps at typ (ring_prop).

Vote coupled into the DAC cascode
   The new followers' sinks were first cascoded from VG, the DAC cascode's gate, so each vote moved X and TUNE and left a slow tail of about 10% of the step for 2 ns. The followers now have resistor loads.

Steering pair at slow_hot
   With the steering collectors tied straight to E1 and E2, the ring's operating point failed at slow_hot in gmin and source stepping with NaN. 190 ohm in each collector (10 mV) converges. The root cause was not found.

Band edges with the steering pair
   The pair's 50 uA added to each tail raised band 0 at fast_cold by 27 MHz and lowered the slow_hot top by 13 MHz. The fixed tails now give up those 50 uA, and a fixed 9.8 uA into Y replaces the offset that the old return path put into X.

Vce figures read as redirection
   In ring_freq and pd_vote, a ``>`` inside a ``let`` of the control block was read as output redirection, so the worst-Vce figures held only their first term. They now use ``gt``. The printed values did not change.

Integral step
   A uniform integral step exceeded 100 ppm at the fast_cold bottom and left no band overlap. The integral reference is now a fixed part plus 1/25 of the band sum.

Band mirror
   The band mirror's node fell to 0.19 V and compressed. Its LV PMOS was widened.

Ring top at slow_hot
   The top band reached only 2.61 GHz at slow_hot. The delay capacitor was cut from 16 to 15.2 um, then set to 15.6 um once the real clk_buf loaded the ring (which lowered the frequency 4.4%).

Deck parameter named int
   ngspice reads `int` as its int() function, so every code bit came out 0. The parameter is `intcode`.

Ring seed at slow_hot
   The lane bench's ring runs start from a seed without self-heating, which went straight to source stepping because that is what converges at typ. At slow_hot source stepping ended in NaN, so the run went on with no nodesets and its own operating point failed. The seed now falls back to ngspice's default sequence, whose dynamic gmin stepping converges there (23 CPU-s), and a seed that fails both stops the bench. With the old start, band 5 at integral 0 ran at slow_cold (1.943 GHz, 65 CPU-s), so the slow_cold failure seen earlier in the lane bench was not reproduced.

Ring seed with stepped votes at fast_hot
   With the clock buffers on their Vbe/R tails, the four tuning-table decks still converged at fast_hot, but the stepped-vote deck (prop_step) failed source stepping, dynamic and true gmin stepping and the transient operating point, ending in NaN in the bias core. Its detector 0 is fed a vote pattern where the others see none, which is the only difference from the table decks. The same seed deck converged by true gmin stepping (67 CPU-s) with the band 5 table deck's nets as nodesets. A ring seed that fails both option sets now tries once more from the nets of the last ring deck that converged in the same bench, the detectors' own nets left out.

TUNE sweep with whole stages
   The tuning table's DC sweep of the TUNE current first carried the four ring stages with their inputs held. Every operating point then went through every fallback (246 CPU-s for 32 points), and those that ended in the transient operating point came out up to 0.6% off. TUNE now feeds the stages' four TUNE diodes, which is all the stages draw from it at DC, and the sweep takes about 20 CPU-s.

Tuning table from three ring runs
   A quadratic in TUNE current through three ring runs missed direct ring runs by up to 0.66% at typ. The frequency bends near the top of the current range, where the cross-coupled pairs run out of current. Four runs, crowded towards the top, and a monotone cubic miss by at most 0.074% at typ and 0.158% at slow_hot, against lane ring runs (4 ns) at band 3 integral 511, band 8 integral 255 and band 12 integral 767. These checks ran before the integral reference changed (below), which does not enter the map from TUNE current to frequency.

Integral step at fast_hot
   The first tuning table at every corner gave band 0 an integral step of 108.8 ppm at fast_hot, over the 100 ppm of the plan, while the other corners stayed under 88 ppm. Band 0's integral range was 1.65 band steps at fast_hot and 1.09 to 1.15 elsewhere. The integral reference diode, 2800 units of 1u/4u at a few tens of nA each, sat at 36 mV there (1.1 kT/q). Its Vgs is also its Vds, so in weak inversion it carried only 0.67 of what a saturated unit carries at the same gate voltage, and the DAC legs copied the reference 1.5 times over.

   Attempt 1: units of 0.5u/8u. The diode rose to 64 mV at fast_hot and the ratio fell to 1.14 there, but it fell to 0.99 at typ and 0.95 at slow_hot, which leaves no band overlap. Reverted.

   Attempt 2: units of 0.5u/24u (1/48 square), diode at 158 mV at slow_hot. The ratios came out 0.87 (slow_hot) to 0.99 (slow_cold), so the integral current fell by 12 to 21% against the old units at every corner, more than the weak-inversion error accounts for, and the cause of the rest was not found. The diode was then cut from 2800 to 2150 units, which raises the integral step by 1.30 at every corner. With this circuit every corner meets the ring rows and the 100 ppm step, with thin margins at both ends, in ring_table runs made outside signoff on the schematic:

   ========= ========= ========== ============= ==============
   corner    low GHz   high GHz   overlap MHz   step ppm
   ========= ========= ========== ============= ==============
   typ       1.788     3.553      22.8          82.0
   slow_hot  1.495     2.818      11.7          71.6
   slow_cold 1.443     2.969      30.5          96.0
   fast_cold 2.147     4.478      43.7          96.2
   fast_hot  2.232     4.303      26.9          77.8
   ========= ========= ========== ============= ==============

Integral range too short for a centred code
   The band search stopped at the first band whose top reaches 2.5 GHz, so the trained integral code sat near the top of its band (1011 of 1023 at slow_hot) and saturated after a few kelvin of warming. A search that ends where the code lies nearest mid-range needs some band to hold 2.5 GHz between codes 256 and 768 at every corner. That takes an integral range of about two band steps, and at fast_cold the range was 1.26 to 1.55 band steps in bands 0 to 2, so band 1 held 2.5 GHz at code 837 and band 2 at code 111.

   Two faults set those ranges. The integral reference took "a twenty-fifth" of the band sum from a 4u PMOS beside the band mirror's 100u diode, but the kit's LV PMOS model carries far less than its width in one wide finger. In a small deck at typ, with 0.5 V on the gate, one 100u/2u finger gives 38.5 uA where 25 fingers of 4u give 264 uA, and at l = 1u the current per width falls by 20% at 20u a finger and by 88% at 80u. So at fast_cold the 4u copy gave 6.1 uA at band 0 and 20.7 uA at band 15, where a twenty-fifth would be under 5 uA, and the range grew from 1.1 to 2.6 band steps across the bands. The same weak diode pulled the band mirror's node down to 0.26 V at band 15 at slow_hot, and the band step there shrank by 30% from band 0 to band 14. The fix in the Band mirror note above widened this PMOS, but as a single finger.

   The band mirror is now ten 10u fingers with nine on the copy to Y, and the integral reference has no share of the band sum. A fixed reference over 750 units (commit cea641b) gave ranges of 2.26 to 2.46 band steps at slow_cold and 2.50 to 2.95 at the other corners in the model bench's tables. The spread came from the reference's 1u unit against the band DAC's 2.8u LSB, which moved 13% against each other between slow_cold and fast_hot (TUNE sweep). The reference now copies the LSB device and gives 1.5 LSBs over 700 units, and the model bench's tables on commit fda0e50 give 2.40 to 2.74 band steps at every corner and put 2.5 GHz near mid-range (README, Ring tuning). The price is a coarser integral step at 2.5 GHz, up to 145 ppm at fast_cold against the plan's 100 ppm. That is still under a tenth of one proportional vote (0.11 to 0.19%), and the model's jitter tolerance stays at 1.95 UIpp or more.

CMOS demultiplexer and divider
------------------------------

Case-folded net names
   Ports CKW, CK6 and CK2 shared names with internal nets ckw, ck6 and ck2. ngspice folds case, so the buffers were shorted input to output. The internal nets were renamed.

Clock buffer drive
   A 4u/2u output stage gave 110 ps into 50 fF. It is now 8u/4u.

First-rank hold
   The 90 ps clock-driver delay put the first-rank capture about 10 ps before the next data edge. The data now passes a matching cmos_buf.

Word bank timing
   Clocking each bank from the other group's word clock put its edge about 20 ps from the shift-register change. Each bank now uses its own group's word clock.

CKW2 duty cycle
   A heavily loaded q3 retimed on phase 2 gave CKW2 an irregular duty cycle. CKW2 now samples q1, and clk_out is clocked from the CKW buffer.

CKW2 retiming with half a ring period
   The retiming flop xrt2 took q1 on the phase-1 clock about 190 ps after the phase-5 edge that moved it, so its setup slack was half a ring period less a clock-to-Q and a setup. At typ that left 27 ps (24 ps with the flop of the next note). At slow_cold and slow_hot the flop's clock-to-Q (125 and 127 ps) and setup (128 and 138 ps, tspc_char, with the precharge of that time) add up to more than half a period, and the same sampling gives -66 and -77 ps, so CKW2 would slip a ring period and the phase-1 word banks would move against clk_word. A lock-up latch (tspc_latch) now passes q0, one ring period ahead of q1, while phase 1 is high, and xrt2 takes it on the next phase-1 edge. CKW2 keeps its edge, and xrt2's setup becomes a ring period less the latch delay. Its hold is the latch delay less the flop's hold, because both are clocked from the same net. With the latch and the wider precharge of the next note, xrt2 has 207 ps of setup and 58 ps of hold slack at typ, 123 and 118 ps at slow_cold, and 112 and 130 ps at slow_hot, all at 2.5 GHz (a copy of div_freq that saved the divider's waveforms, schematic, with each corner's tspc_char setup and hold).

Phase-1 banks six ring periods from the phase-5 banks
   Each data line's bank drove eight neighbouring pins (line 2j to DW[8j] to DW[8j+7]), and CKW2 retimed the counter's q0 onto phase 1, so the banks of lines 4 to 7 launched 1.5 ring periods before clk_word. Read together at one word-clock edge, as the logic reads them, the two halves of a word were six ring periods apart, and the typical lane's words gave 46 errors in 122 bits. The lane bench did not see it, because its decoder put each line in order from the waveform's own clocks. Line 2j's bank bit c now drives DW[4c+j] (edge lines EW[4c+j]), and the lock-up latch passes q2 instead of q0, so CKW2 rises half a ring period after clk_word, after the phase-1 first rank has taken the same ring period as the phase-5 one. In the typical lane all eight banks then hold the same eight ring periods, and the words read at clk_word's falling edge carry 0 errors in 127 bits (lane bench, typ, schematic).

Johnson counter at the ring's top frequency
   At slow_hot and 2.7 GHz the counter ran a nine-state cycle (7 clk_word edges in 64 ring periods, div_freq, schematic). The TSPC flops' 0.4u precharge pMOS restored the dynamic node y to only about 0.75 V in the clock's 185 ps low phase, so a flop whose y had to stay high pulled qb down slowly, and q0 rose 235 ps after its edge, too late for q1's setup. The precharge pMOS is now 1.0u. tspc_char at slow_hot (seven search steps, as the lane runs it) then gives a 4.0 GHz toggle rate instead of 3.0, 95 ps setup instead of 138, and 135 ps clock-to-Q instead of 127. The divider now counts at 2.7 GHz at slow_hot and fails at 3.0 GHz, the next step of its sweep.

Converter clock edges at the slow corners
   Run with the lane's clock path in front (div_conv: a ring-level source through clk_buf and cml2cmos, with the lane's 40 fF on each converter output) at slow_cold and 2.5 GHz, the converter's output edges take about 200 ps. The cmos_buf at clk_div's phase-5 input then swings only to 0.41 V and the divider does not count. A converter stand-in (2u/1u inverter) behind the same 40 fF gives a 0.64 V runt at clk_div's phase-5 clock driver, while the same cmos_buf from a sharp edge swings fully with 127 ps of delay. The demux8 clock drivers sit on the same nets, so the lane cannot capture at the slow corners until the converter drives its load faster. At slow_hot div_conv's operating point failed in gmin and source stepping until nodesets put the converter input collectors near VCC. With them it converges, and clk_word gives no edge at all at slow_hot either. div_freq drives clk_div from cmos_buf clock drivers to time the divider alone.

   The cause was the converter's output. One 3u/3.5u inverter hung on the comparator's mirror-load node, whose current cannot slew the inverter's gate and its own drains in time, and the 0.25 V level shift left the comparator's pair partly on at the slow corners, so that node stopped short of the rails. The converter now has two inverters (2u/2.5u, then 7u/9u), a 0.33 V input swing (4u load resistors, with the common-mode replica resistor at 6.1u to match) and a comparator at half its former width and current, which keeps the clock converter's VDD current at 460 uA at typ. conv_tran, now loaded as in the lane (20 fF of trunk and five cmos_buf clock drivers on the clock converter), gives 20 to 80% edges of 43 and 51 ps at slow_cold and slow_hot instead of 110 and 131 ps, and the clock drivers behind it swing 1.23 and 1.19 V instead of 0.47 and 0.76 V. div_conv then counts at 2.5 GHz at both corners (312.5 MHz clk_word, CKW2 1.64 and 1.65 ring periods ahead). The extra inverter adds delay, 184 ps instead of 139 ps for the clock converter at typ, but the data converters carry the same cell, and the clock converter now lags the data converter by 15 ps instead of 27 ps.

   The new cell moved the benches' operating points. conv_tran failed at typ or at fast_hot with every set of nodesets tried, always with NaN on an HBT thermal node. A 1 Tohm shunt on every node (``rshunt``) converges at all five corners. div_conv's converter nodesets now sit at the new common mode, VCC - 0.17 V, and converge at slow_hot. The first slow_cold run of div_conv stopped after printing its operating point, with exit status 1 and no message, and the same deck run again completed.

TSPC aperture measured on a sharp clock
   tspc_char drove the flop's clock pin straight from the converter stand-in, a 16 ps edge (20 to 80%, typ) into one flop, and gave 66 ps of setup, 40 ps of hold and 99 ps of clock-to-Q at typ. In the demultiplexer the clock pin sits on a cmos_buf output loaded by eight flop clocks and 15 fF of spine, whose edge is about 58 ps at typ (a waveform of the new deck), and the word bank's flop had no figure at all. The deck now copies the loads of one demux8 line (the clock driver and spine of both the line clock and the word clock, the first rank's data driver, its next shift stage and bank tap, and the 5 fF word pin on the bank flop) and searches both flops in the same runs. The stand-in still feeds each cmos_buf, and its edge is sharper than the real converter's 37 ps (conv_tran, typ), a difference the deck does not model. With seven search steps the first rank gives 76 ps of setup, 48 ps of hold and 119 ps of clock-to-Q at typ and 109, 66 and 165 ps at slow_cold, and the bank flop 79, 43 and 116 ps at typ (tspc_char of commit 427c6ac, schematic). The first rank's setup at slow_cold and slow_hot (109 and 110 ps) is over the 100 ps that the plan gives it on either side of its clock edge. This is not mended. The lane prints each flop's slack against these figures.

Divider sweep between 2.7 and 3.0 GHz
   div_freq first stepped from 2.7 to 3.0 GHz, and at slow_hot the counter divided at 2.7 GHz and not at 3.0, while the ring's top there is 2.82 GHz. The band search runs the ring at its top, so the divider was untested where it must count. The sweep now runs in 50 MHz steps from 2.5 GHz to the first step at or above each corner's ring_top (scripts/div_freq.py). With the counter's correction through a cmos_oai21 and an inverter, as at commit 189535c, it divides at every step to 2.85 GHz at slow_hot, and a run of the same deck from 2.9 GHz in 100 MHz steps divides to 3.1 GHz and not at 3.2 (div_freq of that commit's divider with the new deck, outside CI). The failure at 3.0 GHz was not seen again with the present deck, whose CKW2 check differs (next note). The correction now sits in xj2's input stage (tspc_dff_ao21), which takes the gate and the inverter out of the loop, and the same runs then divide to 3.2 GHz and not at 3.3 at slow_hot.

CKW2's place in div_freq
   div_freq asked CKW2 to lead clk_word by 1.5 ring periods, the place of an earlier retiming. Since the lock-up latch, CKW2 rises half a ring period after clk_word, and the deck found no good division even at 2.5 GHz on the divider of commit 189535c (CKW2 0.39 ring periods after clk_word at typ). The deck now asks for CKW2 0.5 ring periods after clk_word, within a quarter period, on every word. It finds 0.34 to 0.42 periods over the five corners at 2.5 GHz.

Capture window with each pair of lines on its own clock
   With lines 0 to 3 captured on phase 6 and lines 4 to 7 on phase 2, a group's four lines change over 150 ps of each 400 ps ring period, against a flop aperture (setup plus hold) of about 124 ps at typ and 172 ps at the slow corners. The first rank keeps 13 ps of hold at typ, 0.6 ps at slow_cold and 21 ps at slow_hot, where its setup is 23 ps (lane bench, extracted TIA: slow_cold and slow_hot in signoff sim runs of commit 74e8066, the other corners in a CI run of commit fd01411 on a clean clone that a machine restart stopped before its verdict). Capturing each pair of lines on its own clock, four phases after its later line (phases 5, 7, 1 and 3, two more cml2cmos), narrows a pair's change to 50 ps. The hard part is the word banks, each of which must take its pair's shift register on its own phase, and the divider's moves of the count from one phase to the next. With the TSPC flop, a clock to Q and a setup take 273 ps at slow_hot, so a flop on the phase 100 ps earlier (300 ps later) has 27 ps before any skew. Three designs were tried on the schematic and none is kept.

   The first moved the count with a tspc_latch on the clock 200 ps after the launching one and a flop between. The latch's output came 156 to 272 ps after its opening edge at the slow corners, and the retiming flops had 14 ps down to -73 ps of setup at slow_hot and slow_cold (lane bench runs, never committed).

   The second moved it with flops alone, the first of each hop on the inverted clock of the next phase (commit 5cbd759 on branch r18-pairs-wip). In its CI run on a clean clone the first rank kept at least 57 ps of hold at slow_cold and 46 ps of setup at slow_hot, against 0.6 ps of hold and 23 ps of setup with two groups. But the inverted clocks came 57 to 84 ps late at typ and more at the slow corners, so the hops' second flops had -79 ps of setup at slow_hot, and the words at the logic's pins had 6 bit errors in 127 bits there. The banks kept 45 ps of setup at fast_cold and 47 ps of hold at slow_hot, as with two groups.

   The third gated each pair's bank clock from the capture clock 100 ps before the pair's, through a latch and an AND in the demux8, with a one-period enable from a flop on the gate clock's own phase (commit 18293e2 on branch r18-gate). In a deck of clk_div and eight demux8 behind converter stand-ins, it held its words in place at typ, fast_cold and fast_hot with 43 ps or more at every flop, but at slow_hot the counter missed a state because q3 drove five loads, the hops' late clock came 175 ps behind its local clock where the second flops allow about 75, so those flops had -46 ps of setup, and the bank edge sat 64 to 92 ps after the local clock plus 300 ps, where about 60 balances the bank at slow_hot. Each fix adds drivers to the capture-clock nets, whose load sets the first rank's place.

   The moves need a delayed clock whose delay stays within about 25 to 75 ps at the slow corners, while every gate delay at hand grows by about 1.9 times from fast to slow. The lane keeps its two capture groups, and the first rank's window stays open in signoff/pending with its figures.

tspc_char with mismatch at slow_cold
   Over 10 mismatch samples at slow_cold the seed operating point of half the samples failed every fallback of gmin and source stepping. The mismatch run (``lane.py tspc``) takes a 1 Tohm shunt on every node for a sample whose first start fails. In those samples the bank's clock to Q finds no edge, so only the first rank's and the bank's setup and hold are required. Samples 1, 2, 6, 8 and 10 took the shunt. Over the ten samples the first rank's setup is 106.7 to 111.5 ps (sigma 1.6 ps) and its hold 60.9 to 70.3 ps (sigma 3.0 ps), against 109 and 66 ps without mismatch. The bank flop's hold is 58.4 to 65.9 ps (sigma 2.6 ps), and its setup 111.3 to 114.8 ps over the five samples without the shunt, the shunted ones reading 5 to 10 ps higher (tspc_char of commit fd01411, ``signoff sim`` with ten samples, schematic, outside CI). Three sigma of that spread is about 5 ps of the first rank's setup slack and 9 ps of its hold slack, beside the 0.6 ps of hold that it keeps at slow_cold. The lane's own tspc_char runs without mismatch and keeps its single start.

Demultiplexers' start with tspc_dff_ao21 at slow_cold
   With the divider's correction in tspc_dff_ao21, the lane's start hung at slow_cold in the demultiplexers' piece. Source stepping failed there, as before ("timestep too small" at the divider's buffer node xbuf5.yb), and the next try, with a 1 Tohm shunt on every node, reached its operating point and then never finished its 0.2 ps time step (80 CPU-minutes before it was stopped, lane bench of commit fd01411 run through ``signoff sim``). The same deck with the cmos_oai21 divider of commit 189535c finished that try in under a minute, and with a 100 Mohm shunt the tspc_dff_ao21 deck finished too. The 100 Mohm shunt, which the fast corners already took, now comes before the 1 Tohm one. It sets only the start of the lane's run.

Bias
----

Core oscillation
   The core oscillated at 110 to 280 MHz because its gm (1.3 mS) exceeded the base driver's under the Miller capacitor. The core now has 2.5 k of emitter degeneration, runs at 20 uA with a 50 uA driver and a 2 pF capacitor.

Start-up at slow_cold
   A start-up released by the base voltage left slow_cold in a near-zero-current state. The release now comes from a copy of the core current against a weak sink. A four times stronger sink stayed partly on at fast_cold and moved IB0 from 91 to 107 uA, so the weak sink was kept.

Self-heating at zero bias
   The npn13G2 self-heating node gives NaN at zero bias and the core's operating point failed. Self-heating is off in the two core transistors, which dissipate about 10 uW.

Behavioural lane
----------------

Stand-in deck rejected
   The first stand-in file had never been run, and ngspice rejected it at once on a resistor whose value was an expression of a branch current. The ring stage's speed is now a B-source current scaled by the stage's share of TUNE.

Stand-in limiters inverted
   The lim_input and lim_stage stand-ins inverted, but the cells do not, and rx_front relies on that, so every bit would have come out inverted. They are now non-inverting.

Stand-in ring's operating point
   The ring stand-in's state moved at a rate proportional to v(TUNE), which is 0 V on the first iteration, so its node was singular and ngspice fell back to gmin stepping. A 1 Gohm leak fixes it.

Stand-ins too slow as B-sources
   With every block as B-sources the behavioural lane cost 12.6 CPU-s per simulated ns, three quarters of it in device loading. The CMOS stand-ins are now XSPICE digital models behind bridges and the CML outputs are linear, which gives about 1.3 CPU-s per ns.

XSPICE names and delays
   XSPICE node names inside a subcircuit clashed with port names that differ only in case (ck and CK, q and Q), so the flop never captured, and adc_bridge and d_dff default to 1 ns delays, which put outputs two ring periods late. The names were changed and every delay is set.

Holes at the ends of the received stream
   The eight lines' first and last words fall at different times, so the merged stream had holes at both ends. compare_bits only absorbed them because they fell in the preamble and the dark tail. received_bits now cuts the stream to the span that every line covers.

Lane check on latch lines instead of words
   received_bits rebuilt each latch line's bit order from the waveform's own clocks and merged the lines by time stamp, so it judged every line on its own and passed words whose halves were six ring periods apart. It also read the banks a fixed 150 ps after their clock edge, and at slow_hot the banks' outputs change 125 to 169 ps after it, so about half of them were read mid-change. The lane's bits are now judged as the logic takes them (azorx.words). The 64 pins are read at every falling edge of clk_word, the data words are joined bit 0 first into one stream and aligned to the sent bits with one latency, capture edges more than an eighth of a word from the median spacing, or a median other than eight ring periods, fail, and so does a bank that does not launch exactly once between two captures. Edge bits between two equal data bits must equal them, and the words also pass through rtl/prbs_check.sv in Icarus. On the behavioural lane this gives 0 errors in 127 bits, 0 edge errors in 63 settled edge bits and 0 checker errors in 3 words, and exactly one error at the flipped bit (three in the checker, which predicts from the bits six and seven before). received_bits is kept only as a per-line diagnostic.

   The lane's transient ran 4.5 ns past the last bit, which covered the old read 150 ps after each bank edge. Read at clk_word's falling edge, four ring periods after its launch, the word holding the last payload bit fell 5.0 ns after that bit's end at typ, so the typical lane's words held only 124 of the 127 payload bits (0 errors among them) and the check found no alignment that showed all 127. The tail is now 5.6 ns (lane bench, typ, schematic).

Lane bring-up
-------------

Front end with latch loads
   The operating point of the front end with the eight latches as its load did not converge while the latch clocks were held switched, in any of ngspice's fallbacks (gmin stepping, source stepping, transient operating point). With the clocks held at the clock buffer's common mode, so that every latch tail is half on, it converges, but the real bias block then broke it again. The front end's block simulations now load the limiter with the latches' input capacitance (7.1 fF a side each) instead of the latches.

Operating point of blocks together
   ngspice's operating point failed (every fallback, ending in "timestep too small") whenever the latches, the bias block or both sat in one deck with other blocks, although each block converged alone. Two causes were found. When a latch clock is switched, the off pair's common-emitter node floats on leakage, and Newton's steps there drive an HBT's self-heating node below 0 K; the NaN that follows stops gmin stepping, source stepping and the transient operating point alike. The bias block's delta-Vbe loop also defeats plain Newton from close to its solution. The benches now start from a two-step operating point: the same deck with self-heating off on every HBT (which converges), then the real deck from that solution as nodesets, with the bias core held by .ic at its own operating point where the deck runs a transient. The front end's block simulations load the limiter with the latches' input capacitance instead of the latches. This converges at typ for every block simulation of the lane bench and for the TIA's AC and noise decks. It does not yet converge for the whole lane deck, where the first step itself exhausts gmin stepping, source stepping and the transient operating point, nor for the TIA's AC and noise decks at slow_hot. Both stay listed as pending.

Lane start, one block swapped at a time
   The lane was started on behavioural stand-ins for every leaf block, then blocks were swapped for their transistors one group at a time and the start (the transient's own operating point, with the ring phases and bias core held and the latches seeded) was rerun after each swap, with a 0.5 ns run, at typ. The table gives the result.

   ============================================ ============ =============================
   transistor blocks (cumulative)               start        fallback that converged
   ============================================ ============ =============================
   none                                         yes          plain Newton
   bias                                         yes          dynamic gmin
   pad_esd, tia, dcr_dac                        yes          dynamic gmin
   lim_input, lim_stage                         yes          dynamic gmin
   clk_buf                                      yes          dynamic gmin
   ring_stage, ring_tune                        no           none
   latch                                        no           none
   alex_pd                                      no           none
   cml2cmos                                     no           none
   tspc_dff and the CMOS cells                  no           none
   ============================================ ============ =============================

   ring_stage alone breaks the start (ring_tune as a stand-in fails too). With self-heating off in its six HBTs, or with nodesets on its emitter and tail nodes, the start converges again, so a Newton step on the stage's thermal nodes is the trigger. Every failed run names the bias core's HBT as the trouble device, but by then most node voltages are NaN, so the name says nothing about the cause. With the ring's nodesets in place the latch broke the start again. The pieces below were the way through.

Seed run let the held nodes go
   The two-step start ran its first step as a plain ``op``, which ignores ``.ic``. The bias core and the ring phases, which the lane holds by ``.ic``, were then free, the bias loop started from zero and the seed failed, so the real run started with no nodesets. The seed is now the first point of a short transient, which is the operating point with the ``.ic`` nodes held.

Converter input pair from a zero start
   A single cml2cmos with static inputs failed plain Newton and dynamic gmin stepping, and needed true gmin stepping. From the all-zero start the input pair's collectors sit at 0 V under bases at VCC, so the pair starts deep in saturation. A nodeset of the two collectors near VCC lets plain Newton converge at once. Without the input pair the cell converged directly.

TSPC demultiplexers at DC
   The eight demux8 and clk_div alone, with their inputs held, failed plain Newton and both gmin methods and converged only by source stepping, because the flops' dynamic nodes are held by leakage alone. Their start piece now goes straight to source stepping, which takes 12 CPU-s instead of 67.

Whole-lane operating point, found by adding blocks
   With the lane level cut down and the left-out blocks' nets tied, the start (a transient's operating point with the ring phases and bias core held) converged for the bias, front end, ring and clock buffers, and still converged with the eight latches added. Adding the four phase detectors broke it, and so did adding the ten converters instead, with the bias outputs of either replaced by ideal currents too. The detectors without the front end converged. The whole lane with nodesets for every net from these pieces still did not converge in four CPU-minutes, but with every net held at those voltages its operating point converged and the transient ran. The lane's start is now built that way, each piece without self-heating: the analog core from scratch, with a 12 kohm load on PROP for the detectors' mean current; the detectors and converters with every net of the core held but the bias outputs that feed them; the demultiplexers and divider alone, with their inputs held at the converters' outputs; then the real run with every net held for its operating point and let go at t = 0, with self-heating on. The second piece still needs true gmin stepping, about 400 CPU-s at typ, and the ten converters are what makes it slow (eight of them alone took 316 CPU-s, the detectors alone converged plainly). Started from nodesets instead of held nets, the second piece converged in one trial and failed in two others.

First rank of lines 0 and 4 short of hold
   The first typical lane run that reached its end had 6 errors in 127 bits, all on data lines 0 and 4, while the sampling instants sat within 3 ps of the bit centres and both margins were near 400 mV. The first-rank flops of those lines had -19 and -17 ps of hold slack, because the capture clock passes a converter and a buffer from a clk_buf output and lags the data path by about 75 ps. The capture clocks moved from phases 6 and 2 to phases 5 and 1. The typical run after the change gives every line at least 29 ps of hold and 106 ps of setup slack, and no bit errors.

Time step of the lane
   The lane at 1 ps and at 2 ps, with the same codes and start, gave the same 6 errors at the same bits and latch-input eyes of 797.0 and 797.2 mV, so the bench runs at 2 ps. The 1 ps transient took 2116 CPU-s and the 2 ps one 1160 CPU-s.

   The whole-lane transient later got its own largest step, while the block runs stay at 2 ps so that the model's inputs do not change. Before trying longer steps we set what a longer step must keep: the same bit errors and received bits, eye height and margins within 3%, every setup and hold slack within 3 ps, phase wander within 2 ps and energy within 1%. The lane bench at typ (schematic, band 5, integral 667, DAC 46 from the training) ran with the lane step at 3 and 4 ps and was compared with the CI run of commit fa19b83 at 2 ps. Every block figure and the start came out the same in all three.

   ====================================== ============ ============ ============
   lane bench, typ, schematic             2 ps         3 ps         4 ps
   ====================================== ============ ============ ============
   bit errors / bits checked              0 / 127      0 / 127      0 / 127
   received bits as at 2 ps                            all 150      all 150
   edge-sample decisions as at 2 ps                    all          2 differ
   eye height, mVppd                      802.8        802.9        803.0
   one / zero margin, mV                  405.1, 398.3 405.0, 398.5 405.0, 398.7
   phase wander, ps pp                    5.46         5.62         5.51
   energy, pJ/bit                         19.664       19.664       19.665
   worst first-rank setup slack, ps       61.7 (3)     62.3 (7)     55.8 (3)
   largest slack change from 2 ps, ps                  +2.2 (1)     -6.0 (3)
   time points, Newton iterations         9977, 33152  6797, 24810  5212, not counted
   lane transient, CPU-s, in the bench    1180         1089         916
   lane transient, CPU-s, paired rerun    1557         1181         not run
   ====================================== ============ ============ ============

   The number in parentheses is the data line. At 3 ps every figure is within the tolerance, and the largest move is 2.2 ps on line 1's setup slack. At 4 ps the data decisions still match, but two edge samples on line 1 come out the other way and an edge sample on line 3 resolves 6 ps later. An edge latch samples the data at its crossing, so its input is near zero and its regeneration is slow and sensitive to the step. That moves line 3's setup slack by 6 ps, past the tolerance, so the lane transient runs at 3 ps.

   The bench runs shared the machine with other simulations, and their CPU seconds move by 10% or more with the load (the same prop_step run took 106, 91 and 88 CPU-s in the three benches). The paired rerun ran the 2 and 3 ps lane decks side by side outside signoff, and there 3 ps saves 24% of the transient's CPU, in line with its 25% fewer Newton iterations. Both reruns reproduced their bench runs' waveforms byte for byte.

Pad held at 0 V at the start
   The first full lane runs counted several hundred HBT overstress warnings, every one in the TIA within 0.7 ns of t = 0, and the latch inputs swung full scale before the data began. The demultiplexer piece of the start ties the pad to ground, and its voltages overwrote the core's for the pad and the diode's anode, so the real run held the TIA input at 0 V and let it jump to 0.86 V at t = 0. The demultiplexer piece now hands on only its own nets.

Seed run that stalls at fast_cold
   In the first CI run of this lane bench, the seed of the front end's transfer run at fast_cold printed its operating point and then spent most of 2798 CPU-s on its first time steps, so the bench reached its 60-minute limit in the next run. The seed needs only the operating point, but ngspice goes on to integrate. The stall came with lim_input's Nx=1 cascodes in high injection (see the limiter's notes) and has not recurred since they became Nx=2.

The lane's first start piece after the limiter change
   With lim_input's cascodes at Nx=2 the lane's first start piece (front end, ring, buffers, samplers and bias, solved from scratch with the bias core held) failed every fallback at typ, with NaN at the bias core's first HBT. The same piece with the old Nx=1 cascodes converged, and so did it with the new DAC swapped back for the old one, so the cascodes decided it and the DAC did not. The piece now takes the front end's dark operating point as nodesets, read from the front end's own transfer run at the same corner with its nets renamed into the lane, and converges at typ in 22 to 26 CPU-s. At slow_cold it still fails, now at the TIA's input HBT after gmin and source stepping, so that corner gives no bits yet.

Front-end seed stalling on the DAC's reference
   With the DAC's bandgap reference, the seed of the front end's transfer run at fast_cold stalled again, for over 500 CPU-s in its first steps, and a noise deck failed at fast_hot. The reference's own operating point converges at once in the DAC step run, so that run now also prints the reference's node voltages, and the front end's decks and the TIA's AC and noise decks take them as nodesets. The fast_cold seed then converged within seconds, and tia_ac and noise gave figures at all five corners.

Operating-point bench without bias loads
   The op bench built its deck from the front end's body without the diode-like loads on the unused bias outputs, which the body gained with the loading fix, and stopped on the missing field. It now loads them as the lane bench does.

AC decks at the slow corners
   ngspice's operating point of the tia_ac and noise decks failed at slow_hot and slow_cold from every start tried, while a DC sweep of temperature from 27 C reaches the same corners point by point without trouble. At slow_hot Newton stalled in its nodeset phase with every node at its nodeset value, also from the sweep's exact solution, and gmin stepping, source stepping and the transient operating point failed after it. Nodesets on fewer nets, on nets only, on the bias core only, or none at all changed which corners converged but fixed none for good. A nodeset on both ends of a base-emitter junction makes the bias block alone fail at 105 C from its exact solution, but leaving those out did not rescue the whole deck. Four more starts were then run on tia_ac:

   * Nodesets on every net, the HBTs' thermal nodes included, from the first point of a transient with the bias core held by .ic and self-heating on, as the lane starts. At slow_hot plain Newton, both gmin steppings and source stepping failed, and the transient operating point was stopped after 160 CPU-s. At slow_cold plain Newton converged at once (1.4 CPU-s).
   * The held transient and then ``ac`` in one control block, with ``optran`` set to skip Newton, gmin and source stepping so that the transient operating point would go on from the last solution. It failed at its first step with NaN in the bias core, at slow_hot and at typ alike.
   * A transient operating point that ramps the supplies over 50 ns (``optran 1 0 0 10p 200n 50n``). It failed at slow_hot after 136 CPU-s and had not finished at typ after 229 CPU-s.
   * Newton's node damping (``.option nodedamping=1``), which shrinks any Newton step that moves a node by more than 10 V. With the deck's own bias nodesets it converged at slow_hot through dynamic gmin stepping in 5 CPU-s but failed at slow_cold. With the held start's nodesets it still failed at slow_hot, and with the deck's bias nodesets and the held start's on every other net it failed at both slow corners.

   The decks now run with node damping, from the held start first and from the deck's own nodesets second, and a run that only the transient operating point brought through is refused. All five corners converge this way, with the same figures at fast_cold as the old start. The old start no longer converged at fast_hot with the present cells either (its seed failed, and the real run was stopped in the transient operating point after 71 CPU-s). The cause is still not known. One reading is that a thermal node, which counts in kelvin, is the node most likely to move by more than 10 V in one step, and that would fit the NaN that ngspice reports from its temperature limiting function. The outcome still depends on small changes, though. With an ``optran 0 1 1 10p 1n 0`` line in the control block, which keeps the default fallbacks and only shortens the transient operating point, the held start at slow_cold failed where it converges without that line, with node damping or without. A temperature continuation in one control block was not tried.

AC decks lost their seed
   When the seeded start learned to hold every net for transient decks, the TIA's AC and noise decks got the held form too, whose .ic lines an AC operating point ignores. Their operating points then failed at slow_cold and fast_cold, where they had converged. The AC decks take the seed as nodesets again, which gives 61.4 dBohm, 7.07 GHz and 1.11 uA at slow_cold as before.

AC decks at slow_hot with the five-emitter input HBTs
   With the TIA's input HBTs on five emitters, tia_ac and noise at slow_hot failed from the held start and from the deck's own, each ending with NaN in the bias core, and the planted feedback fault failed the same way. The deck's own start with ``.option noopiter``, which skips the plain Newton step and goes to gmin stepping, converges for the TIA but not for the fault or for the old three-emitter TIA. The held start with ``.option rshunt=1e12 itl1=500 itl2=200`` converges for the fault but not for the TIA. ``scripts/front_ac.py`` now tries both after the first two, in that order, so a corner that converged before takes the same start and gives the same figures. At slow_hot tia_ac and noise now take the third start (about 200 CPU-s a run, most of it in the two starts that fail), and so does the lane bench's noise deck. The cause is not known, and the outcome still turns on small changes of the circuit.

The lane's start at slow_hot and slow_cold
   At both slow corners the first start piece (front end, ring, clock buffers, samplers and bias) failed every fallback, with NaN at the bias core's HBT. We cut that piece of the last CI run's slow_hot deck down and reran its operating point as blocks joined. The bias with the front end converged, and so did the bias, ring, buffers and samplers without the front end, and the bias, front end, ring and buffers without the samplers, each through dynamic gmin stepping. With the front end and the samplers together it failed again. The samplers therefore moved to the second piece, where they join the detectors and converters with the core's nets held, all but those that they load (the latch inputs, the clock lines and IB4). The first piece now converges at slow_hot, slow_cold, typ, fast_cold and fast_hot in 20 to 38 CPU-s.

   With the clock buffer's Vbe/R tail reference, the ring deck's seed failed every fallback at slow_cold (band 0, integral 0), so the lane bench stopped in its ring table. The same deck converged through true gmin stepping with nodesets on the buffers' reference nodes. Those values now come from a block run of their own, buffer_core (the bias block and the eight buffers on static inputs, 3 CPU-s), and every ring deck and the lane's first piece take them.

   The second piece used to hold the converters' outputs at the 0 V that the first piece, which has no converters, tied them to, so both CMOS clock lines started low. The outputs are now solved in the second piece, and the phase-1 clock line starts high. At slow_cold the demultiplexer piece still failed source stepping and every other fallback. We read this as the flops' dynamic nodes leaking too little in the cold, since it converges at the hot and fast corners. With ``.option rshunt=1e12`` it converged in 13 CPU-s. The shunt is only the fallback. At typ, where both converge, it moved the dynamic nodes by 32 mV and no logic level.

   The lane bench (signoff sim, schematic) then ran to its end at typ with 0 errors in 127 bits (2852 CPU-s). At slow_hot it reached the lane transient, which the bench's 75-minute limit stopped on a shared machine after 1514 CPU-s of block runs and start. At slow_cold the transient ran to the end (1894 CPU-s), but the bench stopped at the words, because the phase-5 clock converter never switched and the phase-1 one gave ever shorter pulses and stopped after about 2.4 ns. Its comparator node swings only from 0.13 to 0.89 V at 2.5 GHz there. This is the converter's clock duty cycle at slow MOS and -40 C (Crossed corners, clock converter duty cycle at slow MOS and -40 C), which is not mended, so slow_cold still gives no bit count.

   The bench's time limit then went from 75 to 110 minutes, since a slow or hot corner takes 3,400 to 4,000 CPU-s with every core busy. In the CI run of commit e7fd930, with the lane at a 3 ps step, slow_hot ran to its end in 3597 CPU-s, and the received bits matched the sent ones no better than chance (59 errors in 127 at the best alignment). The latch inputs there carry a 669 mVppd eye, 2.3% from the model, with 344 and 324 mV margins and 5.7 ps of phase wander (measured on that run's waveform outside the bench with its own functions), so the fault lay in the demultiplexers' words or their clocks. It was the bench's reading, not the lane: the banks' outputs there change 125 to 169 ps after their clock edge and the decoder read them 150 ps after it (Lane check on latch lines instead of words), on top of the word fault of Phase-1 banks six ring periods from the phase-5 banks. Judged on the words at clk_word's falling edge, the slow_hot lane gives 0 errors in 127 bits, with a 668 mVppd eye and 17 ps of worst first-rank setup slack (lane bench, slow_hot, schematic, on the ring_tune before its integral range was widened).

Second start piece in true gmin stepping
   The second start piece (samplers, detectors and converters joining the held core) failed Newton and dynamic gmin stepping at every corner and converged through true gmin stepping, which took 261 to 443 CPU-s, over the whole analog core although its nets were held. Nodesets on every converter's inner nodes from the ring deck's seed did not help (377 CPU-s at typ), source stepping alone ended in NaN, and a fixed ladder of 20 gmin steps failed. The piece now holds the front end and the ring out, with the nets that they drive (the latch inputs, the phases and PROP) held at the first piece's voltages. In that smaller piece true gmin stepping settled every latch on its balanced point, both outputs at VCC - 0.16 V, and the converters behind them at mid-rail (the full piece had done so for two of the eight latches), so the latch outputs are now held in the '0' state there too. At typ the piece takes 92 CPU-s instead of 261, and the lane gives the same bits, eye, margins and energy as before (0 errors in 127 bits, 804.8 mVppd, 401 and 403 mV, 20.17 pJ/bit, lane bench, typ, schematic).

Clock converter at slow MOS in the cold with the bias block's current
   In the lane at slow_cold the phase-5 clock converter never switched and the phase-1 one stopped after about 2.4 ns, so no word formed. conv_tran on the schematic, with its bias stand-ins scaled to the bias block's IB0 there (64.5 uA), gives the clock converter 24.7% duty and 8 mV of driver swing, against 50.8% and 1.27 V at typ (100.2 uA). The input pair's tail and the level shift's replica are mirrored from IB, which is PTAT, so the swing at the input collectors falls from 0.41 to 0.28 V, and only 0.20 V reaches the comparator's gates. The comparator's tail is a resistor under the level-shifted common mode, so its current, (VCC - Vbe - Vgs)/R, falls as well. The comparator is then only partly steered, and its mirror load cannot move node y within a 200 ps half period. A wider comparator alone still gave 65% duty, and longer loads would overstress the thin-oxide gates at fast_hot. A Vbe/R tail, as in clk_buf, moves the same loss to the hot corners.

   A first repair, not merged, gave the converter its own bandgap current (Vbe/R1 plus ln 8 VT/R0, all rppd, with an error amplifier biased from IB) and mirrored the input tail, the replica and a MOS current source under the comparator from it. conv_tran ran on the bias block itself for it, with IB9 feeding ten converters and IB7 eight clock buffers as in the lane (schematic, 20 to 80% edges):

   ========== ======== ======== ============= ============= ========= =========
   corner     duty, %  delay,   comparator    comparator    VCC, uA   VDD, uA
                       ps       swing, mV     current, uA
   ========== ======== ======== ============= ============= ========= =========
   typ        53.8     187      315           214           404       548
   slow_hot   **36.4** 225      315           192           327       460
   slow_cold  47.1     218      310           180           364       470
   fast_cold  **55.5** 151      321           238           533       610
   fast_hot   **56.3** 161      316           253           459       645
   ========== ======== ======== ============= ============= ========= =========

   The swing held within 2%. The comparator current moved by -16% and +18%, because the reference follows the rppd sheet (9.25 to 11.84 uA against 10.48 uA) and the tail mirror's drain moves with the common mode. The duty cycle missed 45 to 55% at three corners. The first inverter's threshold had been set high to make up for y rising faster than it falls in the mirror comparator, and at slow_hot the driver swung only 0.80 V, so y probably no longer reached that threshold in a half period. The comparator needs a symmetric output before the duty can hold. Two faults came up on the way. The error amplifier's tail, first mirrored from the reference, let the operating point find a second state with four times the current, so it was taken from IB. With 40 uA in each follower's sink the falling input edge slewed 0.3 V in 150 ps at slow_cold, so each follower sank about 77 uA.

   With that cell the lane bench's first ring deck at slow_cold (band 0, integral 0) failed its cold seed with every option set, at the ring's and the bias core's HBTs, with each converter's reference seeded from a run of one converter. The same deck with the present converter converges by true gmin stepping. With ideal 10 uA units in place of the new reference it still failed, so the bandgap is not the cause, and the changed level shift and replica are the next suspects. A second version, also not merged, split the comparator into two mirror halves of 200 uA each with their inputs swapped, so that every clock edge has one fast and one slow half, each half driving two inverters held complementary by weak cross-coupled pairs, with a trunk driver whose pMOS is twice its nMOS. conv_tran on the bias block then gave (schematic, 20 to 80% edges):

   ========== ======== ======== ============= ========= =========
   corner     duty, %  delay,   comparator    worst     VDD, uA
                       ps       swing, mV     Vce, V
   ========== ======== ======== ============= ========= =========
   typ        51.3     247      288           1.38      1180
   slow_hot   48.1     318      293           1.25      1019
   slow_cold  52.7     295      285           1.46      1018
   fast_cold  50.4     191      290           1.50      1311
   fast_hot   50.5     210      287           1.27      1392
   ========== ======== ======== ============= ========= =========

   The duty then held within 45 to 55% and the swing within 3% at the five corners, at the price of 60 ps more delay and twice the VDD current. Its ring decks at slow_cold converged only through later fallbacks (a 1 Tohm shunt with more Newton iterations, or an earlier deck's nets), and in a lane bench run at slow_cold with it the stepped-vote deck converged on its second option set (162 CPU-s of seed), training chose band 10 at code 721, and the ring deck at those codes then failed its cold seed with every option set and with the earlier deck's nets, so the lane itself never ran with it. That cell did not land.

   The third version keeps the second one's comparator and output stages and moves the reference out of the cell. The bias block's IB9 now comes from a bandgap line of its own: a Vbe/R share (a two-diode stack fed 20 uA from the PTAT line, and a follower that leaves one Vbe across 10.7 kohm of rppd, about 70 uA) plus a 30 uA PTAT share from the core's mirror, summed in a cascoded HV PMOS reference of 100 uA. bias_op on the bias block of commit 51046af gives IB9 974.5, 975.9 and 977.1 uA at -40, 27 and 105 C at typ, and 871 uA at slow_cold and 1102 uA at fast_hot, so the line follows the rppd sheet and hardly the temperature. The converter mirrors everything from IB, a diode of ten 10 uA units: the input tail, the replica, the followers' sinks, and through a PMOS turn-around the two comparator tails. With this reference the input tail had to grow from 150 to 180 uA, since at 150 uA the clock's duty at slow_hot was 29.9% with a 268 mV comparator swing (conv_tran, schematic), and 49.3% at 323 mV. A weaker first cross-coupled pair (0.25u and 0.5u) and second inverters with 2.5u of nMOS brought the duty at x_slowdev_fastpass from 55.5 to 52.4%.

   Three things broke operating points on the way. The ring decks set only the converters' input collectors, and the band 0 deck at slow_cold then failed its first two seed option sets, so every converter in a ring deck is now seeded from the operating point of one converter with its input held (converter_core), and that deck converges on its first set. The bias core's own start stopped on a singular matrix at x_slow_cold_high, and with the emitter nodes set as well it failed at slow_cold, so the second is a fallback. The TIA decks at slow_hot failed from both starts with nodesets on the whole new line at 27 C values, and converge with nodesets on its output reference only, while the DAC step deck at slow_hot converges only with the line left to Newton. Left to Newton, the same deck then failed at fast_cold, so it now tries the whole bias core as its seed first and the core without the line second. A reference for the comparator tails under a replica of a comparator input held their current at 21.3 times the reference at every corner, where the plain diode gives 7% less at the slow corners, but with it and the weaker cross-coupled pair together the lane's band 0 ring deck at slow_cold failed all three seed option sets (each change alone converged), so it was left out.

   conv_tran on the bias block (IB9 into ten converters, IB7 into eight clock buffers) gives, on the schematic of commit 3d46c32 with 20 to 80% edges (the crossings run through the same script outside signoff, with the crossing's model sections, temperature and supplies in front):

   ==================== ======== ======== ========= ============= ============= ========== ========= =========
   corner               duty, %  delay,   edges,    comparator    comparator    reference  worst     VDD, uA
                                 ps       ps        swing, mV     half, uA      unit, uA   Vce, V
   ==================== ======== ======== ========= ============= ============= ========== ========= =========
   typ                  49.5     244      29, 28    327           190           9.76       1.38      1096
   slow_hot             50.0     318      40, 39    323           167           8.63       1.25      954
   slow_cold            50.4     293      34, 34    329           153           8.56       1.46      934
   fast_cold            48.9     187      21, 21    341           216           11.15      1.50      1231
   fast_hot             48.9     206      25, 26    325           231           11.20      1.28      1304
   x_slow_cold_high     48.5     259      28, 28    335           164           8.83       1.49      1052
   x_fast_hot_low       50.1     226      28, 29    319           218           10.91      1.25      1170
   x_fastdev_slowpass   48.9     239      28, 29    331           186           9.01       1.24      1104
   x_slowdev_fastpass   52.4     280      34, 33    318           178           10.40      1.46      990
   ==================== ======== ======== ========= ============= ============= ========== ========= =========

   The duty holds within 45 to 55% at the five corners and the four crossings, and the comparator swing from 318 to 341 mV. The comparator current does not hold within 10%. It moves from -19% to +22% against typ, because the reference unit follows the rppd sheet (-12% to +15%), which moves by 10% either way at the kit's resistor corners, and the tails near triode lose another 7% at the slow corners. A current that holds in amperes would need a resistor with less spread than rppd, which the kit does not have, or a trim. The VDD column is the clock converter with its five clock drivers.

Capture clocks after the converter change
   With both converter kinds on the bandgap line the data converter is as slow as the clock converter (237 and 244 ps at typ, conv_tran), where the clock path used to lag by about 75 ps. On phases 5 and 1 the first rank then had too little setup on the last line of each capture group. The lane at slow_hot (commit 3d46c32, schematic) printed -35 and -71 ps of setup slack on lines 3 and 7 and stopped at the word check, and the lane at slow_cold gave 3 errors in 127 bits with -39 ps on line 7. Read from those waveforms, the capture edge had 80 and 77 ps from the last data change on lines 3 and 7 at slow_hot (110 ps of setup there) and 111 ps to the next change on line 0 at slow_cold (66 ps of hold). The capture clocks moved to phases 6 and 2, as the plan first had them. That adds 50 ps of setup at every corner and takes 50 ps of hold. At typ the lane then gives 0 errors in 127 bits with 93 ps of setup slack on line 3 and 14 ps of hold slack on line 0 (lane bench, typ, commit cdd240a, schematic). The window is tight. Each group spans 150 ps of launch across its four lines, the flop's aperture is 172 ps at slow_hot, and the best capture point moves by about 40 ps from typ to slow_hot, so no one phase leaves margin at every corner. Capturing pairs of lines on four clocks, or a first-rank flop with a shorter aperture, would widen it.

   At slow_hot the lane still stopped at the word check, with the message that the first checked word had no capture edge before it. The divider and converters start later there, so the first word that the logic captured already held payload bits, and the ring was still settling on the data during the first words (line 3 had 60 ps from the last data change to its capture edge in the first 2 ns against 141 ps later on). The lane bench now sends 32 bits of 1100 ahead of the 16-bit preamble. The lane bench runs of commit 352a9df then give 0 errors in 127 bits at all five corners (schematic), and the thinnest first-rank margins are 13 ps of setup at slow_hot and 1 ps of hold at slow_cold.

Ring decks with the bandgap line
   Moving the ring deck's two clock converters from phases 1 and 5 to 2 and 6 made the band 7 deck at slow_cold fail every seed option set and the earlier deck's nets (lane bench, slow_cold, commit cdd240a). The eight latch-line converters in that deck have static inputs and only load IB9, so they are now its input diodes alone (one diode of 80 units on IB9), which loads the bias output exactly as the eight converters do, since IB reaches nothing else in a converter. The deck's seeds at slow_cold then converged in 4 to 59 CPU-s for every band. At slow_hot the real run after a seed sometimes stops on a singular matrix at the bandgap line's lower stack diode, which has no self-heating. With self-heating on in that diode the ring decks run, but the DAC step deck at slow_hot fails from both its starts. The diode now has about 1 kohm in its collector (20 mV, no change of Vbe), and the ring decks at slow_hot for bands 4, 13 and 15 and tia_ac there then ran from their first start (schematic, outside signoff, with the ring decks' retries of a failed real run in place). Left out of the decks' bias holds, the diode stack did not stop that, and the noise deck's start inside the lane bench at slow_hot then failed, so the stack is held with the rest of the bias core.

Demultiplexer start piece with the capture clocks on phases 6 and 2
   With the capture clocks moved, the held converter outputs start the divider and the demultiplexers with the other clock levels (the phase-6 clock high, the phase-2 clock low). The lane's demultiplexer start piece then failed both its option sets at fast_cold and fast_hot, at the divider's input clock driver (lane bench runs of commit cdd240a). Run again by hand, the piece converged with a 1 Gohm shunt at fast_cold and with a 100 Mohm shunt at both, so a 100 Mohm shunt is now its last option set. It moved only the flops' dynamic nodes, by up to 60 mV at fast_cold, and it sets no more than the start that the real run holds and lets go.

Demultiplexer start piece with the supply splits
   To read each block group's supply current, the lane level feeds every group through a 0 V source from VCC and VDD. With those sources in the start pieces, the demultiplexers' piece at typ failed source stepping alone and the 1 Tohm shunt, and converged only with the 100 Mohm shunt that the fast corners need, in 99.5 CPU-s against about 19 before (lane bench, typ, commit a4c2351). The lane still gave 0 errors in 127 bits and the same eye and energy. The cause was not traced further than the sources themselves, which add a node and a branch row for every group and change the order in which the matrix is pivoted. The start pieces now leave the splits out and put every group straight on VCC and VDD, so that they are the pieces of before, and only the real run has the splits. The demultiplexers' piece at typ then converged by source stepping in 18.5 CPU-s again (lane bench, typ, commit ec18804).

Front-end pulse against one dark level
   The model's pulse was the front-end pattern run's TIA output less its level one UI before the pulse. That deck is still settling from its held start, and in the dark its TIA output fell by about 0.1 mV a UI at typ, so the pulse carried a false tail of -0.5 to -1.0 mV on cursors 2 to 10, and peak distortion added all of them. The TIA-output eye, once printed, showed it: 45.5 mV from the model against 51.7 mV in the transistor lane, 11.9% apart (lane bench, typ, commit ec18804). The pulse is now taken against a dark run of the same deck at the same code (20 CPU-s at typ). Its cursors 2 to 10 are then each under 0.12 mV, and the model gives 51.5 mV, 0.44% from the lane, and 808 mVppd at the latch inputs instead of 804 (lane bench, typ, commit edbec8e). The sensitivity estimate at typ moved from 24.1 to 24.0 uApp and the loop's open width from 63.9 to 68.8 ps.

Divider and converter deck after the clock buffer change
   The clock buffer's Vbe/R tail took away div_conv's operating point. It now fails every fallback with NaN at typ and slow_cold, with the old converter as well, and rshunt with nodesets did not bring it back at slow_cold. The deck is outside signoff and has not been mended.

Block decks with their values in .param
   When the lane bench's block decks moved from Python strings into ``benches/``, the first version set the supplies, the static CML levels and the stop times through .param and .csparam. The model bench at typ printed the same figures, but the clock buffers' and the ring's operating points moved in their ninth digit, so the waveforms were no longer the same byte for byte. numparam evaluates a decimal its own way, and 2.15 came out 4.4e-16 higher than the netlist parser reads it (2.5 and 1.2 came out the same). The decks now take every computed value from generated element lines and from control variables set with ``set``, and the model bench's waveforms and operating-point tables match the earlier decks' byte for byte.

Logic bench
-----------

Word clock that stalled time
   The bench top's first word clock waited for half a period that the cocotb side had not yet written, so at t = 0 it toggled with zero delay for ever and the simulation never advanced. A period under 100 ps now falls back to the nominal 1.6 ns.

Plant too slow in Python
   The first plant sampled each word ring period by ring period in numpy and took 0.4 to 1.5 ms a word, and a plain Python loop still took about 150 us. A case runs about 30,000 words, so twelve cases would have cost several CPU-minutes in the plant alone. The sample loop is now a small C kernel that does a batch of eight words per call, about 25 us a word with the noise drawn in numpy, and its Python twin is kept as the reference that the tests compare it with.

LOS deassert level above the sensitivity
   light_20uapp never left WAIT_LIGHT. With default LOS codes of 34 and 46 the plant deasserted LOS above 23 uApp, and the case's 20 uApp never got there, while the specification's sensitivity is 20 uApp. The defaults are now 26 and 36, which put assert and deassert at 13 and 18 uApp in the plant (2.8 dB apart).

Model bench stopping on a band gap
   A planted slip in ring_tune (the band DAC's LSB mirror at two units) took the model's least band overlap to -97.6 MHz at typ, as it should. At fast_hot the gap it opened fell on 2.5 GHz, so no band held the target, and the model bench stopped there instead of printing its ring rows. signoff treats a stopped run as no catch, so the slip was not counted. The model now gives a corner where no band holds the target its ring rows and a jitter tolerance of 0 UIpp, and leaves out lock time and sensitivity, because training ends in FAIL there. With the slip applied, the model bench at fast_hot (schematic, 537 CPU-s) ran to its end with a least overlap of -117.1 MHz and a jitter tolerance of 0 UIpp, and both rows were missed.

   In the CI run of commit e7fd930 the patched copy then stopped at slow_cold instead. Its first ring deck (band 0, integral 0) failed its cold seed with both option sets, and the fallback to an earlier ring deck's nets has nothing to draw on in the first deck of a bench. The unpatched deck converged there in the same run. So the first ring seed needs a fallback of its own (for example the bias and buffer runs' nets as nodesets), and the slip stays out of the fault list until it has one.

   Once ring_tune's integral range grew to about 2.5 band steps (Integral range too short for a centred code), the slip stopped being a fault of the product's rows. It makes every second band step two LSBs, and a range of 2.4 band steps or more still bridges that. The model bench on a patched copy of commit fda0e50 gives 56.8 MHz of least overlap at typ (schematic, 139 CPU-s), and a DC sweep of the patched cell through slow_cold's table gives about 46 MHz there. A slip that still moves a model row is the band MSB mirror at half (four units instead of eight). The top band then ends at 2.577 GHz at slow_hot in the model bench (309 CPU-s), under the 2.70 GHz row.

   The band MSB mirror at half is now the planted slip. On a patched copy of commit a1a4e91 the first ring deck at slow_cold converged with its first option set, so the stop above did not come back. The model bench stopped at slow_hot instead. Source stepping had failed at band 0 there, so the later seeds came from gmin stepping, and the real run of band 15 at integral 1023, with self-heating on, received a NaN in the temperature limiting and then met a singular matrix in gmin stepping, which the bench takes as an error. The third option set's seed ran that deck cleanly, but the proportional-step deck (band 15, integral 619) then failed its real run in the same way from all four seeds. The same held start with a 1 Tohm shunt on every node and more Newton iterations (the third seed option set) ran it to its end. A ring deck whose real run fails is now tried once more with those options, and then from the next seed, so a clean run takes the same path as before. With the slip on commit 1de9db4, the model bench runs to its end at all five corners (schematic) and misses ring_band_high at slow_hot (2.577 GHz, 1253 CPU-s, the two retried decks taking 230 and 290 of them) and at slow_cold (2.653 GHz, 1450 CPU-s, on the parent commit, where no real run failed), while the unpatched design gives 2.824 and 2.920 GHz there.

Plant words in time order
   The plant packed each word's samples in time order, so it handed the logic a slice of the stream whatever the lane did. In the lane of commit d7b467f the two halves of a word came from ring periods six apart, the PRBS checker and the integral path could not have worked on such words, and every logic-bench case still passed. The plant now fills one bank per latch line over the word's eight ring periods and reads the words through the lane's pin map, so a bank that holds other periods, or a map that differs from the lane's, changes the words.

Words taken on the banks' launching edge
   The logic registered data_word and edge_word on the rising edge of clk_word, on which the demultiplexer banks launch them (lines 4 to 7 half a ring period later). Each capture raced the banks' clock-to-output delay, 125 to 169 ps in the slow_hot lane of the CI run of commit d7b467f. The words are now captured on the falling edge, about 1.6 ns after the launch, and retimed onto the rising edge, so the loops see each word on the same rising edge as before.

Integral code at the top of its band
   BAND kept the first band whose top reached 2.5 GHz, so the integral code could land anywhere in it, up to code 1011 of 1023 in the model at slow_hot. The ring slows by about 350 ppm/K, so the code would saturate after about 2.5 K of warming, and nothing in LOCK or DATA chose another band. BAND now also searches the band above when its code lands above 768 and keeps the code nearer 512, and an integral code below 32 or above 991 in LOCK or DATA flags STATUS bit 10 and runs BAND again with the DAC codes held. The first guard judged the code from the first tick of LOCK, so where both searched bands put the target inside the guard the lane went back to BAND once a tick, and a copy of the RTL without a fix stayed in BAND for 95,112 words (logic bench, guard_both_bands). The guard now arms only once the code has been 64 codes from both ends.

Logic timing
------------

Loops too slow for the ring's rates
   A first look outside the project's flow (Yosys, ABC and OpenROAD on the slow library, no clock tree) put the clk_word logic about 2.8 ns short of a 2.1 ns period. Every loop ran on clk_word in every state, so in BAND the votes, windows and counters had to work at the ring's top frequency (1.801 ns on clk_word at ring_top, 4.40 GHz at fast_cold, with 1% more). The integral accumulator and the PRBS counts put a 13- or 16-bit carry in series with a choice, and the sequencer compared a count with its target and chose the next code in the same clk_ref cycle. Two of the misses came from the synthesis itself: Yosys's opt -full merged the accumulator's parallel adders back behind its multiplexer, and ABC's rewriting turned prefix adders into ripple chains. With those two left out, the RTL of commit 85b6cfa still gave -1.20 ns on clk_word at ring_top and -1.41 ns on clk_ref at the slow library (``make timing`` with no register held in BAND, a run outside the tests).

   The sequencer now raises loops_run only in TRIM, WAIT_LIGHT, LOCK and DATA, after the final code has settled, and every loop register works only with it or with its mode. The accumulator keeps its total and the three shifted totals, whose signs are the step decisions, the codes beside int_code and the counts' high bytes plus one are kept ready, ``cdc_bus`` decides its copy and take a cycle ahead, and the sequencer registers the count's comparison and then the search's outcome. ``make timing`` on commit b9d0382 gives no negative slack at either library, and the logic bench passes 15 of 15 cases.

Step flag merged with the sign it copies
   The integral code first took its step flags from the accumulator's sign flops, which also drive the adders' three-way choice, and at ring_top the fanout left int_code 0.38 ns short. A flop of its own for the down step had the same input as the sign flop, and synthesis merged the two. The down step's flop is now kept low-active, so it is a different flop.

Offset bench
------------

Offset bench operating point
   With HBT self-heating on, the front end's operating point ended in NaN in the bias core, as in the other front-end decks. ngspice's transient start converged, but after 400 ns the latch input difference at code 32 was 54 mV against 28 mV settled, about 0.8 uA of threshold. The bench now turns self-heating off, starts from a 400 ns transient and lets the front end settle for another microsecond before the first trial.

Offset bench code steps
   The first trials step the DAC by hundreds of microamps. With sharp code edges, and later in some mismatch samples, the transient stopped a few nanoseconds after such a step with a collapsed time step, in the bias core, the DAC's IB node or a limiter pair. The code edges were slowed to 1 ns, with Gear integration, 1 Gohm from every node to ground and a largest step of 0.5 ns. The root cause was not found.

   With 1 ns edges, samples 2 and 13 of the 20-sample run at typ still stopped within a nanosecond of a 16-code step, with the time step collapsing at the bias block's output IB3 and its core HBT ``xq1``. The edges now have a 10 ns time constant (10 pF behind each driver's 1 kohm), well inside the 200 ns that every code change settles. With all nine capacitors to ground, samples 1 and 8 then stopped in the 5 us transient start, again at ``xq1``, about 8 ns in while d5 was still charging towards VDD. Each capacitor now returns to the rail of its bit at code 32, so the start sees code 32 at once, and all 20 samples run through.

Offset bench start on the drawn TIA
   On the TIA's extraction the bench's 5 us transient operating point failed in 8 of its 20 mismatch samples at typ, and on the schematic it converged only through ngspice's transient fallback. Each sample now builds its own start, as the lane's front-end runs do. The bias core runs alone, then the DAC reference on it (the DAC step deck), then the offset deck's first point with the core held by .ic and the reference's nets as nodesets. Every net of that point is then a nodeset of the trim run, whose operating point is solved free, so the DAC reference starts settled and the 5 us start is gone. With Gear integration two samples (12 and 16) then stopped at the first step after a pause that had altered only the measurement current, with the time step collapsing at the bias core's ``xq1``. The core's nodes were flat to 0.1 nV up to that point. With trapezoidal integration both samples ran through, and all 20 did on the first layout's extraction and on the schematic, at about 30 CPU-s for the trim run against 150 before (``signoff sim`` at typ, commit ae7ab58). On the folded layout sample 14 then stopped 8 ns into a code step, at the DAC's supply branch (CI run of commit 1cc7939), and ran through with Gear, with a 0.2 ns largest step and with reltol=1e-4, to the same residual within 0.0001 uA. With reltol=1e-4 for all, sample 7 stopped after a pause instead. No single setting ran every sample, and we did not find why, so a trim run that stops is now run again with the next of trapezoidal, Gear, and trapezoidal with reltol=1e-4.

Dark trim overstressing the TIA input
   The dark trim first searched all nine bits, so its first trial, code 256, sank 384 uA from the TIA input with no light to balance it. The input HBT (xq1p) reached a Vce of 2.14 V in every mismatch sample of the offset bench, over the model's 1.6 V. The trim now searches the low six bits only, codes 0 to 63, which reach 48 uA either way of code 32 as the plan's trim range asks, and a result of 0 or 63 is a failed trim. In the next 20-sample run at typ no sample printed a safe-operating-area warning during the trim.

Offset thresholds from ramps
   The first threshold measurement ramped the photocurrent through the threshold and back, and took the mean of the rising and falling crossings. At 0.25 uA/ns the two crossings differed by 0.58 uA, and the threshold at code 32 came out 0.39 uA from a 1 uA/ns ramp and 0.75 uA from the slower one, so the mean was not the static threshold. Each threshold now comes from settled DC points and a secant.

DAC reference still rising during the dark trim
   With the bandgap-referenced DAC, 11 of 20 samples of the offset bench stopped because a threshold secant did not converge, and the others trimmed as far out as code 56. The 400 ns transient start left the DAC's unit gate node (``bias``) at 0.14 V against 0.45 V settled. The reference diode charges about 100 pF of unit gates through xrf (82 kohm) from an ``iref`` node that cannot rise above VDD, so ``bias`` was near 0.31 V at the first trial and still 1.2 mV low after 4 us. Every trial and threshold point therefore saw a DAC step that was still growing, and the same code read differently a microsecond later. The bandgap core itself (node ``a``) was at its operating point within 0.2 us. The bench now starts from a 5 us transient and prints the unit gate at its first trial and its drift by the last point. A follower from VDD across xrf cut the charge time to about 2 us, but the DAC's DC sweep then gave steps up to 2 LSB off between codes 362 and 368 at typ, so it was left out.

Crossed corners
---------------

Clock buffer overstress in the cold with the bias block's current
   The block decks feed IB from ideal 100 uA units. With those units scaled to the bias block's own output, conv_tran gave 1.61 V on the clk_buf pair transistor (xq1) at slow_cold and 1.63 V at x_slowdev_fastpass, on every clock edge. The off-side pair transistor sees two Vbe plus 0.02 V less the common drop, and that drop was the PTAT tail current times the common resistor. It fell to 0.36 V at slow_cold while both Vbe grew, and it rose to 0.76 V at fast_hot, where it put 1.56 V on the clock converter's input pair. The tail mirror now takes its reference from a Vbe/R current (a two-diode stack fed from IB, a follower into 16 kohm and an HV PMOS mirror), so the drop stays between 0.50 and 0.59 V at every corner and crossing that was run. With the stand-ins scaled to the bias block's output, conv_tran gives at most 1.49 V on the buffer (x_slowdev_fastpass) and 1.48 V on the converter's input pair (fast_cold), and no warnings. Note that the window is narrow. The pair's Vce falls as the drop rises and the converter's rises with it, and both grow with Vbe in the cold. By its mirror ratios the buffer draws 1.75 mA at typ, 0.25 mA more than before, which adds about 0.5 pJ/bit over the eight buffers. At the hot corners it draws less than before, since the PTAT tail had reached 1.5 mA there.

TSPC setup at slow MOS in the cold
   tspc_char gives 127 ps of setup at slow_cold and at x_slowdev_fastpass, which share the MOS model, temperature and VDD, against the 100 ps that a first-rank flop has on either side of its clock edge. These runs used the flop before its precharge pMOS was widened for the divider (see the Johnson counter's note), after which tspc_char gives 95 ps of setup at slow_cold. With the flop on the demultiplexer's loaded clock (see the note on the sharp clock) x_slowdev_fastpass gives the same figures as slow_cold, 109 ps of setup.
