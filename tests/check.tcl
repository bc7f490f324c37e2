#-----------------------------------------------------------------------
# check.tcl  pass and fail counts for the project's test scripts
#-----------------------------------------------------------------------
set passed 0
set failed 0

proc check {ok what} {
  global passed failed
  if {$ok} {
    incr passed
  } else {
    incr failed
    puts "FAIL: $what"
  }
}

proc report {} {
  global passed failed
  puts "$passed passed, $failed failed"
  exit [expr {$failed != 0}]
}
