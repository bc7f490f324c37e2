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
