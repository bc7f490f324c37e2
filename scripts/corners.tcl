#!/usr/bin/env tclsh
#-----------------------------------------------------------------------
# corners.tcl  crossing sweep results to doc/corners.rst
#-----------------------------------------------------------------------
# Any input that is missing or cannot be read stops the script with a
# non-zero exit and writes nothing. A row that a corner misses, or whose
# figure its bench did not print, is a result and goes into the page.

if {[llength $argv] == 2 && [lindex $argv 0] eq "list"} {
  set config [lindex $argv 1]
} elseif {[llength $argv] == 3} {
  lassign $argv config results doc
} else {
  puts stderr "usage: corners.tcl CONFIG RESULTS DOC"
  puts stderr "       corners.tcl list CONFIG"
  exit 2
}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts textfile.tcl]

# printed figures that no row reads, shown beside the rows
set extras {
  startup  ref_live_ua      "Bias reference current"               uA
  startup  pre_live_ma      "Preamplifier supply current"           mA
  overload supply_ma        "Front-end supply current"              mA
  loops    gm_bias_db       "Bias loop gain margin"                 dB
  overload error_other_pct  "Overload error, other polarity"        %
  psrr     zin_ohm          "Input impedance at 10 MHz"             Ohm
}

proc fail {message} {
  puts stderr "corners.tcl: $message"
  exit 1
}

proc number {text} {
  expr {[string is double -strict $text] && ![regexp -nocase {nan|inf} $text]}
}

#-----------------------------------------------------------------------
# Configuration
#-----------------------------------------------------------------------
# Only the subset of TOML that the configurations use: include, and
# [[corner]] and [[spec]] tables of plain keys.
proc toml_value {text} {
  set text [string trim $text]
  if {[regexp {^"(.*)"$} $text -> inner]} {
    return $inner
  }
  if {[regexp {^\[(.*)\]$} $text -> inner]} {
    return [lmap item [split $inner ,] {string trim [string trim $item] {"}}]
  }
  return $text
}

proc read_config {path tables} {
  upvar $tables found
  if {![file readable $path]} {
    fail "cannot read $path"
  }
  set current {}
  foreach line [split [read_text $path] \n] {
    set line [string trim [regsub {\s#.*$|^#.*$} $line {}]]
    if {$line eq ""} continue
    if {[regexp {^\[\[(\w+)\]\]$} $line -> kind]} {
      set current $kind
      lappend found($kind) [dict create]
    } elseif {[regexp {^\[(\w+)\]$} $line]} {
      set current {}
    } elseif {[regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
      if {$current eq "" && $key eq "include"} {
        read_config [file join $::root [toml_value $value]] found
      } elseif {$current ne ""} {
        set last [lindex $found($current) end]
        dict set last $key [toml_value $value]
        lset found($current) end $last
      }
    } else {
      fail "$path: cannot read the line '$line'"
    }
  }
}

array set tables {corner {} spec {} bench {}}
read_config $config tables
set corners $tables(corner)
if {[llength $corners] == 0} {
  fail "$config names no corner"
}
set benches [lmap entry $tables(bench) {dict get $entry name}]

# one line per corner, for the sweep's runs
if {![info exists results]} {
  foreach entry $corners {
    puts "[dict get $entry name] [dict get $entry vdd] [dict get $entry temp]"
  }
  exit 0
}

# Rows that hold at every corner on a bench of this sweep. Rows held to
# named corners and stretch rows stay out.
set rows {}
foreach entry $tables(spec) {
  lassign [split [dict get $entry figure] .] bench
  if {$bench ni $benches} continue
  if {[dict exists $entry corners] || [dict exists $entry stretch]} continue
  foreach key {min max} {
    if {[dict exists $entry $key] && ![number [dict get $entry $key]]} {
      fail "row [dict get $entry name] has a $key that is not a number"
    }
  }
  lappend rows $entry
}

#-----------------------------------------------------------------------
# Results
#-----------------------------------------------------------------------
set wall_path [file join $results wall_s]
if {![file readable $wall_path]} {
  fail "no wall time in $wall_path"
}
set wall [string trim [read_text $wall_path]]
if {![string is integer -strict $wall]} {
  fail "$wall_path holds '$wall', not a number of seconds"
}

# value(CORNER,ROW) from values.csv, printed(CORNER,BENCH.NAME) from logs
foreach entry $corners {
  set corner [dict get $entry name]
  set csv [file join $results $corner spec values.csv]
  if {![file readable $csv]} {
    fail "no values.csv for $corner ($csv)"
  }
  set lines [split [string trim [read_text $csv]] \n]
  if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
    fail "$csv does not start with signoff's header"
  }
  foreach line [lrange $lines 1 end] {
    lassign [split $line ,] row where text
    if {[llength [split $line ,]] != 5 || ![number $text]} {
      fail "$csv: cannot read '$line'"
    }
    if {[info exists value($corner,$row)]} {
      fail "$csv holds $row twice"
    }
    set value($corner,$row) $text
  }

  foreach bench $benches {
    set logs [glob -nocomplain [file join $results $corner spec $bench * run.log]]
    if {[llength $logs] != 1} {
      fail "expected one run.log of $bench at $corner, found [llength $logs]"
    }
    foreach {line name text} [regexp -all -line -inline \
        {^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$} [read_text [lindex $logs 0]]] {
      if {[number $text]} {
        set printed($corner,$bench.$name) $text
      }
    }
  }
}

#-----------------------------------------------------------------------
# Judgement
#-----------------------------------------------------------------------
proc show {number} {
  if {$number eq ""} {
    return "--"
  }
  return [format %.4g $number]
}

proc limit_text {entry} {
  set unit [expr {[dict exists $entry unit] ? " [dict get $entry unit]" : ""}]
  set parts {}
  if {[dict exists $entry min]} {
    lappend parts "at least [dict get $entry min]$unit"
  }
  if {[dict exists $entry max]} {
    lappend parts "at most [dict get $entry max]$unit"
  }
  return [join $parts ", "]
}

# distance inside the nearer limit, negative outside it
proc margin {entry number} {
  set margins {}
  if {[dict exists $entry min]} {
    lappend margins [expr {$number - [dict get $entry min]}]
  }
  if {[dict exists $entry max]} {
    lappend margins [expr {[dict get $entry max] - $number}]
  }
  return [tcl::mathfunc::min {*}$margins]
}

set misses {}
foreach entry $rows {
  set row [dict get $entry name]
  set unit [expr {[dict exists $entry unit] ? " [dict get $entry unit]" : ""}]
  set worst($row) {}
  foreach corner_entry $corners {
    set corner [dict get $corner_entry name]
    if {![info exists value($corner,$row)]} {
      lappend misses "$row has no figure at $corner, because its bench printed none."
      set worst($row) [list {} $corner]
      continue
    }
    set number $value($corner,$row)
    set room [margin $entry $number]
    if {$room < 0} {
      set side [expr {[dict exists $entry min] && $number < [dict get $entry min] \
                      ? "below the least of [dict get $entry min]" \
                      : "above the most of [dict get $entry max]"}]
      lappend misses "$row is [show $number]$unit at $corner, $side$unit."
    }
    lassign $worst($row) worst_value
    if {[llength $worst($row)] == 0 || ($worst_value ne "" && $room < [margin $entry $worst_value])} {
      set worst($row) [list $number $corner]
    }
    if {![info exists least($row)] || $number < [lindex $least($row) 0]} {
      set least($row) [list $number $corner]
    }
    if {![info exists greatest($row)] || $number > [lindex $greatest($row) 0]} {
      set greatest($row) [list $number $corner]
    }
  }
}

foreach {bench name label unit} $extras {
  if {$bench ni $benches} continue
  foreach corner_entry $corners {
    set corner [dict get $corner_entry name]
    if {![info exists printed($corner,$bench.$name)]} {
      lappend misses "$bench.$name has no figure at $corner, because its bench printed none."
    }
  }
}

#-----------------------------------------------------------------------
# Page
#-----------------------------------------------------------------------
proc table {title header body} {
  set text ".. list-table:: $title\n   :header-rows: 1\n\n"
  foreach line [concat [list $header] $body] {
    set first 1
    foreach cell $line {
      append text [expr {$first ? "   * - " : "     - "}] $cell \n
      set first 0
    }
  }
  return $text\n
}

set page ".. Generated by scripts/corners.tcl from the run of 'make corners'.\n"
append page ".. Do not edit, run 'make corners' again.\n\n"
append page "Crossing sweep of the channel\n"
append page "=============================\n\n"
append page "The channel's transistor rows were run at the [llength $corners] corners of\n"
append page "$config, one 'signoff sim' run a corner, on the extracted shaper and\n"
append page "the other blocks' schematics, as the configuration lists them. The run\n"
append page "took $wall s of wall time. This\n"
append page "page is generated by 'make corners', which CI does not run.\n\n"

append page "1. Corners\n----------\n\n"
append page "Each corner sets the process, supply, temperature and passives as listed.\n\n"
set body {}
foreach entry $corners {
  set passives [expr {[dict exists $entry res] ? [dict get $entry res] : "typical"}]
  lappend body [list [dict get $entry name] [dict get $entry process] \
                  [dict get $entry vdd] [dict get $entry temp] $passives]
}
append page [table "Corners" {Corner Process "Supply (V)" "Temperature (C)" Passives} $body]

append page "2. Rows\n-------\n\n"
append page "The worst value of each row over the corners is listed against its limit.\n\n"
set body {}
foreach entry $rows {
  set row [dict get $entry name]
  lassign $worst($row) number corner
  lappend body [list $row [limit_text $entry] [show $number] $corner]
}
append page [table "Worst value of each row" {Row Limit Worst Corner} $body]

append page "The least and greatest figure of each row, and where each stands, are\n"
append page "listed below.\n\n"
set body {}
foreach entry $rows {
  set row [dict get $entry name]
  set line [list $row]
  foreach end {least greatest} {
    if {[info exists ${end}($row)]} {
      lassign [set ${end}($row)] number corner
      lappend line [show $number] $corner
    } else {
      lappend line -- --
    }
  }
  lappend body $line
}
append page [table "Spread of each row" {Row Least Corner Greatest Corner} $body]

append page "Every row's figure at every corner follows. A corner that misses a\n"
append page "row is marked with an asterisk.\n\n"
set header [concat Corner [lmap entry $rows {
  set label [dict get $entry name]
  if {[dict exists $entry unit]} {append label " ([dict get $entry unit])"}
  set label
}]]
set body {}
foreach corner_entry $corners {
  set corner [dict get $corner_entry name]
  set line [list $corner]
  foreach entry $rows {
    set row [dict get $entry name]
    if {![info exists value($corner,$row)]} {
      lappend line "--*"
    } else {
      set mark [expr {[margin $entry $value($corner,$row)] < 0 ? "*" : ""}]
      lappend line "[show $value($corner,$row)]$mark"
    }
  }
  lappend body $line
}
append page [table "Rows at every corner" $header $body]

append page "3. Currents and other figures\n-----------------------------\n\n"
append page "The benches print these figures beside their rows. No row judges them.\n\n"
set header [list Corner]
foreach {bench name label unit} $extras {
  lappend header "$label ($unit)"
}
set body {}
foreach corner_entry $corners {
  set corner [dict get $corner_entry name]
  set line [list $corner]
  foreach {bench name label unit} $extras {
    set key $corner,$bench.$name
    lappend line [show [expr {[info exists printed($key)] ? $printed($key) : ""}]]
  }
  lappend body $line
}
append page [table "Printed figures at every corner" $header $body]

append page "The spread of each over the corners is given below.\n\n"
set body {}
foreach {bench name label unit} $extras {
  set found {}
  foreach corner_entry $corners {
    set key [dict get $corner_entry name],$bench.$name
    if {[info exists printed($key)]} {
      lappend found $printed($key)
    }
  }
  if {[llength $found] == 0} {
    lappend body [list $label -- -- $unit]
  } else {
    lappend body [list $label [show [tcl::mathfunc::min {*}$found]] \
                    [show [tcl::mathfunc::max {*}$found]] $unit]
  }
}
append page [table "Spread over the corners" {Figure Least Greatest Unit} $body]

append page "4. Misses\n---------\n\n"
if {[llength $misses] == 0} {
  append page "Every row is met at every corner.\n"
} else {
  append page "[llength $misses] figures miss their limits or were not printed.\n\n"
  foreach miss $misses {
    append page "- $miss\n"
  }
}

file mkdir [file dirname $doc]
write_text $doc $page
puts "corners.tcl: wrote $doc ([llength $corners] corners, [llength $misses] misses)"
