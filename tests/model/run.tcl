#!/usr/bin/env tclsh
# ============================================================================
# run.tcl : tests of the model fit and the rate records
# ============================================================================
#
# tclsh tests/model/run.tcl

set root  [file normalize [file join [file dirname [info script]] .. ..]]
set cases [file join $root tests cases model]
source [file join $root scripts textfile.tcl]
source [file join $root model fit_math.tcl]
source [file join $root model rate_math.tcl]
source [file join [file dirname [info script]] .. check.tcl]

proc near {value expected tolerance} {
  expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}
}

proc fails {script} {
  expr {[catch {uplevel 1 $script}] != 0}
}

# H(jw) of gain (1 + s zero) / ((1 + s pole_1) (1 + s pole_2))
proc sample {gain zero pole_1 pole_2 f} {
  set s [list 0.0 [expr {2.0*$::pi*$f}]]
  set num [c_mul [list $gain 0.0] [c_add {1.0 0.0} [c_mul [list $zero 0.0] $s]]]
  set den [c_mul [c_add {1.0 0.0} [c_mul [list $pole_1 0.0] $s]] \
                 [c_add {1.0 0.0} [c_mul [list $pole_2 0.0] $s]]]
  c_div $num $den
}

set freqs {}
for {set k 0} {$k <= 40} {incr k} {
  lappend freqs [expr {1e4 * 10.0**($k / 10.0)}]
}
set flat [lrepeat [llength $freqs] 1.0]

# ----------------------------------------------------------------------------
# Rational fit
# ----------------------------------------------------------------------------

# stage with a zero, poles given in the wrong order
set values [lmap f $freqs {sample 2.0 5e-9 2e-9 20e-9 $f}]
set form [stage_form [fit_rational $freqs $values {0 1} {1 2} $flat]]
check [near [dict get $form gain] 2.0 2e-4] "stage gain [dict get $form gain], not 2"
check [near [dict get $form zero] 5e-9 5e-13] "stage zero [dict get $form zero], not 5 ns"
check [near [dict get $form pole_1] 20e-9 2e-12] "first pole [dict get $form pole_1], not 20 ns"
check [near [dict get $form pole_2] 2e-9 2e-13] "second pole [dict get $form pole_2], not 2 ns"

# inverting transimpedance, no zero
set values [lmap f $freqs {sample -1e4 0.0 3e-9 0.5e-9 $f}]
set fit [fit_rational $freqs $values {0} {1 2} $flat]
set form [stage_form $fit]
check [near [dict get $form gain] -1e4 1.0] "transimpedance [dict get $form gain], not -10 kOhm"
check [near [dict get $form pole_1] 3e-9 3e-13] "preamplifier pole [dict get $form pole_1], not 3 ns"
check [near [rational_misfit $fit $freqs $values] 0.0 1e-6] "misfit of an exact fit"

# high-pass stage with a small DC gain
set values [lmap f $freqs {sample 0.16 2e-6 75e-9 6.5e-9 $f}]
set form [stage_form [fit_rational $freqs $values {0 1} {1 2} $flat]]
check [near [dict get $form gain] 0.16 1e-4] "high-pass DC gain [dict get $form gain], not 0.16"
check [near [dict get $form zero] 2e-6 2e-9] "high-pass zero [dict get $form zero], not 2 us"

# emphasis on one band still recovers an exact function
set emphasis [lmap f $freqs {expr {$f > 1e6 && $f < 3e7 ? 1.0 : 0.1}}]
set values [lmap f $freqs {sample 3.7 6e-9 9e-9 4e-9 $f}]
set form [stage_form [fit_rational $freqs $values {0 1} {1 2} $emphasis]]
check [near [dict get $form gain] 3.7 4e-4] "weighted fit gain [dict get $form gain], not 3.7"

# complex and right-half-plane poles are refused
set form [stage_form {b0 1.0 b1 0.0 a1 1e-9 a2 1e-18}]
check [near [dict get $form f0] 159.155e6 1e3] "natural frequency of a complex pair"
check [near [dict get $form q] 1.0 1e-9] "quality factor of a complex pair"
check [expr {![dict exists $form pole_1]}] "time constants given for a complex pair"
check [fails {stage_form {b0 1.0 b1 0.0 a1 1e-9 a2 -1e-18}}] "right-half-plane pole accepted"
check [fails {stage_form {b0 1.0 b1 0.0 a1 -1e-9 a2 1e-18}}] "right-half-plane pair accepted"
check [fails {stage_form {b0 0.0 b1 1e-9 a1 1e-9 a2 0.0}}] "stage with no DC gain accepted"
check [fails {least_squares {{1.0 2.0}} {1.0}}] "one equation for two unknowns accepted"

# ----------------------------------------------------------------------------
# Gain error
# ----------------------------------------------------------------------------

check [near [gain_error 8.5 8.7] 2.2989 1e-3] "gain error of a low model"
check [near [gain_error 8.9 8.7] 2.2989 1e-3] "gain error of a high model"
check [near [gain_error 8.7 4.35] 100.0 1e-9] "gain error of a factor of 2"
check [fails {gain_error 8.7 abc}] "garbled transistor gain accepted"
check [fails {gain_error "" 8.7}] "missing model gain accepted"
check [fails {gain_error 8.7 0.0}] "zero transistor gain accepted"

# ----------------------------------------------------------------------------
# Comparator delay
# ----------------------------------------------------------------------------

# constant overdrive: the integral of 0.1 V reaches 0.1 nVs after 1 ns
set times {}
set drive {}
for {set k 0} {$k <= 100} {incr k} {
  lappend times [expr {$k * 0.1e-9}]
  lappend drive 0.1
}
check [near [integral_time $times $drive 1.0 0.1e-9] 1e-9 1e-12] "integral time at constant overdrive"
check [expr {[integral_time $times $drive 1.0 1e-9] == -1}] "an integral that is never reached"
check [near [integral_until $times $drive 1.0 2e-9] 0.2e-9 1e-13] "integral up to 2 ns"

# ramps of three slopes, delays from base 1 ns, power 0.75, area 2e-11
set segments {}
set delays {}
foreach slope {5e6 2e7 8e7} {
  set times {}
  set drive {}
  for {set k 0} {$k <= 400} {incr k} {
    set t [expr {$k * 0.05e-9}]
    lappend times $t
    lappend drive [expr {$slope * $t}]
  }
  lappend segments [list $times $drive]
  lappend delays [expr {1e-9 + [integral_time $times $drive 0.75 2e-11]}]
}
lassign [fit_discriminator $segments $delays] base area power rms
check [near $power 0.75 0.051] "fitted power $power, not 0.75"
check [near $base 1e-9 0.1e-9] "fitted base delay $base, not 1 ns"
check [near $rms 0.0 0.05e-9] "fitted rms $rms"
check [fails {fit_discriminator [lrange $segments 0 1] [lrange $delays 0 1]}] \
  "a fit from two waveforms accepted"

# ----------------------------------------------------------------------------
# Waveforms and files
# ----------------------------------------------------------------------------

set times  {0 1 2 3 4}
set values {0 2 4 2 0}
check [near [lindex [crossings $times $values 3 rise] 0] 1.5 1e-12] "rising crossing"
check [near [lindex [crossings $times $values 3 fall] 0] 2.5 1e-12] "falling crossing"
check [expr {[llength [crossings $times $values 5 rise]] == 0}] "crossing above the peak"
check [near [value_at $times $values 2.5] 3.0 1e-12] "value between samples"
check [fails {value_at $times $values 5}] "value outside the waveform accepted"

check [expr {[lindex [read_columns [file join $cases two_columns.txt] 2] 1] eq {0.5 -1.25 2e-3}}] \
  "columns of a clean file"
check [fails {read_columns [file join $cases two_columns.txt] 3}] "wrong column count accepted"
check [fails {read_columns [file join $cases garbled_columns.txt] 2}] "garbled number accepted"
check [fails {read_columns [file join $cases missing.txt] 2}] "missing file accepted"

# ----------------------------------------------------------------------------
# Time slew
# ----------------------------------------------------------------------------

set delays [slew_records "slew 400.0 8.0\nslew 10.0 20.0\nslew 80.0 12.0\nslew 20.0 15.0"]
check [near [time_slew $delays 10 400] 12.0 1e-9] "slew from 10 to 400 fC"
check [near [time_slew $delays 20 80] 3.0 1e-9] "slew from 20 to 80 fC"
set delays [slew_records "slew 20.0 15.0\nslew 80.0 12.0\nslew 10.0 20.0\nslew 400.0 8.0"]
check [near [time_slew $delays 20 80] 3.0 1e-9] "slew from 20 to 80 fC, lines reversed"
check [fails {slew_records "slew 10.0 none\nslew 20.0 15.0\nslew 80.0 12.0"}] \
  "a charge with no edge accepted"
check [fails {slew_records "slew 10.0 1x2\nslew 20.0 15.0"}] "garbled delay accepted"
check [fails {slew_records "nothing here"}] "an empty record accepted"
check [fails {time_slew [dict create 20.0 15.0] 10 400}] "slew from one charge accepted"

# ----------------------------------------------------------------------------
# Hit efficiency
# ----------------------------------------------------------------------------

set records [rate_records [read_text [file join $cases rate_record.txt]]]
set hits  [dict get $records hit]
set rises [dict get $records rise]
set falls [dict get $records fall]
check [expr {[llength $hits] == 4}] "hits read"
check [near [hit_efficiency $hits $rises 100] 0.5 1e-12] "efficiency from rises"
check [near [hit_efficiency $hits $falls 100] 0.25 1e-12] "efficiency from falls differs"
check [near [dead_time_efficiency {0 100 400 500 900} 300] 0.6 1e-12] "dead time alone"
check [near [dead_time_efficiency {900 500 0 400 100} 300] 0.6 1e-12] "dead time alone, unsorted"
check [near [dead_time_efficiency {0 100 400 500 900} 600] 0.4 1e-12] "twice the dead time"
check [near [mean_width $rises $falls] 246.6667 1e-3] "mean output width"
check [fails {mean_width {0 1000} {}}] "output with no fall accepted"
check [fails {rate_records "hit 0 12x"}] "garbled hit accepted"
check [fails {rate_records "rise 0 10.0"}] "record with no hits accepted"

# ----------------------------------------------------------------------------
# Baseline and train records
# ----------------------------------------------------------------------------

set baselines [baseline_records "hit 0 10.0\nbase 0 10.0 2.0e-3\nbase 0 20.0 -5.0e-3\nbase 0 30.0 4.0e-3"]
check [expr {[llength $baselines] == 3}] "baselines read"
check [near [largest_baseline $baselines] -5.0e-3 1e-12] "largest baseline, negative"
check [near [largest_baseline {{1 -2e-3} {2 7e-3} {3 1e-3}}] 7e-3 1e-12] "largest baseline, positive"
check [fails {baseline_records "base 0 10.0 2x"}] "garbled baseline accepted"
check [fails {baseline_records "hit 0 10.0"}] "record with no baselines accepted"

set train [train_records "reference 12.5\ntrain_baseline -6.5e-2\ntrain_probe 16.6"]
check [near [dict get $train reference] 12.5 1e-12] "train reference delay"
check [near [dict get $train baseline] -6.5e-2 1e-12] "train baseline"
check [near [dict get $train probe] 16.6 1e-12] "train probe delay"
set train [train_records "reference 12.5\ntrain_baseline 9.5e-2\ntrain_probe -1.0000"]
check [expr {[dict get $train probe] eq ""}] "probe with hit already high gave a delay"
check [fails {train_records "reference 12.5\ntrain_probe 16.6"}] "train with no baseline accepted"
check [fails {train_records "reference -1\ntrain_baseline 0\ntrain_probe 12"}] \
  "train with no reference edge accepted"
check [fails {train_records "reference 12.5\ntrain_baseline 1e-3x\ntrain_probe 12"}] \
  "garbled train baseline accepted"

# ----------------------------------------------------------------------------
# Servo fit
# ----------------------------------------------------------------------------

# lossy integrator of DC gain 9 and 172 us behind a 1.8 us filter, seen
# through a shaper response that rises with frequency
set servo_freqs {}
for {set k 0} {$k <= 40} {incr k} {
  lappend servo_freqs [expr {10.0 * 10.0**($k / 10.0)}]
}
set held {}
set closed {}
foreach f $servo_freqs {
  set s [list 0.0 [expr {2.0*$pi*$f}]]
  set loop [c_div {9.0 0.0} [c_mul [c_add {1.0 0.0} [c_mul {172e-6 0.0} $s]] \
                                    [c_add {1.0 0.0} [c_mul {1.8e-6 0.0} $s]]]]
  set h [sample 0.4 2e-6 40e-9 5e-9 $f]
  lappend held $h
  lappend closed [c_div $h [c_add {1.0 0.0} $loop]]
}
set loop [servo_loop $closed $held]
set servo [fit_servo $servo_freqs $loop]
set crossing [expr {9.0 / (2.0*$pi*172e-6)}]
check [near [dict get $servo crossing] $crossing [expr {$crossing*1e-3}]] \
  "servo crossing [dict get $servo crossing], not $crossing Hz"
check [near [dict get $servo filter] 1.8e-6 1.8e-9] "servo filter [dict get $servo filter], not 1.8 us"
check [near [dict get $servo loop_gain] 9.0 9e-3] "servo loop gain [dict get $servo loop_gain], not 9"

# an ideal integrator crosses at its own frequency
set integrator [lmap f $servo_freqs {list 0.0 [expr {-8e3 / $f}]}]
check [near [unity_crossing $servo_freqs $integrator] 8e3 1e-2] "unity crossing of 8 kHz"
check [fails {unity_crossing $servo_freqs [lrange $integrator 30 end]}] \
  "a loop below unity at its lowest frequency accepted"
check [fails {unity_crossing [lrange $servo_freqs 0 10] [lrange $integrator 0 10]}] \
  "a loop that never crosses accepted"
check [fails {fit_servo $servo_freqs [lmap value $loop {c_mul $value {0.05 0.0}}]}] \
  "a loop with a DC gain below 1 accepted"
check [fails {servo_loop [lreplace $closed 3 3 {1e-3 x}] $held}] "garbled closed response accepted"
check [fails {servo_loop [lrange $closed 0 5] $held}] "responses of unequal length accepted"

# 50 mV/us ramp to 0.6 V, back to 0 in 0.5 us, hold from 11 us to 16 us
set times {0 12e-6 12.5e-6 40e-6}
set out   {0.0 0.6 0.0 0.0}
set hold_times {0 11e-6 11.1e-6 16e-6 16.1e-6 40e-6}
set hold_level {0.0 0.0 1.8 1.8 0.0 0.0}
set times_all {}
set out_all {}
set hold_all {}
for {set k 0} {$k <= 4000} {incr k} {
  set t [expr {$k * 10e-9}]
  lappend times_all $t
  lappend out_all [value_at $times $out $t]
  lappend hold_all [value_at $hold_times $hold_level $t]
}
foreach sign {1.0 -1.0} {
  set signed [lmap v $out_all {expr {$sign*$v}}]
  lassign [hold_band $times_all $signed $hold_all 0.9 5e-6 12.5e-6] band rise
  check [near $band [expr {$sign*0.5525}] 1e-6] "hold band $band, not [expr {$sign*0.5525}] V"
  set held_for [hold_time $times_all $signed $hold_all 0.9 $band $rise 40e-6]
  check [near $held_for 4.010417e-6 1e-11] "hold time $held_for, not 4.0104 us"
}
check [fails {hold_band $times_all $out_all $hold_all 0.9 20e-6 40e-6}] "a window with no hold accepted"
set twice [lmap t $times_all v $hold_all {expr {$t > 30e-6 && $t < 31e-6 ? 1.8 : $v}}]
check [fails {hold_band $times_all $out_all $twice 0.9 5e-6 40e-6}] "a window with two holds accepted"
check [fails {hold_time $times_all $out_all $hold_all 0.9 0.7 11.05e-6 40e-6}] \
  "a band the output never reaches accepted"
set stuck [lmap t $times_all v $hold_all {expr {$t > 11.05e-6 ? 1.8 : $v}}]
check [fails {hold_time $times_all $out_all $stuck 0.9 0.5525 11.05e-6 40e-6}] \
  "a hold that never falls accepted"

# trim range, both signs
check [near [trim_range 0.2545 0.1993] 0.0552 1e-9] "trim range from a positive offset"
check [near [trim_range -0.2545 -0.2009] 0.0536 1e-9] "trim range from a negative offset"
check [fails {trim_range 0.2545 0.02}] "an offset inside the trim range accepted"
check [fails {trim_range 0.2545 0.30}] "an offset that grows accepted"
check [fails {trim_range 0.2545 0.2x}] "garbled settled offset accepted"
check [fails {trim_range 0.0 0.0}] "no offset accepted"

# ----------------------------------------------------------------------------
# Output servo
# ----------------------------------------------------------------------------

# The trim ramps at -2 pi 10 kHz x 10 mV once the 1 us filter has
# settled, is limited to 65 mV over the stage gain and is cleared by
# rst_n. The filter keeps 10 mV through the 0.5 V step and the 3 us hold.
proc servo_run {gain {loop_gain 1e12}} {
  set image [file join $::env(TMPDIR) servo_tb.[pid].vvp]
  exec iverilog -g2012 -s servo_tb -o $image [file join $::cases servo_tb.sv] \
    {*}[model_sources $::root]
  set output [exec vvp -n $image +gain=$gain +loop_gain=$loop_gain]
  file delete $image
  set found [dict create]
  foreach {- name value} [regexp -all -line -inline {^(\w+) (\S+)$} $output] {
    dict set found $name $value
  }
  return $found
}

if {![info exists env(TMPDIR)]} {
  set env(TMPDIR) /tmp
}
set slope [expr {2*acos(-1)*10e3*10e-3}]
set ramp  [expr {-$slope*(20e-6 - 1e-6*(1 - exp(-20.0)))}]
foreach gain {1.0 0.5} {
  if {[catch {servo_run $gain} trims]} {
    check 0 "servo run at gain $gain: $trims"
    continue
  }
  check [near [dict get $trims ramp] [expr {$ramp/$gain}] [expr {abs($ramp/$gain)*0.01}]] \
    "servo ramp [dict get $trims ramp] at gain $gain"
  set beyond [expr {($ramp - $slope*5e-6)/$gain}]
  check [near [dict get $trims beyond] $beyond [expr {abs($beyond)*0.01}]] \
    "servo trim [dict get $trims beyond] beyond the band at gain $gain"
  set held [expr {($ramp - $slope*7e-6)/$gain}]
  check [near [dict get $trims held] $held [expr {abs($held)*0.01}]] \
    "servo trim [dict get $trims held] in the hold at gain $gain"
  check [near [dict get $trims limit] [expr {-65e-3/$gain}] 1e-9] \
    "servo limit [dict get $trims limit] at gain $gain"
  check [near [dict get $trims reset] 0.0 1e-12] "servo trim [dict get $trims reset] after reset"
}

# A loop gain of 2 makes the integrator leak at 10 kHz / 2.
set rate  [expr {2*acos(-1)*10e3}]
set leak  [expr {$rate/2.0}]
set leaky [expr {-10e-3*$rate*((1 - exp(-$leak*20e-6))/$leak
                  - (exp(-20.0) - exp(-$leak*20e-6))/($leak - 1e6))}]
if {[catch {servo_run 1.0 2.0} trims]} {
  check 0 "servo run with a loop gain of 2: $trims"
} else {
  check [near [dict get $trims ramp] $leaky [expr {abs($leaky)*0.01}]] \
    "servo ramp [dict get $trims ramp] with a loop gain of 2, not $leaky"
}

# ----------------------------------------------------------------------------
# Model bench
# ----------------------------------------------------------------------------

# Outside signoff the bench has no corner to run at, so it must stop.
set saved [array get env SIGNOFF_*]
foreach name [array names env SIGNOFF_*] {
  unset env($name)
}
set code [catch {exec tclsh [file join $root model fit.tcl] 2>@1} output]
check [expr {$code != 0 && [string match "*SIGNOFF_HEADER is not set*" $output]}] \
  "the model bench ran without a corner: $output"
array set env $saved

report
