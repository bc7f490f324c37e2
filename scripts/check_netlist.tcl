#!/usr/bin/env tclsh
#-----------------------------------------------------------------------
# check_netlist.tcl  sanity check of one xschem netlist
#-----------------------------------------------------------------------
# xschem exits 0 even when it writes nothing, and names an unconnected
# pin net<N>, so both are caught here before any simulation.

if {[llength $argv] ni {2 3}} {
  puts stderr "usage: check_netlist.tcl NETLIST CELL ?SIMULATION_NETLIST?"
  exit 2
}
lassign $argv path cell simulation

if {![file readable $path] || [file size $path] == 0} {
  puts stderr "$path: no netlist written"
  exit 1
}
source [file join [file dirname [info script]] textfile.tcl]
set text [read_text $path]

if {![regexp -line "^\\.subckt $cell\\s" $text]} {
  puts stderr "$path: no .subckt $cell line"
  exit 1
}
if {![regexp -line {^\.ends} $text]} {
  puts stderr "$path: no .ends line"
  exit 1
}
set loose [lsort -unique [regexp -all -inline {\mnet[0-9]+\M} $text]]
if {[llength $loose] > 0} {
  puts stderr "$path: unconnected pins on [join $loose {, }]"
  exit 1
}

#-----------------------------------------------------------------------
# LVS reference
#-----------------------------------------------------------------------
# Given the simulation netlist too, NETLIST is the LVS reference: only kit
# devices, and each 0 V probe of the simulation netlist shorted, so that
# no name of both its sides survives.
if {$simulation eq ""} {
  exit 0
}
if {![file readable $simulation]} {
  puts stderr "$simulation: no simulation netlist to compare"
  exit 1
}
set failures 0
set devices 0
set lines [split [regsub -all {\n\+} $text " "] "\n"]

foreach line $lines {
  set line [string trim $line]
  if {$line eq "" || [string index $line 0] in {* . +}} {
    continue
  }
  set words [regexp -all -inline {\S+} $line]
  set model [lindex [lsearch -inline -all -regexp $words {^sky130_fd_pr__}] 0]
  if {![string match -nocase x* $line] || $model eq ""} {
    puts stderr "$path: not a kit device: [lindex $words 0]"
    incr failures
  }
  incr devices
}

set nets {}
foreach line $lines {
  set words [regexp -all -inline {\S+} $line]
  if {[string match -nocase x* [lindex $words 0]]} {
    foreach word [lrange $words 1 end] {
      if {[string match sky130_fd_pr__* $word]} break
      dict set nets $word 1
    }
  }
}
set probes 0
foreach line [split [read_text $simulation] "\n"] {
  if {[regexp -nocase {^(v\S+)\s+(\S+)\s+(\S+)\s+(?:dc\s+)?0\s*$} $line -> name side1 side2]} {
    incr probes
    if {[dict exists $nets $side1] && [dict exists $nets $side2]} {
      puts stderr "$path: probe $name leaves $side1 and $side2 apart"
      incr failures
    }
  }
}
if {$failures > 0} {
  exit 1
}
puts "$path: $devices kit devices, $probes probes shorted"
