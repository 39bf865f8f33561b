set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set supply 1.2

proc fail {message} {
  puts stderr "power: $message"
  exit 1
}

foreach name {NETLIST SPEF VCD OUT} {
  if {![info exists ::env($name)]} { fail "$name is not set" }
}

# DESIGN, CONSTRAINTS AND PARASITICS
# The clock, input slew and loads are those of the unrouted estimate (rtl/power.tcl)
if {[catch {
  read_liberty $liberty
  read_verilog $::env(NETLIST)
  link_design shaper
  create_clock -name clk -period 25 [get_ports clk]
  set_propagated_clock [all_clocks]
  set_input_transition 0.1 [all_inputs]
  set_load [get_property [get_lib_pins */sg13g2_buf_2/A] capacitance] [get_ports pclk]
  set_load 0.005 [get_ports run]
  read_spef $::env(SPEF)
} message]} { fail $message }

# ACTIVITY
if {[catch {read_vcd -scope shaper_activity_tb/dut $::env(VCD)} message]} { fail $message }
report_activity_annotation > $::env(OUT).annotation.rpt
set annotation [read [open $::env(OUT).annotation.rpt]]
if {![regexp -line {^unannotated\s+0\s*$} $annotation]} { fail "pins without activity from the VCD" }

# POWER
report_power -digits 4 > $::env(OUT).rpt
report_power -instances [get_cells *] -digits 4 > $::env(OUT).instances.rpt
set report [read [open $::env(OUT).rpt]]
if {![regexp -line {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $report all internal switching leakage total]} {
  fail "no total in the power report"
}
if {![string is double -strict $total] || $total <= 0} { fail "total power '$total' is not a positive number" }

set file [open $::env(OUT) w]
puts $file [format "iop_routed_ua = %.3f" [expr {$total / $supply * 1e6}]]
close $file
