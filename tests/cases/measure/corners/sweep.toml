#-----------------------------------------------------------------------
# sweep.toml  configuration for the tests of corners.tcl
#-----------------------------------------------------------------------
include = "tests/cases/measure/corners/limits.toml"
name    = "corners_test"

[[bench]]
name = "pulse"
deck = "benches/pulse.sp"

[[bench]]
name = "loops"
deck = "benches/loops.sp"
