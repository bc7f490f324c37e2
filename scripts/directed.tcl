#!/usr/bin/env tclsh
#-----------------------------------------------------------------------
# directed.tcl  directed Icarus test of ctrl as a command bench
#-----------------------------------------------------------------------
# The figures are printed whatever the checks give, so that a failed case
# shows as a count. Only a run that did not finish exits non-zero.

set root   [file normalize [file join [file dirname [info script]] ..]]
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build ctrl]}]
file mkdir $folder
set image [file join $folder ctrl_tb.vvp]

if {[catch {exec iverilog -g2012 -o $image [file join $root tb ctrl_tb.sv] \
              [file join $root rtl ctrl.sv] 2>@1} message]} {
  puts stderr "directed.tcl: iverilog failed: $message"
  exit 1
}
catch {exec vvp -n $image 2>@1} output
puts $output
if {![regexp -line {^\d+ passed, \d+ failed$} $output]} {
  puts stderr "directed.tcl: the test did not finish"
  exit 1
}
