SAR logic
=========

``sar_logic`` (rtl/sar_logic.sv) is the only digital block of the converter. It sequences
the 12-cycle conversion frame and, at every power-up, runs the up/down accumulator that trims
the comparator offset. On request it trims again from the held code (a retrim), and it reads
out the held code and can load a new one for test. It runs from the 120 MHz clock, and every
flip-flop, the decision register included, is clocked on the falling edge. Every output is a flip-flop output, so
outputs only move just after a falling edge. The comparator clock is made as clk AND
comp_en with kit cells, so comp_en changes while clk is low and can never clip a comparator
clock pulse.

Ports
-----

The pair controls are declared ``[8:1]``, so index 8 is pair 8 (the 256 LSB pair) and
index 1 is pair 1.

=====================================  =========  =====  ==================================================
Port                                   Direction  Width  Meaning
=====================================  =========  =====  ==================================================
clk                                    in         1      120 MHz clock
rst_n                                  in         1      asserted asynchronously, released on a rising edge
decision                               in         1      sr_latch q, 1 when inp was judged above inn
recal                                  in         1      retrim request, synchronous to clk, taken on a rise
trim_load                              in         1      test load of trim_in into the held code
trim_in                                in         8      code to load, 255 is taken as 254
sample                                 out        1      tracking
cm_short                               out        1      top plates to VCM
comp_en                                out        1      comparator clock enable
down_p, up_p, down_n, up_n             out        8      pair controls ``[8:1]``
lsb_p, lsb_n                           out        1      lsb unit controls
trimp, trimn                           out        7      trim arrays, from the 8-bit code
data                                   out        10     result, offset binary (D9 is bit 9)
valid                                  out        1      high for one cycle when data is new
cal_done, cal_error                    out        1      code held, held code at a rail
trim_code                              out        8      the held code, trimp + 127 - trimn
=====================================  =========  =====  ==================================================

rst_n must be released on a rising edge, so that the falling-edge flip-flops see it
settled half a cycle before their first active edge. Cycle 0 starts at the rising edge that
releases rst_n. recal, trim_load and trim_in are sampled on the falling edge like decision, so
whatever drives them must change them away from it (the testbenches change them just after a
rising edge). They may be unknown while rst_n is low.

Conversion frame
----------------

A cycle runs from one rising edge to the next. The comparator evaluates while clk is high,
and the logic acts on the falling edge in the middle of the cycle.

=====  ==========================  =====================================================
Cycle  Clock high                  Falling edge
=====  ==========================  =====================================================
0      tracking                    valid falls
1      tracking                    sample falls, comp_en rises
2      comparator decides D9       D9 registered, pair 8 switched
3..9   D8 down to D2               registered, pairs 7 down to 1 switched
10     D1                          registered, lsb unit switched on the higher side
11     D0                          data = D9..D0 loaded, valid and sample rise, comp_en
                                   falls, every DAC control returns low
=====  ==========================  =====================================================

A decision of 1 (P higher) raises down_p and up_n of the pair, and a 0 raises up_p and
down_n. For the lsb unit a 1 raises lsb_p and a 0 raises lsb_n. Sample is high from the
falling edge of cycle 11 to the falling edge of cycle 1, which gives 16.7 ns of tracking.

The code is offset binary. With the DAC weights of 256 down to 2 LSB for the pairs and
1 LSB for the lsb unit, an input x (in LSB, offset included) gives code 512 + ceil(x) - 1,
clipped to 0 and 1023. For example x = 0.5 gives 512, x = -0.5 gives 511 and x = 100.3
gives 612.

Calibration
-----------

=============================  ============================================================
Time                           Action
=============================  ============================================================
reset                          sample 0, comp_en 0, cm_short 1, DAC controls low, code 127
cycles 0 to 15                 top plates settle to VCM, no decisions
falling edge of cycle 15       comp_en rises, the comparator fires from cycle 16 on
each later falling edge        code steps up after a 1 and down after a 0
hold                           cal_done rises, cm_short and comp_en fall
next grid edge (8 + 12k)       sample rises, at least one cycle after the hold
next cycle                     cycle 0 of the first frame
=============================  ============================================================

The step is 8 codes until the first reversal (a step against the previous one). The
reversal itself and every later step are single codes. The code is held after eight
further reversals, or at the falling edge of cycle 127 at the latest, so cal_done is
always high by the rising edge of cycle 128. The code clamps at 0 and 254 and keeps
stepping there. cal_error is set with cal_done when the held code is 0 or 254, and both
stay until the next reset or retrim. Frames start only on a grid fixed by reset release: sample rises
at the falling edges of cycles 8 + 12k, 128 being the latest first frame. The first frame is
the first grid slot after the hold, so two converters released by the same reset sample at
the same instants, and conversions start as soon as calibration allows (cycle 44 for a hold in
cycle 33). The frame counter (``cycle``) runs freely from reset release for this, through
calibration and every retrim, and in a frame it is the frame cycle. At least one idle
cycle lies between cm_short opening and sample closing, so the bootstrapped switches and the
VCM gate are never on together.

The trim arrays follow the code as trimp = (code + 1) >> 1 and trimn = 127 - (code >> 1),
so each code step moves one unit on one side only.

=====  =====  =====
code   trimp  trimn
=====  =====  =====
0      0      127
126    63     64
127    64     64
128    64     63
254    127    0
=====  =====  =====

Retrim
------

A retrim trims the offset again without a reset, for example after the die has warmed up.
It runs the calibration sequence from the held code, with single steps from the start because
that code is already close. Conversions stop for about five frames and then resume on the same
frame grid.

The logic takes a request when it sees recal high at a falling edge after seeing it low at the
one before, while the code is held (waiting for the grid or converting). It keeps the request
until the retrim starts, so a pulse of one cycle is enough. The retrim starts at the falling
edge that ends the frame under way, or at once if the logic is waiting for the grid.

=============================  ============================================================
Time                           Action
=============================  ============================================================
start (end of frame cycle 11)  data and valid of the last frame as usual, cm_short rises,
                               cal_done and cal_error fall, sample stays low, age timer
                               restarts
next falling edge              valid falls
16th falling edge after start  comp_en rises, the comparator fires every cycle from here
each later falling edge        code steps by one, up after a 1 and down after a 0
hold                           after eight reversals, or at the 128th falling edge after the
                               start at the latest, as at power-up
next grid edge (8 + 12k)       sample rises, at least one cycle after the hold
=============================  ============================================================

For example, with the first frame in cycles 33 to 44 and recal seen at the falling edge of
cycle 38, the frame finishes and the retrim starts at the falling edge of cycle 44. comp_en
rises at the falling edge of cycle 60, and the first decision is made in cycle 61. A code that
is already right reverses at every step and is held at the falling edge of cycle 69. Sample
then rises at the falling edge of cycle 80, and the next frame runs in cycles 81 to 92. The
latest hold is at the falling edge of cycle 172.

cal_done is low from the start to the hold, and valid does not strobe after the last frame's
strobe. cal_error is worked out again at the hold. The accumulator's code clamps at 0 and 254,
as at power-up.

Requests at other times:

- A rise of recal during the power-up calibration or during a retrim is ignored.
- A level that rose during calibration or a retrim and is still high when the code is held
  starts nothing. A level that stays high after the retrim has started gives that one retrim,
  and conversions then go on. recal must be seen low at a falling edge before the next request
  is taken.
- rst_n during a retrim restarts everything as at power-up, coarse steps from code 127
  included.

Trim readout and test load
--------------------------

trim_code is the held code, trimp + 127 - trimn. The two trim words differ by at most one
unit (trimp is code >> 1 or one more), so it is decoded with seven inverters and one XNOR
rather than an adder. It reads 127 in reset and follows the code through every step.

While the code is held, trim_load high at a falling edge replaces the code with trim_in, and
trimp, trimn and trim_code show it from that edge on. trim_in is clamped to 254. A load during
the power-up calibration or a retrim is ignored. A load does not change cal_done or cal_error,
which report the last calibration. A load while the comparator is deciding changes the offset
in the middle of that frame, whose code is then not meaningful.

When recal rises and trim_load is high at the same falling edge, both act. The code is loaded
at that edge and the retrim then starts from the loaded code. The same holds for a load at any
edge between the request and the start of the retrim (recal taken in frame cycle 4, load in
frame cycle 5), and for a load followed by a request. A load at the edge just after the retrim
has started is ignored, so recal in the last frame cycle followed by trim_load one cycle later
retrims from the old code. This order is what a drift test needs: load the code found cold,
convert a frame, then request a retrim from it.

Structure for timing
--------------------

The decision reaches the logic late: the comparator may take 3.0 ns of the 4.17 ns high
phase, the SR latch and bridge 0.4 ns more, and it is captured on the falling edge. The first
RTL computed the next trim code from it (adder, clamp, trim encoder and hold test), which the
stock flow timed at 2.2 ns after the decision against about 0.75 ns available. The register
state is now one packed struct, and a submodule kept as its own netlist (``sar_logic_next``)
works out the next state for a decision of 1 and for a decision of 0. The decision then only
selects, and only in the fields that follow it (the trim words, the loop's flags, the mode,
the pair and lsb controls, and the newest data bit), 45 flip-flops. The code
has no register of its own, because it is trimp + 127 - trimn. The N side's pair controls are
the P side's registers (down_n is up_p and up_n is down_p), because the N side always
switches opposite to the P side. recal, trim_load and trim_in enter the next-state netlist
beside the state, ahead of the decision's selection, so they add nothing to the decision's
path or fanout.

The 71 flip-flops fall into groups that change at different times.

===========  =========================================  ====  ==========================================
Group        Fields                                     Bits  Written
===========  =========================================  ====  ==========================================
sequence     mode, cycle                                6     every cycle
conversion   sample, cm_short, comp_en, down_p, up_p,   21    every cycle of a frame
             lsb_p, lsb_n
request      recal_seen, retrim_due                     2     every cycle
calibration  age, stepped, last_up, fine, reversals,    17    in calibration and retrim, and at the
             cal_done, cal_error                              edge that starts a retrim
trim         trimp, trimn                               14    in calibration and retrim, and at a load
data         data, valid                                11    at the end of a frame and in the cycle
                                                              after it
===========  =========================================  ====  ==========================================

The frame counter and the grid counter of the first RTL ran in lockstep while converting, so
they are now one register (four flip-flops fewer). The request adds two. There is no shift
register for the result, because the pair and lsb controls already hold the decisions: at the
falling edge that ends cycle 11, down_p[8:1] holds D9 to D2 and lsb_p holds D1, so data is
loaded with {down_p, lsb_p, decision}. This saved nine flip-flops.

Clock gates
-----------

Most of the logic's power goes into the clock, so the groups that stand still for most
cycles take it through a kit clock gate (sg13g2_lgcp_1) that passes it only in the cycles
where they can change. A gate works on the inverted clock, so its registers capture on the
rising edge of the gate output, which is the falling edge of clk as for every other register.
The gate's latch is open while clk is high and closes at the falling edge, so an enable must
settle in the high phase. The enables are therefore made from registers and the system inputs,
never from the decision.

======================  =========================================  ======================================
Gate                    Registers                                  Enable
======================  =========================================  ======================================
calibration_gate        age, stepped, last_up, fine, reversals,    age is not 128, or a retrim starts at
                        cal_done, cal_error (17)                   this edge
trimp_gate, trimn_gate  trimp, trimn (7 each)                      mode is CALIBRATE, or trim_load is high
data_gate               data, valid (11)                           frame cycle 0, or frame cycle 11 while
                                                                   converting
======================  =========================================  ======================================

The sequence, conversion and request groups (29 flip-flops) take the full clock.

age runs from reset, or from the start of a retrim, until it reaches 128, and the code is held
by cycle 127 at the latest. The calibration fields therefore stand still while age is 128,
except at the edge that starts a retrim, where age, stepped, fine, reversals, cal_done and
cal_error are set again while age is still 128. The enable sees that edge with the same terms as
the next-state logic: a request pending or a rise of recal, and the logic waiting for the grid
or in frame cycle 11. recal therefore reaches the latch of a gate as well as the registers.
trim_load reaches the trim gates in the same way, and a load outside a held code is still
ignored by the next-state logic. The trim words have a gate each, so that each gate drives its
seven flip-flops without a buffer. The flow then feeds these two gates from the clk port
rather than from a leaf of the clock tree, so the trim controls settle as early as the others
(Logic flow note, Power).

valid rises at the end of cycle 11 and falls at the end of the next cycle 0, or, after the
edge that starts a retrim, at the end of the first settling cycle, which is frame cycle 0 as
well. The data gate is enabled in every cycle 0, whatever the mode, and in those cycles data
keeps its value.

For simulation the gated registers are written on the falling edge of clk only when their
enable is high, which is what the gates do. ``ifdef SYNTHESIS`` keeps the kit's gates for the
flow. The flow's activity run compares the routed netlist, gates included, with this model
(Logic flow note, Figures). To see that the testbench catches an enable that is too narrow,
each of these was planted in a scratch copy of the RTL:

==================================================  =========================
Slip                                                Failures
==================================================  =========================
retrim start left out of the calibration enable     time-out, 57496 failures
rise of recal left out of the retrim start          time-out, 57496 failures
frame cycle 0 left out of the data enable           7169
trim_load left out of the trim enable               1498
==================================================  =========================

On the RTL of this change the testbench gave ``failures = 0`` over 61104 checks and the reset
test ``unknowns = 0``. ``signoff sim signoff/adc.toml walking_one --corner tt_1v20_27c
--samples 0`` gave ``walk_errors = 0`` (103 CPU-seconds), and the trim bench at tt_1v20_27c
held code 127 with an offset of 0.1807 mV before and after trim, as before the gates
(36 CPU-seconds). The other corners and the adc bench were not rerun.

Co-simulation
-------------

ngspice runs the RTL through d_cosim with Verilator. ``make`` builds both libraries with
``ngspice vlnggen``, which names the library after the first ``.v`` file on its command line
and writes it, with a ``NAME_obj_dir`` folder, into its working directory, so the Makefile
runs it inside build/. vlnggen takes the name only from a file ending in ``.v``, so the
wrappers are plain Verilog and the SystemVerilog core follows them on the command line.
Each build takes about 9 s of Verilator and g++.

The Verilator shim tests output bits with ``1 << i`` on an int, so no port may be wider
than 32 bits. rtl/sar_logic_cosim.v packs the 72 output bits into two 32-bit ports and the
8-bit readout. The generated headers list the inputs as clk, rst_n, decision, recal,
trim_load, trim_in and the outputs as readout, status, dac, because Verilator puts the 8-bit
vector ahead of the 32-bit ones whatever the order in the wrapper. The d_cosim node lists
follow the headers with the most significant bit first.

=========  ===========  ========
Vector     Bits         Signal
=========  ===========  ========
status     31           sample
status     30           cm_short
status     29           comp_en
status     28           lsb_p
status     27           lsb_n
status     26 to 20     trimp[6:0]
status     19 to 13     trimn[6:0]
status     12 to 3      data[9:0]
status     2            valid
status     1            cal_done
status     0            cal_error
dac        31 to 24     down_p[8:1]
dac        23 to 16     up_p[8:1]
dac        15 to 8      down_n[8:1]
dac        7 to 0       up_n[8:1]
readout    7 to 0       trim_code[7:0]
=========  ===========  ========

circuits/sar_logic_cosim.spice holds two subcircuits. ``sar_logic_bridges`` contains the
bridges and brings the digital side out as ports, so that any library with the ports of
sar_logic_cosim can sit behind exactly the same bridges. ``sar_logic_a`` is the product:
those bridges and a d_cosim instance of build/sar_logic_cosim.so. Its ports are clk,
rst_n, decision, recal, trim_load, trim_in7..trim_in0, then one analog node per output bit
in the order sample, cm_short, comp_en, down_p8..down_p1, up_p8..up_p1, down_n8..down_n1,
up_n8..up_n1, lsb_p, lsb_n, trimp6..trimp0, trimn6..trimn0, data9..data0, valid, cal_done,
cal_error, trim_code7..trim_code0, and last vdd and vss. sar_adc brings recal, trim_load and
trim_in out after rst_n and trim_code after cal_error, unbuffered. Benches that do not use
them tie the inputs to 0 V sources (``deck.tied_low``).

==================  ============================================================
Element             Setting
==================  ============================================================
adc_bridge          thresholds both at vdd/2, 1 ps rise and fall delay
d_cosim             1.0 ns output delay
dac_bridge          0 V to {vdd}, 100 ps rise and fall, vdd/2 for an unknown bit
==================  ============================================================

The 1.0 ns delay stands for the routed logic's clock-to-output delay at the slow corner,
0.965 ns from the clk port in the stock flow with its clock tree (Flow run, below), which the
row flow_control_delay holds at or below 1.0 ns. It leaves the DAC 3.07 ns of the 4.17 ns low
phase. The DAC drivers were sized for 3.47 ns with the first 0.6 ns figure, and dac_settling
still gives 0.00058 LSB at worst with 1.0 ns. The input bridges are given the minimum delay
because the clock buffer inside the logic is counted in the 1.0 ns. In simulation every
output therefore crosses vdd/2 about 1.05 ns after the buffered clock (1.0 ns plus half of
the 100 ps edge).

A few properties of the co-simulation matter to every bench that uses it:

- The Verilator model starts with its flip-flops at zero, and an rst_n that starts low
  gives it no edge, so until the logic sees its first falling clock edge every output is
  low (cm_short too, and both trim arrays empty). The adc_bridge threshold is vdd/2 of
  the final supply, so during the supply ramp this lasted about 21 ns in the tt run
  below. Benches therefore run the clock during reset and release rst_n after the ramp.
- The shim keeps its table of previous outputs in a static array, so one ngspice session
  runs one ``tran`` of the logic, with no ``reset`` and no second ``tran``.
- ``$ROOT`` in the library path is replaced by the project root before ngspice reads the
  deck, also inside included files.

Verification
------------

RTL testbench
~~~~~~~~~~~~~

tb/sar_logic_tb.sv drives sar_logic with the real-number model's blocks (Real-number model
note): a sampler and a DAC a side and the comparator, set up ideal (equal units, no
parasitic, no noise) with an offset table that gives a trim step of 0.25 mV, so that every
expected code is known. A reference model of the sequence runs beside the RTL, stepped on the
same falling edges: settling, the accumulator, the wait for the grid, the frames, the requests
and loads. Every cycle the testbench checks the trim code, both trim words and trim_code
against it, the calibration timing (comp_en after 16 cycles, the hold by the timer's cycle
127, idle cycles, then the first frame on the first grid slot after the hold), every output
against the frame table, the pair pattern and the pairing of down_p with up_n, valid and data
against the reference, and that no output moves away from a falling edge. Every check is
four-state and fails on an X or Z bit in the value seen, whatever was expected.

Each power-up run converts inputs placed in the middle of a code, chosen for the residue left
by the calibration, above and below zero by unequal amounts, plus inputs beyond both ends of
the range, and the offsets have both signs. An asynchronous reset in the middle of a clock
phase must clear every output at once. ``make logic`` runs the testbench and then the reset
test. On the working tree of this change it gave ``failures = 0`` over 61104 checks, with 21
retrims and 9 loads, in 0.9 s.

===========  =========  ======================  ============  =========
Offset (mV)  Held code  cal_done seen in cycle  Residue (mV)  cal_error
===========  =========  ======================  ============  =========
0.00         127        33                      0.000         0
10.30        168        37                      0.050         0
-7.90        96         29                      -0.150        0
25.10        227        41                      0.100         0
-30.20       7          47                      -0.200        0
0.12         127        33                      0.120         0
-1.30        122        28                      -0.050        0
45.00        254        128                     13.250        1
-40.00       0          128                     -8.250        1
===========  =========  ======================  ============  =========

Every residue in range is within one 0.25 mV trim step. The two offsets beyond the range
walk the code to its rail, are held by the cycle-127 limit, and raise cal_error.

The retrims follow a drift of the model comparator's offset and are asked for at different
times. After each one the testbench checks that cm_short rose and cal_done fell at the
expected edge, that valid did not strobe after the last frame's strobe, the residue, cal_error,
the hold against the timer, and that the next frame is on the grid. The hold is counted in
falling edges after the start.

=====================================  ===========  ==========  ====  ============
Case                                   Offset (mV)  Code        Hold  Residue (mV)
=====================================  ===========  ==========  ====  ============
recal in frame cycle 0                 4.10         134 to 144  34    -0.150
recal in frame cycle 5                 -3.30        144 to 113  55    0.200
recal in frame cycle 11                -0.60        113 to 125  36    -0.100
long drift                             22.40        125 to 217  116   -0.100
drift to the top rail                  45.00        217 to 254  128   13.250
back from the rail                     14.00        254 to 182  96    0.250
drift beyond the timer                 -20.00       182 to 70   128   -5.750
recal in the idle wait                 -2.10        114 to 119  29    -0.100
recal in the idle wait after a retrim  4.40         147 to 144  27    0.150
recal after a level that rose early    24.00        227 to 222  29    0.250
recal after a long level               12.50        178 to 176  26    0.250
retrim after loads                     -9.20        87 to 91    28    -0.200
=====================================  ===========  ==========  ====  ============

The rail case raises cal_error and the next one clears it. The testbench also runs these
cases, each with its own checks:

- recal pulses in the settling and the steps of the power-up calibration, and a level that
  rises there and stays high past the hold (no retrim, and none until recal has been low)
- recal pulses in the settling and the steps of a retrim (ignored)
- recal held high for 200 cycles past a retrim (one retrim, then conversions)
- loads while converting (codes 180, 255 clamped to 254, and 0) and while waiting for the
  grid, each seen in trimp, trimn and trim_code at the next falling edge
- trim_load held high in the power-up calibration and in a retrim (ignored)
- recal and trim_load at the same edge, recal a cycle before trim_load, trim_load a cycle
  before recal (each retrims from the loaded code), and recal in the last frame cycle with
  trim_load a cycle later (the load is ignored)
- rst_n asserted in the middle of a retrim, followed by a whole power-up calibration

To see that the testbench catches real slips, each of the following was planted in a scratch
copy of the RTL and the testbench run on it. Every one gave failures. The first table was made
with the testbench and RTL before the retrim, the second with those of this change. A
time-out ends the run with status 1 and no ``failures`` line, which fails the row.

=================================================  ========
Slip                                               Failures
=================================================  ========
accumulator steps in the wrong direction           2021
pair decision drives up_p instead of down_p        780
valid cleared a cycle late                         113
trimn off by one                                   353
settling wait of 15 cycles                         9
coarse step of 4 codes                             435
hold after seven reversals                         7
forced hold one cycle early                        2
code clamped at 255                                97
no idle cycle between cm_short and sample          1829
lsb unit on the wrong side                         82
data bits in the wrong order                       53
=================================================  ========

=================================================  ========
Slip                                               Failures
=================================================  ========
valid unknown in 11 of 12 cycles                   4336
accumulator steps in the wrong direction           13889
retrim with coarse steps                           4347
recal taken as a level, not on a rise              time-out
trim_in not clamped                                16
retrim started at once in the middle of a frame    6352
cal_error kept through a retrim                    96
valid left high after a retrim starts              2471
age timer not restarted by a retrim                time-out
trim_code bit 0 inverted                           4740
load and recal taken during calibration            3072
stepped flag not cleared by a retrim               2823
request kept after the retrim starts               time-out
sample raised at a retrim start                    1249
frame grid one cycle early                         9189
loaded code into the swapped trim words            1466
=================================================  ========

The first two are the planted faults of the sign-off configuration (tests/faults). The
testbench before this change read the outputs as two-state integers, so an X read as 0, and
with valid unknown in 11 of 12 cycles it gave ``failures = 0`` over 11986 checks.

Reset test
~~~~~~~~~~

tb/sar_logic_reset_tb.sv starts the logic with unknown flip-flops and unknown recal,
trim_load and trim_in, asserts rst_n with the clock stopped, and clocks it in reset with the
inputs still unknown. It then releases rst_n with the inputs known and runs 400 cycles with
random decisions, a request about every 40 cycles and a load of a random code about every 50
(4 retrims and 9 loads in the run). It looks at all 72 output bits 809 times and prints the
number of bits that were ever X or Z, ``unknowns = 0``. It also checks that trim_code reads 127
at every look in reset, prints the number that did not, and ends with status 1 if any did.
With the reset of data removed from a scratch copy the earlier version gave ``unknowns = 10``.

Co-simulation run
~~~~~~~~~~~~~~~~~

A scratch deck ran sar_logic_a at tt with the clock and reset through 100 ohm and
sg13g2_buf_4, and a behavioural comparator that reads every DAC and trim node. With a
3.1 mV offset the code was held at 139 (12 steps of 0.25 mV), and an input of 100.3 LSB
converted to 612. With -5.3 mV and -200.6 LSB it gave code 106 and 311. comp_en first rose
at 229.9 ns for a release at 100 ns (the falling edge of cycle 15 plus 0.65 ns), and
cal_done at 346.6 ns.

Walking one
~~~~~~~~~~~

rtl/walking_one_cosim.v has the ports of sar_logic_cosim and walks a single one from
status[31] down to dac[0] and on through readout[7:0], one bit per falling edge. It advances
only while rst_n is high, decision is low and recal, trim_load and trim_in[7:0] each match
their own pattern over four cycles (recal high in the first cycle only, trim_in2 in the last
and the first, and so on). No pattern is all low like decision or all high like rst_n, so a
swap of any two inputs stops the walk. benches/walking_one.sp holds decision low with an
sr_latch and drives the patterns from pulse sources through 100 ohm. The deck runs the library
through ``sar_logic_bridges``, the same netlist as the product, loads every output node with
sg13g2_inv_1, and looks at all 72 nodes 1.2 ns and 8.0 ns after each falling edge, from one
step before the walk to one step after it (10656 checks). It prints ``walk_errors`` and quits
with status 1 when any check could not be made.

==============  ===========  ================
Corner          walk_errors  CPU time (s)
==============  ===========  ================
tt_1v20_27c     0            69
==============  ===========  ================

That run was ``signoff sim signoff/adc.toml walking_one --corner tt_1v20_27c --samples 0`` on
this change. The deck before it took 52 CPU-seconds run just before on the same busy machine
(36 s when it was quiet), so the new inputs and outputs cost about 30%, most of it in the
longer transient and the larger check loop. The slow and fast corners were not rerun. In scratch copies, swapping trim_in3 and trim_in2 at the
bridges gave ``walk_errors = 288``, swapping trim_code1 and trim_code0 in the output bridge
list gave ``walk_errors = 8``, and swapping recal and trim_load at the d_cosim input gave
``walk_errors = 286``. The earlier deck gave ``walk_errors = 8`` for data3 and data2 swapped,
``walk_errors = 128`` for rst_n and decision swapped at the d_cosim input, and failed a
transient cut short at 300 ns with 5312 checks that could not be made.

Converter benches
~~~~~~~~~~~~~~~~~

With recal, trim_load and trim_in tied low, the trim and adc benches were run once each at
tt_1v20_27c without mismatch on this change (``signoff sim signoff/adc.toml trim`` and
``adc``, drawn blocks extracted, the logic co-simulated). The trim bench held code 127 with an
offset of 0.1807 mV before and after trim, as before the change (39.6 CPU-seconds). The adc
bench gave the codes 48, 181, 313, 445, 578, 710, 842 and 974, held code 127 and its first
frame on the 45th falling edge, the same as the clean-clone run of the converter note, with
INL 0.488 LSB and 99.2 uW (13 CPU-minutes).

Flow run
~~~~~~~~

``python3 flow/run.py`` (Logic flow note) ran on this change and, for comparison, on the RTL
before it, one after the other on the same machine. Slack, delay and power are figures of the
routed block.

==================  ==============  ===========
Figure              This change     Before
==================  ==============  ===========
violations          0               0
setup_slack_ns      0.035           0.041
hold_slack_ns       0.184           0.178
control_delay_ns    0.965           0.905
power_uw            1283            1135
flip-flops          80              82
==================  ==============  ===========

The power rose although two flip-flops went. The clock network took 574 uW against 411 uW,
and the flip-flops 599 uW against 626 uW. The timing repair after the clock tree sized up
more of the tree's buffers (23 sg13g2_buf_16 against 7), which also added to the clock's
latency and so to the control delay. That run had no constraints yet on the new inputs and on
trim_code. Both came with the clock gates, which took the power to 481 uW as the flow reports
it (Logic flow note, Power). The run took 348
CPU-seconds (329 user, 19 system) and 4 min 16 s of wall time.

Failures met
------------

- With the clock gates first modelled as latches in the RTL, the trim bench at tt_1v20_27c
  stepped the code from 127 down to 0 and failed with "the decisions never changed". Verilator
  orders the inputs of its model by their use, and recal and trim_load, which now reached the
  gates' latches, had become clock logic. The generated header listed clk, rst_n, recal,
  trim_load, decision, and d_cosim connects the inputs by position, so the comparator's
  decision went to trim_load. We found it with a d_cosim deck that held decision high while
  the code still stepped down. The simulation model now takes the gates as clock enables,
  and the header lists clk, rst_n, decision, recal, trim_load, trim_in as before. Any later
  change can reorder it again, so the header is worth a look after every RTL change that
  touches the clocks.
- The same latch model left the gated trim words at 0 in the Verilator model, which starts
  with every flip-flop at zero and sees no edge of an rst_n that is low from the start. A gated
  register only took its reset value from a clock edge, and the trim gate was closed in reset.
  The enable model clocks every register in reset, so the trim words start at 64.

- The first walking-one run took 130 s, almost all of it in the transient. A 10 ps
  ``tran`` step also set the largest internal step to 10 ps. We now run with a 50 ps output
  step and a 500 ps largest step, and the edges are still resolved at their breakpoints
  (36 s).
- With the transient cut short, the walking-one deck printed ``walk_errors = 162`` where it
  should have failed, because ngspice returns a value for an index past the end of a
  vector without an error. The deck now compares every index with the length of the time
  vector and quits with status 1.
- Icarus reported that it did not fully support a constant part select of the sum in the
  accumulator's combinational block. A width cast replaced the part select.
- In the scratch co-simulation deck, ``{vdd}`` inside ``.control`` was not expanded and the
  expressions failed. Parameters are not available there, so the walking-one deck reads
  the supply from the vdd node instead.
- The first RTL of the retrim read recal, trim_load and trim_in inside the next-state function
  by name. Icarus re-evaluates a continuous assignment of a function call only when an
  argument changes, so a request in frame cycle 11, which changed no state before the edge,
  was missed while the testbench's reference took it. The inputs are now arguments of the
  function.
- Kit buffers on the walking-one deck's ten pattern inputs made the run about 40% longer
  (109 s against 77 s under the same load). The patterns now reach the bridges through
  100 ohm only.
