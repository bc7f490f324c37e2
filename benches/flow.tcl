#!/usr/bin/env tclsh
#-----------------------------------------------------------------------
# flow.tcl  OpenROAD flow of ctrl as a command bench
#-----------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts flow_reports.tcl]
set work [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build flow]}]

if {[catch {exec tclsh [file join $root flow run.tcl] $work 2>@ stderr} output]} {
  puts stderr "flow.tcl: the flow did not finish: $output"
  exit 1
}
puts $output
if {[catch {flow_reports::figures $work} figures]} {
  puts stderr "flow.tcl: $figures"
  exit 1
}
foreach {name value} $figures {
  puts "$name = $value"
}
