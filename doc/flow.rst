Logic flow
==========

``sar_logic`` goes through the stock OpenROAD-flow-scripts flow of the ihp-sg13g2 platform,
from rtl/sar_logic.sv to a routed, filled layout. The flow's own yosys reads the
SystemVerilog through the slang frontend built into it (``SYNTH_HDL_FRONTEND = slang``), so
no converted copy of the RTL exists. One command, run from the project's root, builds the
block and prints its figures::

    python3 flow/run.py

It works in ``$SIGNOFF_DIR/sar_logic`` when the sign-off runs it, and in
build/flow/sar_logic otherwise, and empties that folder first. It exits non-zero when the
flow fails, when a report it reads is missing, or when a figure cannot be read.

========================  ===========================================================
File                      Contents
========================  ===========================================================
flow/config.mk            the flow's settings (``DESIGN_CONFIG``)
flow/constraint.sdc       the clock and the analog interface
flow/post_cts.tcl         the trim gates moved to the clock root, then timing repair
                          with the SDC read again
flow/make_tracks.tcl      routing tracks on the cells' grid
flow/fastroute.tcl        routing layers and their adjustment
flow/figures.tcl          timing and power of the routed block at one corner
flow/activity_tb.sv       switching activity for the power figure
flow/power_groups.py      typical Liberty without the power groups that OpenSTA counts twice
flow/one_flop_power.tcl   power of one flip-flop, group by group (Power, Double count)
flow/run.py               runs the flow and prints the figures
========================  ===========================================================

Constraints
-----------

Every register of the block is clocked on the falling edge of clk, so every output moves
just after a falling edge and the decision is captured on a falling edge. The SDC describes
the analog side around it as follows.

==================================  ===========================  ===================================================
Signal                              Constraint                   Reason
==================================  ===========================  ===================================================
clk                                 8.333 ns (120 MHz)           driven by sg13g2_buf_4 in the top level
decision                            input delay 3.70 ns max,     the SR latch output is valid 3.4 ns after the
                                    0.14 ns min, rising edge     rising edge of clk_cmp = clk & comp_en, whose gate
                                                                 and buffer add 0.30 ns at the slow Liberty and
                                                                 0.14 ns at the fast one
rst_n                               input delay 2.5 ns max,      released on a rising edge, half a period before the
                                    0 min, rising edge           registers, and the testbenches let go a quarter
                                                                 period after the rise, behind a kit buffer
sample, cm_short, comp_en,          output delay 7.333 ns max,   settled 1.0 ns after the falling edge at the clk
down/up pairs, lsb_p/n, trimp/n     0 min, falling edge          port, and comp_en must not move before clk has
                                                                 fallen at the clock gate
recal, trim_load, trim_in           input delay 2.5 ns max,      from registers of the system on the rising edge of
                                    0 min, rising edge           clk, as the testbenches drive them, behind
                                                                 sg13g2_buf_1, the budget of rst_n. They are sampled
                                                                 on the falling edge, and recal and trim_load also
                                                                 reach the enables of clock gates
data, valid, cal_done, cal_error,   output delay 1.0 ns max,     read on the next rising edge. trim_code is decoded
trim_code                           0 min, rising edge           from the trim words without a register of its own
every output                        10 fF                        minimum inverter behind the bridge (3 fF) and route
==================================  ===========================  ===================================================

The 1.0 ns is the d_cosim output delay in circuits/sar_logic_cosim.spice, so the two numbers
must move together, and the row flow_control_delay holds the routed figure at or below it.
The known-answer tests of the report readers are tests/test_flow_reports.py. The clock-gate delay was taken from the kit's Liberty with OpenSTA
(sg13g2_and2_1 into sg13g2_buf_4, 0.1 ns input slew, 16 fF on clk_cmp). Every path carries
a derate of 5% early and late, as the specification asks for the flow's slack.

Flow settings
-------------

The settings follow the platform's known traps for this kit.

- The flow repairs the slow and fast corners together (``CORNERS = slow fast``), with
  50 ps of setup and hold margin.
- The tree's leaves are clusters of at most eight sinks, because Liberty's fanout limit of 8
  holds on the clock too, and the root is buffered every 100 um. The tree is built from
  sg13g2_buf_2 and sg13g2_buf_4 with a buf_4 at the root and buf_2 for the clusters, without
  dummy loads, and without balancing the insertion delay across the clock gates (Power).
- sg13g2_lgcp_1 is taken off the platform's don't-use list, which config.mk overrides as a
  whole, because the RTL instantiates it as its clock gate.
- Timing is not repaired inside the clock-tree step. post_cts.tcl first takes the two trim
  gates off the tree (Clock gating, under Power), then reads the SDC again, with the clock
  propagated, marks the tree's buffers don't-touch, repairs timing and legalises the
  placement. The SDC path reaches it as ``SAR_LOGIC_SDC`` because ``SDC_FILE`` is no longer
  set at that point.
- Routing tracks sit on the cells' grid (0.48 um in x, 0.42 um in y on Metal1 to Metal5),
  and global routing uses a layer adjustment of 0.3.
- Fill uses sg13g2_fill cells only. Decap cells are left out.
- Ports are not buffered (``DONT_BUFFER_PORTS``). A port buffer would add a stage both to the
  analog controls' clock-to-output delay and to the late decision.
- Repair works on every failing endpoint, with no last gasp, which holds the CPU time inside
  the CI budget.

The core is placed at 35% utilisation, which gives a die of about 198 um by 198 um for the
block (71 flip-flops and four clock gates, since the N side's pair controls share the P side's
registers and neither the code nor the result has a register of its own) and the fill.

Figures
-------

run.py reads the flow's results and times them again, one corner to an OpenROAD session, on
6_final.odb with the flow's own extraction (OpenRCX, 6_final.spef) and the committed SDC.

==================  ===========================================================================
Figure              How it is made
==================  ===========================================================================
violations          routing DRC violations in the detailed router's final report
                    (5_route_drc.rpt) plus the nets that break the antenna rule after
                    detailed routing (the route step's metrics)
setup_slack_ns      worst setup or recovery slack of the slow and fast corners
hold_slack_ns       worst hold or removal slack of the slow and fast corners
control_delay_ns    worst arrival at the 51 analog control outputs, less the falling edge at
                    the clk port, at the slow corner, so clock tree latency is included
power_uw            total power at the typical Liberty (1.2 V, 25 C) with the activity of a
                    gate-level run of the routed netlist
power_corrected_uw  the same with the copy of the typical Liberty from flow/power_groups.py,
                    which drops the default power groups that OpenSTA counts twice (Power)
==================  ===========================================================================

run.py also prints the power of the sequential, clock and combinational groups and of the
clock gates on a comment line.

The activity comes from flow/activity_tb.sv, run in Icarus on 6_final.v with the kit's cell
models. It releases reset, calibrates against a comparator stand-in with -7.3 mV of offset
and 0.5 mV per trim code, so the code walks up and dithers, then converts with decisions from
a 16-bit LFSR until cycle 896 (7.47 us). recal and trim_load stay low. The same bench runs
on the RTL first, and the netlist's results must match it, which would catch a race in the
zero-delay netlist simulation. Since the RTL's simulation model takes the clock gates as
enables and the netlist has the kit's gates, the match also checks the one against the other
over that run. Every pin of the netlist gets its activity from the VCD.

The last run was ``python3 flow/run.py`` with ``SIGNOFF_DIR=/tmp/flow2/final`` on the RTL and
settings of this change (run M of the table in Power). Slack, delay and power are extracted
figures of the routed block.

==================  ==========  ==================================================
Figure              Value       Note
==================  ==========  ==================================================
violations          0           0 routing DRC, 0 antenna nets
setup_slack_ns      0.008       slow corner, 0.273 at the fast one
hold_slack_ns       0.111       fast corner, 0.270 at the slow one
control_delay_ns    0.930       against the 1.0 ns d_cosim output delay
power_uw            481         typical Liberty, 120 MHz, as OpenSTA reports it
power_corrected_uw  354         the same without the double count
==================  ==========  ==================================================

That run took 532 CPU-seconds (510 user, 22 system) and 6 min 42 s of wall time with two
threads, measured with ``/usr/bin/time -v`` while two other flow or ngspice runs shared the
machine. The same netlist took 391 CPU-seconds in run H. Both are inside the flow's
10 CPU-minutes.

The setup slack is thin. The worst path runs from decision through its buffer tree (three
buf_16 or buf_8 stages) and a mux2 into a trim word or pair control, and runs L and M, whose
netlists differ only in the order in which synthesis met the registers, gave -0.035 ns and
+0.008 ns. A change that moves the placement can therefore fail the row without any change on
that path.

Power
-----

The logic's power goes almost entirely into the clock: the flip-flops' clock pins, the
inverter in front of each falling-edge register, and the buffers of the tree. The table gives
the groups of OpenSTA's report (uW, typical Liberty, 120 MHz, extracted, activity of the
gate-level run). "Before" is the run of the RTL with the retrim and without clock gates
(Logic note, Flow run), whose settings had no buffer list for the tree. Its sequential and
clock figures are those of that note, and its combinational figure is the remainder. "After"
is the last run (run M).

=====================  ==============  ==============  ===============
Group                  Before, as      After, as       After,
                       reported        reported        corrected
=====================  ==============  ==============  ===============
sequential             599             255.2           127.4
clock tree             574             126.1           126.1
combinational          110             100.0           100.0
total                  1283            481.3           353.5
=====================  ==============  ==============  ===============

The clock gates are counted in the clock tree group. Together they take 9.5 uW (3.0 uW the
data gate, 2.4 uW the calibration gate, 2.0 uW each trim gate).

Double count
~~~~~~~~~~~~

The kit's Liberty gives the CLK pin of sg13g2_dfrbpq_1 six internal_power groups with a
``when`` on D, RESET_B and Q, and one more without. In Liberty the group without ``when`` is the
default for states that no condition covers. The six conditions cover every state the
flip-flop can be in (only RESET_B low with Q high is missing, and the reset clears Q), so the
default should never apply. OpenSTA adds an input pin's default group at a duty of 1 on top of
the conditional ones. The same holds for the D pin.

flow/one_flop_power.tcl shows it on one flip-flop (tests/cases/one_flop.v), clocked at
120 MHz with a clock and input slew of 0.0966 ns, an index of the power tables::

    sta -no_init -exit flow/one_flop_power.tcl

With D held at 0 and the reset released, the flip-flop sits in the state !D * RESET_B * !Q.
By hand from the tables, the CLK pin then takes 0.01045 pJ on the rising edge and 0.01036 pJ on
the falling edge, 0.02081 pJ a cycle or 2.497 uW. OpenSTA reports 6.215 uW: the 2.497 uW of that
group plus 3.717 uW of the default group (0.01066 pJ rising, 0.02032 pJ falling). With D
toggling once a cycle it reports 10.89 uW, of which 3.72 uW is the default group on CLK and
0.15 uW the one on D. With ``ONE_FLOP_LIBERTY`` pointing to the copy that flow/power_groups.py
writes, the same script gives 2.498 uW and 7.02 uW.

flow/power_groups.py drops a default group only where the pin's conditions cover every
reachable state. In the typical Liberty that is CLK and D of the four dfrbp and dfrbpq cells.
Other cells (the clock gate's GATE pin, the select pins of the muxes, the inverted inputs of
nand2b and nor2b, the latches) have conditions that leave real states to their default group.
OpenSTA overcounts those as well, but by the share of the covered states, and they are left as
they are.

Over the block the double count is 128 uW in run M, most of it on the 29 flip-flops that take
the full clock, because the gated flip-flops are mostly not clocked. The datasheet should give
the corrected figure, 354 uW, because it is the energy that the kit's tables give for the
states the flip-flops are really in. The flow's own figure stays power_uw, and the row
flow_power_target judges it, as its limit was set against it.

Clock gating
~~~~~~~~~~~~

Of the 71 flip-flops, 42 keep their value for most cycles and are clocked through one of four
clock gates only when they can change. They capture on the rising edge of the gate output,
which is the falling edge of clk because the gates work on the inverted clock. The groups and
enables are given in the Logic note (Clock gates).

======================  ====  =================================================
Gate                    Bits  Registers
======================  ====  =================================================
calibration_gate        17    age, stepped, last_up, fine, reversals, cal_done,
                              cal_error
trimp_gate, trimn_gate  14    trimp, trimn
data_gate               11    data, valid
none                    29    mode, cycle, the pair and lsb controls, sample,
                              cm_short, comp_en, recal_seen, retrim_due
======================  ====  =================================================

The enables come from registers and from recal and trim_load, never from the late decision,
and sg13g2_lgcp_1 latches them while clk is high. recal reaches the calibration gate at the
edge that starts a retrim, and trim_load the trim gates at a test load. With the system
inputs' 2.5 ns these paths keep 1.22 ns of slack at the slow corner in run M. The tightest
system input path is trim_in into the trim words, with 0.11 ns.

The trim words are analog controls and must settle within 1.0 ns of the falling edge like the
others. Behind a gate at a leaf of the tree their clock came 0.55 ns later than the ungated
registers' (0.91 ns against 0.36 ns at the slow corner), and the trim controls settled 1.33 ns
after the edge (run F). post_cts.tcl therefore takes the trim gates off the tree once it is
built. It connects the inverter in front of each trim gate to the clk port instead of a leaf,
and connects the seven flip-flops of each gate straight to the gate output, removing the three
buffers that the tree step put behind each gate. Their clock then arrives 0.40 to 0.45 ns
after the edge at the port, and the trim words have a gate each so that one sg13g2_lgcp_1
drives no more than seven clock pins. The other two gates stay at the leaves of the tree,
because their registers are read on the rising edge and have half a period to spare.

Clock tree
~~~~~~~~~~

The flow clones the shared clock inverter next to each falling-edge register so that the tree
does not buffer the inverted clock. The tree of run E was built from buf_2 and buf_4, without
dummy loads, with buffers every 100 um and without balancing across the gates (runs A to E
below). In run M it holds 17 sg13g2_buf_4: a root and eight leaves for the 29 ungated
registers and the inverters of the calibration and data gates, five behind the calibration
gate and three behind the data gate. The 71 inv_1 cells of the netlist include 33 clock
inverters, one for each ungated register and gate.

The run of the main branch before this change got 23 sg13g2_buf_16 into its tree, because
its settings had no buffer list and the repair after the tree sized buffers up. With the
buffer list of CTS_ARGS no run here sized a tree buffer, and post_cts.tcl now marks them
don't-touch for the repair (run J), which gave the same figures.

Attempts
~~~~~~~~

The target is 650 uW as the flow reports it (row flow_power_target). Each attempt below was a
whole run of ``python3 flow/run.py``. Runs A to E were made on the RTL before the retrim, on a
scratch copy of flow/ and rtl/ with the output in /tmp/flow/expX/out. Runs F to L were made on
the RTL with the retrim, on scratch copies with the output in /tmp/flow2/expX/out (run J in
/tmp/flow2/expJ, K and L in /tmp/flow2/final, since overwritten), and run M is the last run.

=====  ====================================================  =========  ======  ======  ======  =====================
Run    Change                                                Power      Setup   Hold    Delay   Result
                                                             (uW)       (ns)    (ns)    (ns)
=====  ====================================================  =========  ======  ======  ======  =====================
A      tree of buf_2 and buf_4, no dummy loads               978.8      0.030   0.179   0.907   rows met, over target
B      41 registers gated (trim words included),             918.7      -0.368  0.124   1.367   setup and delay fail
       the flow's tree
C      27 registers gated, tree of A, no balancing           829.5      0.047   0.112   0.941   rows met, over target
       across the gates
D      C at 55% utilisation (smaller die)                    829.7      0.048   0.101   0.951   rows met, over target
E      C with buffers every 100 um, buf_2 at the clusters    791.0      0.032   0.108   0.896   rows met, over target
F      retrim RTL on the settings of E, result register      484.4      -0.335  0.105   1.334   setup and delay fail
       dropped, valid in the data group, trim words gated
       at leaves of the tree
G      F with the trim words on the full clock               605.6      -0.008  0.109   0.874   setup fails
H      F with the trim gates fed from the clk port and no    481.3      0.008   0.111   0.930   rows met, under target
       buffers behind them (post_cts.tcl)
I      H with clusters of at most 100 um across              481.3      0.008   0.111   0.930   same as H
J      H with the tree's buffers don't-touch in the repair   481.3      0.008   0.111   0.930   same as H
K      J with rst_n in every gate enable                     496.6      -0.023  0.063   1.015   setup and delay fail
L      J with the enable model for simulation, registers     493.1      -0.035  0.071   0.890   setup fails
       met in another order by synthesis
M      J with the enable model for simulation, the same      481.3      0.008   0.111   0.930   rows met, under target
       netlist as H (committed)
=====  ====================================================  =========  ======  ======  ======  =====================

Run F took three steps at once. The result register (nine flip-flops that shifted every cycle
of a frame) was dropped, because the pair and lsb controls already hold the decisions, valid
moved into the data group with the enable widened to frame cycle 0, and the trim words were
gated. It cut the power from 1283 to 484 uW, but the trim controls missed the 1.0 ns by 0.33 ns
(Clock gating). Run G shows the first two steps alone (606 uW), and its setup miss came from
placement on the decision path. Run H met every row at 481 uW. A cluster diameter of 100 um
(run I) left the tree as it was, because the clusters were already limited by the eight sinks.
Run K was a first fix for the co-simulation (Logic note, Failures met), and it added the reset
to the enables' logic, which moved the placement and failed setup and delay. Runs L and M carry
the fix that was kept. L differs from M only in the order of the always blocks in the RTL,
which changed the names and order of cells in the synthesized netlist, and it failed setup by
35 ps. M restores the order of H, and its synthesized netlist is that of H except for the
source attributes.

The target is met by run M, 169 uW under it as reported and 296 uW under it corrected.

Figure of merit
~~~~~~~~~~~~~~~

The Walden figure of merit P / (2^ENOB fs) at 10 MS/s takes the supply and reference power at
typical, 99.2 uW (Converter note, Results: the adc bench at tt_1v20_27c, extracted), and the
model's ENOB of 9.70 to 9.82 with 9.76 typical (Datasheet note, ENOB row: SNDR 60.16 to
60.86 dB, model). The logic's figures are those of the routed block at 120 MHz (extracted,
typical Liberty).

=====================================================  ============  ==================
Power counted                                          Power (uW)    FOM (fJ/step)
=====================================================  ============  ==================
analog part alone                                      99.2          11.4 (11.0 to 11.9)
with the logic before clock gating, as reported        1382.2        159 (153 to 166)
with the logic of run M, as reported                   580.5         67.0 (64.2 to 69.8)
with the logic of run M, corrected                     452.7         52.2 (50.1 to 54.4)
=====================================================  ============  ==================

Failures met
------------

**The decision arrived too late for the trim accumulator.** The worst path at the slow
corner ran from decision through the trim code's adder, clamp and the trimp encoder to
trimp[5], 2.2 ns of logic where about 0.75 ns is left between the decision and the falling
edge (-1.47 ns of slack). The attempts, each a whole run of the flow:

1. The next state for both decisions in a submodule kept as its own netlist, the decision
   only selecting: -0.184 ns. The decision then drove a mux in front of all 106 registers
   through a chain of five buffers.
2. The same with repair at full effort: -0.115 ns and 12 CPU-minutes, over budget.
3. The decision selects only the fields that follow it, and the N side's pair controls share
   the P side's registers (about 50 loads): -0.014 ns. Without the code register (the code is
   trimp + 127 - trimn) the run gave -0.035 ns, the difference being placement.
4. The decision buffer in the top level is sg13g2_buf_4 instead of buf_1, in the SDC too:
   -0.008 ns, the worst path now ending at data[0].
5. Repair over every failing endpoint (no ``TNS_END_PERCENT``), still without the last gasp:
   +0.041 ns in 7.7 CPU-minutes.

**The analog controls settle 0.93 ns after the falling edge, not 0.6 ns.** The clock reaches
the registers through three buffer levels and the inverter that each falling-edge register
needs (about 0.5 ns at the slow corner, 5% derate included), and clk to Q adds about 0.4 ns.
Port buffers were taken out, which saved a stage of about 0.13 ns. The rest is set by the tree
depth at a fanout of 8, so the d_cosim output delay was raised to 1.0 ns in every converter
bench. The DAC then has 3.07 ns of the low phase, and dac_settling gave 6.4e-5 LSB at
ss_1v08_m40c with its controls moved 1.0 ns after the falling edge.

**The clock gate's instance was first called cell.** slang stopped with "expected a
declaration name", because ``cell`` is a SystemVerilog keyword. The instance is now kit_gate.

**Pin access took minutes with the platform's tracks.** On the same placed block, pin access
took 348 s with the platform's make_tracks.tcl and 69 s with tracks on the cells' grid, so
flow/make_tracks.tcl replaces it. Pin access runs twice in the flow, once for global and once
for detailed routing.

**Repair at full effort overran the CPU budget with the first RTL.** With every failing
endpoint repaired, the failing decision paths of the first RTL kept repair busy for 80 s after
the clock tree and 275 s after global routing, and the flow took 12.2 CPU-minutes on one
thread. With 5% of the endpoints and no last gasp it took 5.9 CPU-minutes. Once the decision
only selected, few endpoints failed, and repair over all of them (last gasp still off) fits the
budget again.
