#!/usr/bin/env tclsh
#-----------------------------------------------------------------------
# check_netlist.tcl  sanity check of one xschem netlist
#-----------------------------------------------------------------------
# xschem exits 0 even when it writes nothing, and names an unconnected
# pin net<N>, so both are caught here before any simulation.

if {[llength $argv] != 2} {
  puts stderr "usage: check_netlist.tcl NETLIST CELL"
  exit 2
}
lassign $argv path cell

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
