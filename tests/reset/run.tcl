#!/usr/bin/env tclsh
#-----------------------------------------------------------------------
# run.tcl  tests of the reset test's count of unknown outputs
#-----------------------------------------------------------------------
# tclsh tests/reset/run.tcl   (needs build/ctrl/ctrl_synth.v)
# Runs scripts/reset.tcl on ctrl and on the stand-ins in
# tests/cases/reset, whose counts under tb/ctrl_reset_tb.sv are known.

set root    [file normalize [file join [file dirname [info script]] .. ..]]
set cases   [file join $root tests cases reset]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
                       reset_test.[pid]]
file mkdir $scratch

source [file join $root tests check.tcl]

set rtl     [file join $root rtl ctrl.sv]
set netlist [file join $root build ctrl ctrl_synth.v]

# Runs the bench on the given views in a scratch folder; returns
# {exit_code output figures}.
proc bench {name args} {
  global root scratch env
  set env(SIGNOFF_DIR) [file join $scratch $name]
  set code [catch {exec tclsh [file join $root scripts reset.tcl] {*}$args 2>@1} output]
  unset env(SIGNOFF_DIR)
  set figures [dict create]
  foreach line [split $output "\n"] {
    if {[regexp {^(\w+) = (\S+)$} $line -> figure value]} {
      dict set figures $figure $value
    }
  }
  return [list $code $output $figures]
}

# A finished run whose figures hold these values
proc expect {name values args} {
  lassign [bench $name {*}$args] code output figures
  check [expr {$code == 0}] "$name: exit $code:\n$output"
  dict for {figure value} $values {
    check [expr {[dict exists $figures $figure] && [dict get $figures $figure] eq $value}] \
      "$name: $figure is [expr {[dict exists $figures $figure] ? [dict get $figures $figure] : {missing}}], expected $value"
  }
}

# A run that must exit non-zero, with a message matching PATTERN and
# no count printed
proc refuse {name pattern args} {
  lassign [bench $name {*}$args] code output figures
  check [expr {$code != 0}] "$name: exit 0:\n$output"
  check [regexp -- $pattern $output] "$name: no message matching '$pattern':\n$output"
  check [expr {![dict exists $figures unknown_outputs]}] "$name: printed a count:\n$output"
}

check [file readable $netlist] "no $netlist: make build/ctrl/ctrl_synth.v"

# ctrl on both views
expect ctrl {
  unknown_outputs 0  rtl_unknown_outputs 0  gate_unknown_outputs 0
  rtl_samples 23222  gate_samples 23222  rtl_unknown_at_start 1  gate_unknown_at_start 1
}

# The output flop without reset, x for 8153 samples, on each view
set unreset [file join $cases ctrl_unreset.sv]
expect unreset_rtl {
  unknown_outputs 8153  rtl_unknown_outputs 8153  gate_unknown_outputs 0
  rtl_x_samples 8153  rtl_z_samples 0  rtl_x_events 0  rtl_z_events 0
} $unreset
expect unreset_gate {
  unknown_outputs 8153  rtl_unknown_outputs 0  gate_unknown_outputs 8153
  gate_x_samples 8153  gate_z_samples 0
} $rtl $unreset

# An undriven output: every sample z, none x
expect float {
  unknown_outputs 23222  rtl_x_samples 0  rtl_z_samples 23222  rtl_x_events 0  rtl_z_events 0
} [file join $cases ctrl_float.sv]

# x until the first hit, then 10 ps glitches that only the change count sees
expect glitch {
  unknown_outputs 96  rtl_x_samples 20  rtl_x_events 76  rtl_z_samples 0  rtl_z_events 0
} [file join $cases ctrl_glitch.sv]

# Runs that do not finish, and views that cannot run
refuse early {did not finish} [file join $cases ctrl_early.sv]
set env(RESET_TIMEOUT_S) 3
refuse hang {timed out} [file join $cases ctrl_hang.sv]
unset env(RESET_TIMEOUT_S)
refuse no_netlist {cannot read} $rtl [file join $scratch none.v]
refuse broken {iverilog failed} [file join $root tests cases reset_loop.sv]

file delete -force $scratch
report
