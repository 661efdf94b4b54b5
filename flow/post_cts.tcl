# Timing repair after the tree

# trim gates at the root
# The trim words are analog controls, so their gates take the clock from the
# clk port rather than from a leaf of the tree, and drive their seven
# flip-flops without buffers. Their clock then arrives within about 0.1 ns of
# the tree's leaves. Behind a leaf, the gate's delay pushed the trim controls
# 0.33 ns past 1.0 ns.
proc clock_sinks { net } {
  set sinks {}
  foreach iterm [$net getITerms] {
    if { [$iterm isOutputSignal] } {
      continue
    }
    set inst [$iterm getInst]
    if { [string match "clkbuf_*" [$inst getName]] } {
      set output [$inst findITerm X]
      lappend sinks {*}[clock_sinks [$output getNet]]
      set buffer_net [$output getNet]
      odb::dbInst_destroy $inst
      odb::dbNet_destroy $buffer_net
    } else {
      lappend sinks $iterm
    }
  }
  return $sinks
}

set block [ord::get_db_block]
set clock_port_net [$block findNet clk]
set moved 0
foreach gate [$block getInsts] {
  if { [[$gate getMaster] getName] ne "sg13g2_lgcp_1" || ![string match "trim*" [$gate getName]] } {
    continue
  }
  set gated_net [[$gate findITerm GCLK] getNet]
  foreach sink [clock_sinks $gated_net] {
    $sink disconnect
    $sink connect $gated_net
  }
  set inverter_net [[$gate findITerm CLK] getNet]
  foreach iterm [$inverter_net getITerms] {
    if { [$iterm isOutputSignal] } {
      set inverter_input [[$iterm getInst] findITerm A]
      $inverter_input disconnect
      $inverter_input connect $clock_port_net
      puts "[$gate getName]: [llength [$gated_net getITerms]] pins on [$gated_net getName],\
        [[$iterm getInst] getName] on [$clock_port_net getName]"
      incr moved
    }
  }
}
if { $moved != 2 } {
  error "$moved trim gates moved to the clock root, expected 2"
}

# Reading the SDC again makes the clock ideal, so it is propagated once more
# before repair.
set ::clock_tree_built 1
source $::env(SAR_LOGIC_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

# The tree's buffers stay as built. Repair is free to size them up, and a run
# without the buffer list of CTS_ARGS ended with 23 buf_16 in the tree.
set_dont_touch [get_cells clkbuf_*]

repair_timing_helper
detailed_placement
check_placement -verbose
