#!/usr/bin/env tclsh
#-----------------------------------------------------------------------
# sim.tcl  one bench deck at one corner in plain ngspice
#-----------------------------------------------------------------------
if {[llength $argv] != 4} {
  puts stderr "usage: sim.tcl DECK CORNER TEMP VDD"
  exit 2
}
lassign $argv deck corner temp vdd

set root    [file normalize [file dirname [file dirname [info script]]]]
source [file join $root scripts textfile.tcl]
set pdk     [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set models  $pdk/sky130A/libs.tech/combined/sky130.lib.spice
set cells   $pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
set corners {tt ss ff sf fs}

if {$corner ni $corners} {
  puts stderr "sim.tcl: corner $corner is none of $corners"
  exit 2
}
if {![string is double -strict $temp] || ![string is double -strict $vdd]} {
  puts stderr "sim.tcl: TEMP and VDD must be numbers"
  exit 2
}
set deck [file normalize $deck]
if {![file readable $deck]} {
  puts stderr "sim.tcl: cannot read $deck"
  exit 1
}

# wrapper deck
set lines [split [read_text $deck] \n]
set body {}
foreach line [lrange $lines 1 end] {
  if {[regexp -nocase {^\.include\s+(\S+)} $line -> path] && [file pathtype $path] eq "relative"} {
    set line ".include [file normalize [file join [file dirname $deck] $path]]"
  }
  lappend body $line
  if {[regexp -nocase {^\.control} $line]} {
    lappend body "set num_threads=1"
  }
}
set header [list [lindex $lines 0] \
  ".lib $models $corner" \
  ".include $cells"]
foreach netlist [lsort [glob -nocomplain $root/build/spice/*.spice]] {
  lappend header ".include $netlist"
}
lappend header ".param vdd = $vdd" ".param vddd = $vdd" ".temp $temp"

set folder $root/build/sim
file mkdir $folder
set name [file rootname [file tail $deck]]_${corner}_${temp}
set wrapper $folder/$name.sp
write_text $wrapper [join [concat $header $body] \n]\n

# Model checks stay on here, so a device sized into a kit bin whose
# parameters are invalid at the corner stops the run.
write_text $folder/.spiceinit "set ngbehavior=hsa\nset num_threads=1\n"

# run and report
cd $folder
if {[catch {exec ngspice -b $wrapper 2>@1} output]} {
  puts stderr $output
  puts stderr "sim.tcl: ngspice failed on $wrapper"
  exit 1
}
write_text $folder/$name.log $output\n
if {[regexp -line -nocase {^\s*error\b.*$} $output problem]} {
  puts stderr "sim.tcl: $problem (log in $folder/$name.log)"
  exit 1
}
set figures {}
foreach {line figure_name value} [regexp -all -line -inline {^(?:[a-z]+[0-9]+\.)?([a-z_][a-z0-9_]*) = (\S+)$} $output] {
  lappend figures "$figure_name = $value"
}
if {[llength $figures] == 0} {
  puts stderr "sim.tcl: no figures printed (log in $folder/$name.log)"
  exit 1
}
puts "[file tail $deck] at $corner, $temp C, $vdd V (schematic)"
foreach figure $figures {
  if {[string match enc_e* $figure]} {
    append figure "   (estimate from .noise)"
  }
  puts "  $figure"
}
