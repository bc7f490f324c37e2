# ============================================================================
# synth_ctrl.tcl : synthesis of ctrl to sky130_fd_sc_hd
# ============================================================================
#
# Run from the repository root: yosys -c scripts/synth_ctrl.tcl
# TMPDIR must be short (for example /tmp), or abc can hang.
# SYNTH_SOURCE, SYNTH_TOP and SYNTH_FOLDER point it at another design.

yosys -import

proc setting {name default} {
  expr {[info exists ::env($name)] && $::env($name) ne "" ? $::env($name) : $default}
}

set pdk_root [setting PDK_ROOT /opt/pdk]
set liberty  $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set source   [setting SYNTH_SOURCE rtl/ctrl.sv]
set top      [setting SYNTH_TOP ctrl]
set folder   [setting SYNTH_FOLDER build/ctrl]
set netlist  $folder/${top}_synth.v
set partial  $netlist.partial

foreach path [list $liberty $source] {
  if {![file readable $path]} {
    puts stderr "synth_ctrl: cannot read $path"
    exit 1
  }
}
file mkdir $folder
file delete -force $netlist $partial

# Cells kept out of mapping. Power-gating and probe cells carry extra supply
# pins, and two-output flops would leave Q_N open in the SPICE netlist.
set dont_use {
  *lpflow* *probe* *clkdly* *dlygate* *dlymetal*
  *dfbb* *dfrbp* *dfsbp* *dfxbp* *sdf* *sedf* *edf* *dl*
}
set dont_use_args {}
foreach pattern $dont_use {
  lappend dont_use_args -dont_use $pattern
}

# ----------------------------------------------------------------------------
# Elaboration and generic synthesis
# ----------------------------------------------------------------------------

read_slang $source
hierarchy -check -top $top
synth -top $top -flatten
opt_clean -purge

select -assert-none t:\$dlatch t:\$adlatch t:\$dlatchsr t:\$_DLATCH_* t:\$_DLATCHSR_*
check -assert

# ----------------------------------------------------------------------------
# Technology mapping
# ----------------------------------------------------------------------------

dfflibmap -liberty $liberty {*}$dont_use_args
abc -liberty $liberty {*}$dont_use_args
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# ----------------------------------------------------------------------------
# Netlist checks
# ----------------------------------------------------------------------------

read_liberty -lib $liberty
check -assert
select -assert-none t:* t:sky130_fd_sc_hd__* %d
select -assert-none t:sky130_fd_sc_hd__dl*
tee -o $folder/${top}_synth_stat.txt stat -liberty $liberty

write_verilog -noattr -noexpr -nohex -nodec $partial

# ----------------------------------------------------------------------------
# Loop check
# ----------------------------------------------------------------------------

# Yosys's check sees no arc through the reset pin of a mapped flop, so loops
# are found by OpenSTA on the Liberty arcs. Its preset and clear arcs are off
# by default and must be enabled, or a loop through RESET_B goes unseen.
set loop_template {
  set sta_preset_clear_arcs_enabled 1
  read_liberty @LIBERTY@
  read_verilog @NETLIST@
  link_design @TOP@
  puts "loop_check: cells = [llength [get_cells *]]"

  sta::redirect_string_begin
  sta::report_loops
  set report [sta::redirect_string_end]

  # One paragraph of pins a loop
  set loops  0
  set inside 0
  foreach line [split $report "\n"] {
    if {[string trim $line] eq ""} {
      set inside 0
    } elseif {!$inside} {
      incr loops
      set inside 1
    }
  }
  puts $report
  puts "loop_check: loops = $loops"
}
set loop_script $folder/${top}_loops.tcl
set channel [open $loop_script w]
puts $channel [string map [list @LIBERTY@ [list $liberty] @NETLIST@ [list $partial] \
                                @TOP@ [list $top]] $loop_template]
close $channel

proc loop_failure {message} {
  global partial
  file delete -force $partial
  puts stderr "synth_ctrl: loop check failed: $message"
  exit 1
}

if {[catch {exec sta -no_init -exit $loop_script 2>@1} output]} {
  loop_failure "sta did not finish: $output"
}
if {![regexp -line {^loop_check: cells = (\d+)$} $output -> cells] || $cells == 0} {
  loop_failure "sta read no cells from $partial:\n$output"
}
if {![regexp -line {^loop_check: loops = (\d+)$} $output -> loops]} {
  loop_failure "no loop count from sta:\n$output"
}
if {$loops != 0} {
  loop_failure "$loops loops in $top, pins in order:\n$output"
}
puts "synth_ctrl: loop check passed, $cells cells and no loop in $top"

file rename -force $partial $netlist
