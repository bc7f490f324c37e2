# ============================================================================
# synth_ctrl.tcl : synthesis of ctrl to sky130_fd_sc_hd
# ============================================================================
#
# Run from the repository root: yosys -c scripts/synth_ctrl.tcl
# TMPDIR must be short (for example /tmp), or abc can hang.

yosys -import

set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set liberty  $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set source   rtl/ctrl.sv
set netlist  build/ctrl/ctrl_synth.v

foreach path [list $liberty $source] {
  if {![file readable $path]} {
    puts stderr "synth_ctrl: cannot read $path"
    exit 1
  }
}
file mkdir [file dirname $netlist]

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
hierarchy -check -top ctrl
# synth's own check reports the clear handshake as a loop through the
# reset-to-Q arcs of the coarse flops. Every such loop passes a flop, and the
# checks below run on the mapped netlist.
synth -top ctrl -flatten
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
tee -o build/ctrl/ctrl_synth_stat.txt stat -liberty $liberty

write_verilog -noattr -noexpr -nohex -nodec $netlist
