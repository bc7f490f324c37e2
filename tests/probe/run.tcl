#!/usr/bin/env tclsh
#-----------------------------------------------------------------------
# run.tcl  tests of the shaper probe copy
#-----------------------------------------------------------------------
set root    [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root scripts textfile.tcl]
set cases   [file join $root tests cases probe]
set script  [file join $root scripts probe_copy.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] probe_test.[pid]]
file mkdir $scratch
set passed 0
set failed 0

proc result {name problem} {
  if {$problem eq ""} {
    incr ::passed
    puts "pass $name"
  } else {
    incr ::failed
    puts "FAIL $name: $problem"
  }
}

proc copy {name extracted} {
  set output [file join $::scratch $name.spice]
  set code [catch {exec tclsh $::script [file join $::cases schematic.spice] \
                     [file join $::cases $extracted] $output 2>@1} message]
  return [list $code $output $message]
}

# known copy
lassign [copy known extracted.spice] code output message
set problem ""
if {$code} {
  set problem "failed: $message"
} else {
  set text [read_text $output]
  if {![regexp -line {^\.subckt shaper_probe inp inn outp outn vb_p vdd vss$} $text]} {
    set problem "no shaper_probe header"
  } elseif {[regexp -line -nocase {^cw[pn]_} $text]} {
    set problem "wire estimates kept"
  } elseif {![regexp -line {^VLOOP1 tri s 0$} $text]} {
    set problem "loop probe lost"
  } elseif {![regexp -line {^cwx\d+ outp vss 2\.5e-14$} $text]
            || ![regexp -line {^cwx\d+ outn outp 1e-15$} $text]
            || ![regexp -line {^cwx\d+ s vss 3e-15$} $text]} {
    set problem "extracted capacitors missing or changed"
  } elseif {[string first net_1_2 $text] >= 0} {
    set problem "capacitor on an unnamed net kept"
  } elseif {![regexp {29 fF of wiring \(0 fF left out\)} $message]} {
    set problem "wrong totals: $message"
  }
}
result known $problem

# failures
foreach {name extracted} {
  unnamed  extracted_unnamed.spice
  garbled  extracted_garbled.spice
  missing  no_such_file.spice
} {
  lassign [copy $name $extracted] code output message
  result $name [expr {$code ? "" : "passed where it must fail"}]
}

file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
