#!/usr/bin/env tclsh
# ============================================================================
# run.tcl : tests of scripts/ctrl_spice.tcl
# ============================================================================
#
# tclsh tests/spice_writer/run.tcl

set root    [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root scripts textfile.tcl]
set writer  [file join $root scripts ctrl_spice.tcl]
set small   [file join $root tests cases spice_writer_small.v]
set pdk     [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set kit     $pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
                       spice_writer_test.[pid]]
file mkdir $scratch

set small_ports {clk rst_n data_1 data_0 q}
source [file join [file dirname [info script]] .. check.tcl]



# Runs the writer and returns {exit_code output}
proc run_writer {args} {
  global writer
  set code [catch {exec [info nameofexecutable] $writer {*}$args 2>@1} output options]
  if {$code == 0} {
    return [list 0 $output]
  }
  set status [lindex [dict get $options -errorcode] 0]
  if {$status eq "CHILDSTATUS"} {
    return [list [lindex [dict get $options -errorcode] 2] $output]
  }
  return [list 255 $output]
}

# Kit pin order, read here independently of the writer
proc kit_order {cell} {
  global kit
  set text [regsub -all {\n\+} [read_text $kit] { }]
  foreach line [split $text "\n"] {
    if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $line -> pins]} {
      return [regexp -all -inline {\S+} $pins]
    }
  }
  error "cell $cell not in kit file"
}

# Compares a written instance line with the kit order, pin by pin.
# Returns the list of mismatching pins.
proc compare_instance {line cell connection} {
  set fields [regexp -all -inline {\S+} $line]
  set nets [lrange $fields 1 end-1]
  set pins [kit_order $cell]
  set bad {}
  if {[lindex $fields end] ne $cell} {
    lappend bad cell
  }
  if {[llength $nets] != [llength $pins]} {
    lappend bad count
    return $bad
  }
  foreach pin $pins net $nets {
    if {![dict exists $connection $pin] || [dict get $connection $pin] ne $net} {
      lappend bad $pin
    }
  }
  return $bad
}

proc instance_line {text name} {
  foreach line [split $text "\n"] {
    if {[lindex $line 0] eq $name} {
      return $line
    }
  }
  return {}
}

set supplies {VPWR vddd VPB vddd VGND vss VNB vss}
set expected [dict create \
  Xu_nand [list sky130_fd_sc_hd__nand2_1 [dict merge $supplies {A data_1 B data_0 Y nand_out}]] \
  Xu_inv  [list sky130_fd_sc_hd__inv_1   [dict merge $supplies {A nand_out Y inv_out}]] \
  Xu_flop [list sky130_fd_sc_hd__dfrtp_1 [dict merge $supplies {CLK clk D inv_out RESET_B rst_n Q q}]] \
]

# ----------------------------------------------------------------------------
# Small netlist, pin by pin
# ----------------------------------------------------------------------------

set out [file join $scratch small.spice]
lassign [run_writer -netlist $small -top spice_writer_small -ports $small_ports -out $out] \
  code message
check [expr {$code == 0}] "small netlist: writer exit $code: $message"
set written [expr {[file exists $out] ? [read_text $out] : ""}]

set header [lindex [regexp -inline -line {^\.subckt .*$} $written] 0]
check [expr {$header eq ".subckt spice_writer_small clk rst_n data_1 data_0 q vddd vss"}] \
  "small netlist: subckt line '$header'"
check [regexp -line {^\.ends} $written] "small netlist: no .ends"
check [expr {![regexp -nocase {\.include|\.lib} $written]}] \
  "small netlist: kit library included in the subcircuit"
check [expr {[regexp -all -line {^X} $written] == 3}] "small netlist: not three instances"

dict for {name entry} $expected {
  lassign $entry cell connection
  set line [instance_line $written $name]
  check [expr {$line ne ""}] "small netlist: $name missing"
  if {$line eq ""} continue
  set nets [lrange [regexp -all -inline {\S+} $line] 1 end-1]
  foreach pin [kit_order $cell] net $nets {
    check [expr {[dict exists $connection $pin] && [dict get $connection $pin] eq $net}] \
      "small netlist: $name pin $pin written as '$net'"
  }
  check [expr {[lindex $line end] eq $cell}] "small netlist: $name cell '[lindex $line end]'"
}

# ----------------------------------------------------------------------------
# Swapped pin order is caught
# ----------------------------------------------------------------------------

# The flop's kit order is CLK D RESET_B VGND VNB VPB VPWR Q, so a swap of D
# and CLK keeps the pin count and changes only their positions.
lassign [dict get $expected Xu_flop] cell connection
set good    "Xu_flop clk inv_out rst_n vss vss vddd vddd q $cell"
set swapped "Xu_flop inv_out clk rst_n vss vss vddd vddd q $cell"
check [expr {[compare_instance $good $cell $connection] eq {}}] \
  "swapped order: hand-made correct line rejected"
check [expr {[lsort [compare_instance $swapped $cell $connection]] eq {CLK D}}] \
  "swapped order: exchange of CLK and D not caught"
set supply_swapped "Xu_flop clk inv_out rst_n vddd vss vss vddd q $cell"
check [expr {[lsort [compare_instance $supply_swapped $cell $connection]] eq {VGND VPB}}] \
  "swapped order: exchange of VGND and VPB not caught"
set line [instance_line $written Xu_flop]
check [expr {$line eq $good}] "swapped order: written flop line '$line'"

# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

proc expect_failure {label pattern args} {
  global scratch
  set out [file join $scratch failure.spice]
  write_text $out "stale\n"
  lassign [run_writer {*}$args -out $out] code message
  check [expr {$code != 0}] "$label: writer exited 0"
  check [regexp -nocase -- $pattern $message] "$label: message '$message'"
  check [expr {![file exists $out]}] "$label: output file left behind"
}

set small_text [read_text $small]
set common [list -top spice_writer_small -ports $small_ports]

expect_failure "missing netlist" {cannot read -netlist} \
  -netlist [file join $scratch no_such_file.v] {*}$common

expect_failure "missing kit file" {cannot read -kit} \
  -netlist $small -kit [file join $scratch nokit.spice] {*}$common

set path [file join $scratch garbled.v]
write_text $path [regsub {  wire inv_out;} $small_text "  wire inv_out;\n  this is not verilog ;"]
expect_failure "garbled line" {line 16: cannot parse} -netlist $path {*}$common

set path [file join $scratch truncated.v]
write_text $path [string range $small_text 0 [string first "  sky130_fd_sc_hd__inv_1" $small_text]]
expect_failure "truncated netlist" {cannot parse|endmodule} -netlist $path {*}$common

set path [file join $scratch unknown_cell.v]
write_text $path [regsub {sky130_fd_sc_hd__inv_1} $small_text {sky130_fd_sc_hd__nokit_1}]
expect_failure "cell not in kit" {not in the kit file} -netlist $path {*}$common

set path [file join $scratch open_pin.v]
write_text $path [regsub {\n    \.B\(data\[0\]\),} $small_text {}]
expect_failure "kit pin left out" {pin B of u_nand .* unconnected} -netlist $path {*}$common

set path [file join $scratch empty_pin.v]
write_text $path [regsub {\.B\(data\[0\]\)} $small_text {.B()}]
expect_failure "kit pin left empty" {pin B of u_nand .* unconnected} -netlist $path {*}$common

set path [file join $scratch constant.v]
write_text $path [regsub {\.B\(data\[0\]\)} $small_text {.B(1'b1)}]
expect_failure "constant on a pin" {constant} -netlist $path {*}$common

set path [file join $scratch bad_pin.v]
write_text $path [regsub {\.B\(data\[0\]\)} $small_text {.C(data[0])}]
expect_failure "pin not on the kit cell" {has no pin C} -netlist $path {*}$common

expect_failure "port list mismatch" {do not match} \
  -netlist $small -top spice_writer_small -ports {clk rst_n data_0 data_1}

# ----------------------------------------------------------------------------
# Result
# ----------------------------------------------------------------------------

file delete -force $scratch
report
