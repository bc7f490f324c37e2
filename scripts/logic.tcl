#!/usr/bin/env tclsh
#-----------------------------------------------------------------------
# logic.tcl  logic testbench around the channel model as a command bench
#-----------------------------------------------------------------------
# The figures are printed whatever the checks give, so that a failed case
# shows as a count. A run that did not finish, or whose summary does not
# agree with its figures, exits non-zero. Given a log file, the script
# reads the testbench output from it and runs nothing.

set root   [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts textfile.tcl]
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build logic]}]

# Returns {failures settings_met} from the testbench output
proc figures {output} {
  if {![regexp -line {^(\d+) passed, (\d+) failed$} $output -> passed failed]} {
    error "the testbench did not finish"
  }
  foreach name {failures settings_met} {
    set lines [regexp -all -inline -line "^$name = .*\$" $output]
    if {[llength $lines] != 1 || ![regexp "^$name = (\\d+)\$" [lindex $lines 0] -> value]} {
      error "no single $name line"
    }
    set figure($name) $value
  }
  if {$figure(failures) != $failed} {
    error "failures = $figure(failures), but the summary gives $failed failed"
  }
  if {$figure(settings_met) > 8} {
    error "settings_met = $figure(settings_met) of 8 settings"
  }
  return [list $figure(failures) $figure(settings_met)]
}

proc fail {message} {
  puts stderr "logic.tcl: $message"
  exit 1
}

# Testbench run
set code 0
if {[llength $argv] == 1} {
  if {[catch {read_text [lindex $argv 0]} output]} {
    fail "cannot read [lindex $argv 0]"
  }
} else {
  file mkdir $folder
  set image [file join $folder logic_tb.vvp]
  set sources {}
  foreach name {model/channel_model.sv model/section.sv model/tube_network.sv
                model/discriminator.sv rtl/ctrl.sv tb/logic_tb.sv} {
    lappend sources [file join $root $name]
  }
  if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
    fail "iverilog failed: $message"
  }
  cd $folder
  set code [catch {exec vvp -n $image +model=[file join $root model typical.params] 2>@1} output]
}

# Figures
foreach line [split [string trimright $output] \n] {
  if {![regexp {^(failures|settings_met) = } $line]} {
    puts $line
  }
}
if {$code} {
  fail "vvp exited abnormally"
}
if {[catch {figures $output} result]} {
  fail $result
}
lassign $result failures settings_met
puts "failures = $failures"
puts "settings_met = $settings_met"
