#-----------------------------------------------------------------------
# rate_math.tcl  time slew and hit efficiency from model records
#-----------------------------------------------------------------------

# Leading-edge delays from "slew CHARGE DELAY" lines, as a dict of charge
# to delay in ns. A charge that gave no edge, or a garbled line, fails.
proc slew_records {text} {
  set delays [dict create]
  foreach line [split $text \n] {
    if {![string match "slew *" $line]} {
      continue
    }
    if {[llength $line] != 3} {
      error "slew_records: unreadable line '$line'"
    }
    lassign $line - charge delay
    if {$delay eq "none"} {
      error "slew_records: no leading edge at $charge fC"
    }
    if {![string is double -strict $charge] || ![string is double -strict $delay]} {
      error "slew_records: unreadable line '$line'"
    }
    dict set delays $charge $delay
  }
  if {[dict size $delays] < 2} {
    error "slew_records: fewer than two charges"
  }
  return $delays
}

# Spread of the delays between charges LOW and HIGH, both included
proc time_slew {delays low high} {
  set inside {}
  dict for {charge delay} $delays {
    if {$charge >= $low && $charge <= $high} {
      lappend inside $delay
    }
  }
  if {[llength $inside] < 2} {
    error "time_slew: fewer than two charges from $low to $high fC"
  }
  expr {[tcl::mathfunc::max {*}$inside] - [tcl::mathfunc::min {*}$inside]}
}

# Hits, rises and falls of one setting from "hit|rise|fall N TIME" lines
proc rate_records {text} {
  set records [dict create hit {} rise {} fall {}]
  foreach line [split $text \n] {
    set kind [lindex $line 0]
    if {$kind ni {hit rise fall}} {
      continue
    }
    if {[llength $line] != 3 || ![string is double -strict [lindex $line 2]]} {
      error "rate_records: unreadable line '$line'"
    }
    dict lappend records $kind [lindex $line 2]
  }
  if {[llength [dict get $records hit]] == 0} {
    error "rate_records: no hits"
  }
  return $records
}

# Fraction of HITS followed by a rise of out within WINDOW ns. Each rise
# serves one hit, the latest one before it.
proc hit_efficiency {hits rises window} {
  set found 0
  set used {}
  foreach rise $rises {
    set best {}
    foreach hit $hits {
      if {$hit <= $rise && $rise - $hit <= $window} {
        set best $hit
      }
    }
    if {$best ne "" && $best ni $used} {
      lappend used $best
      incr found
    }
  }
  expr {double($found) / [llength $hits]}
}

# Fraction of HITS that a counter with a fixed DEAD time would accept
proc dead_time_efficiency {hits dead} {
  set accepted 0
  set busy_until {}
  foreach hit [lsort -real $hits] {
    if {$busy_until eq "" || $hit >= $busy_until} {
      incr accepted
      set busy_until [expr {$hit + $dead}]
    }
  }
  expr {double($accepted) / [llength $hits]}
}

# Mean width of out pulses, rises paired with the next fall
proc mean_width {rises falls} {
  set widths {}
  foreach rise $rises {
    foreach fall $falls {
      if {$fall > $rise} {
        lappend widths [expr {$fall - $rise}]
        break
      }
    }
  }
  if {[llength $widths] == 0} {
    error "mean_width: no complete output pulse"
  }
  expr {[tcl::mathop::+ {*}$widths] / [llength $widths]}
}

# Baselines before each hit from "base N TIME VOLTS" lines, as a list of
# {time volts}. A garbled line or a record with none fails.
proc baseline_records {text} {
  set baselines {}
  foreach line [split $text \n] {
    if {![string match "base *" $line]} {
      continue
    }
    if {[llength $line] != 4 || ![string is double -strict [lindex $line 2]]
        || ![string is double -strict [lindex $line 3]]} {
      error "baseline_records: unreadable line '$line'"
    }
    lappend baselines [lrange $line 2 3]
  }
  if {[llength $baselines] == 0} {
    error "baseline_records: no baselines"
  }
  return $baselines
}

# Baseline of largest magnitude, in volts with its sign
proc largest_baseline {baselines} {
  set largest 0.0
  foreach entry $baselines {
    set value [lindex $entry 1]
    if {abs($value) > abs($largest)} {
      set largest $value
    }
  }
  return $largest
}

# Reference delay, baseline and probe delay of the 400 fC train, as a
# dict. A delay of -1 (hit high or no edge) gives an empty probe delay;
# a missing or garbled line fails.
proc train_records {text} {
  set found [dict create]
  foreach line [split $text \n] {
    set kind [lindex $line 0]
    if {$kind ni {reference train_baseline train_probe}} {
      continue
    }
    if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
      error "train_records: unreadable line '$line'"
    }
    dict set found $kind [lindex $line 1]
  }
  foreach kind {reference train_baseline train_probe} {
    if {![dict exists $found $kind]} {
      error "train_records: no $kind line"
    }
  }
  if {[dict get $found reference] < 0} {
    error "train_records: no reference edge"
  }
  set probe [dict get $found train_probe]
  dict create reference [dict get $found reference] baseline [dict get $found train_baseline] \
    probe [expr {$probe < 0 ? "" : $probe}]
}
