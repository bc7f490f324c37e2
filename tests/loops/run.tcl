#!/usr/bin/env tclsh
# ============================================================================
# run.tcl : tests of the loop check in scripts/synth_ctrl.tcl
# ============================================================================
#
# tclsh tests/loops/run.tcl

set root    [file normalize [file join [file dirname [info script]] .. ..]]
set cases   [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
                       loop_test.[pid]]
file mkdir $scratch

source [file join [file dirname [info script]] .. check.tcl]

# Synthesises SOURCE as TOP into its own folder and returns
# {exit_code output folder}. PATH can be replaced to take a tool away.
proc synthesise {name source top {path ""}} {
  global root scratch env
  set folder [file join $scratch $name]
  set saved $env(PATH)
  set env(SYNTH_SOURCE) $source
  set env(SYNTH_TOP)    $top
  set env(SYNTH_FOLDER) $folder
  if {$path ne ""} {
    set env(PATH) $path
  }
  set code [catch {exec -ignorestderr yosys -q -c [file join $root scripts synth_ctrl.tcl] \
                     2>@1} output options]
  set env(PATH) $saved
  unset env(SYNTH_SOURCE) env(SYNTH_TOP) env(SYNTH_FOLDER)
  if {$code != 0} {
    set status [dict get $options -errorcode]
    set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : 255}]
  }
  return [list $code $output $folder]
}

cd $root

# ----------------------------------------------------------------------------
# Control logic, no loop
# ----------------------------------------------------------------------------

lassign [synthesise ctrl [file join $root rtl ctrl.sv] ctrl] code output folder
check [expr {$code == 0}] "ctrl: synthesis exit $code:\n$output"
check [regexp -line {^synth_ctrl: loop check passed, [1-9]\d* cells and no loop in ctrl$} $output] \
  "ctrl: no pass line from the loop check"
check [file exists [file join $folder ctrl_synth.v]] "ctrl: no netlist written"

# ----------------------------------------------------------------------------
# Loop through two reset pins
# ----------------------------------------------------------------------------

lassign [synthesise reset_loop [file join $cases reset_loop.sv] reset_loop] code output folder
check [expr {$code != 0}] "reset_loop: synthesis passed a loop through RESET_B"
check [regexp -line {^synth_ctrl: loop check failed: [1-9]\d* loops in reset_loop} $output] \
  "reset_loop: not failed by the loop check:\n$output"
check [expr {[regexp -all -line {^\s*\S+/RESET_B$} $output] >= 2}] \
  "reset_loop: the reported loop does not pass both reset pins"
check [expr {![file exists [file join $folder reset_loop_synth.v]]}] \
  "reset_loop: netlist written despite the loop"

# ----------------------------------------------------------------------------
# Loop through two gates
# ----------------------------------------------------------------------------

lassign [synthesise gate_loop [file join $cases gate_loop.sv] gate_loop] code output folder
check [expr {$code != 0}] "gate_loop: synthesis passed a combinational loop"
check [regexp {found logic loop in module gate_loop} $output] \
  "gate_loop: no loop reported:\n$output"
check [expr {![file exists [file join $folder gate_loop_synth.v]]}] \
  "gate_loop: netlist written despite the loop"

# ----------------------------------------------------------------------------
# Check that cannot run
# ----------------------------------------------------------------------------

# yosys alone on PATH, so sta is missing
set bin [file join $scratch bin]
file mkdir $bin
set yosys [auto_execok yosys]
check [expr {$yosys ne ""}] "yosys is not on PATH"
if {$yosys ne ""} {
  file link -symbolic [file join $bin yosys] [lindex $yosys 0]
  lassign [synthesise no_sta [file join $root rtl ctrl.sv] ctrl $bin] code output folder
  check [expr {$code != 0}] "no sta: synthesis passed without its loop check"
  check [regexp -line {^synth_ctrl: loop check failed: sta did not finish} $output] \
    "no sta: not failed by the loop check:\n$output"
  check [expr {![file exists [file join $folder ctrl_synth.v]]}] \
    "no sta: netlist written without a loop check"
}

lassign [synthesise missing [file join $cases no_such_design.sv] ctrl] code output folder
check [expr {$code != 0}] "missing source: synthesis passed"
check [regexp {cannot read} $output] "missing source: no message:\n$output"

# ----------------------------------------------------------------------------
# Result
# ----------------------------------------------------------------------------

file delete -force $scratch
report
