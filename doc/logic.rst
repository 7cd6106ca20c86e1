Lane logic
==========

The logic in ``rtl/`` closes the lane's slow loops and trains it after reset. It sets the ring's band and integral code, trims and then tracks the DC-restore DAC, checks PRBS7 on the received words and turns two 32-bit words into one 64-bit word at 156.25 MHz. It is synthesisable SystemVerilog, one module a file, and ``rtl/files.f`` lists the files in compile order.

=============== ================================================================
module          function
=============== ================================================================
azorx_logic     top level: domain resets, synchronisers and the blocks below
train_seq       training sequencer on clk_ref
fa_counter      counts clk_out over 1024 clk_ref cycles
cdr_integral    integral path of the clock recovery, the integral code
dcr_loop        dark trim, balance and centring of the DAC code
prbs_check      self-synchronising PRBS7 checker with error and word counts
regs            register block on clk_ref
gearbox         32 to 64 bits through an eight-entry FIFO into clk_out
sync_level      two-flop synchroniser for levels
ones_count      count of ones in a word, in two register stages
cdc_bus         multi-bit value across domains by toggle handshake
reset_sync      reset that asserts at once and releases on the domain's clock
=============== ================================================================

Ports
-----

=================== ===== ===== ========== ==================================================
port                dir   width domain     meaning
=================== ===== ===== ========== ==================================================
clk_ref             in    1     pad        156.25 MHz reference
rst_n               in    1     async      reset, low active
clk_word            in    1     demux      ring/8, 312.5 MHz on target
data_word           in    32    clk_word   data samples, bit 0 first in time, captured on the falling edge of clk_word
edge_word           in    32    clk_word   edge samples, edge_word[i] between data bits i and i+1, captured on the falling edge of clk_word
los                 in    1     async      loss of signal from los_comp
band                out   4     clk_ref    ring band, quasi-static
int_code            out   10    clk_word   integral code, quasi-static
dac_code            out   9     clk_word   DC-restore DAC code, quasi-static
los_assert_code     out   6     clk_ref    LOS assert threshold, from its register
los_deassert_code   out   6     clk_ref    LOS deassert threshold, from its register
clk_out             in    1     clk_div    ring/16, 156.25 MHz on target; an input, because clk_div makes it
rx_word             out   64    clk_out    two data words, the earlier word in bits 31:0
rx_valid            out   1     clk_out    a new rx_word this cycle, only in DATA
reg_addr            in    6     clk_ref    register address
reg_wdata           in    16    clk_ref    write data
reg_we              in    1     clk_ref    write strobe, one cycle a write
reg_rdata           out   16    clk_ref    read data, registered one cycle after reg_addr
=================== ===== ===== ========== ==================================================

Reset sets band 0, int_code 0 and dac_code 32 at once, without a clock, so the ring starts at its lowest frequency. Each domain then leaves reset two of its own clock edges after rst_n rises.

Clock domains
-------------

clk_ref runs the registers, the sequencer and the counting window. clk_word runs everything that sees the words: the votes and integral accumulator, the DC-restore windows, the PRBS check and the gearbox input. clk_out only reads the gearbox FIFO and counts cycles for fa_counter.

clk_word and clk_out divide the ring, so their rate depends on the state. In LOCK and DATA the ring stays within about 1% of 2.5 GHz. During BAND it runs at the top of every band that the scan tries at int_code 1023, and a target that no band holds (or an FA_TARGET written above the default) takes it to the highest band's top. The model bench prints that frequency as ``ring_top``, and the highest over the five corners is 4.398 GHz at fast_cold. After a fail in BAND the ring stays wherever the search left it. We therefore hold the loops while the ring may run fast. The sequencer raises loops_run only in TRIM, WAIT_LIGHT, LOCK and DATA, and only after the final code of a search has had FA_SETTLE clk_ref cycles to settle. It loads no trial code before loops_run has fallen, so at a re-band the loops are held before the ring can leave its target. While loops_run is low, and with it every mode level of the loops, each loop register holds its value or sits at a constant (the DAC code at 32 under dcr_clear, the accumulator at 0), so only a few registers must work at the ring's top frequency. The rates below include the ring's 1% above its frequency.

================================================================== ========= ====================================================
registers                                                          clock     must work at
================================================================== ========= ====================================================
word capture on both edges, word_ready, domain resets              clk_word  555.3 MHz (1.801 ns), ring_top / 8, in every state
synchronisers into clk_word, settings destination, readback source clk_word  555.3 MHz
int_code and its load echo                                         clk_word  555.3 MHz, because BAND loads every trial code
quiet flag                                                         clk_word  555.3 MHz, because it decides TRIM at the end of BAND
votes, accumulator, the codes beside int_code                      clk_word  315.6 MHz (3.168 ns), 2.5 GHz / 8, held in BAND
DC-restore windows, trim, balance, centring, dac_code, dark_code   clk_word  315.6 MHz, held in BAND
PRBS check and counts, FIFO write side                             clk_word  315.6 MHz, held in BAND
fa_counter's count and gate synchroniser, FIFO read side, rx_word  clk_out   277.6 MHz (3.602 ns), ring_top / 16
registers, sequencer, counting window, readback destination        clk_ref   156.25 MHz (6.400 ns)
================================================================== ========= ====================================================

The codes beside int_code (one above, one below, and the flags for either end) change in BAND only on a load, whose code and strobe stand still for several clk_ref cycles, and they are read only on a step. They are timed with the held loops. While loops_run is low the FIFO takes no words, so rx_word holds in RESET, BAND and FAIL.

The demultiplexer banks launch their words on the rising edge of clk_word, lines 0 to 3 just after it and lines 4 to 7 half a ring period (200 ps) later, so azorx_logic captures data_word and edge_word on the falling edge of clk_word, about 1.6 ns after the launch. A second rank moves them onto the rising edge before any other use. The path between the two ranks has half a word clock, and the flow must time it so. A word that leaves the banks on a rising edge reaches the loops on the next rising edge, as it did when the capture was on the rising edge.

Levels cross through two-flop synchronisers. Values cross in one of three ways, and the flow must treat these paths as held, not timed:

- ``cdc_bus`` resends a value continuously by toggle handshake (the readback of int_code, dac_code and the PRBS counts into clk_ref, and the settings INT_THRESHOLD and TRIM_SETTLE into clk_word).
- The sender holds a value before it raises a synchronised flag and until the flag's echo returns (the integral code that the sequencer loads, the trim result, and the fa_counter count once its window's echo has fallen).
- The gearbox FIFO's pointers cross in Gray code.

Each side of ``cdc_bus`` decides its copy or its take one cycle ahead into a single flop, so that the wide enable starts at a flop and not at a comparison. This adds a cycle on each side to every crossing through it.

Training
--------

The sequencer runs through BAND, TRIM, WAIT_LIGHT, LOCK and DATA. A new colleague can follow a start in the dark as an example. After reset the ring runs at band 0 and int_code 0, far below 2.5 GHz. BAND loads int_code 1023 and counts clk_out over 1024 clk_ref cycles, so a ring at 2.5 GHz gives 1024 counts. Band 0 gives fewer than FA_TARGET, so BAND steps to band 1 and counts again, until the first band that reaches FA_TARGET at code 1023. It then binary-searches int_code from the top bit down, counting at each trial, and stops as soon as a count falls within FA_TOLERANCE of FA_TARGET (2 counts, 0.2%). Each count is compared with the target the cycle after it arrives, and the search acts on the outcome a cycle later again, so that no clk_ref path holds both the comparison and the next code. The final code also gets FA_SETTLE cycles before BAND ends and the loops start on it. A search that ends at code 0 or 1023 without a count inside the tolerance means that the target lies in the next band down or up, so the sequencer moves there and searches again. Because the LOS input is asserted, TRIM follows. It trims the DAC in the dark, keeps the result as DARK_CODE, and then ignores LOS for 1024 clk_ref cycles while the rectifier settles after the last trial. WAIT_LIGHT puts DARK_CODE on the DAC and waits, with no time-out, until LOS has stayed deasserted for LIGHT_WAIT ticks. LOCK then runs the integral and balance loops, adds centring once the data is balanced, and moves to DATA when the DAC code has settled. DATA keeps the loops running and counts PRBS7 errors.

The integral code must keep room to follow the ring as the die warms or cools after training. The ring slows by about 350 ppm/K (the model bench's ring_top falls from 2.969 GHz at slow_cold to 2.817 GHz at slow_hot, 145 K apart), so a band whose code lands near the top of its range would run out of codes after a few kelvin of warming. So when the search lands above code 768, BAND searches the band above as well and keeps whichever band's code lies nearer 512, the lower band on a tie. If the band above starts above the target, its search ends at code 0 without a count in tolerance and BAND goes back to the first result. For example, with bands 100 MHz wide and 60 MHz apart, a search that lands at code 1000 in band 6 is followed by one in band 7, which lands near code 386, and band 7 is kept. The second search is skipped when the search had already moved down a band, because the band above is then known to start above the target.

In LOCK and DATA the sequencer watches int_code. A code below 32 or above 991 sets STATUS bit 10 and sends the lane back to BAND, which searches again from band 0. In LOCK the code is first judged one tick after entry, so that the readback from clk_word carries the loaded code. The guard is armed only once the code has been at least 64 codes from both ends in LOCK or DATA. Where two bands overlap by less than about 64 integral steps at the target, both searches can land inside the guard, and without the arming the lane would go back to BAND once a tick and never reach DATA. With it the lane re-bands only after its code has moved into the guard from the middle. During this second BAND the DAC code and DARK_CODE are held (the DAC is not cleared), and when the search is done the sequencer goes straight to LOCK, without TRIM or WAIT_LIGHT, and the loops resume from the held DAC code. The PRBS counts clear when DATA is entered again. STATUS bit 10 stays set until a restart.

Under light at reset, LOS is deasserted and the data samples show transitions, so TRIM is skipped, STATUS bit 7 is set and WAIT_LIGHT uses code 32. TRIM also runs under light when the samples show no transition, for example when a large offset holds every sample at one. LOS during LOCK or DATA returns to WAIT_LIGHT. The band and int_code are held there, while the DAC goes back to DARK_CODE (or 32), because a code that tracked strong light can hold the limiter switched, and LOS would then never deassert.

A tick is 1024 clk_ref cycles (6.55 us). Every time-out counts ticks from the entry into its state.

===== ============ ===================================================== ============================================
code  state        what runs                                             leaves for
===== ============ ===================================================== ============================================
0     BAND         band scan and integral search with fa_counter          TRIM or WAIT_LIGHT when done (LOCK when entered from LOCK or DATA), FAIL 1, 2 or 6
1     TRIM         dark trim of the DAC code, then the LOS hold-off       WAIT_LIGHT, FAIL 3 or 4
2     WAIT_LIGHT   DAC at DARK_CODE, loops held                           LOCK after LIGHT_WAIT ticks without LOS
3     LOCK         integral, balance, then centring                       DATA when settled, WAIT_LIGHT on LOS, BAND on an int_code below 32 or above 991, FAIL 5
4     DATA         loops and PRBS check, rx_valid                         WAIT_LIGHT on LOS, BAND on an int_code below 32 or above 991
5     FAIL         codes held                                             RESET on a restart
7     RESET        waits for the clk_word domain to leave reset           BAND
===== ============ ===================================================== ============================================

A write of 1 to CONTROL bit 0 restarts training from any state. It clears the fail code, STATUS bits 7, 9 and 10 and DARK_CODE, and BAND starts again from band 0.

==== ================================================================
fail cause
==== ================================================================
1    no band reaches FA_TARGET at int_code 1023
2    BAND took BAND_TIMEOUT ticks
3    the trim ended at code 0 or 63
4    TRIM took TRIM_TIMEOUT ticks
5    LOCK took LOCK_TIMEOUT ticks
6    the integral search ended at a limit with no band beyond it, or in the band that it had just left
==== ================================================================

Registers
---------

Registers are 16 bits on clk_ref. Writes to read-only or unused addresses are ignored, unused addresses and unused bits read 0, and read data appears one clk_ref cycle after the address.

======= ================== ====== ======= =========================================================
address name               access reset   meaning
======= ================== ====== ======= =========================================================
0x00    STATUS             ro     0x0007  [2:0] state, [6:3] fail code, [7] TRIM skipped, [8] LOS (synchronised), [9] band search done, [10] int_code reached a guard band in LOCK or DATA and BAND ran again
0x01    BAND               ro     0       band
0x02    INT_CODE           ro     0       int_code, sampled from clk_word
0x03    DAC_CODE           ro     32      dac_code, sampled from clk_word
0x04    DARK_CODE          ro     32      stored trim result, 32 after a skipped TRIM
0x05    FA_TARGET          rw     1024    clk_out counts in 1024 clk_ref cycles
0x06    FA_TOLERANCE       rw     2       counts either side of FA_TARGET
0x07    INT_THRESHOLD      rw     32      integral accumulator threshold, [9:0], values below 32 act as 32
0x08    BAND_TIMEOUT       rw     64      ticks
0x09    TRIM_TIMEOUT       rw     8       ticks
0x0A    LOCK_TIMEOUT       rw     32      ticks
0x0B    LIGHT_WAIT         rw     2       ticks of LOS deasserted before LOCK, at least 1 is used
0x0C    LOS_ASSERT_CODE    rw     26      [5:0] to los_assert_code
0x0D    LOS_DEASSERT_CODE  rw     36      [5:0] to los_deassert_code
0x0E    TRIM_SETTLE        rw     160     [7:0] word clocks between a trial code and its samples
0x10    PRBS_ERRORS        ro     0       PRBS7 checker errors since DATA was entered, saturating (from 0xFFC0 on it jumps to 0xFFFF)
0x11    PRBS_WORDS         ro     0       words checked since DATA was entered, saturating
0x12    CONTROL            wo     0       bit 0 restarts training, reads 0
======= ================== ====== ======= =========================================================

The frequency count saturates at 4095, so an FA_TARGET above that is never reached.

Loops
-----

Votes
   Each clk_word brings data bits D[0..31] and edge bits E[0..31] in time order, E[i] between D[i] and D[i+1], and E[31] pairs with the next word's D[0]. Where D[i] differs from D[i+1], E[i] equal to D[i+1] is an up vote (the clock is late, so the ring must speed up) and E[i] equal to D[i] is a down vote.

Integral
   Each word adds its ups minus downs to a signed accumulator. When the accumulator reaches +INT_THRESHOLD it gives INT_THRESHOLD back and int_code rises by one, and the same downward. int_code saturates at 0 and 1023. Because a word's net vote never exceeds 32 and the threshold is at least 32, the accumulator stays within plus or minus the threshold. A vote reaches int_code 8 clk_word cycles after the word that completes it arrives at the pins, and the demultiplexer adds its own latency.

   To fit a 3.168 ns word clock on the slow library, the accumulator register holds the total before the give-back, together with the total less the threshold, plus the threshold, and plus the threshold less one. Their signs are the step decisions, so the loop holds one 13-bit adder behind a three-way choice that comes straight from flops. The codes one above and one below int_code are kept ready beside it, so that a step is a choice and not an increment. The step sequence and its latency are those of a plain accumulator. In a comparison outside the tests (Icarus, 300,000 words each on two seeds, with random votes, loads, threshold changes and enable toggles) int_code and the load echo equalled those of the earlier plain accumulator on every word, and the same kind of comparison gave equal DAC codes, dark codes and trim, centring and settle flags for dcr_loop over 400,000 words and equal PRBS counts over 200,000.

Dark trim
   The code starts at 0. For each bit from 5 down to 0 the trial is the code with that bit set, so the search covers codes 0 to 63, 48 uA either way of code 32. Higher codes are left out because a dark trial above them sinks hundreds of microamps from the TIA input and takes its input HBT past its Vce limit. After TRIM_SETTLE word clocks, plus the 4 that a word takes from the pins to its count, the trim skips the window that was already running and takes the next 256 data samples (8 words). If more than 128 of them read one, the dark input still lies above the threshold and the bit is kept. The pedestal of 32.5 steps makes this search round to the nearest code. A result of 0 or 63 is a failed trim.

Quiet flag
   BAND goes on to TRIM when LOS is asserted or when a window of 8 words held no data transition. The flag has its own detector in two shallow stages, apart from the windows below, because it must work while the loops are held and the ring may be fast.

Balance
   In LOCK and DATA the code moves one step in every 256-sample window whose ones and zeros differ by more than 16: up when ones exceed 136, down when they fall below 120.

Centring
   After four balanced windows in a row, centring joins the balance loop, which keeps priority. It counts the edge samples E[i] at data transitions. A window ends after 4096 of them, or early once ones outnumber zeros, or zeros ones, by 256. At the end, ones outnumbering zeros by more than 128 move the code up (the threshold is below the crossing level), zeros outnumbering ones by more than 128 move it down, and a smaller excess leaves it. A threshold far from the crossing thus moves a step every few words, and one near it only on a clear majority of 4096 samples.

Settling
   LOCK goes to DATA once the code has stayed within one step of where it was when counting began for 8 centring windows in a row. A code that dithers between two neighbours therefore counts as settled.

PRBS check
   Each data bit is compared with the XOR of the received bits six and seven places before it (x^7 + x^6 + 1), so the checker needs no seed and finds the sequence by itself. One wrong bit shows as up to three errors. Both counts clear when DATA is entered. Each count is kept as two bytes, and the high byte takes a copy plus one that is held ready beside it when the low byte carries, so no carry runs through 16 bits in one word clock. The counts keep their latency of three words from the checker's input.

The windows, dead band and settle count are parameters of dcr_loop, not registers.

Gearbox
-------

Every second clk_word word completes an entry of the FIFO, with the earlier word in bits 31:0. clk_out reads an entry whenever the FIFO, as seen through its synchronised pointer, is not empty. Both clocks divide the same ring, so after the first few cycles there is one entry for every clk_out cycle. rx_word follows the data in TRIM, WAIT_LIGHT, LOCK and DATA and holds in RESET, BAND and FAIL, where the FIFO takes no words. rx_valid is set only in DATA.

Checks
------

``make reset`` runs ``scripts/reset_test.py``, which compiles the RTL and ``tests/reset/reset_tb.sv`` with Icarus (``iverilog -g2012``). The testbench runs all three clocks, holds every input at a defined value, asserts rst_n between clock edges for 200 ns and releases it. It counts the output bits that are x or z at the end of reset, 600 ns after release, and on reg_rdata at every one of the 64 addresses, and prints ``reset_unknowns = N``. The script exits non-zero when N is not 0, and also when the test cannot be compiled or run, in which case it prints no count. Other Python code can call ``reset_unknowns(run_dir)`` from it. ``tests/reset/test_reset.py`` checks that a copy of the RTL with int_code's reset removed gives 10 unknown bits.

``make synth`` runs ``scripts/synth_check.py``: Yosys reads the RTL with read_slang, runs a generic ``synth -top azorx_logic`` and fails on any error, on ``check -assert`` or on any latch. It prints the cell count. This is a lint, not the flow, whose timing and routing are separate.

``make timing`` runs ``scripts/timing.py``. Yosys reads the RTL with read_slang, keeps its hierarchy and maps it onto the kit's standard cells at the slow library (sg13g2_stdcell_slow_1p08V_125C). ABC runs a structural mapping with buffering and sizing, because its rewriting turns the prefix adders back into ripple chains. OpenSTA 3.1.0 then times that netlist at the slow library and at the fast one (sg13g2_stdcell_fast_1p32V_m40C), in two modes. The lock mode has every register at the rates of LOCK and DATA. The band mode has clk_word and clk_out at ring_top and leaves out the paths to and from the loop registers that are held in BAND (those of cdr_integral, dcr_loop, prbs_check and the FIFO's write side, except int_code and its load echo, the quiet flag and the read pointer's synchroniser). The script writes its Yosys script, ABC constraints and OpenSTA scripts into ``build/timing``. The constraints are:

- ideal clocks with 100 ps of setup and 50 ps of hold uncertainty for the tree and the ring's jitter, and a derate of 1.05 late and 0.95 early;
- the three clocks in asynchronous groups, so that the crossings above are held and not timed, the synchronisers' first flops included;
- data_word and edge_word with an input delay of 0.5 ns (maximum) and 0.15 ns (minimum) from clk_word's rising edge, taken on its falling edge;
- the register port with a third of the clk_ref period outside the block on each side, and rx_word and rx_valid with an output delay of 1.0 ns to clk_out;
- rst_n and los as false paths (both enter through synchronisers), and the band, integral, DAC and LOS codes as false paths, because they drive DACs with no clock;
- no recovery or removal checks, because the reset nets have no buffer tree yet either.

It prints, for each library, mode and clock, the worst setup and hold slack and the start and end points of that path, and it exits non-zero on a tool error, a missing library, a report that does not parse or any negative slack. ``tests/test_timing.py`` checks its report parser on a short typed-in report. This is a first look before the flow, not the flow, whose rows stay pending.

``make rtl-unit`` runs ``tests/rtl/unit_tb.sv`` through pytest. It checks the sign of the votes and the integral rule (32 up votes a word step int_code once a word at a threshold of 32, and every second word at 64), saturation at 1023, that one wrong bit in PRBS7 gives exactly three checker errors, and that the gearbox sets rx_valid every clk_out cycle in DATA with the earlier word in the low half.

``make rtl-smoke`` runs ``tests/rtl/train_tb.sv``, a training run on a plain behavioural lane (linear bands, an ideal sampling phase, Gaussian noise of 1.5 uA rms). It covers a dark start with an 8 uA offset, light arriving, LOS in DATA, a restart under light, an offset beyond the DAC's reach, a target that no band reaches, the three time-outs, a target just below the lowest code of the first band that reaches it (the search moves down a band), a target in a gap between two bands, a target near code 1000 of one band and code 182 of the band above (the band above is kept) and a target near code 1000 of a band whose upper neighbour starts above it (the first band is kept). The self-checking bench that closes the loops around the model is separate.

The figures below come from the runs of commit b9d0382, on this machine.

=============== ==================================================== ==============================================
check           result                                               run
=============== ==================================================== ==============================================
reset test      reset_unknowns = 0                                   ``make reset``, Icarus 13
synthesis lint  8001 generic cells, no latch                         ``make synth``, Yosys 0.69, 4 CPU-s
unit tests      14 passed, 0 failed                                  ``make rtl-unit``, Icarus 13
smoke test      40 passed, 0 failed                                  ``make rtl-smoke``, Icarus 13, 93 CPU-s
logic bench     15 cases passed, 0 failed, reset_unknowns = 0        ``make logic``, typ, 57 CPU-s
timing          no negative slack at either library in either mode   ``make timing``, Yosys 0.69, OpenSTA 3.1.0, 6 to 10 CPU-s
=============== ==================================================== ==============================================

``make timing`` maps the logic onto 10,583 cells of the slow library. Its worst slacks, in ns, from the netlist without wires or a clock tree:

======= ===== ======== ====== ============ ============================================================ ==========
library mode  clock    period worst setup  setup path                                                    worst hold
======= ===== ======== ====== ============ ============================================================ ==========
slow    band  clk_word 1.801  0.099        data_word[0] to data_word_fall[0] (the words' input delay)   0.227
slow    band  clk_out  3.602  1.493        the FIFO's read pointer to rx_word                           0.184
slow    lock  clk_word 3.168  0.156        dac_code to the settle check's nearness flag                  0.227
slow    lock  clk_out  6.337  4.228        the FIFO's read pointer to rx_word                           0.184
slow    both  clk_ref  6.400  1.456        the count's comparison to the search's registered outcome    0.184
fast    band  clk_word 1.801  0.223        data_word[0] to data_word_fall[0]                            0.068
fast    lock  clk_word 3.168  0.907        data_word[0] to data_word_fall[0]                            0.068
fast    band  clk_out  3.602  2.384        rx_word to its output                                        0.050
fast    lock  clk_out  6.337  5.118        rx_word to its output                                        0.050
fast    both  clk_ref  6.400  3.469        reg_addr to reg_rdata                                        0.050
======= ===== ======== ====== ============ ============================================================ ==========

With ideal clocks the worst hold paths are direct flop-to-flop links, such as a synchroniser's two ranks, whose slack is the flop's own delay less the 50 ps of hold uncertainty. The thinnest setup margin, 99 ps at the slow library in BAND, is the words' own input path, which the interface's 0.5 ns launch allows against half a word clock at ring_top. Inside the logic the thinnest is 156 ps, from the DAC code to the settle check in LOCK. The flow's wiring and clock tree can take margins of that size, so those paths are the first to look at when the flow is built.
