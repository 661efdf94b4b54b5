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

====================  ===========================================================
File                  Contents
====================  ===========================================================
flow/config.mk        the flow's settings (``DESIGN_CONFIG``)
flow/constraint.sdc   the clock and the analog interface
flow/post_cts.tcl     timing repair after the clock tree, with the SDC read again
flow/make_tracks.tcl  routing tracks on the cells' grid
flow/fastroute.tcl    routing layers and their adjustment
flow/figures.tcl      timing and power of the routed block at one corner
flow/activity_tb.sv   switching activity for the power figure
flow/run.py           runs the flow and prints the figures
====================  ===========================================================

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
data, valid, cal_done, cal_error    output delay 1.0 ns max,     read on the next rising edge
                                    0 min, rising edge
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
  holds on the clock too, and the root is buffered every 60 um.
- Timing is not repaired inside the clock-tree step. post_cts.tcl reads the SDC again, with
  the clock propagated, and then repairs timing and legalises the placement. The SDC path
  reaches it as ``SAR_LOGIC_SDC`` because ``SDC_FILE`` is no longer set at that point.
- Routing tracks sit on the cells' grid (0.48 um in x, 0.42 um in y on Metal1 to Metal5),
  and global routing uses a layer adjustment of 0.3.
- Fill uses sg13g2_fill cells only. Decap cells are left out.
- Ports are not buffered (``DONT_BUFFER_PORTS``). A port buffer would add a stage both to the
  analog controls' clock-to-output delay and to the late decision.
- Repair works on every failing endpoint, with no last gasp, which holds the CPU time inside
  the CI budget.

The core is placed at 35% utilisation, which gives a die of about 198 um by 198 um for the
block (82 flip-flops, since the N side's pair controls share the P side's registers and the
code has no register of its own) and the fill.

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
==================  ===========================================================================

The activity comes from flow/activity_tb.sv, run in Icarus on 6_final.v with the kit's cell
models. It releases reset, calibrates against a comparator stand-in with -7.3 mV of offset
and 0.5 mV per trim code, so the code walks up and dithers, then converts with decisions from
a 16-bit LFSR until cycle 896 (7.47 us). The same bench runs on the RTL first, and the
netlist's results must match it, which would catch a race in the zero-delay netlist
simulation. Every pin of the netlist gets its activity from the VCD.

The last run was ``python3 flow/run.py`` on 2026-12-20, on the RTL and settings of this
change. Slack, delay and power are extracted figures of the routed block.

==================  ==========  ==================================================
Figure              Value       Note
==================  ==========  ==================================================
violations          0           0 routing DRC, 0 antenna nets
setup_slack_ns      0.041       slow corner (decision to the trim and data
                                registers), 0.291 at the fast one
hold_slack_ns       0.178       fast corner, 0.421 at the slow one
control_delay_ns    0.905       against the 1.0 ns d_cosim output delay
power_uw            1135        typical Liberty, 120 MHz
==================  ==========  ==================================================

That run took 460 CPU-seconds (431 user, 29 system) and 5 min 25 s of wall time with two
threads, measured with ``/usr/bin/time -v``, inside the flow's 10 CPU-minutes. The logic's
power is large against the converter's 88 uW. Most of it is the falling-edge registers and
their clock tree at 120 MHz, and it is reported, not judged.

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
