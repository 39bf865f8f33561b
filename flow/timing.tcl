proc fail {message} {
  puts stderr "timing: $message"
  exit 1
}

proc report_text {file args} {
  {*}$args > $file
  set channel [open $file]
  set text [read $channel]
  close $channel
  return $text
}

foreach name {LIBERTY NETLIST SPEF OUT} {
  if {![info exists ::env($name)]} { fail "$name is not set" }
}

# DESIGN, CONSTRAINTS AND PARASITICS
# One corner a session, so that no latency mixes two corners
if {[catch {
  read_liberty $::env(LIBERTY)
  read_verilog $::env(NETLIST)
  link_design shaper
  read_sdc flow/constraint.sdc
  set_propagated_clock [all_clocks]
  read_spef $::env(SPEF)
} message]} { fail $message }

# CTS's dummy loads drive nothing, so only a driver with a net may lack parasitics
set annotation [report_text $::env(OUT).annotation.rpt report_parasitic_annotation -report_unannotated]
set listing 0
foreach line [split $annotation "\n"] {
  if {[regexp {^Found \d+ unannotated drivers} $line]} { set listing 1; continue }
  if {[regexp {^Found} $line]} { set listing 0; continue }
  set pin [string trim $line]
  if {$listing && $pin ne ""} {
    if {[get_nets -quiet -of_objects [get_pins $pin]] ne "NULL"} { fail "net of $pin has no parasitics" }
  }
}
if {![regexp -line {^Found 0 partially unannotated drivers} $annotation]} { fail "partially annotated nets" }

# CHECKS
set unconstrained [report_text $::env(OUT).check.rpt check_setup -verbose -unconstrained_endpoints -no_clock -multiple_clock -loops]
if {[string trim $unconstrained] ne ""} { fail "check_setup: $unconstrained" }

report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3 > $::env(OUT).setup.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3 > $::env(OUT).hold.rpt

set setup [worst_slack -max]
set hold [worst_slack -min]
foreach value [list $setup $hold] {
  if {![string is double -strict $value]} { fail "no timed path: slack '$value'" }
}

set file [open $::env(OUT) w]
puts $file [format "setup_slack_ns = %.4f" $setup]
puts $file [format "hold_slack_ns = %.4f" $hold]
close $file
