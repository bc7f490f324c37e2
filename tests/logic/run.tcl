#!/usr/bin/env tclsh
#-----------------------------------------------------------------------
# run.tcl  tests of the figures read by scripts/logic.tcl
#-----------------------------------------------------------------------
set root   [file normalize [file join [file dirname [info script]] .. ..]]
set cases  [file join $root tests cases logic]
set script [file join $root scripts logic.tcl]
source [file join $root tests check.tcl]

# Returns {exit_code output} of the script on one log
proc figures {name} {
  set code [catch {exec tclsh $::script [file join $::cases $name] 2>@1} output]
  return [list $code $output]
}

# Known outputs
foreach {name failures settings} {
  known.log 2 7
  clean.log 0 8
} {
  lassign [figures $name] code output
  check [expr {$code == 0}] "$name: exit $code:\n$output"
  check [expr {[regexp -all -line "^failures = $failures\$" $output] == 1}] \
    "$name: no single failures = $failures line"
  check [expr {[regexp -all -line "^settings_met = $settings\$" $output] == 1}] \
    "$name: no single settings_met = $settings line"
  check [expr {[regexp -line {^FAIL at } $output] == ($failures > 0)}] \
    "$name: FAIL lines not passed through"
}

# Unfinished or garbled outputs
foreach name {
  watchdog.log no_summary.log disagree.log garbled.log twice.log empty.log no_such.log
} {
  lassign [figures $name] code output
  check [expr {$code != 0}] "$name: passed where it must fail"
  check [expr {![regexp -line {^(failures|settings_met) = } $output]}] \
    "$name: figures printed from a failed run"
}

report
