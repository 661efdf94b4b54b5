# Timing and power of the routed sar_logic at one corner, read by flow/run.py
read_liberty $::env(FIGURES_LIBERTY)
read_db $::env(FIGURES_ODB)
read_sdc $::env(FIGURES_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FIGURES_SPEF)

# slack
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# clock to analog controls
if { [info exists ::env(FIGURES_CONTROL_JSON)] } {
  set controls [get_ports {sample cm_short comp_en down_p[*] up_p[*] down_n[*] up_n[*] lsb_p lsb_n trimp[*] trimn[*]}]
  report_checks -to $controls -path_delay max -group_path_count 1000 \
    -endpoint_path_count 1 -format json -digits 4 > $::env(FIGURES_CONTROL_JSON)
}

# power from the activity run
if { [info exists ::env(FIGURES_VCD)] } {
  read_vcd -scope activity_tb/dut $::env(FIGURES_VCD)
  report_activity_annotation
  report_power -digits 6
  set gates [get_cells -quiet -filter "ref_name == sg13g2_lgcp_1" *]
  puts "clock gates [llength $gates]"
  if { [llength $gates] } {
    report_power -instances $gates -digits 6
  }
}
