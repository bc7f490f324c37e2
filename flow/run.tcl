#!/usr/bin/env tclsh
#-----------------------------------------------------------------------
# run.tcl  stock OpenROAD flow of ctrl, and its final checks

# The flow sources this same file after its final report, in its own
# session with the routed design and both corners loaded, and it then
# writes 6_final_checks.rpt beside the flow's reports.

#-----------------------------------------------------------------------
# Final checks, inside the flow's OpenROAD session
#-----------------------------------------------------------------------
proc checks_section {channel title text} {
  puts $channel [string repeat = 74]
  puts $channel "final_checks $title"
  puts $channel [string repeat - 74]
  puts $channel [string trimright $text]
  puts $channel ""
}

proc checks_capture {args} {
  sta::redirect_string_begin
  set code [catch {uplevel #0 $args} message]
  set text [sta::redirect_string_end]
  if {$code} {
    error "final_checks: $args: $message"
  }
  return $text
}

proc final_checks {} {
  set path [file join $::env(REPORTS_DIR) 6_final_checks.rpt]
  set report [open $path w]

  # Recovery and removal are checked; the reset pins' arcs to Q are
  # traced, so a loop through a reset is seen and so are the paths that
  # the functional clears start.
  set ::sta_recovery_removal_checks_enabled 1
  set ::sta_preset_clear_arcs_enabled 1
  checks_section $report settings [join [list \
    "sta_recovery_removal_checks_enabled $::sta_recovery_removal_checks_enabled" \
    "sta_preset_clear_arcs_enabled $::sta_preset_clear_arcs_enabled" \
    "corners $::env(CORNERS)"] "\n"]

  # The derate as the session holds it, from its own write_sdc
  set written [file join $::env(OBJECTS_DIR) 6_final_checks.sdc]
  write_sdc -no_timestamp $written
  set channel [open $written r]
  set derates [lsearch -all -inline -regexp [split [read $channel] "\n"] {^set_timing_derate }]
  close $channel
  checks_section $report derate [join $derates "\n"]

  # report_loops gives one paragraph of pins a loop, through reset arcs
  # too; check_setup, run after it, sees combinational loops alone.
  set text [checks_capture sta::report_loops]
  set loops 0
  set inside 0
  foreach line [split $text "\n"] {
    if {[string trim $line] eq ""} {
      set inside 0
    } elseif {!$inside} {
      incr loops
      set inside 1
    }
  }
  sta::redirect_string_begin
  set clean [check_setup -verbose -loops]
  set setup_text [sta::redirect_string_end]
  checks_section $report loops "report_loops count $loops\ncheck_setup -loops clean $clean"
  checks_section $report "report_loops" $text
  checks_section $report "check_setup -loops" $setup_text

  foreach corner $::env(CORNERS) {
    foreach {check option} {setup -max_delay hold -min_delay recovery -recovery removal -removal} {
      checks_section $report "slack $corner $check" \
        [checks_capture report_check_types -scenes $corner $option -format end -digits 3]
    }
  }

  # The capture's reset against hit, with the two clocks related for the
  # report only (flow/ctrl.sdc names the group and says why it stands).
  set crossing [get_pins -quiet {capture*/RESET_B}]
  if {[llength $crossing] != 1} {
    error "final_checks: no single capture flop with a RESET_B pin"
  }
  unset_clock_groups -asynchronous -name clk_hit
  foreach corner $::env(CORNERS) {
    foreach {check delay} {recovery max removal min} {
      checks_section $report "crossing $corner $check" \
        [checks_capture report_checks -to $crossing -path_delay $delay -scenes $corner \
           -format end -digits 3]
    }
  }
  set_clock_groups -name clk_hit -asynchronous -group [get_clocks clk] -group [get_clocks hit]

  close $report
  puts "final_checks: written to $path"
}

if {[namespace exists ::sta]} {
  final_checks
  return
}

#-----------------------------------------------------------------------
# Flow run, from tclsh
#-----------------------------------------------------------------------
set root      [file normalize [file join [file dirname [info script]] ..]]
set work      [file normalize [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build flow]}]]
set flow_home [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]
set cores     [expr {[info exists env(NUM_CORES)] ? $env(NUM_CORES) : 2}]
set log       [file join $work flow.log]

if {![file readable [file join $flow_home Makefile]]} {
  puts stderr "run.tcl: no flow at $flow_home"
  exit 1
}
file mkdir $work
foreach folder {logs objects reports results} {
  file delete -force [file join $work $folder]
}

set start [clock seconds]
set code [catch {exec make -f [file join $flow_home Makefile] \
                   DESIGN_CONFIG=[file join $root flow config.mk] \
                   WORK_HOME=$work NUM_CORES=$cores finish >& $log} message]
set seconds [expr {[clock seconds] - $start}]
if {$code} {
  puts stderr "run.tcl: the flow failed after $seconds s ($message), last lines of $log:"
  set channel [open $log r]
  puts stderr [join [lrange [split [read $channel] "\n"] end-30 end] "\n"]
  close $channel
  exit 1
}
puts "run.tcl: flow finished in $seconds s, log $log"
