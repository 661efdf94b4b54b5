# Power of one sg13g2_dfrbpq_1 at 120 MHz, group by group, for the flow note
#   sta -no_init -exit flow/one_flop_power.tcl
# ONE_FLOP_LIBERTY replaces the kit's typical Liberty, for example with the copy of
# flow/power_groups.py.
set root [file dirname [file dirname [file normalize [info script]]]]
if { [info exists ::env(ONE_FLOP_LIBERTY)] } {
  set liberty $::env(ONE_FLOP_LIBERTY)
} else {
  set liberty $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib
}
read_liberty $liberty
read_verilog $root/tests/cases/one_flop.v
link_design one_flop

# The slews sit on an index of the power tables, so the energies need no interpolation.
create_clock -name clk -period 8.333 [get_ports clk]
set_clock_transition 0.0966 [get_clocks clk]
set_input_transition 0.0966 [get_ports {d rst_n}]
set_load 0.001 [get_ports q]
set_power_activity -input_ports [get_ports rst_n] -activity 0 -duty 1
sta::set_debug power 2

# data held low
puts "case quiet: d held at 0"
set_power_activity -input_ports [get_ports d] -activity 0 -duty 0
report_power -instances [get_cells flop] -digits 6

# data toggling at every clock edge of the flip-flop
puts "case toggling: d changes once a cycle"
set_power_activity -input_ports [get_ports d] -activity 1 -duty 0.5
report_power -instances [get_cells flop] -digits 6
