#!/usr/bin/env tclsh
#-----------------------------------------------------------------------
# run.tcl  tests of the flow bench's report reader
#-----------------------------------------------------------------------
# tclsh tests/flow/run.tcl
# Each case copies the report set in tests/cases/flow/good to a scratch
# folder, edits it, and reads it with scripts/flow_reports.tcl. The end
# cases run benches/flow.tcl on a stand-in flow.

set root    [file normalize [file join [file dirname [info script]] .. ..]]
set cases   [file join $root tests cases flow]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
                       flow_test.[pid]]
file mkdir $scratch

source [file join $root tests check.tcl]
source [file join $root scripts textfile.tcl]
source [file join $root scripts flow_reports.tcl]

set reports [file join reports sky130hd ctrl base]
set logs    [file join logs sky130hd ctrl base]

# A fresh copy of the good report set, as a work folder
proc work {name} {
  global cases scratch
  set folder [file join $scratch $name]
  file delete -force $folder
  file copy [file join $cases good] $folder
  return $folder
}

# Replaces text in one file of a work folder; the text must be there
proc edit {folder path from to} {
  set path [file join $folder $path]
  set text [read_text $path]
  check [expr {[string first $from $text] >= 0}] "edit: '$from' not in $path"
  write_text $path [string map [list $from $to] $text]
}

# Removes a whole section of the final checks report
proc drop_section {folder title} {
  global reports
  set path [file join $folder $reports 6_final_checks.rpt]
  set text [read_text $path]
  set rule [string repeat = 74]
  set start [string first "$rule\nfinal_checks $title\n" $text]
  check [expr {$start >= 0}] "drop_section: no section $title"
  set end [string first $rule $text [expr {$start + 1}]]
  set end [expr {$end < 0 ? [string length $text] : $end}]
  write_text $path [string replace $text $start [expr {$end - 1}]]
}

proc read_figures {folder} {
  return [flow_reports::figures $folder]
}

# The figures must read and hold these values
proc expect {name folder values} {
  if {[catch {read_figures $folder} figures]} {
    check 0 "$name: not read: $figures"
    return
  }
  dict for {figure value} $values {
    check [expr {[dict exists $figures $figure] && [dict get $figures $figure] eq $value}] \
      "$name: $figure is [expr {[dict exists $figures $figure] ? [dict get $figures $figure] : {missing}}], expected $value"
  }
}

# The reader must refuse the folder with a message matching PATTERN
proc refuse {name folder pattern} {
  set code [catch {read_figures $folder} message]
  check [expr {$code == 1}] "$name: read as [expr {$code ? {} : $message}]"
  if {$code == 1} {
    check [regexp -- $pattern $message] "$name: message '$message' does not match '$pattern'"
  }
}

#-----------------------------------------------------------------------
# Known answers
#-----------------------------------------------------------------------
# Slow removal violated, fast hold the least at the fast corner; a
# derate of 3 and 4 %; 2 routing, 2 antenna pin and 4 final violations.
expect good [work good] {
  slow_slack_ns -0.12  fast_slack_ns 0.08   violations 8  derate_pct 3  loops 1
  slow_setup_slack_ns 2.5  slow_hold_slack_ns 0.35  slow_recovery_slack_ns 4.1
  slow_removal_slack_ns -0.12  fast_setup_slack_ns 3.8  fast_hold_slack_ns 0.08
  fast_recovery_slack_ns 4.9  fast_removal_slack_ns 0.21
  slow_crossing_slack_ns 0.703  fast_crossing_slack_ns -0.044
  route_drc_violations 2  antenna_violations 2  final_check_violations 4
}

# The figures come out in the bench's order, the five rows first
if {[catch {dict keys [read_figures [work order]]} order]} {
  check 0 "order: not read: $order"
} else {
  check [expr {[lrange $order 0 4] eq {slow_slack_ns fast_slack_ns violations derate_pct loops}}] \
    "order: figures come out as $order"
}

# The two corners' titles swapped: so are the figures
set folder [work swapped]
set path [file join $folder $reports 6_final_checks.rpt]
write_text $path [string map {"slack slow " "slack fast " "slack fast " "slack slow "
                              "crossing slow " "crossing fast " "crossing fast " "crossing slow "} \
                    [read_text $path]]
expect swapped $folder {
  slow_slack_ns 0.08  fast_slack_ns -0.12  slow_crossing_slack_ns -0.044  fast_crossing_slack_ns 0.703
}

# Every count clean, no loop, 5 % derate and the slow corner the worse
set folder [work clean]
edit $folder [file join $reports 6_final_checks.rpt] "-0.120 (VIOLATED)" "0.425 (MET)"
edit $folder [file join $reports 6_final_checks.rpt] "0.9700" "0.9500"
edit $folder [file join $reports 6_final_checks.rpt] "1.0400" "1.0500"
edit $folder [file join $reports 6_final_checks.rpt] "report_loops count 1\ncheck_setup -loops clean 0" \
  "report_loops count 0\ncheck_setup -loops clean 1"
edit $folder [file join $reports 6_final_checks.rpt] "0.080 (MET)" "0.900 (MET)"
write_text [file join $folder $reports 5_route_drc.rpt] ""
write_text [file join $folder $reports drt_antennas.log] ""
edit $folder [file join $logs 5_2_route.json] {"detailedroute__route__drc_errors": 2} \
  {"detailedroute__route__drc_errors": 0}
edit $folder [file join $logs 5_2_route.json] "nets\": 1" "nets\": 0"
edit $folder [file join $logs 5_2_route.json] "pins\": 2" "pins\": 0"
edit $folder [file join $logs 6_report.json] "max_slew\": 1" "max_slew\": 0"
edit $folder [file join $logs 6_report.json] "hold_violation_count\": 3" "hold_violation_count\": 0"
expect clean $folder {
  slow_slack_ns 0.35  fast_slack_ns 0.21  violations 0  derate_pct 5  loops 0
}

# Derate on one side only reads as none
set folder [work late_only]
edit $folder [file join $reports 6_final_checks.rpt] "set_timing_derate -early 0.9700\n" ""
expect late_only $folder {derate_pct 0}

# Derate split into cell and net lines: the least counts
set folder [work split_derate]
edit $folder [file join $reports 6_final_checks.rpt] "set_timing_derate -late 1.0400" \
  "set_timing_derate -late -cell_delay 1.0600\nset_timing_derate -late -net_delay 1.0450"
expect split_derate $folder {derate_pct 3}

#-----------------------------------------------------------------------
# Missing reports, sections and numbers
#-----------------------------------------------------------------------
foreach path [list [file join $reports 6_final_checks.rpt] [file join $reports 5_route_drc.rpt] \
                   [file join $reports drt_antennas.log] [file join $logs 5_2_route.json] \
                   [file join $logs 6_report.json]] {
  set folder [work missing]
  file delete [file join $folder $path]
  refuse "missing [file tail $path]" $folder {no report}
}

foreach title {settings derate loops "slack slow setup" "slack fast hold" "slack slow recovery"
               "slack fast removal" "crossing slow recovery" "crossing fast removal"} {
  set folder [work section]
  drop_section $folder $title
  refuse "no section $title" $folder "no section '$title'"
}

set checks [file join $reports 6_final_checks.rpt]
set route  [file join $logs 5_2_route.json]
set final  [file join $logs 6_report.json]
foreach {name path from to pattern} [list \
  no_paths       $checks "out (output)                            20.000   17.500    2.500 (MET)" \
                         "No paths found."                          {unread line} \
  empty_slack    $checks "sync_fall_1/RESET_B (sky130_fd_sc_hd__dfrtn_1)  12.997   13.207    0.210 (MET)" \
                         ""                                         {no endpoint slack} \
  garbled_slack  $checks "4.100 (MET)" "4.1x0 (MET)"                {not a number} \
  nan_slack      $checks "4.100 (MET)" "nan (MET)"                  {not a number} \
  sign_verdict   $checks "0.350 (MET)" "-0.350 (MET)"               {marked MET} \
  verdict_sign   $checks "-0.120 (VIOLATED)" "0.120 (VIOLATED)"     {marked VIOLATED} \
  no_derate      $checks "set_timing_derate -early 0.9700\nset_timing_derate -late 1.0400\n" \
                         ""                                         {no set_timing_derate} \
  garbled_derate $checks "-early 0.9700" "-early 0.97OO"            {not a number} \
  side_derate    $checks "-early 0.9700" "-fast 0.9700"             {neither early nor late} \
  no_loop_count  $checks "report_loops count 1\n" ""                {no report_loops count} \
  word_loops     $checks "report_loops count 1" "report_loops count one" {not a count} \
  unseen_loop    $checks "report_loops count 1" "report_loops count 0" {does not count} \
  no_verdict     $checks "check_setup -loops clean 0\n" ""          {no check_setup verdict} \
  removal_off    $checks "sta_recovery_removal_checks_enabled 1" \
                         "sta_recovery_removal_checks_enabled 0"    {is 0} \
  reset_arcs_off $checks "sta_preset_clear_arcs_enabled 1" "sta_preset_clear_arcs_enabled 0" {is 0} \
  one_corner     $checks "corners slow fast" "corners slow"         {corners} \
  heading        $checks "final_checks derate" "final checks derate" {garbled section heading} \
  twice          $checks "final_checks slack fast setup" "final_checks slack slow setup" {twice} \
  route_count    $route  {"detailedroute__route__drc_errors": 2} {"detailedroute__route__drc_errors": 3} \
                         {2 entries in the report, 3 in the metrics} \
  no_route_count $route  "\t\"detailedroute__route__drc_errors\": 2,\n" "" {no detailedroute__route__drc_errors} \
  route_word     $route  {"detailedroute__route__drc_errors": 2} {"detailedroute__route__drc_errors": two} \
                         {not a count} \
  garbled_json   $route  {"detailedroute__route__net": 106,} {detailedroute__route__net 106} {unread line} \
  antenna_pins   $route  "pins\": 2" "pins\": 0"                    {nets against} \
  no_antenna     $route  "\t\"detailedroute__antenna__violating__pins\": 5,\n" "" {} \
  no_slew        $final  "\t\"finish__timing__drv__max_slew\": 1,\n" "" {no finish__timing__drv__max_slew} \
  negative_count $final  "hold_violation_count\": 3" "hold_violation_count\": -3" {not a count} \
] {
  set folder [work $name]
  edit $folder $path $from $to
  if {$pattern eq ""} {
    # the last of a key met twice counts, so this one still reads
    expect $name $folder {antenna_violations 2}
  } else {
    refuse $name $folder $pattern
  }
}

# Text where the router's report should hold only its entries
set folder [work drc_text]
write_text [file join $folder $reports 5_route_drc.rpt] "no violations listed\n"
edit $folder $route {"detailedroute__route__drc_errors": 2} {"detailedroute__route__drc_errors": 0}
refuse drc_text $folder {holds no violation entry}

# Antenna pins counted and an empty antenna report
set folder [work antenna_empty]
write_text [file join $folder $reports drt_antennas.log] ""
refuse antenna_empty $folder {empty report}

#-----------------------------------------------------------------------
# The bench on a stand-in flow
#-----------------------------------------------------------------------
# Runs benches/flow.tcl with FLOW_HOME at the stand-in; returns
# {exit_code output}.
proc bench {work reports_from {fail ""}} {
  global root cases env
  set settings [list FLOW_HOME [file join $cases fake] FAKE_REPORTS $reports_from \
                  FAKE_FAIL $fail SIGNOFF_DIR $work]
  set saved {}
  foreach {name value} $settings {
    if {[info exists env($name)]} {
      lappend saved $name $env($name)
    }
    set env($name) $value
  }
  set code [catch {exec tclsh [file join $root benches flow.tcl] 2>@1} output]
  foreach {name value} $settings {
    unset env($name)
  }
  foreach {name value} $saved {
    set env($name) $value
  }
  return [list $code $output]
}

lassign [bench [file join $scratch bench_good] [file join $cases good]] code output
check [expr {$code == 0}] "bench good: exit $code:\n$output"
foreach line {"slow_slack_ns = -0.12" "fast_slack_ns = 0.08" "violations = 8" "derate_pct = 3" "loops = 1"} {
  check [regexp -line "^[string map {. \\.} $line]\$" $output] "bench good: no line '$line' in:\n$output"
}

lassign [bench [file join $scratch bench_fail] [file join $cases good] 1] code output
check [expr {$code != 0}] "bench on a failed flow: exit 0:\n$output"
check [expr {![regexp -line {^\w+ = } $output]}] "bench on a failed flow printed a figure:\n$output"

set empty [file join $scratch empty_set]
file mkdir $empty
lassign [bench [file join $scratch bench_empty] $empty] code output
check [expr {$code != 0}] "bench with no reports: exit 0:\n$output"
check [regexp {no report} $output] "bench with no reports: no message:\n$output"
check [expr {![regexp -line {^violations = } $output]}] "bench with no reports printed violations:\n$output"

file delete -force $scratch
report
