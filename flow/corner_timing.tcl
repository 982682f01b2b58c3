# Routed sequencer at one corner
# abemux_sequencer.sh runs this once for each corner, with only that corner's Liberty files in LIBERTY, and
# reads the figures that it writes to FIGURES.

foreach name {CORNER LIBERTY ODB SPEF SDC FIGURES REPORT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} { error "corner_timing.tcl: $name is not set" }
}

foreach liberty $::env(LIBERTY) { read_liberty $liberty }
read_db $::env(ODB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)

# Parasitics on every loaded net
# The clock tree's dummy loads drive no net, so an unannotated driver fails only where its net has a load.
proc load_count {name} {
  set pin [get_pins -quiet $name]
  set net [expr {$pin ne "" ? [get_nets -quiet -of_objects $pin] : [get_nets -quiet $name]}]
  if {$net eq "" || $net eq "NULL"} { return 0 }
  return [expr {[llength [get_pins -quiet -of_objects $net -filter "direction == input"]]
    + [llength [get_ports -quiet -of_objects $net -filter "direction == output"]]}]
}
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
if {![regexp {Found (\d+) unannotated drivers} $annotation -> count]} {
  error "corner_timing.tcl: unread parasitic annotation report: $annotation"
}
set drivers [regexp -all -inline -line {^\s+\S+$} $annotation]
if {[llength $drivers] != $count} { error "corner_timing.tcl: $count unannotated drivers, [llength $drivers] named" }
set bare {}
foreach driver $drivers {
  if {[load_count [string trim $driver]] > 0} { lappend bare [string trim $driver] }
}
if {[llength $bare]} { error "corner_timing.tcl: no parasitics on the nets of [join $bare {, }]" }

# Constraints complete
# check_setup prints nothing when every register is clocked and every endpoint and input constrained.
check_setup -verbose > $::env(REPORT)
if {[file size $::env(REPORT)] > 0} { error "corner_timing.tcl: check_setup found unconstrained logic, see $::env(REPORT)" }

set setup [worst_slack -max]
set hold [worst_slack -min]
foreach slack [list $setup $hold] {
  if {![string is double -strict $slack] || abs($slack) > 1e3} { error "corner_timing.tcl: no timed path ($slack)" }
}

set antennas [check_antennas]

report_checks -path_delay max -group_path_count 5 -digits 4 -fields {slew cap fanout} >> $::env(REPORT)
report_checks -path_delay min -group_path_count 5 -digits 4 -fields {slew cap fanout} >> $::env(REPORT)

set out [open $::env(FIGURES) w]
puts $out "corner = $::env(CORNER)"
puts $out "antenna_nets = $antennas"
puts $out [format "setup_slack_ns = %.4f" $setup]
puts $out [format "hold_slack_ns = %.4f" $hold]
close $out
