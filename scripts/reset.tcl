#!/usr/bin/env tclsh
#-----------------------------------------------------------------------
# reset.tcl  Icarus reset test of ctrl as a command bench
#-----------------------------------------------------------------------
# The figures are printed whatever the checks give. Only a view that does
# not run, finish or start from unknown flops exits non-zero.

set root    [file normalize [file join [file dirname [info script]] ..]]
set folder  [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build ctrl]}]
set timeout [expr {[info exists env(RESET_TIMEOUT_S)] ? $env(RESET_TIMEOUT_S) : 300}]
set pdk     [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set bench   [file join $root tb ctrl_reset_tb.sv]
set rtl     [file join $root rtl ctrl.sv]
set netlist [file join $root build ctrl ctrl_synth.v]
set models  [list [file join $pdk sky130A libs.ref sky130_fd_sc_hd verilog primitives.v] \
                  [file join $pdk sky130A libs.ref sky130_fd_sc_hd verilog sky130_fd_sc_hd.v]]
set counts  {samples x_samples z_samples x_events z_events unknown_outputs unknown_at_start}

proc fail {message} {
  puts stderr "reset.tcl: $message"
  exit 1
}

if {$argc > 1} {
  set netlist [file normalize [lindex $argv 1]]
} elseif {[file exists $netlist] && [file mtime $netlist] < [file mtime $rtl]} {
  fail "$netlist is older than $rtl: make build/ctrl/ctrl_synth.v"
}
if {$argc > 0} {
  set rtl [file normalize [lindex $argv 0]]
}
foreach path [list $bench $rtl $netlist {*}$models] {
  if {![file readable $path]} {
    fail "cannot read $path"
  }
}
file mkdir $folder

# Compiles and runs one view; returns its counts as a dict
proc run_view {view sources flags} {
  global folder timeout bench counts
  set image [file join $folder ctrl_reset_$view.vvp]
  set log   [file join $folder ctrl_reset_$view.log]
  file delete -force $image
  if {[catch {exec iverilog -g2012 {*}$flags -o $image $bench {*}$sources 2>@1} message]} {
    fail "$view: iverilog failed: $message"
  }
  set code [catch {exec timeout $timeout vvp -n $image 2>@1} output options]
  set channel [open $log w]
  puts -nonewline $channel $output
  close $channel
  if {$code} {
    set status [dict get $options -errorcode]
    if {[lindex $status 0] eq "CHILDSTATUS" && [lindex $status 2] == 124} {
      fail "$view: vvp timed out after $timeout s, log $log"
    }
  }
  if {![regexp -line {^\d+ passed, \d+ failed$} $output]} {
    fail "$view: the test did not finish, log $log"
  }
  set found [dict create]
  foreach name $counts {
    if {[regexp -all -line "^$name = " $output] != 1
        || ![regexp -line "^$name = (\\d+)\$" $output -> value]} {
      fail "$view: no single count $name, log $log"
    }
    dict set found $name $value
  }
  set sum 0
  foreach name {x_samples z_samples x_events z_events} {
    incr sum [dict get $found $name]
  }
  if {$sum != [dict get $found unknown_outputs] || [dict get $found samples] == 0} {
    fail "$view: counts do not add up, log $log"
  }
  return $found
}

set results [dict create]
dict set results rtl  [run_view rtl [list $rtl] {}]
dict set results gate [run_view gate [list $netlist {*}$models] {-DFUNCTIONAL -DUNIT_DELAY=#1}]

set total 0
dict for {view found} $results {
  incr total [dict get $found unknown_outputs]
}
puts "unknown_outputs = $total"
dict for {view found} $results {
  foreach name $counts {
    puts "${view}_$name = [dict get $found $name]"
  }
}
dict for {view found} $results {
  if {[dict get $found unknown_at_start] != 1} {
    fail "$view: out was known 1 ns in, so the flops did not start unknown"
  }
}
