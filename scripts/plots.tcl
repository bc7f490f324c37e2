#!/usr/bin/env tclsh
#-----------------------------------------------------------------------
# plots.tcl  curve data and figures from the plot runs
#-----------------------------------------------------------------------
# Any run that is missing, or that printed no figure the curves need,
# stops the script with a non-zero exit, so no curve is drawn with a
# point left out.

if {[llength $argv] != 2} {
  puts stderr "usage: plots.tcl RUNS CORNERS"
  exit 2
}
lassign $argv runs corner_list
set corners [split $corner_list ,]

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts textfile.tcl]

# shaper band for the supply rejection, Hz
set band_low  1e6
set band_high 30e6

# gain loss that marks saturation, of the gain at 20 fC
set saturation_loss 0.10

proc fail {message} {
  puts stderr "plots.tcl: $message"
  exit 1
}

proc number {text} {
  expr {[string is double -strict $text] && ![regexp -nocase {nan|inf} $text]}
}

#-----------------------------------------------------------------------
# Run folders
#-----------------------------------------------------------------------
proc run_folder {args} {
  set folder [file join $::runs {*}$args]
  if {![file isdirectory $folder]} {
    fail "no run in $folder"
  }
  return $folder
}

# every run of one bench in a sweep, by the value of the swept parameter
proc sweep_folders {sweep bench parameter} {
  set found {}
  foreach folder [lsort [glob -nocomplain -type d [file join $::runs $sweep spec $bench *]]] {
    set value [run_parameter $folder $parameter]
    if {[dict exists $found $value]} {
      fail "$parameter = $value is run twice in $sweep"
    }
    dict set found $value $folder
  }
  if {[dict size $found] == 0} {
    fail "no run of $bench in [file join $::runs $sweep]"
  }
  return $found
}

# The last .param line wins in ngspice, and signoff writes the swept
# value after the deck's own default.
proc run_parameter {folder name} {
  set path [file join $folder run.sp]
  if {![file readable $path]} {
    fail "cannot read $path"
  }
  set values [regexp -all -line -inline -nocase \
                "^\\.param\\s+$name\\s*=\\s*(\\S+)\\s*\$" [read_text $path]]
  if {[llength $values] == 0} {
    fail "$path sets no $name"
  }
  set value [lindex $values end]
  if {![number $value]} {
    fail "$path sets $name to '$value'"
  }
  return [expr {$value == round($value) ? int(round($value)) : double($value)}]
}

#-----------------------------------------------------------------------
# Printed figures and written vectors
#-----------------------------------------------------------------------
# A voided run can still have printed its figures before the error, so
# a log with any error line is refused.
proc figure {folder name} {
  set path [file join $folder run.log]
  if {![file readable $path]} {
    fail "cannot read $path"
  }
  set log [read_text $path]
  if {[regexp -line -nocase {^\s*error\y.*$} $log problem]} {
    fail "$path: $problem"
  }
  set values [regexp -all -line -inline "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $log]
  if {[llength $values] == 0} {
    fail "$path prints no $name"
  }
  set value [lindex $values end]
  if {![number $value]} {
    fail "$path prints $name = '$value'"
  }
  return $value
}

# Columns of a wrdata file written with wr_singlescale and wr_vecnames,
# as a list of rows.
proc columns {path names} {
  if {![file readable $path]} {
    fail "cannot read $path"
  }
  set lines [split [string trim [read_text $path]] \n]
  set header [lindex $lines 0]
  set indices {}
  foreach name $names {
    set index [lsearch -exact $header $name]
    if {$index < 0} {
      fail "$path has no column $name"
    }
    lappend indices $index
  }
  set rows {}
  foreach line [lrange $lines 1 end] {
    if {[llength $line] != [llength $header]} {
      fail "$path: cannot read '$line'"
    }
    set row {}
    foreach index $indices {
      set value [lindex $line $index]
      if {![number $value]} {
        fail "$path: cannot read '$line'"
      }
      lappend row $value
    }
    lappend rows $row
  }
  if {[llength $rows] < 2} {
    fail "$path holds no curve"
  }
  return $rows
}

proc write_data {name header rows} {
  set text "# $header\n"
  foreach row $rows {
    append text [join $row "  "] \n
  }
  write_text [file join $::runs data $name] $text
}

proc fixed {digits value} {
  format %.${digits}f $value
}

file mkdir [file join $runs data]
set report {}

#-----------------------------------------------------------------------
# Shaped pulse of 20 fC at each corner
#-----------------------------------------------------------------------
lappend report "Shaper output for 20 fC (wave, extracted shaper)" \
               [format "  %-9s %10s %12s %15s" corner "peak (mV)" "peaking (ns)" "undershoot (mV)"]
foreach corner $corners {
  set folder [run_folder corners spec wave $corner]
  set peak [figure $folder peak_mv]
  set rows [columns [file join $folder wave.dat] {after_ns output_mv}]
  write_data wave_$corner.dat "after_ns output_mv" $rows

  # Peaking is counted from the middle of the 2 ns charge pulse, as the
  # pulse bench does.
  set top {}
  set bottom 0
  foreach row $rows {
    lassign $row after output
    if {$top eq "" || $output > [lindex $top 1]} {
      set top $row
    }
    if {$output < $bottom} {
      set bottom $output
    }
  }
  set peaking [expr {[lindex $top 0] - 1.0}]
  lappend report [format "  %-9s %10s %12s %15s" $corner [fixed 1 $peak] \
                    [fixed 1 $peaking] [fixed 1 $bottom]]
}

#-----------------------------------------------------------------------
# Peak against charge at tt
#-----------------------------------------------------------------------
set sweep [sweep_folders charge wave charge_fc]
set rows {}
foreach charge [lsort -real [dict keys $sweep]] {
  set peak [figure [dict get $sweep $charge] peak_mv]
  lappend rows [list $charge $peak [expr {$peak/$charge}]]
}
if {![dict exists $sweep 20]} {
  fail "the charge sweep has no 20 fC run"
}
write_data charge.dat "charge_fc peak_mv gain_mv_fc" $rows

# first charge whose gain is below the mark, interpolated on log charge
set reference [expr {[figure [dict get $sweep 20] peak_mv]/20.0}]
set mark [expr {(1.0 - $saturation_loss)*$reference}]
set saturation {}
set previous {}
foreach row $rows {
  lassign $row charge peak gain
  if {$charge > 20 && $gain < $mark} {
    lassign $previous charge_before peak_before gain_before
    set share [expr {($gain_before - $mark)/($gain_before - $gain)}]
    set saturation [expr {exp(log($charge_before) + $share*(log($charge) - log($charge_before)))}]
    break
  }
  set previous $row
}
lassign [lindex $rows 0] least_charge least_peak least_gain
lassign [lindex $rows end] most_charge most_peak most_gain
set loss_pct [expr {round($saturation_loss*100)}]
lappend report "" "Peak against charge at tt (wave, extracted shaper)" \
  [format "  %-28s %s mV/fC" "gain at $least_charge fC" [fixed 2 $least_gain]] \
  [format "  %-28s %s mV/fC" "gain at 20 fC" [fixed 2 $reference]] \
  [format "  %-28s %s mV (%s mV/fC)" "peak at $most_charge fC" [fixed 0 $most_peak] [fixed 2 $most_gain]]
if {$saturation eq ""} {
  lappend report [format "  %-28s not reached up to %s fC" "gain $loss_pct% low" $most_charge]
} else {
  lappend report [format "  %-28s %s fC" "gain $loss_pct% low at" [fixed 0 $saturation]]
}

#-----------------------------------------------------------------------
# ENC at each corner
#-----------------------------------------------------------------------
lappend report "" "ENC, .noise estimate (noise, extracted shaper)"
set rows {}
set index 0
foreach corner $corners {
  set enc [figure [run_folder corners spec noise $corner] enc_e]
  lappend rows [list $index $corner [fixed 0 $enc]]
  lappend report [format "  %-9s %6s e" $corner [fixed 0 $enc]]
  incr index
}
write_data enc.dat "index corner enc_e" $rows

#-----------------------------------------------------------------------
# Hysteresis and trim at tt
#-----------------------------------------------------------------------
proc code_sweep {sweep parameter count} {
  set found [sweep_folders $sweep codes $parameter]
  for {set code 0} {$code < $count} {incr code} {
    if {![dict exists $found $code]} {
      fail "$sweep has no run at $parameter = $code"
    }
  }
  if {[dict size $found] != $count} {
    fail "$sweep has runs outside codes 0 to [expr {$count - 1}]"
  }
  return $found
}

set sweep [code_sweep hysteresis hyst 16]
set rows {}
for {set code 0} {$code < 16} {incr code} {
  set folder [dict get $sweep $code]
  set hysteresis($code) [figure $folder hyst_mv]
  lappend rows [list $code [figure $folder fire_mv] [figure $folder release_mv] $hysteresis($code)]
}
write_data hysteresis.dat "code fire_mv release_mv hyst_mv" $rows
lappend report "" "Hysteresis at tt, threshold 60 mV (codes, trim 0)"
foreach code {0 4 15} {
  lappend report [format "  code %-4s %6s mV" $code [fixed 2 $hysteresis($code)]]
}

# Trim codes are two's complement. The step is the least-squares slope
# of the firing point against the signed code.
set sweep [code_sweep trim trim 32]
set base [figure [dict get $sweep 0] fire_mv]
set rows {}
set sum_x 0.0
set sum_y 0.0
set sum_xx 0.0
set sum_xy 0.0
for {set code 0} {$code < 32} {incr code} {
  set signed [expr {$code < 16 ? $code : $code - 32}]
  set fire [figure [dict get $sweep $code] fire_mv]
  set shift [expr {$fire - $base}]
  lappend rows [list $code $signed [fixed 3 $shift] $fire]
  set shifts($signed) $shift
  set sum_x  [expr {$sum_x + $signed}]
  set sum_y  [expr {$sum_y + $shift}]
  set sum_xx [expr {$sum_xx + $signed*$signed}]
  set sum_xy [expr {$sum_xy + $signed*$shift}]
}
set step [expr {(32*$sum_xy - $sum_x*$sum_y)/(32*$sum_xx - $sum_x*$sum_x)}]
write_data trim.dat "code signed shift_mv fire_mv" $rows
lappend report "" "Trim at tt, threshold 60 mV (codes, hysteresis 0)" \
  [format "  %-28s %s mV" "firing point at code 0" [fixed 2 $base]] \
  [format "  %-28s %s mV" "step, least squares" [fixed 3 $step]] \
  [format "  %-28s %s mV" "shift at code 15" [fixed 2 $shifts(15)]] \
  [format "  %-28s %s mV" "shift at code 16 (-16)" [fixed 2 $shifts(-16)]]

#-----------------------------------------------------------------------
# Supply rejection at each corner
#-----------------------------------------------------------------------
lappend report "" "Shaper output per volt of supply ripple (psrr, extracted shaper)" \
  [format "  %-9s %22s %9s %22s" corner "differential, band (dB)" "at (MHz)" "common mode, band (dB)"]
set worst {}
foreach corner $corners {
  set folder [run_folder corners spec psrr $corner]
  set differential [figure $folder diff_band_db]
  set common [figure $folder common_band_db]
  set rows [columns [file join $folder psrr.dat] {frequency_hz diff_db common_db}]
  write_data psrr_$corner.dat "frequency_hz diff_db common_db" $rows

  set top {}
  foreach row $rows {
    lassign $row frequency value
    if {$frequency < $band_low || $frequency > $band_high} continue
    if {$top eq "" || $value > [lindex $top 1]} {
      set top $row
    }
  }
  if {$top eq ""} {
    fail "[file join $folder psrr.dat] has no point in the shaper band"
  }
  set at($corner) [expr {[lindex $top 0]*1e-6}]
  set band($corner) $differential
  lappend report [format "  %-9s %22s %9s %22s" $corner [fixed 1 $differential] \
                    [fixed 1 $at($corner)] [fixed 1 $common]]
  if {$worst eq "" || $differential > $band($worst)} {
    set worst $corner
  }
}
lappend report "  worst in band: $worst"

#-----------------------------------------------------------------------
# Supply power by block at each corner
#-----------------------------------------------------------------------
set blocks {bias preamp dummy shaper disc_amp comparator logic total}
lappend report "" "Supply power by block in mW, quiet input, clock running (blocks)" \
  "  [format %-9s corner][join [lmap block $blocks {format %11s $block}] {}]"
foreach corner $corners {
  set folder [run_folder corners spec blocks $corner]
  set line "  [format %-9s $corner]"
  foreach block $blocks {
    append line [format %11s [fixed 2 [figure $folder ${block}_mw]]]
  }
  lappend report $line
}

#-----------------------------------------------------------------------
# Baseline after 100 pC at tt
#-----------------------------------------------------------------------
set folder [run_folder baseline spec baseline tt]
lappend report "" "Output 2 us after 100 pC at tt (baseline, extracted shaper)"
foreach polarity {tube other} {
  set level [figure $folder ${polarity}_2us_mv]
  set rows [columns [file join $folder baseline_$polarity.dat] {after_us output_mv}]
  write_data baseline_$polarity.dat "after_us output_mv" $rows
  lappend report [format "  %-15s %8s mV" "$polarity polarity" [fixed 2 $level]]
}

# names that the gnuplot scripts read
set labels "worst_corner = \"$worst\"\n"
append labels "worst_band_db = [fixed 1 $band($worst)]\n"
append labels "worst_band_mhz = [fixed 1 $at($worst)]\n"
if {$saturation ne ""} {
  append labels "saturation_fc = [fixed 1 $saturation]\n"
  append labels "saturation_loss_pct = $loss_pct\n"
}
write_text [file join $runs data labels.gp] $labels

set text [join $report \n]\n
write_text [file join $runs figures.txt] $text
puts -nonewline $text
