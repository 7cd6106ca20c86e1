# Azorx

Azorx is receiver IP for the electrical side of a short-reach 850 nm optical module. It takes the photocurrent of an external PIN diode at 10 Gb/s NRZ and delivers a 64-bit word at 156.25 MHz, on IHP SG13G2, with npn13G2 HBTs on a 2.5 V supply and 1.2 V CMOS for bias, trim and demultiplexing. The front end is a nested-feedback TIA: an active inner loop around a cascoded HBT gain stage, inside a passive resistive outer loop, so the lane keeps its bandwidth without shunt-peaking inductors.

The lane is in SPICE, every block of its data path as transistors, and is simulated at the five locked corners, with the TIA as the extraction of its drawn layout. The logic that trains it is synthesisable SystemVerilog in `rtl/`, and a Python model in `model/` turns the blocks' own simulations at each corner into the tuning table, jitter tolerance, lock time and sensitivity estimate. At each corner the lane bench trains the logic in Icarus on that corner's model and runs the transistor lane on the codes it found. The TIA is drawn from the kit's device cells, and every bench that holds it simulates its extraction; the other blocks are schematics.

## Block diagram

```
 bench                          chip (this IP)
 PIN diode -- 0.6 nH -- pad_esd --+
 (220 fF, 9 GHz)                  |
                         tia (nested, cascoded) -- lim_input -- lim_stage -- lim_stage --+  LP/LN
          dummy MIM (in tia) ----+   ^   (dummy half low-passed)                         |
                                     | dcr_dac (9 b, 6 LSB thermometer)                   v
                                              8 x latch (D0..D3 on phases 0,2,4,6; E0..E3 on 1,3,5,7)
 ring_stage x4 (8 phases) -- clk_buf x8 ----------^          |                   |
     ^  ring_tune (band, integral) <-- alex_pd x4 (proportional) <---------------+
     |                                        8 x cml2cmos -- 8 x demux8 (TSPC) -- 32 data + 32 edge bits
     |         2 x cml2cmos (phases 2, 6) -- clk_div (Johnson /8, /2) --^           @ clk_word
     +--- band, integral, DAC codes <-- logic (rtl/, trained on the model) <----- 32 data + 32 edge bits
 bias (PTAT IB0..IB11, IB9 on a bandgap line) feeds every IB input
```

The leaf blocks are one subcircuit each in `cells/`. The levels above them (`rx_front`, `ring`, `demux8`, `clk_div`, `lane`) are in `lane/`. Block levels, bias assignments and the word interface's pin map and launch timing are in [doc/interfaces.rst](doc/interfaces.rst). Three departures from the plan: the demultiplexers capture on phases 5 and 1 instead of 6 and 2, because the clock path lags the data path by about 75 ps and lines 0 and 4 missed hold on the plan's phases; `clk_div` has a phase-1 input and a phase-1 copy of clk_word half a ring period after it (CK1, CKW2), so that each demultiplexer bank is clocked from its own group's phase and all eight banks hold the same eight ring periods; and the demultiplexer and divider use four small CMOS cells of their own (`cmos_inv`, `cmos_buf`, `tspc_dff_ao21`, `tspc_latch`).

## Results

Every figure names the bench and corner of its run and says whether it comes from the schematic or from the drawn TIA's extraction. "Extracted TIA" means that the bench simulated the C-only extraction of the TIA's layout, with every other block as its schematic; tia_ac and noise print `tia_extracted = 1` when the netlist they simulated holds the extraction. Figures of blocks that do not hold the TIA come from their schematics. Rows of the specification that are not met or not built are listed with their reasons in `signoff/pending`, which CI prints.

| figure | value | run | status |
|---|---|---|---|
| PRBS7 bit errors and bits checked, 50 uApp | 0 errors in 127 bits checked (175 sent: 32 bits of 1100 while the ring settles, the 16-bit preamble, then PRBS7), judged on the 32-bit words read at clk_word's falling edge with one latency, on the codes that the logic found on the typical model (band 5, integral 628, DAC 45); 0 edge bits in 63 disagree with their data neighbours, and the logic's prbs_check counts 0 errors in the 3 words that lie wholly in the payload | lane, typ, extracted TIA, 3 ps lane step (CI run of commit 1cc7939) | met at all five corners (table below) |
| latch-input eye and margins at the sampling instants | 808 mVppd inner eye, 409 mV one-side and 398 mV zero-side margin | lane, typ, extracted TIA, 3 ps lane step (CI run of commit 1cc7939) | the eye row is met at the slow corners on the extracted TIA (697 and 566 mVppd) |
| sampling phase wander, peak to peak | 10.5 ps over the payload | lane, typ, extracted TIA, 3 ps lane step (CI run of commit 1cc7939) | |
| demultiplexer slack, worst line | first rank 89 ps setup, 13 ps hold (line 0); word banks 59 ps setup, 155 ps hold; clk_div's retiming 196 ps setup, 50 ps hold; the words at the logic's pins settle 1227 ps before clk_word's falling edge and hold 1791 ps after it | lane, typ, extracted TIA, 3 ps lane step (CI run of commit 1cc7939), against tspc_char's apertures at the same corner | the first rank's window is tight at every corner (table below) |
| analog lane energy with ring, logic excluded | 20.5 pJ/bit | lane, typ, extracted TIA, 3 ps lane step (CI run of commit 1cc7939) | met |
| HBT safe-operating-area warnings | 0 | lane, typ, extracted TIA, 3 ps lane step (CI run of commit 1cc7939) | met at all five corners |
| centred DC-restore code | 46 from the front end's ramp (threshold 25.80 uA against a crossing level of 25.61 uA), 45 from the logic trained on the model | lane bench's block simulations and training, typ, extracted TIA (CI run of commit 1cc7939) | |
| ring band and integral code for 2.5 GHz | band 5, integral 628 from the logic trained on the model, 2.5002 GHz in the ring run at those codes | lane bench, typ, schematic (CI run of commit 1cc7939) | |
| front-end delay, photocurrent to latch inputs | 57.5 ps | lane bench's front-end runs, typ, extracted TIA (CI run of commit 1cc7939) | |
| latch-input eye, model | 811 mVppd, 0.36% from the transistor lane | lane, typ, extracted TIA, 3 ps lane step (CI run of commit 1cc7939), model (peak distortion at the TIA output through the limiter's DC transfer) | met at all five corners (0.29% to 7.2%) |
| TIA-output eye, model | 52.5 mV from the model, 52.6 mV in the transistor lane (OUTN less OUTP of the TIA, over the same 127 payload bits as the latch-input eye), 0.20% apart, and 0.05% to 0.59% apart at the five corners | lane, typ, extracted TIA, 3 ps lane step (CI run of commit 1cc7939), model (peak distortion at the TIA output, without the limiter) | printed, not a row |
| TIA transimpedance at 100 MHz | 61.3 dBohm (slow_hot), 61.5 (slow_cold), 60.7 (typ), 60.1 (fast_cold), 59.9 (fast_hot) | tia_ac at the slow corners and the noise bench's transfer at all five, extracted TIA, real bias block (CI run of commit 1cc7939) | met |
| TIA bandwidth | 7.12 GHz (slow_hot), 9.22 (slow_cold), 10.34 (typ), 15.86 (fast_cold), 11.73 (fast_hot), with 0.09 to 0.19 dB of peaking | tia_ac at the slow corners and the noise bench's transfer at all five, extracted TIA, real bias block (CI run of commit 1cc7939) | met, 19% over the 6 GHz row at slow_hot |
| input-referred noise to 7.5 GHz | 1.26 uA (slow_hot), 0.95 (slow_cold), 1.01 (typ), 0.82 (fast_cold), 1.10 (fast_hot) | noise, extracted TIA, real bias block (CI run of commit 1cc7939) | met |
| worst HBT Vce at the operating point | TIA 1.31 V, lim_input 1.25 V, lim_stage 1.10 V (typ); 1.20, 1.32, 1.04 V (slow_hot); 1.22, 1.20, 1.10 V (slow_cold); 1.43, 1.23, 1.23 V (fast_cold); 1.40, 1.29, 1.07 V (fast_hot); no warnings | op, extracted TIA, commit 6632b78, outside CI (no row) | under the model's 1.6 V at every corner |
| limiter chain gain and bandwidth | 28.1 dB, 12.7 GHz (typ), 30.9 dB, 9.3 GHz (slow_cold) | lim_ac, schematic | |
| dark-trim residual offset, worst of the mismatch run | 1.47 uA over 20 of 20 samples (codes 6 to 47, steps 1.39 to 1.60 uA); untrimmed up to 39.9 uA, 15.3 uA rms | offset, typ, extracted TIA, seeds 1 to 20, HBT self-heating off (signoff sim of commit a3b7614) | met |
| DAC step at code 32, from its own bandgap reference | 1.52 uA (typ), 1.41 (slow_cold), 1.37 (slow_hot), 1.69 (fast_cold), 1.70 (fast_hot) | dac_dc, schematic, bias block in the deck | follows the rppd sheet (-9%, +11%) |
| DAC full scale above the pedestal | 713 uA (typ), 642 (slow_cold), 804 (fast_cold, fast_hot); 500 uA serves 1 mApp | dac_dc, schematic | slow_hot's sweep is void above code 127 |
| proportional step and latency, one vote | 0.141% (3.54 MHz) in 53 ps (typ), 0.122% in 58 ps (fast_hot), 0.152% in 59 ps (slow_cold) | ring_prop, band 5, integral 775, schematic | |
| tspc_dff setup, hold, clock to Q on the demultiplexer's loaded clock | first rank 76, 48, 119 ps and word bank 79, 43, 116 ps (typ); 109, 66, 165 and 113, 63, 162 ps (slow_cold); 110, 62, 163 and 114, 61, 159 ps (slow_hot); 54, 35, 88 and 55, 35, 85 ps (fast_cold); 54, 32, 88 and 58, 30, 85 ps (fast_hot) | tspc_char of commit 427c6ac with seven search steps as the lane runs it, schematic | the first rank's setup is over the plan's 100 ps at slow_cold and slow_hot; the lane's slack decides |
| tspc_dff spread over 10 mismatch samples, slow_cold | first rank setup 106.7 to 111.5 ps (sigma 1.6), hold 60.9 to 70.3 ps (sigma 3.0); bank hold 58.4 to 65.9 ps (sigma 2.6), bank setup 111.3 to 114.8 ps in the five samples that started without a shunt | tspc_char of commit fd01411, `signoff sim` with ten samples, schematic, outside CI | three sigma takes about 5 ps of setup and 9 ps of hold from the first rank's slack |
| cml2cmos at 2.5 GHz, clock converter into the lane's load | delay 244 ps, edges 29 and 28 ps, duty 49.5%, comparator swing 327 mV and 190 uA a half, 1.10 mA of VDD with its five clock drivers (typ); 318 ps, 50.0%, 323 mV, 167 uA (slow_hot); 293 ps, 50.4%, 329 mV, 153 uA (slow_cold); 187 ps, 48.9%, 341 mV, 216 uA (fast_cold); 206 ps, 48.9%, 325 mV, 231 uA (fast_hot) | conv_tran of commit 3d46c32 on the bias block's own IB9, ten converters and eight clock buffers as in the lane, schematic, 20 to 80% edges | duty 48.5 to 52.4% at the four crossings; the comparator current follows the rppd sheet (-19% to +22%), over the 10% that the design review asks |
| clk_div highest dividing ring frequency | to each corner's ring top: 3.50 GHz step (typ, top 3.49), 2.85 (slow_hot, 2.82), 2.95 (slow_cold, 2.92), 4.40 (fast_cold, 4.40; fast_hot, 4.26); past the top at slow_hot to 3.2 GHz, not 3.3 | div_freq of commit fd01411 in 50 MHz steps from 2.5 GHz, schematic, clock from cmos_buf drivers, outside CI; at fast_cold and fast_hot the sweep from 3.6 GHz ran as the same deck outside signoff after the bench's 30-minute limit; past the top in 100 MHz steps | ring tops from the model bench of the CI run of commit 189535c; the correction through a cmos_oai21 divided to 3.1 GHz and not 3.2 at slow_hot |
| clk_div phase-1 retiming slack at 2.5 GHz | 207 ps setup, 58 ps hold (typ), 123 and 118 ps (slow_cold), 112 and 130 ps (slow_hot) | a copy of div_freq that saved the divider's waveforms, schematic, with the corner's tspc_char setup and hold | |
| bias output IB0 | 100.2 uA (typ), 64.5 (slow_cold), 148.2 (fast_hot) | bias_op, schematic | PTAT by design |
| bias output IB9, the converters' bandgap line | 975.9 uA (typ; 974.5 at -40 C and 977.1 at 105 C), 871.5 (slow_cold), 1102.4 (fast_hot) | bias_op on the bias block of commit 51046af, before the 1 kohm in the stack diode's collector (not rerun since), schematic | follows the rppd sheet, not the temperature |

The 127 bits show that the transistor lane carries data; so short a run says nothing about the error rate. The model's error-rate figures are estimates, with the noise and jitter that each states.

Each block's shortest bench was also run once at four crossed corners outside the locked set (slow and cold at high supply, fast and hot at low supply, and fast devices with slow passives and the reverse); [doc/crossed_corners.rst](doc/crossed_corners.rst) has the table and what failed. The offset bench's samples are in [doc/offset.rst](doc/offset.rst).

The channel's loss is in `doc/img/channel_loss.png` (diode, bond wire and pad, from the channel test's AC run), and the eye at the latch inputs in `doc/img/eye_latch.png` (lane bench, typ, schematic).

The lane at each corner in the CI run of commit 1cc7939 (lane bench, extracted TIA, 3 ps lane step, on the codes that the logic found on that corner's model). The bits are the 32-bit words read at every falling edge of clk_word, as the logic takes them.

| corner | band, integral, DAC | bit errors / bits checked (words) | edge bits off / checked | eye, mVppd (model agreement) | margins, mV | phase wander, ps pp | energy, pJ/bit | overstress | worst slack, setup / hold, ps: first rank, bank, retiming | words at the logic, settled / held, ps | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 5, 628, 45 | 0 / 127 (5) | 0 / 63 | 808 (0.36%) | 409, 398 | 10.5 | 20.5 | 0 | 89 / 13, 59 / 155, 196 / 50 | 1227 / 1791 | 1119 |
| slow_hot | 11, 623, 47 | 0 / 127 (5) | 0 / 63 | 697 (3.42%) | 343, 350 | 8.5 | 19.1 | 0 | 23 / 21, 97 / 49, 91 / 116 | 1150 / 1874 | 1719 |
| slow_cold | 10, 675, 48 | 0 / 127 (4) | 0 / 63 | 566 (0.29%) | 284, 282 | 21.1 | 14.1 | 0 | 48 / 1, 79 / 58, 109 / 104 | 1155 / 1862 | 1520 |
| fast_cold | 1, 573, 44 | 0 / 127 (5) | 0 / 63 | 764 (0.34%) | 382, 381 | 9.8 | 22.2 | 0 | 113 / 30, 46 / 217, 253 / 34 | 1273 / 1740 | 1354 |
| fast_hot | 1, 420, 44 | 0 / 127 (5) | 0 / 63 | 1053 (7.22%) | 538, 506 | 4.2 | 29.4 | 0 | 116 / 29, 57 / 210, 246 / 42 | 1265 / 1751 | 1868 |

Every corner trains to an integral code between 256 and 768 and carries its 127 bits without error. The first rank's window is the thinnest margin: 23 ps of setup at slow_hot and 1 ps of hold at slow_cold, on the last and first line of a capture group. With both converter kinds on the bias block's bandgap line the data path is as slow as the clock path, so the capture clocks sit on phases 6 and 2, and no single phase leaves more at every corner (Design failures, capture clocks after the converter change). fast_hot's 29.4 pJ/bit follows the bias block's PTAT outputs, 148 uA against 100 uA at typ. The energy row itself is stated at typ.

### Energy by block

The lane level feeds each block group from VCC and VDD through a 0 V source of its own, so the lane bench reads every group's supply current in the whole-lane transient and averages it over the window of the energy figure (the 127 payload bits). The bias group includes the reference currents that it delivers to every block's IB input. From the lane bench at typ in the CI run of commit 1cc7939 (extracted TIA, 3 ps lane step):

| block group | VCC, mA | VDD, mA | pJ/bit | share |
|---|---|---|---|---|
| TIA, pad and DC-restore DAC | 5.44 | 0.08 | 1.37 | 6.7% |
| limiters (lim_input and two lim_stage) | 14.02 | | 3.50 | 17.1% |
| samplers (eight latches) | 18.91 | | 4.73 | 23.0% |
| clock buffers (eight clk_buf) | 13.20 | | 3.30 | 16.1% |
| ring and ring_tune | 14.14 | 0.11 | 3.55 | 17.3% |
| phase detectors (four alex_pd) | 1.93 | | 0.48 | 2.3% |
| converters (ten cml2cmos) | 4.14 | 6.31 | 1.79 | 8.7% |
| demultiplexers and divider | | 6.05 | 0.73 | 3.5% |
| bias | 4.29 | 0.12 | 1.09 | 5.3% |
| sum of the groups | 76.07 | 12.67 | 20.54 | |
| supplies | 76.07 | 12.67 | 20.54 | 100% |

The groups add up to the supplies' currents to within 1e-10 of a percent, and the bench fails if they miss by more than 1%. The samplers, ring, limiters and clock buffers, all CML on VCC, take three quarters of the energy, and all that VDD delivers (1.52 pJ/bit, mostly the converters' CMOS stages, the demultiplexers and the divider) is 7%. At fast_hot (29.32 pJ/bit, lane bench, schematic, commit edbec8e) the blocks on the bias block's PTAT outputs grow most, the samplers to 7.43 pJ/bit, the limiters to 5.56 and the ring to 5.44, while the clock buffers on their Vbe/R tails go only from 3.30 to 3.71.

## The drawn TIA

The TIA is drawn from the kit's npn13G2, rppd and cmim PCells by `scripts/layout_tia.py` (`make layout`), placed by hand. The signal half lies left of the axis and the dummy half mirrors it on the right. Each half is folded around its feedback tap. The upper row holds the cascode, the inner-feedback HBT and the five-emitter input HBT, which sits at the outer edge next to INP, with the bleed resistor above it. Under the cascode sits the follower with R1 beside it and Cls over it, and the level shift, Rf, Cf and the sink take their pins on the inner-feedback HBT's base column, so the loop INP, x1p, n1p, OUTP, fbp stays within the half's two rows and the tap itself is one 3.9 um wire. Cls has its top plate on the tap. The bias stack and the dummy's diode and pad capacitors sit under the first VSS strap, the 0.6 pF cascode and 2.65 pF filter capacitors under the second, and a ptap ring on VSS surrounds the block. Horizontal wires run on Metal3 and vertical ones on Metal4. The picture is `doc/img/tia_layout.png`, rendered from the GDS by `make plots-layout`.

The layout is clean in the kit's KLayout DRC deck and matches the schematic in LVS, and signoff extracts its capacitance (C only). Every bench that holds the TIA (lane, model, tia_ac, noise, offset and op) simulates that extraction, with the other blocks as schematics. The wire-load capacitors that stood in for the wiring have left the schematic.

| figure | value | run |
|---|---|---|
| area | 7,489 um2 (71.6 x 104.6 um) | `signoff run signoff/tia.toml` on the layout of commit 86e4036, which the later commits leave unchanged |
| wiring capacitance, extracted | 125.2 fF in all | same run |
| wiring capacitance of the loop nets, extracted, against the schematic's former wire loads | INP 4.46 fF (5), x1p 5.22 (2), n1p 2.52 (3), OUTP 3.73 (5), fbp 4.89 (3); the dummy half's fbn 4.91 | `make net-caps` (scripts/net_caps.py sums every capacitor on a net of the extraction), layout of commit 86e4036, which the later commits leave unchanged |
| TIA bandwidth and peaking | 7.12 GHz (slow_hot) and 9.22 (slow_cold), with 0.19 and 0.10 dB of peaking; 10.34 (typ), 15.86 (fast_cold) and 11.73 (fast_hot), with 0.12, 0.09 and 0.12 dB | tia_ac at the slow corners and noise's transfer at the others, extracted (CI run of commit 1cc7939) |
| TIA transimpedance at 100 MHz | 61.3 dBohm (slow_hot), 61.5 (slow_cold), 60.7 (typ), 60.1 (fast_cold), 59.9 (fast_hot) | same |
| input-referred noise to 7.5 GHz | 1.26 uA (slow_hot), 0.95 (slow_cold), 1.01 (typ), 0.82 (fast_cold), 1.10 (fast_hot) | noise, extracted, same run |

The first drawn TIA put the follower about 20 um from Rf and Cf, and its tap extracted 9.6 fF. The folded one has 4.89 fF there. On the schematic, 5 fF more than the 3 fF wire load on the tap had raised a peak near 21 GHz (Design failures, TIA bandwidth at slow_hot). With less capacitance on the tap the loop is more damped, so the bandwidth at slow_hot fell from 7.42 GHz on the first layout to 7.12 GHz, and the peaking is at most 0.19 dB at every corner.

The drawn TIA's configuration, `signoff/tia.toml`, holds one row, the bandwidth of the drawn TIA. Its bench also holds pad_esd, dcr_dac, lim_input and bias, which are not drawn, so signoff counts the figure as the schematic's although the TIA in it is the extraction. The row stays in `signoff/pending` with a `tool:` reason, and tia_ac's own `tia_extracted = 1` line, read from the netlist it simulated, stands in. Its planted fault drops the via stack from the input HBTs' base contact to the input wire, and LVS finds INP and INN without their base. The lane's planted feedback fault is drawn as well as netlisted (the signal half's Rf 0.6 um long), since a schematic that no longer matches the layout cannot be extracted. On a copy it takes the transimpedance to 56.9 dBohm at slow_hot and 57.1 dBohm at slow_cold on the extraction, under the 58 dBohm row, so signoff counts it as caught (faults check of the CI run of commit 1cc7939).

## The logic

The RTL in `rtl/` trains the lane and carries its data: fa_counter picks the ring's band and binary-searches the integral code against the 156.25 MHz reference, dcr_loop runs the dark trim and then holds the data samples' ones and zeros in balance and centres the threshold with the edge samples, cdr_integral is the clock recovery's integral path, train_seq sequences BAND, TRIM, WAIT_LIGHT, LOCK and DATA with time-outs and fail codes, and prbs_check, regs and gearbox finish the data path. Ports, registers, states and fail codes are tabled in [doc/logic.rst](doc/logic.rst). The dark trim searches codes 0 to 63 (48 uA either way of the zero point at code 32), because a dark trial at a higher code sinks hundreds of microamps from the TIA input and took its input HBT to 2.14 V in the offset bench.

The logic bench ([doc/logic_bench.rst](doc/logic_bench.rst)) runs the RTL in Icarus through cocotb and closes every loop around a word-level plant built from the model's parameters: fifteen cases, from 20 uApp to 1 mApp, a drop in power, reset under light, late light, LOS during LOCK, dark offsets in and beyond the trim's reach, no band at the target, the fast_cold tuning table, 0.3 UIpp of jitter at 4 MHz, a ring that slows after training (by 0.25% and by 3%) and two bands that overlap by less than the integral code's guard. The training trace of its 50 uApp case is in `doc/img/training.png`. Generic synthesis with Yosys (`make synth`) gives 8,001 cells and no latch. The loops on clk_word are held while the ring may run above its target (RESET, BAND and FAIL), so only the word capture, the synchronisers, the integral code's load and the quiet flag must work at the ring's top frequency (555 MHz on clk_word, from the 4.40 GHz ring_top at fast_cold and 1% more), and the rest at 2.5 GHz / 8 with 1% more (315.6 MHz). `make timing` maps the RTL onto the kit's slow library with Yosys and times it with OpenSTA at the slow and fast libraries, with ideal clocks and a 5% derate. On the RTL of commit b9d0382 it shows no negative slack: the worst setup slack is 99 ps on clk_word at ring_top (the words' input path) and 156 ps at the target rate, at the slow library. This is a first look before the flow of release 1.0, whose rows stay in `signoff/pending`. The clock table and the constraints are in [doc/logic.rst](doc/logic.rst).

## The model

The model in `model/` ([doc/model.rst](doc/model.rst)) takes every parameter from block simulations that the same bench run makes at the same corner: the ring's tuning table from a sweep of ring_tune's current and four ring runs, the proportional step and latency from a ring run with timed votes, the DAC step from a DC run of the DAC, the front end's pulse, threshold and crossing from its ramp and pattern runs, and the input-referred noise from the noise deck. It gives the latch-input eye by peak distortion, a voltage and timing budget, the clock recovery in time with the logic's integral rule, jitter tolerance at 4 MHz, lock time and the 1e-12 sensitivity estimate, which states the noise and jitter it assumes (the noise deck's figure and 1 ps rms of random jitter). `doc/img/jitter_tolerance.png` and `doc/img/bathtub.png` are the model's curves at typ.

The model's rows at the five corners, from the model part of the lane bench in the CI run of commit 1cc7939, on schematic blocks and the extracted TIA:

| corner | ring low / high / top, GHz | least band overlap, MHz | jitter tolerance at 4 MHz, UIpp | dither, ps pp | proportional step, latency | DAC step, uA | lock time, us | 1e-12 sensitivity, uApp (estimate) | trained band, integral |
|---|---|---|---|---|---|---|---|---|---|
| typ | 1.779 / 3.493 / 3.493 | 133.0 | 2.77 | 7.4 | 0.161%, 100 ps | 1.503 | 179 | 19.9 | 5, 628 |
| slow_hot | 1.488 / 2.824 / 2.824 | 109.3 | 2.02 | 5.9 | 0.111%, 124 ps | 1.293 | 221 | 26.6 | 11, 623 |
| slow_cold | 1.439 / 2.920 / 2.920 | 112.0 | 1.99 | 4.9 | 0.112%, 129 ps | 1.307 | 151 | 18.6 | 10, 676 |
| fast_cold | 2.136 / 4.398 / 4.398 | 179.5 | 3.20 | 7.5 | 0.194%, 61 ps | 1.677 | 151 | 16.5 | 1, 573 |
| fast_hot | 2.220 / 4.256 / 4.256 | 168.9 | 3.16 | 8.1 | 0.189%, 63 ps | 1.691 | 151 | 21.3 | 1, 421 |

The ring rows (at most 2.30 GHz low, at least 2.70 GHz high, at least 10 MHz overlap) and jitter tolerance (at least 0.3 UIpp) are met at every corner. The sensitivity estimate misses the stretch target of 20 uApp at slow_hot (26.6 uApp) and fast_hot (21.3 uApp). It assumes the noise deck's input-referred noise at the corner, 1 ps rms of random jitter, one DAC step of residual offset and the plan's 5 ps of phase spacing and 10 ps of aperture. The top frequency at the fast corners (4.40 GHz at fast_cold) is well above the 3.8 GHz the plan assumed, so the logic holds its loops while the ring may run there and `make timing` times the rest at it. The model trains by the logic's band rule, so its loop runs at the band and code in the table above, and its lock time counts the second band search where the first lands above code 768.

### Ring tuning

ring_tune's integral range spans 2.4 to 2.8 band steps at every corner, so the middle half of each band reaches the middle half of the next, and some band holds 2.5 GHz between integral codes 256 and 768. The band search can then end near mid-range and leave the integral path room for the ring's drift with temperature (about 350 ppm/K) after training. The price is a coarser integral step than the plan's 100 ppm at the fast corners. Even there a step is under a tenth of one proportional vote (0.11 to 0.19%). From the tuning tables of the model bench in the CI run of commit 48aa708:

| corner | band, integral code nearest mid-range for 2.5 GHz | integral step there, ppm of 2.5 GHz | integral range, band steps (bands 0 to 14) | first band reaching 2.5 GHz, its code |
|---|---|---|---|---|
| typ | 5, 628 | 106 | 2.44 to 2.66 | 4, 1018 |
| slow_hot | 11, 623 | 75 | 2.45 to 2.71 | 10, 989 |
| slow_cold | 11, 333 | 81 | 2.40 to 2.62 | 10, 718 |
| fast_cold | 1, 573 | 145 | 2.41 to 2.65 | 0, 988 |
| fast_hot | 1, 421 | 134 | 2.49 to 2.74 | 0, 826 |

`scripts/ring_case.py` writes a run's table to `tests/cases/ring_table_CORNER.json` for the logic bench and prints these figures.

## The lane bench

`make lane` runs the lane bench at the typical corner through signoff. It simulates the blocks it needs at that corner, derives the model's start from them, and then runs the whole transistor lane for the 16-bit preamble and 127 PRBS7 bits. Every transient uses one thread.

The bits are judged at the logic's ports, on the words as the logic takes them. At every falling edge of clk_word the bench reads all 32 data and 32 edge pins in the interface order ([doc/interfaces.rst](doc/interfaces.rst), word interface), joins the data words bit 0 first and aligns the stream to the sent bits with one latency. It fails when the capture edges are not one word period apart or a bank does not launch exactly once between two of them, counts edge bits that disagree with two equal data neighbours, and passes the words through the logic's own prbs_check in Icarus. The eye, margins, phase wander, energy, overstress and every flop's slack are printed before the bit check, so a corner whose words fail still gives them. The old per-line decoder is kept only as a diagnostic in the bench's log. The block runs take a 2 ps largest step, which gave the same decisions and eye as 1 ps, and the whole-lane transient 3 ps, which gave the same decisions, eye and energy as 2 ps and slacks within 2.2 ps.

ngspice's own operating point of the whole lane fails in every fallback, so the lane starts from voltages built up piece by piece. The analog core (front end, ring, clock buffers and bias) is solved first, with the clock buffers' tail reference seeded from a small run of its own. The samplers, phase detectors and converters follow in a piece of their own with the bias block and the clock buffers, the nets that the front end and the ring drive held and the latch outputs held in the '0' state, and then the demultiplexers and divider with their inputs held. The samplers stay out of the first piece because, at the slow corners, the front end and the samplers together defeated its operating point, while either one alone converged. The real run holds every net at those voltages during its operating point and lets them go at t = 0, with the ring phases in the pattern that the model's start delay assumes. `doc/failures.rst` records how this start was found, block by block.

The bench's decks are plain ngspice decks in `benches/` (`lane_bias_core.sp`, `lane_front.sp`, `lane_buffers.sp`, `lane_ring.sp`, `dac_step.sp`, `ring_tune_dc.sp` and `lane_whole.sp`). For each run the bench writes the parts that change into the run folder, where the deck includes them: supplies, code drivers, held and seeded nets, bias loads, the photocurrent, the detectors, the swept codes, and `settings.spice` with the stop time, largest step and wave file of the transient. The whole-lane deck gets its parts in place of its include lines instead, because its one text runs in the three start pieces' folders and the lane's, and in the behavioural lane test. The steps that the lane, model and TIA benches share (run folder, bias core, clock buffers' reference and ring deck) are in `scripts/bench_steps.py`.

| step | gives | CPU s, typ (CI run of commit 1cc7939) |
|---|---|---|
| bias core, DAC step, front-end ramp, pattern and dark runs | the DAC step, centred code, delay, pulse, model eye | 63 |
| clock buffers' reference, ring_tune current sweep, four ring runs, proportional-step run | the tuning table, the proportional step and latency | 129 |
| noise deck | the model's input-referred noise | 1 |
| model, then the logic trained on it in Icarus | the model's rows; band, integral and DAC codes | 4 |
| ring run at the trained codes | the start phase | 20 |
| tspc_dff characterisation, first rank and word bank | the flops' setup and hold on the lane's loaded clock | 32 |
| start pieces | the voltages the lane's operating point holds | 173 |
| lane transient, 23.4 ns | bits, eye, margins, energy, slack | 695 |
| in all, with the small buffer and converter runs | | 1119 |

The lane bench took 1119 to 1868 CPU-s a corner in the CI run of commit 1cc7939 (fast_hot the most), single-threaded with the other corners and benches on the same eight cores, under the design review's 2,400 CPU-s. That `.ci/run` took 51 minutes of wall time and 12,925 CPU-s on eight cores, of which the planted faults took 998 s. It stopped after the lane's configuration, because one offset sample stopped with a collapsed time step (mended since, Design failures, offset bench start on the drawn TIA), so the drawn TIA's own configuration, about two minutes, was not in it. CPU seconds on this machine move with its load. The second start piece holds the front end and the ring out. The transient runs 5.6 ns past the last bit, because the last word is read at clk_word's falling edge, four ring periods after its bank launches it, and it starts with 32 bits of 1100 ahead of the 16-bit preamble, so that the ring settles and a capture edge comes before the first checked word.

## Using it

Two commands set up and run everything on a fresh machine:

```
make lane     # the transistor lane at the typical corner: bit errors and bits checked
make test     # the project's tests, the logic's timing, then signoff on each configuration in signoff/
```

Other targets:

| target | runs |
|---|---|
| `make sim BENCH=tia_ac CORNER=slow_hot` | one bench at one corner through signoff |
| `make logic` | the logic bench (cocotb on Icarus, closed around the model's plant) and the reset test |
| `make offset` | the offset bench at typ with its 20 mismatch samples |
| `make synth`, `make reset`, `make rtl-unit`, `make rtl-smoke` | generic Yosys synthesis as a lint, the reset test, the RTL unit tests and a training smoke test |
| `make timing` | the logic mapped onto the kit's standard cells and timed with OpenSTA at the slow and fast libraries, a first look before the flow; `make test` runs it and fails on any negative slack |
| `make pytest` | the project's Python tests |
| `make plots`, `make plots-model`, `make plots-training` | the channel and eye plots (after `make lane`), the model's jitter tolerance and bathtub, and the training trace |
| `make dac` | rewrites the DAC's netlist from its generator |
| `make layout`, `make plots-layout` | the TIA's layout (build/gds/tia.gds, which every bench with the TIA extracts) and its picture, `doc/img/tia_layout.png`, rendered from that GDS by `scripts/plot_layout.py` |
| `make net-caps` | the extracted wiring capacitance of the TIA's loop nets (INP, x1p, n1p, OUTP, fbp), from `signoff extract` and `scripts/net_caps.py` |


The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog 13, a C compiler (the logic bench's plant kernel), Python 3 with numpy, scipy, matplotlib, pillow, pytest and cocotb 2.1, and `signoff`, the sign-off tool installed on the machine. Yosys with read_slang serves `make synth`, Yosys with OpenSTA serves `make timing`, and a Python with KLayout's module (`$PYTHON_EXE`, by default /opt/eda/bin/python3) serves `make layout`. `signoff run signoff/azorx.toml` runs every bench at the locked corners and judges each figure against the specification, and `signoff run signoff/tia.toml` checks the drawn TIA (DRC in the kit's KLayout deck, LVS, extraction) and its bandwidth row. Only its last line SIGNOFF PASS means signed off. While rows stand in `signoff/pending`, CI ends with SIGNOFF OPEN.
