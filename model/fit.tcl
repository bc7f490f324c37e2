#!/usr/bin/env tclsh
#-----------------------------------------------------------------------
# fit.tcl  model fit from block runs at one corner
#-----------------------------------------------------------------------
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts textfile.tcl]
source [file join $root model fit_math.tcl]

proc fail {message} {
  puts stderr "fit.tcl: $message"
  exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
  if {![info exists env($name)]} {
    fail "$name is not set"
  }
}
set folder $env(SIGNOFF_DIR)
file mkdir $folder

#-----------------------------------------------------------------------
# Block runs
#-----------------------------------------------------------------------
# The deck's title line is kept, the corner's header and cells go after
# it, and relative includes are resolved against the deck's folder.
# Kit cells that a deck names are copied from the kit's netlist, because
# the sign-off netlist holds the project's cells only.
proc kit_cells {text} {
  global env folder
  set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
  set library [read_text $pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice]
  set cells {}
  foreach name [lsort -unique [regexp -all -inline {sky130_fd_sc_hd__\w+} $text]] {
    if {![regexp "\n(\\.subckt $name .*?\n\\.ends\[^\n\]*)" $library -> block]} {
      fail "no subcircuit $name in the kit"
    }
    lappend cells $block
  }
  set path [file join $folder kit_cells.spice]
  write_text $path [join $cells \n]\n
  return $path
}

proc run_deck {deck name} {
  global env folder
  set text  [read_text $deck]
  set lines [split $text \n]
  set body [list [lindex $lines 0] ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)" \
                 ".include [kit_cells $text]"]
  foreach line [lrange $lines 1 end] {
    if {[regexp -nocase {^\.include\s+(\S+)} $line -> path] && [file pathtype $path] eq "relative"} {
      set line ".include [file normalize [file join [file dirname $deck] $path]]"
    }
    lappend body $line
  }
  set run [file join $folder $name.sp]
  write_text $run [join $body \n]\n
  set here [pwd]
  cd $folder
  set status [catch {exec ngspice -b $run 2>@1} output]
  cd $here
  write_text [file join $folder $name.log] $output\n
  if {$status || [regexp -line -nocase {^\s*error\b.*$} $output problem]} {
    fail "ngspice failed on $run (log in $folder/$name.log)"
  }
  return $output
}

#-----------------------------------------------------------------------
# Frontend: tube, preamplifier and shaper stages
#-----------------------------------------------------------------------
set output [run_deck [file join $root model front.sp] front]
if {![regexp -line {^transistor_gain_mv_fc\s*=\s*(\S+)$} $output -> transistor_gain]
    || ![string is double -strict $transistor_gain]} {
  fail "no transistor gain in $folder/front.log"
}
if {![regexp -line {^transistor_peak40_mv\s*=\s*(\S+)$} $output -> transistor_peak40]
    || ![string is double -strict $transistor_peak40]} {
  fail "no 40 fC peak in $folder/front.log"
}

# Columns come in frequency, real, imaginary triples.
set columns [read_columns [file join $folder ac.txt] 18]
set freqs [lindex $columns 0]
set names {anode input pre stage1 stage2 stage3}
foreach name $names index {0 1 2 3 4 5} {
  set $name {}
  foreach re [lindex $columns [expr {3*$index + 1}]] im [lindex $columns [expr {3*$index + 2}]] {
    lappend $name [list $re $im]
  }
}

# Current into the preamplifier through the 470 pF coupling capacitor
set input_impedance {}
set transimpedance {}
set ratio1 {}
set ratio2 {}
set ratio3 {}
foreach f $freqs va $anode vi $input vp $pre v1 $stage1 v2 $stage2 v3 $stage3 {
  set i [c_mul [list 0.0 [expr {2.0*$pi*$f*470e-12}]] [c_sub $va $vi]]
  lappend input_impedance [c_div $vi $i]
  lappend transimpedance [c_div $vp $i]
  lappend ratio1 [c_div $v1 $vp]
  lappend ratio2 [c_div $v2 $v1]
  lappend ratio3 [c_div $v3 $v2]
}

# fit band
set band_freqs {}
foreach name {input_impedance transimpedance ratio1 ratio2 ratio3 output} {
  set band_$name {}
}
foreach f $freqs zi $input_impedance zt $transimpedance h1 $ratio1 h2 $ratio2 h3 $ratio3 v3 $stage3 {
  if {$f < 10e3 || $f > 100e6} {
    continue
  }
  lappend band_freqs $f
  lappend band_input_impedance $zi
  lappend band_transimpedance $zt
  lappend band_ratio1 $h1
  lappend band_ratio2 $h2
  lappend band_ratio3 $h3
  lappend band_output $v3
}

# Each frequency counts by the square root of the whole chain's response
# there, so the fit is closest where the 20 fC pulse has its energy.
set emphasis {}
set largest [tcl::mathfunc::max {*}[lmap v $band_output {c_abs $v}]]
foreach v $band_output {
  lappend emphasis [expr {sqrt([c_abs $v] / $largest)}]
}

# Input impedance, r_in + r_lag / (1 + s tau_lag). Where the fitted lag
# is not a positive time, or either end of the impedance is not a
# positive resistance, the input is the plain mean resistance from 2 to
# 20 MHz.
set fit [fit_rational $band_freqs $band_input_impedance {0 1} {1} $emphasis]
dict with fit {}
if {$a1 > 0.0 && $b1 / $a1 > 0.0 && $b0 > 0.0} {
  set r_in    [expr {$b1 / $a1}]
  set r_lag   [expr {$b0 - $r_in}]
  set tau_lag $a1
} else {
  set sum 0.0
  set count 0
  foreach f $band_freqs z $band_input_impedance {
    if {$f >= 2e6 && $f <= 20e6} {
      set sum [expr {$sum + [lindex $z 0]}]
      incr count
    }
  }
  if {$count == 0} {
    fail "no frequency between 2 and 20 MHz in ac.txt"
  }
  set r_in    [expr {$sum / $count}]
  set r_lag   0.0
  set tau_lag 1e-9
  if {$r_in <= 0.0} {
    fail "preamplifier input resistance of $r_in Ohm"
  }
}

set fits [dict create]
if {[catch {
  dict set fits pre    [fit_rational $band_freqs $band_transimpedance {0} {1 2} $emphasis]
  dict set fits stage1 [fit_rational $band_freqs $band_ratio1 {0 1} {1 2} $emphasis]
  dict set fits stage2 [fit_rational $band_freqs $band_ratio2 {0 1} {1 2} $emphasis]
  dict set fits stage3 [fit_rational $band_freqs $band_ratio3 {0 1} {1 2} $emphasis]
  foreach name {pre stage1 stage2 stage3} {
    dict set forms $name [stage_form [dict get $fits $name]]
  }
} message]} {
  fail "frontend fit: $message"
}
set misfit [dict create]
foreach name {pre stage1 stage2 stage3} data {band_transimpedance band_ratio1 band_ratio2 band_ratio3} {
  dict set misfit $name [rational_misfit [dict get $fits $name] $band_freqs [set $data]]
}

# Swing of each stage for 2 pC, from its level before the pulse
set columns [read_columns [file join $folder swing.txt] 8]
set swing [dict create]
foreach name {pre stage1 stage2 stage3} index {1 3 5 7} {
  set values [lindex $columns $index]
  set base [lindex $values 0]
  set high [tcl::mathfunc::max {*}$values]
  set low  [tcl::mathfunc::min {*}$values]
  dict set swing $name high [expr {$high - $base}]
  dict set swing $name low  [expr {$base - $low}]

  # The model's limiter divides by each swing.
  if {$high - $base <= 0.0 || $base - $low <= 0.0} {
    fail "$name swings [expr {($high - $base)*1e3}] mV up and [expr {($base - $low)*1e3}] mV down for 2 pC"
  }
}

#-----------------------------------------------------------------------
# Output servo: loop, hold and trim range
#-----------------------------------------------------------------------
# The loop probe is shorted in the extracted shaper, so the loop comes
# from the shaper's response with the servo closed and held instead.
# The fitted crossing was within 1% of the loops bench's fu_servo_khz
# at tt, ss_cold and ff_cold (8.34, 5.25 and 12.40 kHz against 8.36,
# 5.24 and 12.46 kHz, signoff sim of both benches at 93fdd03).
set output [run_deck [file join $root model servo.sp] servo]
set half [expr {$env(SIGNOFF_VDD) / 2.0}]
foreach name {servo_hold_op servo_latch_op} {
  if {![regexp -line "^$name\\s*=\\s*(\\S+)\$" $output -> level] || ![string is double -strict $level]} {
    fail "no $name in $folder/servo.log"
  }
  if {$level > $half} {
    fail "$name is high at the operating point, so the servo loop is not running"
  }
}

# servo loop
set responses [dict create]
foreach name {closed held} {
  if {[catch {read_columns [file join $folder servo_$name.txt] 6} columns]} {
    fail "servo $name response: $columns"
  }
  if {[info exists servo_freqs] && $servo_freqs ne [lindex $columns 0]} {
    fail "servo closed and held responses at different frequencies"
  }
  set servo_freqs [lindex $columns 0]
  dict set responses $name [lmap pre_re [lindex $columns 1] pre_im [lindex $columns 2] \
    out_re [lindex $columns 4] out_im [lindex $columns 5] {
    c_div [list $out_re $out_im] [list $pre_re $pre_im]
  }]
}
if {[catch {
  set loop [servo_loop [dict get $responses closed] [dict get $responses held]]
  set servo_unity [unity_crossing $servo_freqs $loop]
  set fit_freqs {}
  set fit_loop {}
  foreach f $servo_freqs value $loop {
    if {$f <= 100e3} {
      lappend fit_freqs $f
      lappend fit_loop $value
    }
  }
  set servo [fit_servo $fit_freqs $fit_loop]
} message]} {
  fail "servo loop: $message"
}

# Window ramps and trim offsets, at the times of servo.sp's sources
if {[catch {
  set columns [read_columns [file join $folder servo_tran.txt] 4]
  set times [lindex $columns 0]
  set out   [lindex $columns 1]
  set hold  [lindex $columns 3]
  lassign [hold_band $times $out $hold $half 100e-6 140.5e-6] band_positive rise
  set hold_positive [hold_time $times $out $hold $half $band_positive $rise 160e-6]
  lassign [hold_band $times $out $hold $half 160e-6 200.5e-6] band_negative rise
  set hold_negative [hold_time $times $out $hold $half $band_negative $rise 222e-6]

  set ranges {}
  foreach open_at {2.9e-6 83.5e-6} final_at {39.9e-6 79.9e-6} {
    set final [value_at $times $out $final_at]
    set earlier [value_at $times $out [expr {$final_at - 5e-6}]]
    if {abs($final - $earlier) > 2e-3 || [value_at $times $hold $final_at] > $half} {
      error "trim not settled and released at [expr {$final_at*1e6}] us"
    }
    lappend ranges [trim_range [value_at $times $out $open_at] $final]
  }
  lassign $ranges range_positive range_negative
} message]} {
  fail "servo hold and trim: $message"
}

# The model's hold and trim are symmetric.
if {$band_positive <= 0.0 || $band_negative >= 0.0} {
  fail "hold asserts at $band_positive V and $band_negative V"
}
set servo_band  [expr {($band_positive - $band_negative) / 2.0}]
set servo_hold  [expr {($hold_positive + $hold_negative) / 2.0}]
set servo_range [expr {($range_positive + $range_negative) / 2.0}]

#-----------------------------------------------------------------------
# Discriminator: trip points and delay against overdrive
#-----------------------------------------------------------------------
# Times are taken at the discriminator's input pins, whose loading by the
# amplifier is already in the fitted third stage.
run_deck [file join $root model disc.sp] disc
set columns [read_columns [file join $folder disc.txt] 8]
set times [lindex $columns 0]
set pins  [lindex $columns 1]
set half  [expr {$env(SIGNOFF_VDD) / 2.0}]
set ramp_start 9e-6
set trips [dict create]
foreach code {0 4 15} index {3 5 7} {
  set out [lindex $columns $index]
  set rises [crossings $times $out $half rise]
  set falls [crossings $times $out $half fall]
  set ramp_rises [lmap t $rises {expr {$t > $ramp_start ? $t : [continue]}}]
  set ramp_falls [lmap t $falls {expr {$t > $ramp_start ? $t : [continue]}}]
  if {[llength $ramp_rises] != 1 || [llength $ramp_falls] != 1} {
    fail "code $code: [llength $ramp_rises] rises and [llength $ramp_falls] falls on the ramp"
  }
  dict set trips $code fire    [value_at $times $pins [lindex $ramp_rises 0]]
  dict set trips $code release [value_at $times $pins [lindex $ramp_falls 0]]
  dict set trips $code rises   [lmap t $rises {expr {$t < $ramp_start ? $t : [continue]}}]
  dict set trips $code falls   [lmap t $falls {expr {$t < $ramp_start ? $t : [continue]}}]
}

# Steps at code 4, each from its crossing of the firing point to 40 ns on
set fire    [dict get $trips 4 fire]
set release [dict get $trips 4 release]
set rises   [dict get $trips 4 rises]
set falls   [dict get $trips 4 falls]
set steps   14
if {[llength $rises] != $steps || [llength $falls] != $steps} {
  fail "code 4: [llength $rises] rises and [llength $falls] falls for $steps steps"
}
set up_crossings   [crossings $times $pins $fire rise]
set down_crossings [crossings $times $pins $release fall]
set segments {}
set rise_delays {}
set fall_delays {}
foreach rise $rises fall $falls {
  set start [lindex [lmap t $up_crossings {expr {$t < $rise ? $t : [continue]}}] end]
  set end   [lindex [lmap t $down_crossings {expr {$t < $fall ? $t : [continue]}}] end]
  if {$start eq "" || $end eq "" || $rise - $start > 40e-9 || $fall - $end > 40e-9} {
    fail "a step edge at [expr {$rise*1e6}] us has no input crossing within 40 ns"
  }
  set segment_times {}
  set segment_overdrive {}
  foreach t $times v $pins {
    if {$t >= $start && $t <= $start + 40e-9} {
      lappend segment_times $t
      lappend segment_overdrive [expr {$v - $fire}]
    }
  }
  lappend segments [list [concat $start $segment_times] [concat 0.0 $segment_overdrive]]
  lappend rise_delays [expr {$rise - $start}]
  lappend fall_delays [expr {$fall - $end}]
}
if {[catch {fit_discriminator $segments $rise_delays} delay_fit]} {
  fail "delay fit: $delay_fit"
}
lassign $delay_fit delay_rise area_rise delay_power delay_rms

# The release sees the same underdrive after every step, so its delay is
# one number, the mean.
set delay_fall [expr {[tcl::mathop::+ {*}$fall_delays] / [llength $fall_delays]}]

#-----------------------------------------------------------------------
# Parameters of the model
#-----------------------------------------------------------------------
set parameters [list r_in $r_in r_lag $r_lag tau_lag $tau_lag]
foreach name {pre stage1 stage2 stage3} prefix {pre_ stage1_ stage2_ stage3_} {
  dict with forms $name {}
  lappend parameters ${prefix}gain $gain
  if {$name ne "pre"} {
    lappend parameters ${prefix}zero $zero
  } elseif {$zero != 0.0} {
    fail "preamplifier fit has a zero"
  }
  lappend parameters ${prefix}pole_sum $pole_sum ${prefix}pole_product $pole_product \
    ${prefix}high [dict get $swing $name high] ${prefix}low [dict get $swing $name low]
}
foreach code {0 4 15} {
  lappend parameters fire_code$code [dict get $trips $code fire] \
    release_code$code [dict get $trips $code release]
}
lappend parameters delay_rise $delay_rise area_rise $area_rise delay_power $delay_power \
  delay_fall $delay_fall
lappend parameters servo_crossing [dict get $servo crossing] servo_filter [dict get $servo filter] \
  servo_loop_gain [dict get $servo loop_gain] servo_band $servo_band servo_hold $servo_hold \
  servo_range $servo_range

proc write_parameters {path parameters} {
  set lines {}
  foreach {name value} $parameters {
    lappend lines [format "%-16s %.9e" $name $value]
  }
  write_text $path [join $lines \n]\n
}

#-----------------------------------------------------------------------
# Model runs in Icarus
#-----------------------------------------------------------------------
set image [file join $folder gain_tb.vvp]
set sources [concat [list [file join $root model gain_tb.sv]] [model_sources $root]]
if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
  fail "iverilog failed: $message"
}

proc model_gain {image path charge} {
  if {[catch {exec vvp -n $image +model=$path +charge=$charge 2>@1} output]} {
    fail "vvp failed: $output"
  }
  if {![regexp -line {^model_gain_mv_fc = (\S+)$} $output -> gain] || ![string is double -strict $gain]} {
    fail "no model gain from vvp: $output"
  }
  return $gain
}

# The third stage's expansion is set in three passes so that the model's
# 40 fC peak meets the transistors', starting from the linear model. The
# 20 fC gain that is compared comes after.
set parameter_file [file join $folder model.params]
set expansion 0.0
for {set pass 0} {$pass < 3} {incr pass} {
  write_parameters $parameter_file [concat $parameters stage3_expansion $expansion]
  set peak40 [expr {[model_gain $image $parameter_file 40]*40e-3}]
  if {$peak40 <= 0.0 || $transistor_peak40 <= 0.0} {
    fail "40 fC peaks of $peak40 V (model) and $transistor_peak40 mV (transistors)"
  }
  set expansion [expr {$expansion + log($transistor_peak40*1e-3 / $peak40) / $peak40}]
}
lappend parameters stage3_expansion $expansion
write_parameters $parameter_file $parameters
if {[info exists env(MODEL_PARAMS)] && $env(MODEL_PARAMS) ne ""} {
  file mkdir [file dirname $env(MODEL_PARAMS)]
  file copy -force $parameter_file $env(MODEL_PARAMS)
}
set model_gain [model_gain $image $parameter_file 20]

#-----------------------------------------------------------------------
# Figures
#-----------------------------------------------------------------------
proc figure {name value} {
  puts [format "%-22s = %.6g" $name $value]
}
figure gain_error_pct        [gain_error $model_gain $transistor_gain]
figure transistor_gain_mv_fc $transistor_gain
figure model_gain_mv_fc      $model_gain
figure r_in_ohm              $r_in
figure r_lag_ohm             $r_lag
figure tau_lag_ns            [expr {$tau_lag*1e9}]
foreach name {pre stage1 stage2 stage3} prefix {pre_ stage1_ stage2_ stage3_} {
  dict with forms $name {}
  if {$name eq "pre"} {
    figure ${prefix}gain_kohm [expr {$gain*1e-3}]
  } else {
    figure ${prefix}gain $gain
    figure ${prefix}zero_ns [expr {$zero*1e9}]
  }
  if {[dict exists $forms $name pole_1]} {
    figure ${prefix}pole_1_ns [expr {$pole_1*1e9}]
    figure ${prefix}pole_2_ns [expr {$pole_2*1e9}]
  } else {
    figure ${prefix}f0_mhz [expr {$f0*1e-6}]
    figure ${prefix}q      $q
  }
  figure ${prefix}high_mv [expr {[dict get $swing $name high]*1e3}]
  figure ${prefix}low_mv  [expr {[dict get $swing $name low]*1e3}]
  figure ${prefix}misfit_pct [expr {[dict get $misfit $name]*100}]
}
foreach code {0 4 15} {
  figure fire_code${code}_mv    [expr {[dict get $trips $code fire]*1e3}]
  figure release_code${code}_mv [expr {[dict get $trips $code release]*1e3}]
}
figure stage3_expansion_per_v $expansion
figure delay_rise_ns   [expr {$delay_rise*1e9}]
figure area_rise       $area_rise
figure delay_power     $delay_power
figure delay_rms_ns    [expr {$delay_rms*1e9}]
figure delay_fall_ns   [expr {$delay_fall*1e9}]
figure servo_crossing_khz  [expr {[dict get $servo crossing]*1e-3}]
figure servo_unity_khz     [expr {$servo_unity*1e-3}]
figure servo_filter_us     [expr {[dict get $servo filter]*1e6}]
figure servo_loop_gain     [dict get $servo loop_gain]
figure servo_misfit_pct    [expr {[dict get $servo misfit]*100}]
figure servo_band_pos_mv   [expr {$band_positive*1e3}]
figure servo_band_neg_mv   [expr {$band_negative*1e3}]
figure servo_hold_pos_us   [expr {$hold_positive*1e6}]
figure servo_hold_neg_us   [expr {$hold_negative*1e6}]
figure servo_range_pos_mv  [expr {$range_positive*1e3}]
figure servo_range_neg_mv  [expr {$range_negative*1e3}]
