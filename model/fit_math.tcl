#-----------------------------------------------------------------------
# fit_math.tcl  least-squares fits for the channel model
#-----------------------------------------------------------------------
set pi [expr {acos(-1.0)}]

#-----------------------------------------------------------------------
# Complex numbers, as {re im}
#-----------------------------------------------------------------------
proc c_add {a b} {
  lassign $a ar ai; lassign $b br bi
  list [expr {$ar + $br}] [expr {$ai + $bi}]
}

proc c_sub {a b} {
  lassign $a ar ai; lassign $b br bi
  list [expr {$ar - $br}] [expr {$ai - $bi}]
}

proc c_mul {a b} {
  lassign $a ar ai; lassign $b br bi
  list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}

proc c_div {a b} {
  lassign $a ar ai; lassign $b br bi
  set d [expr {$br*$br + $bi*$bi}]
  if {$d == 0.0} {
    error "complex division by zero"
  }
  list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]
}

proc c_abs {a} {
  lassign $a ar ai
  expr {hypot($ar, $ai)}
}

# (j w)^n
proc c_jw_power {w n} {
  set result {1.0 0.0}
  for {set i 0} {$i < $n} {incr i} {
    set result [c_mul $result [list 0.0 $w]]
  }
  return $result
}

#-----------------------------------------------------------------------
# Linear least squares
#-----------------------------------------------------------------------
# Columns are scaled to unit norm before the normal equations are formed
# and solved by Gaussian elimination with partial pivoting.
proc least_squares {rows rhs} {
  set columns [llength [lindex $rows 0]]
  if {[llength $rows] < $columns} {
    error "least_squares: [llength $rows] equations for $columns unknowns"
  }
  set scale {}
  for {set j 0} {$j < $columns} {incr j} {
    set sum 0.0
    foreach row $rows {
      set sum [expr {$sum + [lindex $row $j]**2}]
    }
    if {$sum == 0.0} {
      error "least_squares: column $j is zero"
    }
    lappend scale [expr {sqrt($sum)}]
  }

  # normal equations, augmented
  set matrix {}
  for {set i 0} {$i < $columns} {incr i} {
    set line {}
    for {set j 0} {$j < $columns} {incr j} {
      set sum 0.0
      foreach row $rows {
        set sum [expr {$sum + [lindex $row $i]*[lindex $row $j]}]
      }
      lappend line [expr {$sum / ([lindex $scale $i]*[lindex $scale $j])}]
    }
    set sum 0.0
    foreach row $rows value $rhs {
      set sum [expr {$sum + [lindex $row $i]*$value}]
    }
    lappend line [expr {$sum / [lindex $scale $i]}]
    lappend matrix $line
  }

  # elimination
  for {set k 0} {$k < $columns} {incr k} {
    set pivot $k
    for {set i [expr {$k + 1}]} {$i < $columns} {incr i} {
      if {abs([lindex $matrix $i $k]) > abs([lindex $matrix $pivot $k])} {
        set pivot $i
      }
    }
    if {abs([lindex $matrix $pivot $k]) < 1e-14} {
      error "least_squares: singular system"
    }
    set swap [lindex $matrix $k]
    lset matrix $k [lindex $matrix $pivot]
    lset matrix $pivot $swap
    for {set i [expr {$k + 1}]} {$i < $columns} {incr i} {
      set factor [expr {[lindex $matrix $i $k] / [lindex $matrix $k $k]}]
      for {set j $k} {$j <= $columns} {incr j} {
        lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor*[lindex $matrix $k $j]}]
      }
    }
  }

  # back substitution
  set solution [lrepeat $columns 0.0]
  for {set i [expr {$columns - 1}]} {$i >= 0} {incr i -1} {
    set sum [lindex $matrix $i $columns]
    for {set j [expr {$i + 1}]} {$j < $columns} {incr j} {
      set sum [expr {$sum - [lindex $matrix $i $j]*[lindex $solution $j]}]
    }
    lset solution $i [expr {$sum / [lindex $matrix $i $i]}]
  }
  set result {}
  foreach value $solution s $scale {
    lappend result [expr {$value / $s}]
  }
  return $result
}

#-----------------------------------------------------------------------
# Rational transfer function
#-----------------------------------------------------------------------
# H(s) = sum b_i s^i / (1 + sum a_j s^j), over the powers listed in
# NUMERATOR and DENOMINATOR. Levy's linearised equations are reweighted by
# the last denominator (Sanathanan and Koerner), with s scaled by 2 pi
# 10 MHz to keep the columns in range. EMPHASIS weights each frequency on
# top of that. Returns a dict of b0, b1, a1, a2 (absent powers are 0), in
# seconds.
proc fit_rational {freqs values numerator denominator emphasis {iterations 8}} {
  set w0 [expr {2.0*$::pi*1e7}]
  set weights [lrepeat [llength $freqs] 1.0]
  for {set pass 0} {$pass < $iterations} {incr pass} {
    set rows {}
    set rhs {}
    foreach f $freqs h $values last $weights extra $emphasis {
      set weight [expr {$last*$extra}]
      set w [expr {2.0*$::pi*$f/$w0}]
      set real_row {}
      set imag_row {}
      foreach n $numerator {
        lassign [c_jw_power $w $n] re im
        lappend real_row [expr {$re*$weight}]
        lappend imag_row [expr {$im*$weight}]
      }
      foreach n $denominator {
        lassign [c_mul $h [c_jw_power $w $n]] re im
        lappend real_row [expr {-$re*$weight}]
        lappend imag_row [expr {-$im*$weight}]
      }
      lassign $h re im
      lappend rows $real_row $imag_row
      lappend rhs [expr {$re*$weight}] [expr {$im*$weight}]
    }
    set solution [least_squares $rows $rhs]

    # next weights from this denominator
    set weights {}
    foreach f $freqs {
      set w [expr {2.0*$::pi*$f/$w0}]
      set d {1.0 0.0}
      foreach n $denominator value [lrange $solution [llength $numerator] end] {
        set d [c_add $d [c_mul [list $value 0.0] [c_jw_power $w $n]]]
      }
      lappend weights [expr {1.0 / [c_abs $d]}]
    }
  }

  set result [dict create b0 0.0 b1 0.0 a1 0.0 a2 0.0]
  foreach n $numerator value [lrange $solution 0 [llength $numerator]-1] {
    dict set result b$n [expr {$value / $w0**$n}]
  }
  foreach n $denominator value [lrange $solution [llength $numerator] end] {
    dict set result a$n [expr {$value / $w0**$n}]
  }
  return $result
}

# H(jw) of a fitted dict
proc rational_value {fit f} {
  set w [expr {2.0*$::pi*$f}]
  set s [list 0.0 $w]
  set num [c_add [list [dict get $fit b0] 0.0] [c_mul [list [dict get $fit b1] 0.0] $s]]
  set den [c_add {1.0 0.0} [c_mul [list [dict get $fit a1] 0.0] $s]]
  set den [c_add $den [c_mul [list [dict get $fit a2] 0.0] [c_mul $s $s]]]
  c_div $num $den
}

# Gain, zero and poles of a fitted dict, as
# gain (1 + s zero) / (1 + s pole_sum + s^2 pole_product). A real pair is
# also given as its time constants pole_1 (the longer) and pole_2, and a
# complex pair as its natural frequency f0 and quality factor q.
proc stage_form {fit} {
  dict with fit {}
  if {$b0 == 0.0} {
    error "stage_form: no DC gain"
  }
  if {$a1 <= 0.0 || $a2 < 0.0} {
    error "stage_form: pole in the right half plane (a1 $a1, a2 $a2)"
  }
  set form [dict create gain $b0 zero [expr {$b1 / $b0}] pole_sum $a1 pole_product $a2]
  set discriminant [expr {$a1*$a1 - 4.0*$a2}]
  if {$discriminant >= 0.0} {
    dict set form pole_1 [expr {($a1 + sqrt($discriminant)) / 2.0}]
    dict set form pole_2 [expr {($a1 - sqrt($discriminant)) / 2.0}]
  } else {
    dict set form f0 [expr {1.0 / (2.0*$::pi*sqrt($a2))}]
    dict set form q  [expr {sqrt($a2) / $a1}]
  }
  return $form
}

# Largest relative misfit of a fitted dict over the data
proc rational_misfit {fit freqs values} {
  set worst 0.0
  foreach f $freqs h $values {
    set error [expr {[c_abs [c_sub [rational_value $fit $f] $h]] / [c_abs $h]}]
    if {$error > $worst} {
      set worst $error
    }
  }
  return $worst
}

#-----------------------------------------------------------------------
# Comparator delay
#-----------------------------------------------------------------------
# The model fires base + t after its input passes the firing point, where
# t is the time that the integral of overdrive^power takes to reach area.

# t for one overdrive waveform that starts at the crossing, or -1 when
# the integral never reaches AREA
proc integral_time {times overdrive power area} {
  set sum 0.0
  set last_t [lindex $times 0]
  set last_v [expr {max([lindex $overdrive 0], 0.0)**$power}]
  foreach t [lrange $times 1 end] v [lrange $overdrive 1 end] {
    set value [expr {max($v, 0.0)**$power}]
    set next [expr {$sum + 0.5*($value + $last_v)*($t - $last_t)}]
    if {$next >= $area} {
      set fraction [expr {$next > $sum ? ($area - $sum)/($next - $sum) : 0.0}]
      return [expr {$last_t + $fraction*($t - $last_t) - [lindex $times 0]}]
    }
    set sum $next
    set last_t $t
    set last_v $value
  }
  return -1
}

# Integral of overdrive^power up to time T after the start
proc integral_until {times overdrive power t} {
  set sum 0.0
  set start [lindex $times 0]
  set last_t $start
  set last_v [expr {max([lindex $overdrive 0], 0.0)**$power}]
  foreach time [lrange $times 1 end] v [lrange $overdrive 1 end] {
    set value [expr {max($v, 0.0)**$power}]
    if {$time - $start >= $t} {
      set fraction [expr {($start + $t - $last_t)/($time - $last_t)}]
      return [expr {$sum + 0.5*($last_v + $last_v + $fraction*($value - $last_v))*$fraction*($time - $last_t)}]
    }
    set sum [expr {$sum + 0.5*($value + $last_v)*($time - $last_t)}]
    set last_t $time
    set last_v $value
  }
  return $sum
}

# Fit of base, area and power to measured DELAYS, one for each overdrive
# waveform in SEGMENTS (pairs of time and overdrive lists, starting at the
# crossing). Power is searched from 0.2 to 2, and area on a log grid up to
# the largest that keeps base positive. Returns {base area power rms}.
proc fit_discriminator {segments delays} {
  if {[llength $segments] < 3 || [llength $segments] != [llength $delays]} {
    error "fit_discriminator: needs three or more waveforms, one delay each"
  }
  set best {}
  for {set step 4} {$step <= 40} {incr step} {
    set power [expr {$step / 20.0}]
    set largest {}
    foreach segment $segments delay $delays {
      lassign $segment times overdrive
      set reach [integral_until $times $overdrive $power $delay]
      if {$largest eq "" || $reach < $largest} {
        set largest $reach
      }
    }
    if {$largest <= 0.0} {
      continue
    }
    for {set k 0} {$k <= 60} {incr k} {
      set area [expr {$largest * 10.0**(-4.0 + 4.0*$k/60.0)}]
      set lags {}
      foreach segment $segments {
        lassign $segment times overdrive
        lappend lags [integral_time $times $overdrive $power $area]
      }
      if {-1 in $lags} {
        continue
      }
      set base [expr {([tcl::mathop::+ {*}$delays] - [tcl::mathop::+ {*}$lags]) / [llength $lags]}]
      if {$base < 0.0} {
        continue
      }
      set sum 0.0
      foreach lag $lags delay $delays {
        set sum [expr {$sum + ($base + $lag - $delay)**2}]
      }
      set rms [expr {sqrt($sum / [llength $delays])}]
      if {$best eq "" || $rms < [lindex $best 3]} {
        set best [list $base $area $power $rms]
      }
    }
  }
  if {$best eq ""} {
    error "fit_discriminator: no fit with a positive base delay"
  }
  return $best
}

#-----------------------------------------------------------------------
# Waveform helpers
#-----------------------------------------------------------------------
# Times at which VALUES crosses LEVEL in DIRECTION (rise or fall), by
# linear interpolation.
proc crossings {times values level direction} {
  set result {}
  set last_t {}
  set last_v {}
  foreach t $times v $values {
    if {$last_v ne ""} {
      set up   [expr {$last_v < $level && $v >= $level}]
      set down [expr {$last_v >= $level && $v < $level}]
      if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
        lappend result [expr {$last_t + double($level - $last_v)*($t - $last_t)/($v - $last_v)}]
      }
    }
    set last_t $t
    set last_v $v
  }
  return $result
}

# VALUES at time T, by linear interpolation
proc value_at {times values t} {
  set last_t {}
  set last_v {}
  foreach time $times v $values {
    if {$last_t ne "" && $last_t <= $t && $time >= $t} {
      if {$time == $last_t} {
        return $v
      }
      return [expr {$last_v + double($v - $last_v)*($t - $last_t)/($time - $last_t)}]
    }
    set last_t $time
    set last_v $v
  }
  error "value_at: $t is outside the waveform"
}

# Columns of an ngspice wrdata file, checked for COUNT of them
proc read_columns {path count} {
  set columns [lrepeat $count {}]
  set number 0
  foreach line [split [read_text $path] \n] {
    incr number
    if {[string trim $line] eq ""} {
      continue
    }
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != $count} {
      error "$path line $number: [llength $fields] columns, not $count"
    }
    for {set i 0} {$i < $count} {incr i} {
      set value [lindex $fields $i]
      if {![string is double -strict $value]} {
        error "$path line $number: '$value' is not a number"
      }
      lset columns $i end+1 $value
    }
  }
  if {[llength [lindex $columns 0]] < 2} {
    error "$path: no data"
  }
  return $columns
}

#-----------------------------------------------------------------------
# Output servo
#-----------------------------------------------------------------------
# The servo loop L from the shaper's response with the loop closed and
# with the integrator held at AC. Closed is held / (1 + L), so the
# sensitivity closed / held is the high-pass that the servo gives the
# shaper. For an integrator loop wu / s with a much faster filter that
# high-pass is s / (s + wu), whose corner is the loop's unity-gain
# frequency. The integrator here is lossy and the filter is not much
# faster, so L is taken from the sensitivity in full instead.
proc servo_loop {closed held} {
  if {[llength $closed] != [llength $held] || [llength $closed] < 3} {
    error "servo_loop: [llength $closed] closed and [llength $held] held points"
  }
  set loop {}
  foreach c $closed h $held {
    foreach value [concat $c $h] {
      if {![string is double -strict $value]} {
        error "servo_loop: '$value' is not a number"
      }
    }
    lappend loop [c_sub [c_div $h $c] {1.0 0.0}]
  }
  return $loop
}

# Frequency at which |L| falls through 1, by log-log interpolation
proc unity_crossing {freqs loop} {
  set last_f {}
  set last_m {}
  foreach f $freqs value $loop {
    set m [c_abs $value]
    if {$last_f eq "" && $m <= 1.0} {
      error "unity_crossing: loop gain [format %.3g $m] at the lowest frequency"
    }
    if {$last_f ne "" && $last_m > 1.0 && $m <= 1.0} {
      set fraction [expr {log($last_m) / (log($last_m) - log($m))}]
      return [expr {exp(log($last_f) + $fraction*(log($f) - log($last_f)))}]
    }
    set last_f $f
    set last_m $m
  }
  error "unity_crossing: loop gain never falls through 1"
}

# Fit of L0 / ((1 + s integrator) (1 + s filter)) to the loop, which is
# the model's servo with crossing L0 / (2 pi integrator). Returns a dict
# of crossing, filter, loop_gain and misfit.
proc fit_servo {freqs loop} {
  set fit [fit_rational $freqs $loop {0} {1 2} [lrepeat [llength $freqs] 1.0]]
  set form [stage_form $fit]
  if {![dict exists $form pole_1]} {
    error "fit_servo: complex pole pair, f0 [dict get $form f0] Hz"
  }
  dict with form {}
  if {$gain <= 1.0 || $pole_2 <= 0.0} {
    error "fit_servo: DC loop gain $gain, filter $pole_2 s"
  }
  dict create crossing [expr {$gain / (2.0*$::pi*$pole_1)}] filter $pole_2 loop_gain $gain \
    misfit [rational_misfit $fit $freqs $loop]
}

# Output at which HOLD rises through LEVEL between START and END, the
# one rise there, and the time it rose
proc hold_band {times out hold level start end} {
  set rises [lmap t [crossings $times $hold $level rise] {
    expr {$t >= $start && $t <= $end ? $t : [continue]}
  }]
  if {[llength $rises] != 1} {
    error "hold_band: [llength $rises] hold rises between $start and $end s"
  }
  set rise [lindex $rises 0]
  list [value_at $times $out $rise] $rise
}

# Time from the output's return inside BAND (either sign, after FROM) to
# the hold's fall through LEVEL
proc hold_time {times out hold level band from end} {
  set magnitude [lmap v $out {expr {abs($v)}}]
  set returns [lmap t [crossings $times $magnitude [expr {abs($band)}] fall] {
    expr {$t > $from && $t <= $end ? $t : [continue]}
  }]
  if {[llength $returns] == 0} {
    error "hold_time: output never returns inside [expr {abs($band)}] V"
  }
  set back [lindex $returns 0]
  set falls [lmap t [crossings $times $hold $level fall] {
    expr {$t >= $back && $t <= $end ? $t : [continue]}
  }]
  if {[llength $falls] == 0} {
    error "hold_time: hold never falls after the output returns"
  }
  expr {[lindex $falls 0] - $back}
}

# Output offset that the trim removes, from OPEN (trim at rest) and
# FINAL (settled). The offset must stay beyond the trim's reach, or the
# figure would be the loop's DC gain and not the range.
proc trim_range {open final} {
  foreach value [list $open $final] {
    if {![string is double -strict $value]} {
      error "trim_range: '$value' is not a number"
    }
  }
  if {$open == 0.0 || $final / $open >= 1.0} {
    error "trim_range: offset of $open V settles at $final V, not trimmed"
  }
  if {$final / $open < 0.5} {
    error "trim_range: offset of $open V settles at $final V, inside the trim range"
  }
  expr {abs($open - $final)}
}

#-----------------------------------------------------------------------
# Agreement
#-----------------------------------------------------------------------
# Model gain against the transistors', in percent of the latter
proc gain_error {model transistors} {
  if {![string is double -strict $model] || ![string is double -strict $transistors]} {
    error "gain_error: '$model' or '$transistors' is not a number"
  }
  if {$transistors <= 0.0} {
    error "gain_error: transistor gain $transistors is not positive"
  }
  expr {abs($model - $transistors) / $transistors * 100.0}
}

# Model sources, in compile order
proc model_sources {root} {
  set sources {}
  foreach name {channel_model.sv section.sv tube_network.sv discriminator.sv} {
    lappend sources [file join $root model $name]
  }
  lappend sources [file join $root rtl ctrl.sv]
}
