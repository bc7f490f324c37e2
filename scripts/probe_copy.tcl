#!/usr/bin/env tclsh
#-----------------------------------------------------------------------
# probe_copy.tcl  shaper schematic with its extracted wiring
#-----------------------------------------------------------------------
if {[llength $argv] != 3} {
  puts stderr "usage: probe_copy.tcl SCHEMATIC EXTRACTED OUTPUT"
  exit 2
}
lassign $argv schematic extracted output
source [file join [file dirname [info script]] textfile.tcl]

foreach path [list $schematic $extracted] {
  if {![file readable $path]} {
    puts stderr "probe_copy: cannot read $path"
    exit 1
  }
}

# schematic devices, less the wire estimates
set body {}
set nets {}
set inside 0
foreach line [split [regsub -all {\n\+} [read_text $schematic] { }] \n] {
  if {[regexp -nocase {^\.subckt\s+shaper\s+(.*)$} $line -> ports]} {
    set inside 1
    set header ".subckt shaper_probe $ports"
    foreach port $ports {dict set nets [string tolower $port] 1}
    continue
  }
  if {!$inside} continue
  if {[regexp -nocase {^\.ends} $line]} break
  if {[regexp -nocase {^cw} $line]} continue
  if {[regexp -nocase {^[xvr]} $line]} {
    set words [regexp -all -inline {\S+} $line]
    foreach word [lrange $words 1 end] {
      if {[string first = $word] >= 0} break
      dict set nets [string tolower $word] 1
    }
  }
  if {[string trim $line] ne "" && ![string match {\**} $line]} {lappend body $line}
}
if {!$inside || ![info exists header]} {
  puts stderr "probe_copy: no subckt shaper in $schematic"
  exit 1
}

# extracted wiring between the schematic's nets
set wiring {}
set dropped 0.0
set total 0.0
foreach line [split [read_text $extracted] \n] {
  if {![regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> a b value]} continue
  if {![string is double -strict $value]} {
    puts stderr "probe_copy: unreadable capacitor: $line"
    exit 1
  }
  set total [expr {$total + $value}]
  set a [string tolower $a]
  set b [string tolower $b]
  if {![dict exists $nets $a] || ![dict exists $nets $b]} {
    set dropped [expr {$dropped + $value}]
    continue
  }
  lappend wiring [format "cwx%d %s %s %.6g" [llength $wiring] $a $b $value]
}
if {![llength $wiring]} {
  puts stderr "probe_copy: no wiring capacitance between schematic nets in $extracted"
  exit 1
}

# Capacitance on unnamed pieces (taps, dummies) is left out, and must stay
# a small share of the whole.
if {$dropped > 0.05 * $total} {
  puts stderr [format "probe_copy: %.0f of %.0f fF sits on nets the schematic does not have" \
                 [expr {$dropped * 1e15}] [expr {$total * 1e15}]]
  exit 1
}

set lines [list "* shaper_probe: written by scripts/probe_copy.tcl from" \
                "* $schematic and $extracted" $header {*}$body {*}$wiring ".ends shaper_probe"]
write_text $output "[join $lines \n]\n"
puts [format "probe_copy: %d devices and probes, %d capacitors, %.0f fF of wiring (%.0f fF left out)" \
        [llength $body] [llength $wiring] [expr {($total - $dropped) * 1e15}] [expr {$dropped * 1e15}]]
