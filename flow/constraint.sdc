# sar_logic in the converter: 120 MHz, every register on the falling edge of clk
current_design sar_logic

set clk_period 8.333
create_clock -name clk -period $clk_period [get_ports clk]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
# clk, decision and rst_n come from kit buffers in the top level (buf_4, buf_4
# and buf_1). Every output drives an XSPICE bridge into a minimum inverter
# (about 3 fF), and we add 7 fF for the route to the analog block.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports decision]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports rst_n]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {recal trim_load trim_in[*]}]
set_load 0.010 [all_outputs]

# comparator decision
# The comparator fires on the rising edge of clk_cmp = clk & comp_en, made by
# sg13g2_and2_1 and sg13g2_buf_4 from this block's own clock net. The SR latch
# output is valid 3.4 ns after clk_cmp rises (3.0 ns decision, 0.4 ns latch and
# bridge). The gate and buffer take 0.30 ns at the kit's slow Liberty
# (slow_1p08V_125C, 0.1 ns input slew, 16 fF on clk_cmp) and 0.14 ns at the
# fast one. The earliest change counts the comparator and latch as zero.
set clock_gate_slow 0.30
set clock_gate_fast 0.14
set_input_delay -clock clk -max [expr {3.4 + $clock_gate_slow}] [get_ports decision]
set_input_delay -clock clk -min $clock_gate_fast [get_ports decision]

# reset release
# rst_n is asserted asynchronously and released on the rising edge of clk, half
# a period ahead of the registers. The budget of 2.5 ns covers the testbenches,
# which let go a quarter period after the rise, plus the kit buffer.
set_input_delay -clock clk -max 2.5 [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]

# analog controls
# The DAC, trim and sampling controls must settle within 1.0 ns of the falling
# edge at the clk port. That is the d_cosim output delay of the converter
# benches (circuits/sar_logic_cosim.spice), and the two must stay equal.
# Against the next falling edge it is an output delay of one period less
# 1.0 ns. The minimum of zero keeps comp_en from moving before clk has fallen
# at the comparator clock gate.
set control_outputs [get_ports {sample cm_short comp_en down_p[*] up_p[*] down_n[*] up_n[*] lsb_p lsb_n trimp[*] trimn[*]}]
set control_delay 1.0
set_output_delay -clock clk -clock_fall -max [expr {$clk_period - $control_delay}] $control_outputs
set_output_delay -clock clk -clock_fall -min 0.0 $control_outputs

# system inputs
# We take recal, trim_load and trim_in to come from registers of the system
# clocked on the rising edge of the same clk, as the testbenches drive them.
# They are sampled on the falling edge, and recal and trim_load also reach the
# clock gates, whose latches close at that edge. The 2.5 ns covers the system's
# clock to output and route, the budget given to rst_n.
set system_inputs [get_ports {recal trim_load trim_in[*]}]
set_input_delay -clock clk -max 2.5 $system_inputs
set_input_delay -clock clk -min 0.0 $system_inputs

# result and status
# These are read on the rising edge of clk, half a period after they change, and
# the reader keeps 1 ns of that for its setup. trim_code is decoded from the
# trim words without a register of its own.
set status_outputs [get_ports {data[*] valid cal_done cal_error trim_code[*]}]
set_output_delay -clock clk -max 1.0 $status_outputs
set_output_delay -clock clk -min 0.0 $status_outputs
