SAR logic
=========

``sar_logic`` (rtl/sar_logic.sv) is the only digital block of the converter. It sequences
the 12-cycle conversion frame and, at every power-up, runs the up/down accumulator that trims
the comparator offset. It runs from the 120 MHz clock, and every flip-flop, the decision
register included, is clocked on the falling edge. Every output is a flip-flop output, so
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
sample                                 out        1      tracking
cm_short                               out        1      top plates to VCM
comp_en                                out        1      comparator clock enable
down_p, up_p, down_n, up_n             out        8      pair controls ``[8:1]``
lsb_p, lsb_n                           out        1      lsb unit controls
trimp, trimn                           out        7      trim arrays, from the 8-bit code
data                                   out        10     result, offset binary (D9 is bit 9)
valid                                  out        1      high for one cycle when data is new
cal_done, cal_error                    out        1      code held, held code at a rail
=====================================  =========  =====  ==================================================

rst_n must be released on a rising edge, so that the falling-edge flip-flops see it
settled half a cycle before their first active edge. Cycle 0 starts at the rising edge that releases rst_n.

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
stay until the next reset. Frames start only on a grid fixed by reset release: sample rises
at the falling edges of cycles 8 + 12k, 128 being the latest first frame. The first frame is
the first grid slot after the hold, so two converters released by the same reset sample at
the same instants, and conversions start as soon as calibration allows (cycle 44 for a hold in
cycle 33). A small counter (``grid``) runs from reset release for this. At least one idle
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

Structure for timing
--------------------

The decision reaches the logic late: the comparator may take 3.0 ns of the 4.17 ns high
phase, the SR latch and bridge 0.4 ns more, and it is captured on the falling edge. The first
RTL computed the next trim code from it (adder, clamp, trim encoder and hold test), which the
stock flow timed at 2.2 ns after the decision against about 0.75 ns available. The register
state is now one packed struct, and a submodule kept as its own netlist (``sar_logic_next``)
works out the next state for a decision of 1 and for a decision of 0. The decision then only
selects, and only in the fields that follow it (the trim words, the loop's flags, the mode,
the pair and lsb controls, and the newest result and data bit), about 45 flip-flops. The code
has no register of its own, because it is trimp + 127 - trimn. The N side's pair controls are
the P side's registers (down_n is up_p and up_n is down_p), because the N side always
switches opposite to the P side.

Co-simulation
-------------

ngspice runs the RTL through d_cosim with Verilator. ``make`` builds both libraries with
``ngspice vlnggen``, which names the library after the first ``.v`` file on its command line
and writes it, with a ``NAME_obj_dir`` folder, into its working directory, so the Makefile
runs it inside build/. vlnggen takes the name only from a file ending in ``.v``, so the
wrappers are plain Verilog and the SystemVerilog core follows them on the command line.
Each build takes about 9 s of Verilator and g++.

The Verilator shim tests output bits with ``1 << i`` on an int, so no port may be wider
than 32 bits. rtl/sar_logic_cosim.v packs the 64 output bits into two 32-bit ports. The
generated headers list the ports as clk, rst_n, decision, then status, then dac, and the
d_cosim node lists follow that order with the most significant bit first.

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
=========  ===========  ========

circuits/sar_logic_cosim.spice holds two subcircuits. ``sar_logic_bridges`` contains the
bridges and brings the digital side out as ports, so that any library with the ports of
sar_logic_cosim can sit behind exactly the same bridges. ``sar_logic_a`` is the product:
those bridges and a d_cosim instance of build/sar_logic_cosim.so. Its ports are clk,
rst_n, decision, then one analog node per output bit in the order sample, cm_short,
comp_en, down_p8..down_p1, up_p8..up_p1, down_n8..down_n1, up_n8..up_n1, lsb_p, lsb_n,
trimp6..trimp0, trimn6..trimn0, data9..data0, valid, cal_done, cal_error, and last vdd
and vss.

==================  ============================================================
Element             Setting
==================  ============================================================
adc_bridge          thresholds both at vdd/2, 1 ps rise and fall delay
d_cosim             1.0 ns output delay
dac_bridge          0 V to {vdd}, 100 ps rise and fall, vdd/2 for an unknown bit
==================  ============================================================

The 1.0 ns delay stands for the routed logic's clock-to-output delay at the slow corner,
0.905 ns from the clk port in the stock flow with its clock tree (Logic flow note), which the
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
expected code is known. A reference model of the accumulator runs beside the RTL and the
testbench checks, every cycle, the trim code and both trim words, the calibration timing
(comp_en from cycle 16, cal_done by cycle 128, idle cycles, then the first frame on the first
grid slot after the hold), every output against the frame table, the pair pattern and the
pairing of down_p with up_n, and that no output moves away from a falling edge. Each run
converts inputs placed in the middle of a code, chosen for the residue left by the
calibration, above and below zero by unequal amounts, plus inputs beyond both ends of the
range, and the offsets have both signs. An asynchronous reset in the middle of a clock phase
must clear every output at once. ``make logic`` runs it and then the reset test. The last run
(working tree of the change that moved the first frame onto the grid, 2026-12-20) gave
``failures = 0`` over 11986 checks.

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

To see that the testbench catches real slips, we planted each of the following in a
scratch copy of the RTL and ran the testbench on it. Every one gave failures.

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

Reset test
~~~~~~~~~~

tb/sar_logic_reset_tb.sv starts the logic with unknown flip-flops, asserts rst_n with the
clock stopped, clocks it in reset, then releases it and runs 400 cycles with random
decisions. It looks at all 64 output bits 809 times and prints the number of bits that
were ever X or Z: ``unknowns = 0``. With the reset of data removed from a scratch copy it
gives ``unknowns = 10``.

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
status[31] down to dac[0], one bit per falling edge. It advances only while rst_n is high
and decision is low, and benches/walking_one.sp holds decision low with an sr_latch, so a
swap of any two inputs stops the walk. The deck runs it through ``sar_logic_bridges``, the
same netlist as the product, loads every output node with sg13g2_inv_1, and looks at all
64 nodes 1.2 ns and 8.0 ns after each falling edge, from one step before the walk to one
step after it (8448 checks). It prints ``walk_errors`` and quits with status 1 when any
check could not be made.

==============  ===========  ============
Corner          walk_errors  Time (s)
==============  ===========  ============
tt_1v20_27c     0            36
ss_1v08_m40c    0            38
ff_1v32_85c     0            38
==============  ===========  ============

In scratch copies, swapping data3 and data2 in the bridge list gave ``walk_errors = 8``,
swapping rst_n and decision at the d_cosim input gave ``walk_errors = 128``, and a
transient cut short at 300 ns failed the run with 5312 checks that could not be made.

Failures met
------------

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
