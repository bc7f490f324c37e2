#!/usr/bin/env tclsh
#-----------------------------------------------------------------------
# run.tcl  tests of the datasheet curve generator
#-----------------------------------------------------------------------
set root    [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root scripts textfile.tcl]
source [file join $root tests check.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
                       plots_test.[pid]]

#-----------------------------------------------------------------------
# Runs as make plots leaves them
#-----------------------------------------------------------------------
proc run {folder log {sweep {}}} {
  file mkdir $folder
  write_text [file join $folder run.log] "Circuit: stub\n$log"
  set deck ".param vdd=1.8\n"
  foreach {name value} $sweep {
    append deck ".param $name=0\n* deck\n.param $name=$value\n"
  }
  write_text [file join $folder run.sp] $deck
}

# triangle from 0 at 0 ns to PEAK at TOP ns, down to -PEAK/3 at 50 ns
proc wave_file {path peak top} {
  set text " time              after_ns          output_mv\n"
  for {set after -40} {$after <= 300} {incr after} {
    if {$after <= 0} {
      set output 0.0
    } elseif {$after <= $top} {
      set output [expr {$peak*$after/double($top)}]
    } elseif {$after <= 50} {
      set output [expr {$peak - 4.0/3*$peak*($after - $top)/(50.0 - $top)}]
    } else {
      set output [expr {-$peak/3.0*exp(-($after - 50)/30.0)}]
    }
    append text [format " %.10e %.10e %.10e\n" [expr {($after + 40)*1e-9}] $after $output]
  }
  write_text $path $text
}

# flat at -60 dB with a bump to BAND dB at 10 MHz
proc psrr_file {path band} {
  set text " frequency         frequency_hz      diff_db           common_db\n"
  foreach exponent {3 4 5 6 6.5 7 7.5 8 9} {
    set frequency [expr {10.0**$exponent}]
    set value [expr {$exponent == 7 ? $band : -60.0}]
    append text [format " %.10e %.10e %.10e %.10e\n" $frequency $frequency $value -10.0]
  }
  write_text $path $text
}

# 1 V from 0 to 0.5 us, then LEVEL mV to 12 us
proc baseline_file {path level} {
  set text " time              after_us          output_mv\n"
  foreach after {-0.5 0.0 0.25 0.5 0.6 2.0 6.0 12.0} {
    set output [expr {$after >= 0 && $after <= 0.5 ? 1000.0 : ($after > 0.5 ? $level : 0.0)}]
    append text [format " %.10e %.10e %.10e\n" [expr {($after + 1)*1e-6}] $after $output]
  }
  write_text $path $text
}

# A case is a folder of runs for the corners a and b, with FIGURES
# overriding the defaults below, and DAMAGE run on the folder before
# the generator.
proc runs {folder figures} {
  set defaults {
    peak_a 160 top_a 16 peak_b 150 top_b 18
    enc_a 6000 enc_b 7200
    band_a 12 band_b 20
    total_a 14.51 total_b 14.61
    tube 1.25 other -0.5
  }
  set figures [dict merge $defaults $figures]

  foreach corner {a b} {
    set peak [dict get $figures peak_$corner]
    set wave [file join $folder corners spec wave $corner]
    run $wave "peak_mv = $peak\n"
    wave_file [file join $wave wave.dat] $peak [dict get $figures top_$corner]
    run [file join $folder corners spec noise $corner] \
      "noise_uv = 8000\nenc_e = [dict get $figures enc_$corner]\n"
    set psrr [file join $folder corners spec psrr $corner]
    run $psrr "diff_band_db = [dict get $figures band_$corner]\ncommon_band_db = -10\n"
    psrr_file [file join $psrr psrr.dat] [dict get $figures band_$corner]
    set text ""
    foreach {block value} {bias 0.5 preamp 4.4 dummy 4.3 shaper 2.7 disc_amp 1.5 comparator 1.1 logic 0.01} {
      append text "${block}_mw = $value\n"
    }
    run [file join $folder corners spec blocks $corner] "${text}total_mw = [dict get $figures total_$corner]\n"
  }

  # overload of 1 V for 0.5 us, then the baselines of the two polarities
  set baseline [file join $folder baseline spec baseline tt]
  run $baseline "tube_2us_mv = [dict get $figures tube]\nother_2us_mv = [dict get $figures other]\n"
  foreach polarity {tube other} {
    baseline_file [file join $baseline baseline_$polarity.dat] [dict get $figures $polarity]
  }

  # gain 8 mV/fC up to 50 fC, then 6 at 100 fC and 4 at 200 fC
  foreach {charge gain} {1 8 20 8 50 8 100 6 200 4} {
    set value [format %.1f $charge]
    run [file join $folder charge spec wave tt_charge_fc_$value] \
      "peak_mv = [expr {$charge*$gain}]\n" [list charge_fc $value]
  }

  # hysteresis 1 mV a code, trim -1.5 mV a signed code
  for {set code 0} {$code < 16} {incr code} {
    set release [expr {60.0 - $code}]
    run [file join $folder hysteresis spec codes tt_hyst_$code.0] \
      "fire_mv = 60\nrelease_mv = $release\nhyst_mv = [expr {60.0 - $release}]\n" \
      [list hyst $code.0]
  }
  for {set code 0} {$code < 32} {incr code} {
    set signed [expr {$code < 16 ? $code : $code - 32}]
    set fire [expr {60.0 - 1.5*$signed}]
    run [file join $folder trim spec codes tt_trim_$code.0] \
      "fire_mv = $fire\nrelease_mv = [expr {$fire - 0.3}]\nhyst_mv = 0.3\n" \
      [list trim $code.0]
  }
}

proc generate {name figures {damage {}}} {
  global root scratch
  set folder [file join $scratch $name]
  file mkdir $folder
  runs $folder $figures
  if {$damage ne ""} {
    apply [list folder $damage] $folder
  }
  set status [catch {exec tclsh [file join $root scripts plots.tcl] $folder a,b 2>@1} output]
  return [list $status $output $folder]
}

proc line_of {text pattern} {
  regexp -line -- $pattern $text
}

#-----------------------------------------------------------------------
# Known answers
#-----------------------------------------------------------------------
lassign [generate known {}] status output folder
check [expr {!$status}] "known: generator failed: $output"
check [line_of $output {^  a\s+160\.0\s+15\.0\s+-53\.3$}] "known: pulse figures of a"
check [line_of $output {^  b\s+150\.0\s+17\.0\s+-50\.0$}] "known: pulse figures of b"
check [line_of $output {gain at 1 fC\s+8\.00 mV/fC}] "known: gain at the least charge"
check [line_of $output {peak at 200 fC\s+800 mV \(4\.00 mV/fC\)}] "known: peak at the most charge"

# 10% below 8 mV/fC is crossed 0.4 of the way from 50 to 100 fC on log charge
check [line_of $output {gain 10% low at\s+66 fC}] "known: saturation charge"
check [line_of $output {^  b\s+7200 e$}] "known: ENC of b"
check [line_of $output {code 4\s+4\.00 mV}] "known: hysteresis at code 4"
check [line_of $output {code 15\s+15\.00 mV}] "known: hysteresis at code 15"
check [line_of $output {step, least squares\s+-1\.500 mV}] "known: trim step"
check [line_of $output {shift at code 16 \(-16\)\s+24\.00 mV}] "known: trim shift at code 16"
check [line_of $output {^  b\s+20\.0\s+10\.0\s+-10\.0$}] "known: supply figures of b"
check [line_of $output {worst in band: b$}] "known: worst supply corner"
check [line_of $output {^  a\s+0\.50\s+4\.40\s+4\.30\s+2\.70\s+1\.50\s+1\.10\s+0\.01\s+14\.51$}] \
  "known: power by block at a"
check [line_of $output {^  b\s+0\.50.*\s14\.61$}] "known: total power at b"

check [line_of $output {^  tube polarity\s+1\.25 mV$}] "known: baseline of the tube polarity"
check [line_of $output {^  other polarity\s+-0\.50 mV$}] "known: baseline of the other polarity"
set curve [read_text [file join $folder data baseline_other.dat]]
check [line_of $curve {^2\.0+e\+00  -5\.0+e-01$}] "known: baseline curve of the other polarity"

set labels [read_text [file join $folder data labels.gp]]
check [line_of $labels {^worst_corner = "b"$}] "known: worst corner for the plot"
check [line_of $labels {^saturation_fc = 66\.0$}] "known: saturation charge for the plot"
set trim [read_text [file join $folder data trim.dat]]
check [line_of $trim {^31  -1  1\.500  }] "known: trim data at code 31"
set enc [read_text [file join $folder data enc.dat]]
check [line_of $enc {^1  b  7200$}] "known: ENC data"

#-----------------------------------------------------------------------
# Worst corner in either order
#-----------------------------------------------------------------------
lassign [generate worst_first {band_a 25 band_b 9}] status output
check [expr {!$status && [line_of $output {worst in band: a$}]}] "worst_first: a is the worst"
lassign [generate worst_second {band_a 9 band_b 25}] status output
check [expr {!$status && [line_of $output {worst in band: b$}]}] "worst_second: b is the worst"

#-----------------------------------------------------------------------
# Missing and garbled inputs
#-----------------------------------------------------------------------
proc must_fail {name damage} {
  lassign [generate $name {} $damage] status output
  check $status "$name: ran clean, must fail"
}

must_fail no_block_power {
  file delete -force [file join $folder corners spec blocks b]
}
must_fail garbled_block_power {
  write_text [file join $folder corners spec blocks a run.log] "bias_mw = 0.5x\n"
}
must_fail no_corner {
  file delete -force [file join $folder corners spec noise b]
}
must_fail no_figure {
  write_text [file join $folder corners spec wave a run.log] "Circuit: stub\n"
}
must_fail garbled_figure {
  write_text [file join $folder corners spec noise a run.log] "enc_e = nan\n"
}
must_fail voided_run {
  set log [file join $folder corners spec psrr a run.log]
  write_text $log "[read_text $log]Error: measure  diff_band_db  failed!\n"
}
must_fail garbled_wave {
  set path [file join $folder corners spec wave b wave.dat]
  write_text $path "[read_text $path] 3.4e-07 3.0e+02\n"
}
must_fail no_column {
  set path [file join $folder corners spec psrr a psrr.dat]
  write_text $path [string map {common_db common} [read_text $path]]
}
must_fail no_reference_charge {
  file delete -force [file join $folder charge spec wave tt_charge_fc_20.0]
}
must_fail missing_code {
  file delete -force [file join $folder trim spec codes tt_trim_17.0]
}
must_fail code_twice {
  file copy [file join $folder hysteresis spec codes tt_hyst_3.0] \
            [file join $folder hysteresis spec codes tt_hyst_3.0b]
}
must_fail no_parameter {
  write_text [file join $folder hysteresis spec codes tt_hyst_5.0 run.sp] ".param vdd=1.8\n"
}

must_fail no_baseline {
  file delete -force [file join $folder baseline spec baseline tt baseline_tube.dat]
}
must_fail garbled_baseline {
  write_text [file join $folder baseline spec baseline tt run.log] "tube_2us_mv = 1.2.5\nother_2us_mv = 0\n"
}

file delete -force $scratch
report
