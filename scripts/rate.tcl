#!/usr/bin/env tclsh
#-----------------------------------------------------------------------
# rate.tcl  time slew and hit efficiency records on the model
#-----------------------------------------------------------------------
if {[llength $argv] != 3} {
  puts stderr "usage: rate.tcl PARAMETERS FOLDER DOC"
  exit 2
}
lassign $argv parameters folder doc

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts textfile.tcl]
source [file join $root model fit_math.tcl]
source [file join $root model rate_math.tcl]

set rate_khz 400
set hits     2000
set charge   20
set window   100
set jobs     4
set smallest 10
set largest  400

# The train bench's figures at tt, for the comparison in the record
set bench_baseline_mv -0.92
set bench_shift_ns    0.056
set bench_run         "``signoff sim signoff/channel.toml train`` in the CI run of commit 46f2185"

proc fail {message} {
  puts stderr "rate.tcl: $message"
  exit 1
}

if {![file readable $parameters]} {
  fail "cannot read $parameters"
}
file mkdir $folder
set image [file join $folder rate_tb.vvp]
if {[catch {exec iverilog -g2012 -o $image [file join $root model rate_tb.sv] \
              {*}[model_sources $root] 2>@1} message]} {
  fail "iverilog failed: $message"
}

# The commit is read as the sources are compiled, since gnuplot rewrites
# the committed curves at the end.
if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
  set commit "an uncommitted tree"
} elseif {[catch {exec git -C $root status --porcelain --untracked-files=no} changes] || $changes ne ""} {
  set commit "$commit with local changes"
}

#-----------------------------------------------------------------------
# Runs, four at a time
#-----------------------------------------------------------------------
set commands [list slew [list vvp -n $image +model=$parameters +record=slew] \
                  train [list vvp -n $image +model=$parameters +record=train] \
                  mixed [list vvp -n $image +model=$parameters +record=rate \
                    +rate_khz=$rate_khz +hits=$hits +charge=$smallest +largest=$largest \
                    +seed=1 +dead=0]]
for {set n 0} {$n < 8} {incr n} {
  lappend commands dead$n [list vvp -n $image +model=$parameters +record=rate \
    +rate_khz=$rate_khz +hits=$hits +charge=$charge +seed=1 +dead=$n]
}

set start [clock seconds]
set running {}
set outputs [dict create]
foreach {name command} $commands {
  lappend running $name [open "|$command 2>@1" r]
  if {[llength $running] >= 2*$jobs} {
    set running [lassign $running done channel]
    dict set outputs $done [read $channel]
    if {[catch {close $channel} message]} {
      fail "$done: $message"
    }
  }
}
foreach {done channel} $running {
  dict set outputs $done [read $channel]
  if {[catch {close $channel} message]} {
    fail "$done: $message"
  }
}
set seconds [expr {[clock seconds] - $start}]

#-----------------------------------------------------------------------
# Time slew
#-----------------------------------------------------------------------
if {[catch {slew_records [dict get $outputs slew]} delays]} {
  fail $delays
}
set slew_all   [time_slew $delays 10 400]
set slew_lower [time_slew $delays 20 80]
set lines {}
dict for {q delay} $delays {
  lappend lines [format "%8.1f %10.4f" $q [expr {$delay - [dict get $delays 400.0]}]]
}
write_text [file join $folder slew.dat] [join $lines \n]\n

#-----------------------------------------------------------------------
# Hit efficiency
#-----------------------------------------------------------------------
set rows {}
set lines {}
for {set n 0} {$n < 8} {incr n} {
  if {[catch {
    set records [rate_records [dict get $outputs dead$n]]
    set width   [mean_width [dict get $records rise] [dict get $records fall]]
    set model   [hit_efficiency [dict get $records hit] [dict get $records rise] $window]
    set alone   [dead_time_efficiency [dict get $records hit] $width]
  } message]} {
    fail "dead-time setting $n: $message"
  }
  set count [llength [dict get $records hit]]
  set periods [expr {$width / 25.0}]
  lappend rows [list $n $count $periods $model $alone]
  lappend lines [format "%d %8.3f %8.4f %8.4f %8.4f" $n $periods $model $alone \
                  [expr {1.0 / (1.0 + $rate_khz*1e3*$periods*25e-9)}]]
}
write_text [file join $folder efficiency.dat] [join $lines \n]\n

#-----------------------------------------------------------------------
# Baseline after saturating pulses
#-----------------------------------------------------------------------
if {[catch {train_records [dict get $outputs train]} train]} {
  fail "400 fC train: $train"
}
if {![regexp -line {^servo (\S+) (\S+) (\S+) (\S+) (\S+)$} [dict get $outputs train] -> \
        servo_crossing servo_filter servo_band servo_hold servo_range]} {
  fail "400 fC train: no servo line"
}
set train_baseline_mv [expr {[dict get $train baseline]*1e3}]
if {[dict get $train probe] eq ""} {
  set train_shift "none"
} else {
  set train_shift [format %.2f [expr {[dict get $train probe] - [dict get $train reference]}]]
}

if {[catch {
  set records   [rate_records [dict get $outputs mixed]]
  set baselines [baseline_records [dict get $outputs mixed]]
  set width     [mean_width [dict get $records rise] [dict get $records fall]]
  set mixed     [hit_efficiency [dict get $records hit] [dict get $records rise] $window]
  set mixed_alone [dead_time_efficiency [dict get $records hit] $width]
} message]} {
  fail "mixed train: $message"
}
set mixed_largest_mv [expr {[largest_baseline $baselines]*1e3}]
set mixed_last_mv    [expr {[lindex $baselines end 1]*1e3}]

#-----------------------------------------------------------------------
# Record
#-----------------------------------------------------------------------
puts [format "time slew 10 to 400 fC = %.3f ns" $slew_all]
puts [format "time slew 20 to 80 fC  = %.3f ns" $slew_lower]
foreach row $rows {
  lassign $row n count periods model alone
  puts [format "setting %d: dead time %.2f periods, efficiency %.4f, dead time alone %.4f" \
          $n $periods $model $alone]
}
puts [format "400 fC train: baseline %.2f mV, probe shift %s ns" $train_baseline_mv $train_shift]
puts [format "%s to %s fC at %s kHz: efficiency %.4f, dead time alone %.4f, largest servo offset %.2f mV" \
        $smallest $largest $rate_khz $mixed $mixed_alone $mixed_largest_mv]
puts "rate.tcl: $seconds s of wall time"

#-----------------------------------------------------------------------
# Document and curves
#-----------------------------------------------------------------------
foreach name {rate_slew rate_efficiency} {
  if {[catch {exec gnuplot [file join $root doc plots $name.gp] 2>@1} message]} {
    fail "gnuplot $name.gp: $message"
  }
}

set slew_rows {}
dict for {q delay} $delays {
  lappend slew_rows [format "   %-9s %-14.2f %.2f" [format %.0f $q] $delay \
                       [expr {$delay - [dict get $delays 400.0]}]]
}
set train_rows [list \
  [format "   %-14s %-14.2f %s" model $train_baseline_mv $train_shift] \
  [format "   %-14s %-14.2f %.2f" "train bench" $bench_baseline_mv $bench_shift_ns]]
set efficiency_rows {}
foreach row $rows {
  lassign $row n count periods model alone
  lappend efficiency_rows [format "   %-5d %-10.2f %-10.3f %-10.3f %.3f" $n $periods $model $alone \
                             [expr {1.0 / (1.0 + $rate_khz*1e3*$periods*25e-9)}]]
}

set text [string map [list @COMMIT@ $commit @SECONDS@ $seconds @HITS@ $hits \
  @RATE@ $rate_khz @CHARGE@ $charge @WINDOW@ $window \
  @SLEW_ALL@ [format %.2f $slew_all] @SLEW_LOWER@ [format %.2f $slew_lower] \
  @SLEW_ROWS@ [join $slew_rows \n] @EFFICIENCY_ROWS@ [join $efficiency_rows \n] \
  @SMALLEST@ $smallest @LARGEST@ $largest \
  @TRAIN_ROWS@ [join $train_rows \n] @BENCH_RUN@ $bench_run \
  @MIXED@ [format %.3f $mixed] @MIXED_ALONE@ [format %.3f $mixed_alone] \
  @MIXED_LARGEST@ [format %.2f $mixed_largest_mv] @MIXED_LAST@ [format %.2f $mixed_last_mv] \
  @SERVO_CROSSING@ [format %.0f [expr {$servo_crossing/1e3}]] \
  @SERVO_FILTER@ [format %.1f [expr {$servo_filter*1e6}]] \
  @SERVO_RANGE@ [format %.0f [expr {$servo_range*1e3}]]] {
.. Generated by make rate (scripts/rate.tcl) at @COMMIT@. Do not edit.

=====================================
Rate record of the channel model
=====================================

The records below come from the real-number model of the channel at tt,
1.80 V and 27 C, with the parameters that the model bench fitted at that
corner (make model CORNER=tt TEMP=27). The model steps at 200 ps, the
threshold is 60 mV at the shaper output and the hysteresis code is 4.
They were made by make rate at @COMMIT@, in @SECONDS@ s of wall time.

1. Time slew
============

The leading edge of hit is timed from the start of each charge, one
charge at a time. The slew is @SLEW_ALL@ ns from 10 to 400 fC, saturation
included, and @SLEW_LOWER@ ns from 20 to 80 fC. The delays are listed
below.

   ========= ============== ==============
   Charge    Delay          After 400 fC
   (fC)      (ns)           (ns)
   ========= ============== ==============
@SLEW_ROWS@
   ========= ============== ==============

.. figure:: rate_slew.png

   Leading-edge delay against charge (doc/plots/rate_slew.gp).

2. Hit efficiency
=================

@HITS@ hits of @CHARGE@ fC arrive at a Poisson rate of @RATE@ kHz in mode 00,
in the same sequence from a fixed seed at every dead-time setting. A hit counts when out rises
within @WINDOW@ ns after it. The efficiency of the dead time alone is that of
a counter with the measured mean dead time, over the same hits, and
1/(1 + rate x dead time) is its expectation. The table below gives both.

   ===== ========== ========== ========== ==========
   n     Dead time  Channel    Dead time  1/(1+r T)
         (periods)             alone
   ===== ========== ========== ========== ==========
@EFFICIENCY_ROWS@
   ===== ========== ========== ========== ==========

.. figure:: rate_efficiency.png

   Hit efficiency against dead-time setting (doc/plots/rate_efficiency.gp).

3. Baseline after saturating pulses
===================================

The model's output servo senses the shaper output through a
@SERVO_FILTER@ us filter and integrates it into a trim ahead of stage 3,
crossing unity at @SERVO_CROSSING@ kHz, with the trim limited to
@SERVO_RANGE@ mV at the output, as the model bench fits them on the
extracted shaper with the hold's band and hold time.

Ten pulses of 400 fC arrive 2.5 us apart, and a 20 fC probe follows the
last by 2 us. The baseline is read 5 ns before the probe, and the probe's
delay is compared with that of a 20 fC hit before the train. The train
bench's figures at tt come from @BENCH_RUN@. The table below gives both.

   ============== ============== ==============
   Record         Baseline       Shift
                  (mV)           (ns)
   ============== ============== ==============
@TRAIN_ROWS@
   ============== ============== ==============

@HITS@ hits with charges uniform from @SMALLEST@ to @LARGEST@ fC arrive at a
Poisson rate of @RATE@ kHz at dead-time setting 0. The servo's offset at
the output, which leaves out the pile-up of earlier pulses, is read
before each hit. Its largest value over the train is @MIXED_LARGEST@ mV and
its last @MIXED_LAST@ mV. The hit efficiency is @MIXED@, against @MIXED_ALONE@ for
the dead time alone.
}]
write_text [file join $doc rate.rst] [string trimleft $text \n]
puts "rate.tcl: wrote [file join $doc rate.rst]"
