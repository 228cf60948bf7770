# sta.tcl: worst setup and hold slack of the routed vastapline logic at one
# library corner, with the flow's extracted parasitics and flow/constraint.sdc
# (5% derate). Called by flow/run.sh, one openroad session per corner:
#   STA_LIB    Liberty of the corner
#   STA_ODB    the routed design (6_final.odb)
#   STA_SPEF   its parasitics (6_final.spef)
#   STA_SDC    flow/constraint.sdc
#   STA_CORNER name printed in the figure lines
# Prints "setup_slack_ns = X", "hold_slack_ns = X", "electrical_violations = N"
# (Liberty's max slew, capacitance and fanout, 8 on IHP, clock nets included) and
# "outputs_one_flop = N of M": the outputs whose whole fan-in starts at a single
# flip-flop (the sequencer's outputs and the 70 bank lines are each a flop of
# their own, so none can glitch between edges: design review R10, checked on
# the routed netlist). Exits non-zero when a file is missing or a slack is not a
# number (no path timed).
foreach v {STA_LIB STA_ODB STA_SPEF STA_SDC STA_CORNER} {
  if { ![info exists ::env($v)] } {
    puts stderr "sta: $v is not set"
    exit 1
  }
}
foreach v {STA_LIB STA_ODB STA_SPEF STA_SDC} {
  if { ![file readable $::env($v)] } {
    puts stderr "sta: $::env($v) is missing"
    exit 1
  }
}

read_liberty $::env(STA_LIB)
read_db $::env(STA_ODB)
read_spef $::env(STA_SPEF)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]

puts "== $::env(STA_CORNER): check_setup"
check_setup -verbose
puts "== $::env(STA_CORNER): electrical limits"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "== $::env(STA_CORNER): worst setup path"
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
puts "== $::env(STA_CORNER): worst hold path"
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3

# Worst slack in ns; an endpoint-free design gives an infinite slack, which fails.
set setup [sta::worst_slack -max]
set hold  [sta::worst_slack -min]
foreach {name value} [list setup_slack_ns $setup hold_slack_ns $hold] {
  if { ![string is double -strict $value] || abs($value) > 1e3 } {
    puts stderr "sta: $name at $::env(STA_CORNER) is '$value', not a timed path's slack"
    exit 1
  }
  puts [format "%s = %.4f" $name $value]
}
# Outputs driven by one flip-flop each, through buffers and inverters only.
set one_flop 0
set outputs 0
foreach port [all_outputs] {
  incr outputs
  set starts [get_fanin -to $port -startpoints_only -flat]
  if { [llength $starts] == 1 && [get_property [lindex $starts 0] is_register_clock] } {
    incr one_flop
  } else {
    set names {}
    foreach pin $starts { lappend names [get_full_name $pin] }
    puts "output [get_full_name $port] starts at: [join $names {, }]"
  }
}
if { $outputs == 0 } {
  puts stderr "sta: the design has no outputs"
  exit 1
}
puts "outputs_one_flop = $one_flop of $outputs"
puts "electrical_violations = [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] + [sta::max_fanout_violation_count]}]"
exit 0
