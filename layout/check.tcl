#-----------------------------------------------------------------------
# check.tcl  Magic DRC and extraction of the drawn shaper
#-----------------------------------------------------------------------
# Run from build/layout after shaper.tcl. Writes drc.txt, shaper.spice
# (devices only, for netgen) and shaper_c.spice (with capacitance).

load shaper
select top cell

#-----------------------------------------------------------------------
# DRC, full rules
#-----------------------------------------------------------------------
drc style drc(full)
drc check
drc catchup
set errors [drc listall why]
set channel [open drc.txt w]
set total 0
foreach {why boxes} $errors {
  puts $channel "[llength $boxes]  $why"
  incr total [llength $boxes]
}
close $channel
puts "magic drc: $total errors"

#-----------------------------------------------------------------------
# Extraction
#-----------------------------------------------------------------------
# The hierarchical netlist loses the resistor units, so a flat copy is
# extracted.
flatten shaper_flat
load shaper_flat
extract no all
extract all
ext2spice lvs
ext2spice -o shaper.spice

# Coupling capacitance is left out: the C-only view that signoff
# simulates comes from its own extraction.
extract do capacitance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o shaper_c.spice
quit -noprompt
