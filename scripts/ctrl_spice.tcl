#!/usr/bin/env tclsh
# ============================================================================
# ctrl_spice.tcl : synthesised netlist to SPICE of kit cells
# ============================================================================
#
# tclsh scripts/ctrl_spice.tcl ?-netlist file? ?-kit file? ?-out file?
#                              ?-top name? ?-ports {names}?
#
# Pins are written in the order of each cell's .subckt line in the kit file,
# because Yosys's write_spice guesses that order and drops the supplies.

# ----------------------------------------------------------------------------
# Options
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] textfile.tcl]

set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]

array set option [list \
  -netlist build/ctrl/ctrl_synth.v \
  -kit     $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice \
  -out     build/spice/ctrl.spice \
  -top     ctrl \
  -ports   {hit clk rst_n enable mode_1 mode_0 dead_2 dead_1 dead_0 out} \
]

set supply_map {VPWR vddd VPB vddd VGND vss VNB vss}
set supplies   {vddd vss}

proc fail {message} {
  global option
  if {[info exists option(-out)] && [file exists $option(-out)]} {
    file delete $option(-out)
  }
  puts stderr "ctrl_spice: error: $message"
  exit 1
}

if {[llength $argv] % 2} {
  fail "options come in pairs: $argv"
}
foreach {name value} $argv {
  if {![info exists option($name)]} {
    fail "unknown option $name"
  }
  set option($name) $value
}

foreach key {-netlist -kit} {
  if {![file isfile $option($key)] || ![file readable $option($key)]} {
    fail "cannot read $key file $option($key)"
  }
}


# ----------------------------------------------------------------------------
# Kit cell pin order
# ----------------------------------------------------------------------------

set kit_lines {}
foreach line [split [read_text $option(-kit)] "\n"] {
  if {[string match "+*" $line] && [llength $kit_lines]} {
    lset kit_lines end "[lindex $kit_lines end] [string range $line 1 end]"
  } else {
    lappend kit_lines $line
  }
}

array set kit_pins {}
foreach line $kit_lines {
  if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
    set kit_pins($cell) [regexp -all -inline {\S+} $pins]
  }
}
if {![array size kit_pins]} {
  fail "no .subckt lines in $option(-kit)"
}

# ----------------------------------------------------------------------------
# Verilog statements
# ----------------------------------------------------------------------------

# Comments are blanked with their newlines kept, so line numbers stay exact.
set stripped {}
set raw [read_text $option(-netlist)]
set position 0
while {[regexp -indices -start $position {/\*.*?\*/} $raw span]} {
  lassign $span first last
  append stripped [string range $raw $position [expr {$first - 1}]]
  append stripped [regsub -all {[^\n]} [string range $raw $first $last] { }]
  set position [expr {$last + 1}]
}
append stripped [string range $raw $position end]
set text [regsub -all -line {//.*$} $stripped {}]

set identifier {(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)}
set reference  "($identifier)\\s*(?:\\\[\\s*(\\d+)\\s*\\\])?"
set range      {\[\s*(\d+)\s*:\s*(\d+)\s*\]}

set statements {}
set line_number 1
set ended 0
foreach chunk [split $text ";"] {
  set start $line_number
  incr line_number [regexp -all {\n} $chunk]
  set leading [regexp -inline {^\s*} $chunk]
  incr start [regexp -all {\n} $leading]
  set body [string trim $chunk]
  if {[regexp {^endmodule\M\s*(.*)$} $body -> rest]} {
    set ended 1
    if {[string length $rest]} {
      fail "line $start: only one module is supported, found more after endmodule"
    }
    continue
  }
  if {$body eq ""} continue
  if {$ended} {
    fail "line $start: text after endmodule: [string range $body 0 60]"
  }
  lappend statements [list $start $body]
}
if {!$ended} {
  fail "no endmodule in $option(-netlist)"
}

proc parse_reference {text line} {
  global reference
  set text [string trim $text]
  if {[regexp {^\d+'[bdhBDH]} $text]} {
    fail "line $line: constant $text, map constants to sky130_fd_sc_hd__conb_1 in synthesis"
  }
  if {![regexp "^$reference\$" $text -> name index]} {
    fail "line $line: cannot read net reference '$text'"
  }
  return [list $name $index]
}

set module_name  {}
set module_ports {}
array set width  {}
array set lsb    {}
array set msb    {}
array set direction {}
set assigns   {}
set instances {}

foreach statement $statements {
  lassign $statement line body
  set body [regsub -all {\s+} $body { }]

  if {[regexp "^module ($identifier) ?\\((.*)\\)\$" $body -> name ports]} {
    if {$module_name ne ""} {
      fail "line $line: only one module is supported"
    }
    set module_name $name
    foreach port [split $ports ,] {
      set port [string trim $port]
      if {![regexp "^$identifier\$" $port]} {
        fail "line $line: cannot read port '$port'"
      }
      lappend module_ports $port
    }

  } elseif {[regexp "^(input|output|inout|wire)(?: $range)? (.*)\$" $body -> kind high low names]} {
    foreach name [split $names ,] {
      set name [string trim $name]
      if {![regexp "^$identifier\$" $name]} {
        fail "line $line: cannot read declaration of '$name'"
      }
      if {$high eq ""} {
        set msb($name) {}
        set lsb($name) {}
      } else {
        set msb($name) $high
        set lsb($name) $low
      }
      if {$kind ne "wire"} {
        set direction($name) $kind
      }
    }

  } elseif {[regexp {^assign (.+?) = (.+)$} $body -> left right]} {
    lappend assigns [list $line [parse_reference $left $line] [parse_reference $right $line]]

  } elseif {[regexp "^($identifier) ($identifier) ?\\((.*)\\)\$" $body -> cell name pins]} {
    set connections {}
    foreach pin [split $pins ,] {
      set pin [string trim $pin]
      if {![regexp {^\.([A-Za-z_][A-Za-z0-9_]*) ?\((.*)\)$} $pin -> pin_name net]} {
        fail "line $line: cannot read connection '$pin' of $name"
      }
      set net [string trim $net]
      if {$net eq ""} {
        fail "line $line: pin $pin_name of $name ($cell) is left unconnected"
      }
      lappend connections $pin_name [parse_reference $net $line]
    }
    lappend instances [list $line $cell $name $connections]

  } else {
    fail "line $line: cannot parse statement: [string range $body 0 80]"
  }
}

if {$module_name ne $option(-top)} {
  fail "netlist module is '$module_name', expected '$option(-top)'"
}

# ----------------------------------------------------------------------------
# Net names
# ----------------------------------------------------------------------------

proc spice_name {name index} {
  set name [regsub {^\\} $name {}]
  if {$index ne ""} {
    append name _$index
  }
  return [regsub -all {[^A-Za-z0-9_]} $name _]
}

proc net_key {reference line} {
  global msb lsb
  lassign $reference name index
  if {![info exists msb($name)]} {
    fail "line $line: net $name is not declared"
  }
  if {$msb($name) eq ""} {
    if {$index ne ""} {
      fail "line $line: index on scalar net $name"
    }
  } else {
    if {$index eq ""} {
      fail "line $line: whole bus $name on a single pin"
    }
    set low  [expr {min($msb($name), $lsb($name))}]
    set high [expr {max($msb($name), $lsb($name))}]
    if {$index < $low || $index > $high} {
      fail "line $line: $name\[$index\] is outside its range"
    }
  }
  return [spice_name $name $index]
}

# Port bits, most significant first
set port_bits {}
foreach port $module_ports {
  if {![info exists direction($port)]} {
    fail "port $port has no direction"
  }
  if {$msb($port) eq ""} {
    lappend port_bits [spice_name $port {}]
  } else {
    set step [expr {$msb($port) >= $lsb($port) ? -1 : 1}]
    for {set bit $msb($port)} {1} {incr bit $step} {
      lappend port_bits [spice_name $port $bit]
      if {$bit == $lsb($port)} break
    }
  }
}
if {[lsort $port_bits] ne [lsort $option(-ports)]} {
  fail "module ports {$port_bits} do not match the subcircuit ports {$option(-ports)}"
}
foreach supply $supplies {
  if {$supply in $port_bits} {
    fail "port $supply clashes with a supply name"
  }
}

# Declared bits must map to distinct SPICE names
array set origin {}
foreach name [array names msb] {
  if {$msb($name) eq ""} {
    set bits [list [list $name {}]]
  } else {
    set bits {}
    set low  [expr {min($msb($name), $lsb($name))}]
    set high [expr {max($msb($name), $lsb($name))}]
    for {set bit $low} {$bit <= $high} {incr bit} {
      lappend bits [list $name $bit]
    }
  }
  foreach bit $bits {
    set key [spice_name {*}$bit]
    if {[info exists origin($key)] && $origin($key) ne $bit} {
      fail "nets $origin($key) and $bit both map to $key"
    }
    if {$key in $supplies} {
      fail "net $bit clashes with a supply name"
    }
    set origin($key) $bit
  }
}

# Assign aliases, merged onto the port name where there is one
array set parent {}
proc find {key} {
  global parent
  while {[info exists parent($key)]} {
    set key $parent($key)
  }
  return $key
}

foreach assign $assigns {
  lassign $assign line left right
  set a [find [net_key $left $line]]
  set b [find [net_key $right $line]]
  if {$a eq $b} continue
  set a_port [expr {$a in $port_bits}]
  set b_port [expr {$b in $port_bits}]
  if {$a_port && $b_port} {
    fail "line $line: assign shorts ports $a and $b"
  }
  if {$a_port} {
    set parent($b) $a
  } else {
    set parent($a) $b
  }
}

# ----------------------------------------------------------------------------
# Instances
# ----------------------------------------------------------------------------

set body_lines {}
array set used_names {}
foreach instance $instances {
  lassign $instance line cell name connections
  if {![info exists kit_pins($cell)]} {
    fail "line $line: cell $cell of $name is not in the kit file $option(-kit)"
  }
  array unset connected
  array set connected {}
  foreach {pin reference} $connections {
    if {[info exists connected($pin)]} {
      fail "line $line: pin $pin of $name is connected twice"
    }
    if {$pin ni $kit_pins($cell)} {
      fail "line $line: $cell has no pin $pin"
    }
    if {[dict exists $supply_map $pin]} {
      fail "line $line: supply pin $pin of $name is connected in the netlist"
    }
    set connected($pin) [find [net_key $reference $line]]
  }

  set nets {}
  foreach pin $kit_pins($cell) {
    if {[dict exists $supply_map $pin]} {
      lappend nets [dict get $supply_map $pin]
    } elseif {[info exists connected($pin)]} {
      lappend nets $connected($pin)
    } else {
      fail "line $line: pin $pin of $name ($cell) is left unconnected"
    }
  }

  set instance_name X[spice_name $name {}]
  if {[info exists used_names($instance_name)]} {
    fail "line $line: instance name $instance_name is used twice"
  }
  set used_names($instance_name) 1
  lappend body_lines "$instance_name [join $nets { }] $cell"
}
if {![llength $body_lines]} {
  fail "no cell instances in $option(-netlist)"
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

set ports [concat $option(-ports) $supplies]
file mkdir [file dirname $option(-out)]
set partial $option(-out).partial
set channel [open $partial w]
puts $channel "* $option(-top) as sky130_fd_sc_hd cells, written from [file tail $option(-netlist)]"
puts $channel "* The kit cell library is included by the calling deck."
puts $channel ""
puts $channel ".subckt $option(-top) [join $ports { }]"
foreach line $body_lines {
  puts $channel $line
}
puts $channel ".ends $option(-top)"
close $channel
file rename -force $partial $option(-out)
puts "ctrl_spice: wrote $option(-out) ([llength $body_lines] cells)"
