#-----------------------------------------------------------------------
# flow_reports.tcl  figures read from the OpenROAD flow's reports
#-----------------------------------------------------------------------
# Every proc raises an error on a missing file, section or number, so
# that nothing missing ever reads as a zero.

namespace eval flow_reports {
  variable platform sky130hd
  variable design   ctrl
  variable corners  {slow fast}
  variable checks   {setup hold recovery removal}
}

proc flow_reports::read_file {path} {
  if {![file isfile $path] || ![file readable $path]} {
    error "flow_reports: no report $path"
  }
  set channel [open $path r]
  set text [read $channel]
  close $channel
  return $text
}

# Sections of 6_final_checks.rpt: a ruled title line of the form
# 'final_checks TITLE' between a line of = and a line of -.
proc flow_reports::sections {text} {
  set lines [split $text "\n"]
  set found [dict create]
  set title ""
  set count [llength $lines]
  for {set index 0} {$index < $count} {incr index} {
    set line [lindex $lines $index]
    if {[regexp {^=+$} $line]} {
      set heading [lindex $lines [expr {$index + 1}]]
      set rule    [lindex $lines [expr {$index + 2}]]
      if {![regexp {^final_checks (\S.*)$} $heading -> title] || ![regexp {^-+$} $rule]} {
        error "flow_reports: garbled section heading at line [expr {$index + 2}]"
      }
      if {[dict exists $found $title]} {
        error "flow_reports: section '$title' twice"
      }
      dict set found $title ""
      incr index 2
    } elseif {$title eq ""} {
      if {[string trim $line] ne ""} {
        error "flow_reports: text before the first section: $line"
      }
    } else {
      dict append found $title "$line\n"
    }
  }
  return $found
}

proc flow_reports::section {sections title} {
  if {![dict exists $sections $title]} {
    error "flow_reports: no section '$title'"
  }
  return [dict get $sections $title]
}

proc flow_reports::number {text what} {
  if {![string is double -strict $text] || [string match -nocase *n* $text]} {
    error "flow_reports: $what is not a number: '$text'"
  }
  return $text
}

proc flow_reports::count {text what} {
  if {![regexp {^\d+$} $text]} {
    error "flow_reports: $what is not a count: '$text'"
  }
  return [scan $text %d]
}

# Worst slack of an OpenSTA end-format report (report_check_types or
# report_checks -format end): the least of its endpoint slacks, whose
# sign must agree with MET or VIOLATED.
proc flow_reports::worst_slack {text what} {
  set worst ""
  foreach line [split $text "\n"] {
    if {[string trim $line] eq ""
        || [regexp {^(max|min)_delay/(setup|hold) group \S+$} $line]
        || [regexp {^\s+Required\s+Actual$} $line]
        || [regexp {^Endpoint\s+Delay\s+Delay\s+Slack$} $line]
        || [regexp {^-+$} $line]} {
      continue
    }
    if {![regexp {^\S.*\s(\S+)\s+\((MET|VIOLATED)\)$} $line -> slack verdict]} {
      error "flow_reports: $what: unread line '$line'"
    }
    set slack [number $slack "$what slack"]
    if {($slack < 0) != ($verdict eq "VIOLATED")} {
      error "flow_reports: $what: slack $slack marked $verdict"
    }
    if {$worst eq "" || $slack < $worst} {
      set worst $slack
    }
  }
  if {$worst eq ""} {
    error "flow_reports: $what: no endpoint slack"
  }
  return $worst
}

# Least derate in percent over the early and late set_timing_derate
# lines; a side with no line has none.
proc flow_reports::derate_pct {text} {
  set early ""
  set late  ""
  foreach line [split [string trim $text] "\n"] {
    if {![regexp {^set_timing_derate((?: -[a-z_]+)*) (\S+)$} $line -> options factor]} {
      error "flow_reports: derate: unread line '$line'"
    }
    set factor [number $factor "derate factor"]
    if {[lsearch -exact $options -early] >= 0} {
      set pct [expr {(1.0 - $factor) * 100.0}]
      set early [expr {$early eq "" || $pct < $early ? $pct : $early}]
    } elseif {[lsearch -exact $options -late] >= 0} {
      set pct [expr {($factor - 1.0) * 100.0}]
      set late [expr {$late eq "" || $pct < $late ? $pct : $late}]
    } else {
      error "flow_reports: derate: neither early nor late: '$line'"
    }
  }
  if {$early eq "" && $late eq ""} {
    error "flow_reports: derate: no set_timing_derate line"
  }
  foreach side {early late} {
    if {[set $side] eq ""} {
      set $side 0.0
    }
  }
  return [expr {round(min($early, $late) * 1000.0) / 1000.0}]
}

# Loops from the loops section, checked against check_setup's verdict
proc flow_reports::loops {text} {
  if {![regexp -line {^report_loops count (\S+)$} $text -> loops]} {
    error "flow_reports: loops: no report_loops count"
  }
  if {![regexp -line {^check_setup -loops clean (\S+)$} $text -> clean]} {
    error "flow_reports: loops: no check_setup verdict"
  }
  set loops [count $loops "loop count"]
  if {$clean ni {0 1}} {
    error "flow_reports: loops: check_setup verdict '$clean'"
  }
  if {!$clean && $loops == 0} {
    error "flow_reports: loops: check_setup finds a loop that report_loops does not count"
  }
  return $loops
}

# The timer settings that the slack figures need
proc flow_reports::settings {text} {
  foreach name {sta_recovery_removal_checks_enabled sta_preset_clear_arcs_enabled} {
    if {![regexp -line "^$name (\\S+)\$" $text -> value]} {
      error "flow_reports: settings: no $name"
    }
    if {$value ne "1"} {
      error "flow_reports: settings: $name is $value"
    }
  }
  variable corners
  if {![regexp -line {^corners (.*)$} $text -> listed] || $listed ne $corners} {
    error "flow_reports: settings: corners are not '$corners'"
  }
}

# Values of a metrics file: one '"key": value' a line, where a key met
# twice keeps its last value.
proc flow_reports::metrics {text} {
  set values [dict create]
  foreach line [split $text "\n"] {
    set line [string trim $line]
    if {$line in {"" "\{" "\}" "\}\{"}} {
      continue
    }
    if {![regexp {^"([^"]+)":\s*(\S+?),?$} $line -> key value]} {
      error "flow_reports: metrics: unread line '$line'"
    }
    dict set values $key $value
  }
  return $values
}

proc flow_reports::metric_count {values key} {
  if {![dict exists $values $key]} {
    error "flow_reports: metrics: no $key"
  }
  return [count [dict get $values $key] $key]
}

# Routing violations: the entries of the detailed router's report,
# which must agree with its final count in the metrics.
proc flow_reports::route_drc {text values} {
  set listed [regexp -all -line {^\s*violation type:} $text]
  if {$listed == 0 && [string trim $text] ne ""} {
    error "flow_reports: route drc: report holds no violation entry"
  }
  set counted [metric_count $values detailedroute__route__drc_errors]
  if {$listed != $counted} {
    error "flow_reports: route drc: $listed entries in the report, $counted in the metrics"
  }
  return $listed
}

# Antenna violations: violating pins after the detailed router's
# repair, from the metrics, with the report written beside them.
proc flow_reports::antenna {text values} {
  set nets [metric_count $values detailedroute__antenna__violating__nets]
  set pins [metric_count $values detailedroute__antenna__violating__pins]
  if {($nets == 0) != ($pins == 0) || $pins < $nets} {
    error "flow_reports: antenna: $nets nets against $pins pins"
  }
  if {$pins > 0 && [string trim $text] eq ""} {
    error "flow_reports: antenna: $pins pins counted and an empty report"
  }
  return $pins
}

# Counts of the final report's electrical and timing checks
proc flow_reports::final_counts {values} {
  set total 0
  foreach key {max_slew max_cap max_fanout setup_violation_count hold_violation_count} {
    incr total [metric_count $values finish__timing__drv__$key]
  }
  return $total
}

proc flow_reports::format_number {value} {
  return [format %.6g $value]
}

proc flow_reports::figures {work} {
  variable platform
  variable design
  variable corners
  variable checks
  set reports [file join $work reports $platform $design base]
  set logs    [file join $work logs $platform $design base]

  set sections [sections [read_file [file join $reports 6_final_checks.rpt]]]
  settings [section $sections settings]

  set figures {}
  foreach corner $corners {
    set worst ""
    foreach check $checks {
      set slack [worst_slack [section $sections "slack $corner $check"] "$corner $check"]
      dict set figures ${corner}_${check}_slack_ns $slack
      set worst [expr {$worst eq "" || $slack < $worst ? $slack : $worst}]
    }
    set crossing ""
    foreach check {recovery removal} {
      set slack [worst_slack [section $sections "crossing $corner $check"] \
                   "$corner crossing $check"]
      set crossing [expr {$crossing eq "" || $slack < $crossing ? $slack : $crossing}]
    }
    dict set figures ${corner}_slack_ns $worst
    dict set figures ${corner}_crossing_slack_ns $crossing
  }

  set route [metrics [read_file [file join $logs 5_2_route.json]]]
  set final [metrics [read_file [file join $logs 6_report.json]]]
  set drc     [route_drc [read_file [file join $reports 5_route_drc.rpt]] $route]
  set antenna [antenna [read_file [file join $reports drt_antennas.log]] $route]
  set counts  [final_counts $final]
  dict set figures route_drc_violations $drc
  dict set figures antenna_violations $antenna
  dict set figures final_check_violations $counts
  dict set figures violations [expr {$drc + $antenna + $counts}]
  dict set figures derate_pct [derate_pct [section $sections derate]]
  dict set figures loops [loops [section $sections loops]]

  set ordered {}
  foreach name {slow_slack_ns fast_slack_ns violations derate_pct loops} {
    lappend ordered $name [format_number [dict get $figures $name]]
    dict unset figures $name
  }
  dict for {name value} $figures {
    lappend ordered $name [format_number $value]
  }
  return $ordered
}
