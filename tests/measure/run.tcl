#!/usr/bin/env tclsh
#-----------------------------------------------------------------------
# run.tcl  tests of the bench decks' measurement code
#-----------------------------------------------------------------------
set root    [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root scripts textfile.tcl]
set stubs   [file join $root tests cases measure]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
                       measure_test.[pid]]
set jobs    2

# Plot names and printed formats depend on these, so they are the
# sign-off tool's own .spiceinit lines.
set init {
  set ngbehavior=hsa
  set numdgt=10
  set norefvalue
  set ng_nomodcheck
  set num_threads=1
}

# includes replaced by the stub
set levels {frontend.spice channel.spice frontend_probe.spice shaper_probe.spice}

# A case runs DECK with STUB and extra .param lines, then applies its
# checks, one a line:
#   near NAME VALUE TOLERANCE  printed by a clean run, within TOLERANCE
#                              (absolute, or relative with %); VALUE may
#                              name another figure
#   less NAME OTHER            both printed, NAME below OTHER
#   atmost NAME VALUE          absent, or at most VALUE
#   absent NAME                not printed, or the run voided by an error
set cases {}

proc case {name deck stub parameters checks} {
  lappend ::cases [dict create name $name deck $deck stub $stub \
                     parameters $parameters checks $checks]
}

#-----------------------------------------------------------------------
# pulse.sp
#-----------------------------------------------------------------------
case pulse_known pulse.sp pulse.spice {} {
  near gain_mv_fc          8.0    2%
  near peaking_ns          15.0   2%
  near pre_level_v         0.89   0.5%
  near dummy_level_v       0.87   0.5%
  near stage1_sink_vds_mv  523    2%
  near out_offset_mv       12.0   2%
  near stage1_offset_mv    5.0    2%
}

# The largest clamp current is the signal's PMOS clamp, which flows the
# other way.
case pulse_clamps pulse.sp pulse.spice {} {
  near clamp_signal_ua     0.05   1%
  near clamp_dummy_ua      0.03   1%
  near clamp_ua            0.05   1%
}

case pulse_clamps_dummy_worst pulse.sp pulse.spice {stub_clamp_dummy_n=-0.2u stub_clamp_signal_p=10n} {
  near clamp_signal_ua     0.02   1%
  near clamp_dummy_ua      0.2    1%
  near clamp_ua            0.2    1%
}

case pulse_clamps_signal_worst pulse.sp pulse.spice {stub_clamp_signal_n=0.4u} {
  near clamp_ua            0.4    1%
  less clamp_dummy_ua clamp_ua
}

case pulse_offsets_swapped pulse.sp pulse.spice {stub_offset=-7m stub_offset1=-3m} {
  near out_offset_mv       -7.0   2%
  near stage1_offset_mv    -3.0   2%
  near gain_mv_fc          8.0    2%
}

case pulse_slow pulse.sp pulse.spice {stub_gain=5m stub_peaking=19n} {
  near gain_mv_fc          5.0    2%
  near peaking_ns          19.0   2%
}

case pulse_negative pulse.sp pulse.spice {stub_gain=-8m} {
  atmost gain_mv_fc        0
}

case pulse_no_peak pulse.sp pulse.spice {stub_peaking=1u} {
  absent gain_mv_fc
  absent peaking_ns
}

case pulse_bare pulse.sp pulse_bare.spice {} {
  absent clamp_ua
  absent pre_level_v
  absent stage1_sink_vds_mv
  absent stage1_offset_mv
}

#-----------------------------------------------------------------------
# shaper.sp
#-----------------------------------------------------------------------
case shaper_known shaper.sp shaper.spice {} {
  near offset_mv           3.0    1%
  near level_v             1.1    0.5%
}

case shaper_swapped shaper.sp shaper.spice {stub_offset=-6m} {
  near offset_mv           -6.0   1%
}

case shaper_open shaper.sp shaper_open.spice {} {
  absent offset_mv
}

#-----------------------------------------------------------------------
# noise.sp
#-----------------------------------------------------------------------
# rms noise of a single-pole R-C over the deck's 1 kHz to 2 GHz
proc rc_noise {resistance capacitance} {
  set boltzmann 1.380649e-23
  set kelvin    300.15
  set pi        [expr {acos(-1)}]
  set corner    [expr {1.0/(2*$pi*$resistance*$capacitance)}]
  set share     [expr {2/$pi*(atan(2e9/$corner) - atan(1e3/$corner))}]
  return [expr {sqrt($boltzmann*$kelvin/$capacitance*$share)}]
}

# ENC of that noise with a gain in volts per fC
proc rc_enc {resistance capacitance gain} {
  set electron 1.602177e-19
  return [expr {[rc_noise $resistance $capacitance]/($gain/1e-15*$electron)}]
}

case noise_known noise.sp noise.spice {} "
  near noise_uv  [expr {[rc_noise 100e3 0.1e-12]*1e6}]  2%
  near enc_e     [rc_enc 100e3 0.1e-12 8e-3]            2%
"

case noise_scaled noise.sp noise.spice {stub_gain=2m stub_capacitance=0.4p} "
  near noise_uv  [expr {[rc_noise 100e3 0.4e-12]*1e6}]  2%
  near enc_e     [rc_enc 100e3 0.4e-12 2e-3]            2%
"

case noise_negative noise.sp noise.spice {stub_gain=-8m} {
  absent enc_e
}

case noise_flat noise.sp noise.spice {stub_gain=0} {
  absent enc_e
}

case noise_no_output noise.sp noise_bare.spice {} {
  absent enc_e
}

#-----------------------------------------------------------------------
# slew.sp
#-----------------------------------------------------------------------
case slew_known slew.sp slew.spice {} {
  near delay_small_ns  10.0   2%
  near delay_large_ns  4.0    2%
  near slew_ns         6.0    2%
}

case slew_reversed slew.sp slew.spice {stub_base=12n stub_walk=-8n} {
  near delay_small_ns  4.0    2%
  near delay_large_ns  10.0   2%
  near slew_ns         -6.0   2%
}

case slew_glitch slew.sp slew.spice {stub_glitch=1} {
  near slew_ns         6.0    2%
}

case slew_inverted slew.sp slew.spice {stub_before=1 stub_after=0} {
  absent slew_ns
}

case slew_small_missed slew.sp slew.spice {stub_least=50f} {
  absent slew_ns
}

case slew_no_edge slew.sp slew.spice {stub_after=0} {
  absent slew_ns
}

#-----------------------------------------------------------------------
# balance.sp
#-----------------------------------------------------------------------
# the stub's tail from 540 ns to END, per volt of peak
proc tail_area {ratio decay {end 40.04e-6}} {
  return [expr {$ratio*$decay*(exp(-409e-9/$decay) - exp(-($end - 131e-9)/$decay))}]
}

case balance_known balance.sp balance.spice {} "
  near lobe_ns_mv   [expr {30e-9*0.16*1e12}]                            1%
  near tail_ns_mv   [expr {-[tail_area 0.002 1e-6]*0.16*1e12}]          2%
  near tail_pct     [expr {100*[tail_area 0.002 1e-6]/30e-9}]           2%
  near tail_3us_pct [expr {100*[tail_area 0.002 1e-6 3.04e-6]/30e-9}]   2%
"

case balance_double_tail balance.sp balance.spice {stub_ratio=0.004} "
  near tail_pct    [expr {100*[tail_area 0.004 1e-6]/30e-9}]   2%
"

# A tail slower than the bench's 40 us is cut there, and what is left
# shows in end_uv: 0.002 of the 160 mV peak at 40 us after 30 us of
# decay.
case balance_slow_tail balance.sp balance.spice {stub_decay=30u} "
  near tail_pct    [expr {100*[tail_area 0.002 30e-6]/30e-9}]  2%
  near end_uv      [expr {-0.002*0.16*exp(-(40.04e-6 - 131e-9)/30e-6)*1e6}]  2%
"

# A drift of the rest level that does not come from the charge is in
# both runs and drops out of the tail.
case balance_rest_drift balance.sp balance.spice {stub_drift=20} "
  near tail_pct    [expr {100*[tail_area 0.002 1e-6]/30e-9}]   2%
  near end_uv      0   0.01
"

case balance_inverted balance.sp balance.spice {stub_gain=-2m} {
  absent tail_pct
}

case balance_no_crossing balance.sp balance.spice {stub_floor=2m} {
  absent tail_pct
}

#-----------------------------------------------------------------------
# overload.sp
#-----------------------------------------------------------------------
# Time in ns at which a CR-RC pulse of peak AMPLITUDE on BASE crosses
# 60 mV, found by bisection over its rise.
proc crossing_ns {amplitude base {peaking 15.0}} {
  set low 0.0
  set high 1.0
  for {set step 0} {$step < 60} {incr step} {
    set middle [expr {($low + $high)/2}]
    if {$base + $amplitude*$middle*exp(1 - $middle) < 0.06} {
      set low $middle
    } else {
      set high $middle
    }
  }
  return [expr {$peaking*$low}]
}

# probe crossing less the 0.16 V reference's on the stubs' 12 mV offset
proc shift_ns {amplitude base} {
  return [expr {[crossing_ns $amplitude $base] - [crossing_ns 0.16 0.012]}]
}

case overload_low overload.sp overload.spice {} "
  near reference_mv        160    1%
  near probe_mv            144    1%
  near error_pct           10     2%
  near preamp_low          0.25   1%
  near preamp_high         1.55   1%
  near supply_ma           12     1%
  near reference_other_mv  160    1%
  near probe_other_mv      152    1%
  near error_other_pct     5      2%
  near preamp_low_other    0.05   1%
  near preamp_high_other   0.9    1%
  near baseline_mv         42     0.1
  near shift_ns            [shift_ns 0.144 0.042]   0.03
  near baseline_other_mv   -8     0.1
  near shift_other_ns      [shift_ns 0.152 -0.008]  0.03
"

case overload_other_high overload.sp overload.spice {stub_probe_other=0.192} {
  near probe_other_mv      192    1%
  near error_other_pct     20     2%
  near error_pct           10     2%
}

case overload_high overload.sp overload.spice {stub_probe=0.176} {
  near probe_mv      176    1%
  near error_pct     10     2%
}

case overload_inverted overload.sp overload.spice {stub_probe=-0.16} {
  near error_pct     100    2%
  absent shift_ns
}

case overload_no_reference overload.sp overload.spice {stub_reference=0} {
  absent error_pct
}

case overload_shift_swapped overload.sp overload.spice {stub_shift=-20m stub_shift_other=30m} "
  near baseline_mv         -8     0.1
  near shift_ns            [shift_ns 0.144 -0.008]  0.03
  near baseline_other_mv   42     0.1
  near shift_other_ns      [shift_ns 0.152 0.042]   0.03
"

# 72 mV of baseline holds hit high over the probe.
case overload_probe_high overload.sp overload.spice {stub_shift=60m} "
  near baseline_mv         72     0.1
  absent shift_ns
  near shift_other_ns      [shift_ns 0.152 -0.008]  0.03
"

case overload_other_no_crossing overload.sp overload.spice {stub_probe_other=0.02} "
  absent shift_other_ns
  near shift_ns            [shift_ns 0.144 0.042]   0.03
"

case overload_no_timing overload.sp overload.spice {stub_timing=0} {
  near error_pct           10     2%
  absent shift_ns
  absent shift_other_ns
}

case overload_hit_inverted overload.sp overload.spice {stub_hit=-1} {
  near baseline_mv         42     0.1
  absent shift_ns
  absent shift_other_ns
}

case overload_no_hit overload.sp overload.spice {stub_hit=0} {
  absent shift_ns
  absent shift_other_ns
}

#-----------------------------------------------------------------------
# train.sp
#-----------------------------------------------------------------------
# The 0.3 V first hit crosses earlier than the reference, so a deck that
# took it for the reference would be off by about 1 ns.
case train_known train.sp train.spice {} "
  near saturated_baseline_mv  -18    0.1
  near saturated_shift_ns     [shift_ns 0.16 -0.018]  0.03
  near rate_baseline_mv       20     0.1
  near rate_shift_ns          [shift_ns 0.16 0.020]   0.03
"

case train_swapped train.sp train.spice {stub_saturated=8m stub_rate=-30m} "
  near saturated_baseline_mv  20     0.1
  near saturated_shift_ns     [shift_ns 0.16 0.020]   0.03
  near rate_baseline_mv       -18    0.1
  near rate_shift_ns          [shift_ns 0.16 -0.018]  0.03
"

case train_saturated_high train.sp train.spice {stub_saturated=60m} "
  near saturated_baseline_mv  72     0.1
  absent saturated_shift_ns
  near rate_shift_ns          [shift_ns 0.16 0.020]   0.03
"

case train_no_crossing train.sp train.spice {stub_probe=0.02} {
  near rate_baseline_mv       20     0.1
  absent saturated_shift_ns
  absent rate_shift_ns
}

case train_no_reference train.sp train.spice {stub_reference=0.02} {
  absent saturated_shift_ns
  absent rate_shift_ns
}

case train_hit_inverted train.sp train.spice {stub_hit=-1} {
  absent saturated_shift_ns
  absent rate_shift_ns
}

case train_no_hit train.sp train.spice {stub_hit=0} {
  absent saturated_shift_ns
  absent rate_shift_ns
}

#-----------------------------------------------------------------------
# powerup.sp
#-----------------------------------------------------------------------
case powerup_known powerup.sp powerup.spice {} "
  near baseline_20us_mv  -8     0.1
  near shift_20us_ns     [shift_ns 0.16 -0.008]  0.03
  near baseline_50us_mv  22     0.1
  near shift_50us_ns     [shift_ns 0.16 0.022]   0.03
  near hit_low           1      0.01
"

case powerup_swapped powerup.sp powerup.spice {stub_first=10m stub_second=-20m} "
  near baseline_20us_mv  22     0.1
  near shift_20us_ns     [shift_ns 0.16 0.022]   0.03
  near baseline_50us_mv  -8     0.1
  near shift_50us_ns     [shift_ns 0.16 -0.008]  0.03
"

case powerup_glitch powerup.sp powerup.spice {stub_glitch=1} "
  near hit_low           0      0.01
  near shift_20us_ns     [shift_ns 0.16 -0.008]  0.03
"

case powerup_high_at_hit powerup.sp powerup.spice {stub_second=60m} "
  near baseline_50us_mv  72     0.1
  absent shift_50us_ns
  near shift_20us_ns     [shift_ns 0.16 -0.008]  0.03
  near hit_low           1      0.01
"

case powerup_no_reference powerup.sp powerup.spice {stub_reference=0.02} {
  near hit_low           1      0.01
  absent shift_20us_ns
  absent shift_50us_ns
}

case powerup_hit_inverted powerup.sp powerup.spice {stub_hit=-1} {
  near hit_low           0      0.01
  absent shift_20us_ns
  absent shift_50us_ns
}

# A hit held low must not read as quiet.
case powerup_no_hit powerup.sp powerup.spice {stub_hit=0} {
  near hit_low           0      0.01
  absent shift_20us_ns
  absent shift_50us_ns
}

#-----------------------------------------------------------------------
# power.sp
#-----------------------------------------------------------------------
case power_analog power.sp power.spice {} {
  near analog_mw  9.0    1%
  near logic_mw   1.8    1%
  near power_mw   10.8   1%
}

case power_logic power.sp power.spice {stub_analog=1m stub_logic=10m} {
  near analog_mw  1.8    1%
  near logic_mw   9.0    1%
  near power_mw   10.8   1%
}

case power_broken power.sp power.spice {stub_break=1} {
  absent power_mw
}

#-----------------------------------------------------------------------
# channel.sp
#-----------------------------------------------------------------------
case channel_known channel.sp channel.spice {} {
  near hits          1      0.01
  near delay_ns      9.0    2%
  near width_cycles  12.4   1%
}

case channel_two_hits channel.sp channel.spice \
  {stub_width=100n stub_period=200n stub_count=2} {
  near hits          2      0.01
  near width_cycles  4.0    1%
}

# The deck counts the rising edges of out after reset.
case channel_reset_glitch channel.sp channel.spice {stub_glitch=1} {
  near hits          1      0.01
  near width_cycles  12.4   1%
}

case channel_inverted channel.sp channel.spice {stub_before=1 stub_after=0} {
  atmost width_cycles  0
}

case channel_no_hit channel.sp channel.spice {stub_after=0} {
  absent width_cycles
}

#-----------------------------------------------------------------------
# loops.sp
#-----------------------------------------------------------------------
# unity-gain frequency and phase margin of gain/((1 + jf/pole1)(1 + jf/pole2))
proc two_pole {gain pole1 pole2} {
  set a      [expr {1.0/($pole1*$pole1*$pole2*$pole2)}]
  set b      [expr {1.0/($pole1*$pole1) + 1.0/($pole2*$pole2)}]
  set c      [expr {1.0 - $gain*$gain}]
  set unity  [expr {sqrt((-$b + sqrt($b*$b - 4*$a*$c))/(2*$a))}]
  set degree [expr {180/acos(-1)}]
  set margin [expr {180 - $degree*(atan($unity/$pole1) + atan($unity/$pole2))}]
  return [list $unity $margin]
}

# The same with a resonance of quality q at f0, at its last crossing
proc ringing {gain pole1 pole2 f0 q} {
  set degree [expr {180/acos(-1)}]
  set unity 0
  set previous 0
  for {set step 0} {$step <= 70000} {incr step} {
    set f [expr {1e3*10**($step/10000.0)}]
    set real [expr {1 - ($f/$f0)**2}]
    set imaginary [expr {$f/($f0*$q)}]
    set size [expr {$gain/sqrt((1 + ($f/$pole1)**2)*(1 + ($f/$pole2)**2)
                               *($real**2 + $imaginary**2))}]
    if {$step > 0 && ($size - 1)*($previous - 1) <= 0} {
      set unity $f
      set angle [expr {-atan($f/$pole1) - atan($f/$pole2) - atan2($imaginary, $real)}]
    }
    set previous $size
  }
  return [list $unity [expr {180 + $degree*$angle}]]
}

# loop gain 500, half the stub amplifier's
lassign [two_pole 500 10e3 10e6] unity margin
lassign [two_pole 500 10e3 20e6] unity_20 margin_20
lassign [two_pole 500 10e3 40e6] unity_40 margin_40
case loops_known loops.sp loops.spice {} "
  near pm_signal_deg  $margin                  2%
  near pm_dummy_deg   $margin                  2%
  near fu_signal_mhz  [expr {$unity/1e6}]      2%
  near fu_dummy_mhz   [expr {$unity/1e6}]      2%
  near preamp_pm_deg  $margin                  2%
  near pm_stage1_deg  $margin                  2%
  near pm_stage2_deg  $margin_20               2%
  near pm_stage3_deg  $margin_40               2%
  near fu_stage1_mhz  [expr {$unity/1e6}]      2%
  near fu_stage3_mhz  [expr {$unity_40/1e6}]   2%
  near cm_pm_deg      $margin                  2%
"

# gain margin of a loop gain below 0 dB, read at the deck's first point
proc margin_below {gain pole1} {
  return [expr {20*log10(sqrt(1 + (1e3/$pole1)**2)/$gain)}]
}

lassign [two_pole 500 10e3 5e6] unity_5 margin_5
lassign [two_pole 500 10e3 80e6] unity_80 margin_80

case loops_bias_below_unity loops.sp loops.spice {} "
  near gm_bias_db     [margin_below 0.6 10e3]  2%
  absent pm_bias_deg
  near cm_pm_deg      $margin                  2%
"

case loops_bias_worst loops.sp loops.spice {stub_bias_gain=1000 stub_bias_pole2=5meg} "
  near pm_bias_deg    $margin_5                2%
  near fu_bias_mhz    [expr {$unity_5/1e6}]    2%
  near cm_pm_deg      $margin_5                2%
"

case loops_bias_better loops.sp loops.spice {stub_bias_gain=1000 stub_bias_pole2=80meg} "
  near pm_bias_deg    $margin_80               2%
  less pm_stage1_deg  pm_bias_deg
  near cm_pm_deg      $margin                  2%
"

case loops_bias_regenerative loops.sp loops.spice {stub_bias_gain=-4} {
  near gm_bias_db     -6.02                    2%
  absent cm_pm_deg
}

case loops_wide loops.sp loops.spice {stub_pole2=40meg} "
  near fu_signal_mhz  [expr {$unity_40/1e6}]   2%
  near preamp_pm_deg  $margin_40               2%
"

case loops_signal_worse loops.sp loops.spice {stub_sense_fb=1 stub_sense_in=-1} {
  less pm_signal_deg  pm_dummy_deg
  near preamp_pm_deg  pm_signal_deg            0.01
}

case loops_dummy_worse loops.sp loops.spice {stub_sense_fb=0 stub_sense_in=1} {
  less pm_dummy_deg   pm_signal_deg
  near preamp_pm_deg  pm_dummy_deg             0.01
}

case loops_stage2_worst loops.sp loops.spice \
  {stub_stage_pole1=40meg stub_stage_pole2=10meg stub_stage_pole3=20meg} "
  near pm_stage2_deg  $margin                  2%
  near cm_pm_deg      $margin                  2%
"

case loops_stage3_worst loops.sp loops.spice \
  {stub_stage_pole1=20meg stub_stage_pole2=40meg stub_stage_pole3=10meg} "
  near pm_stage3_deg  $margin                  2%
  near cm_pm_deg      $margin                  2%
"

lassign [ringing 500 10e3 10e6 15e6 10] unity_ring margin_ring
case loops_ringing loops.sp loops.spice {stub_ring=1} "
  near fu_signal_mhz  [expr {$unity_ring/1e6}]  2%
  near pm_signal_deg  $margin_ring              5
  near pm_dummy_deg   $margin_ring              5
  near preamp_pm_deg  $margin_ring              5
"

case loops_stage_ringing loops.sp loops.spice {stub_stage_ring1=1} "
  near pm_stage1_deg  $margin_ring              5
  near cm_pm_deg      $margin_ring              5
"

case loops_positive_feedback loops.sp loops.spice {stub_gain=-1000} {
  atmost preamp_pm_deg  0
}

case loops_stage_positive_feedback loops.sp loops.spice {stub_stage_gain2=-1000} {
  atmost cm_pm_deg      0
}

case loops_no_crossing loops.sp loops.spice {stub_gain=0.5} {
  absent preamp_pm_deg
}

case loops_stage_no_crossing loops.sp loops.spice {stub_stage_gain3=0.5} {
  absent cm_pm_deg
}

# output servo, loop gain 500 from 10 Hz
lassign [two_pole 500 10 100e3] unity_servo margin_servo
lassign [two_pole 500 10 4e3] unity_servo_4 margin_servo_4
case loops_servo_known loops.sp loops.spice {} "
  near pm_servo_deg   $margin_servo                 2%
  near fu_servo_khz   [expr {$unity_servo/1e3}]     2%
  less pm_stage1_deg  pm_servo_deg
  near cm_pm_deg      $margin                       2%
"

case loops_servo_worst loops.sp loops.spice {stub_servo_pole2=4k} "
  near pm_servo_deg   $margin_servo_4               2%
  near fu_servo_khz   [expr {$unity_servo_4/1e3}]   2%
  near cm_pm_deg      $margin_servo_4               2%
"

case loops_servo_positive_feedback loops.sp loops.spice {stub_servo_gain=-1000} {
  atmost cm_pm_deg      0
}

case loops_servo_no_crossing loops.sp loops.spice {stub_servo_gain=0.5} {
  absent cm_pm_deg
}

#-----------------------------------------------------------------------
# startup.sp
#-----------------------------------------------------------------------
# Time after the 10 us ramp at which a square-law current comes within
# 5% of final, its overdrive settling with tau from below (approach -1)
# or above (1). The stub starts as the ramp passes 1.7 V.
proc settle {tau approach} {
  set share [expr {$approach < 0 ? 1 - sqrt(0.95) : sqrt(1.05) - 1}]
  return [expr {(10e-6*1.7/1.8 + $tau*log(1/$share) - 10e-6)*1e6}]
}

# The same for the preamplifier's current, which settles linearly.
proc settle_linear {tau} {
  return [expr {(10e-6*1.7/1.8 + $tau*log(20) - 10e-6)*1e6}]
}

case startup_known startup.sp startup.spice {} "
  near ref_live_ua      40                              1%
  near unit_n_live_ua   40                              1%
  near unit_p_live_ua   40                              1%
  near pre_live_ma      1                               1%
  near settle_us        [settle 1e-6 -1]                2%
  near ramp_settled_us  [expr {[settle 1e-6 -1] + 10}]  2%
"

case startup_ref_slowest startup.sp startup.spice {stub_tau_ref=2u} "
  near settle_us        [settle 2e-6 -1]                2%
"

case startup_n_slowest startup.sp startup.spice {stub_tau_n=2u} "
  near settle_us        [settle 2e-6 -1]                2%
"

case startup_p_slowest startup.sp startup.spice {stub_tau_p=2u} "
  near settle_us        [settle 2e-6 -1]                2%
"

case startup_pre_slowest startup.sp startup.spice {stub_tau_pre=2u} "
  near settle_us        [settle_linear 2e-6]            2%
"

case startup_pre_low startup.sp startup.spice {stub_pre=0.1m} {
  absent settle_us
}

case startup_from_above startup.sp startup.spice \
  {stub_approach=1 stub_tau_ref=2u stub_tau_n=2u stub_tau_p=2u} "
  near settle_us        [settle 2e-6 1]                 2%
"

case startup_during_ramp startup.sp startup.spice \
  {stub_tau_ref=0.1u stub_tau_n=0.1u stub_tau_p=0.1u stub_tau_pre=0.1u} {
  near settle_us        0                               1e-9
}

# The last crossing counts, here the end of the dip at 21 us.
case startup_late_dip startup.sp startup.spice {stub_dip=1} "
  near settle_us        [expr {21.02 - 0.02*(1 - sqrt(0.95))/0.2 - 10}]  1%
"

case startup_unsettled startup.sp startup.spice {stub_final=0.9} {
  absent settle_us
}

case startup_drifts_away startup.sp startup.spice {stub_final=0.9 stub_drift=25u} {
  absent settle_us
}

case startup_live_low startup.sp startup.spice {stub_overdrive=0.2} {
  absent settle_us
}

# 160 uA of bias lies above the window.
case startup_live_high startup.sp startup.spice {stub_overdrive=0.8} {
  absent settle_us
}

# 10 mA of preamplifier supply lies above the window.
case startup_pre_high startup.sp startup.spice {stub_pre=10m} {
  absent settle_us
}

# 90 uA and 6.6 mA, the spread's high end, lie inside it.
case startup_spread_high startup.sp startup.spice {stub_overdrive=0.6 stub_pre=6.6m} "
  near ref_live_ua      90                              1%
  near settle_us        [settle 1e-6 -1]                2%
"

#-----------------------------------------------------------------------
# offset.sp
#-----------------------------------------------------------------------
case offset_positive offset.sp offset.spice {} {
  near offset_mv  1.5    2%
}

case offset_negative offset.sp offset.spice {stub_offset=-3m stub_hysteresis=5m} {
  near offset_mv  -3.0   2%
}

case offset_inverted offset.sp offset.spice {stub_polarity=-1} {
  absent offset_mv
}

case offset_latched offset.sp offset.spice {stub_offset=-10m stub_hysteresis=15m} {
  absent offset_mv
}

case offset_no_trip offset.sp offset.spice {stub_offset=30m} {
  absent offset_mv
}

#-----------------------------------------------------------------------
# trip.sp
#-----------------------------------------------------------------------
# The stub fires at 61.5 mV and releases 0.3 mV plus 1 mV per code step
# below that.
case trip_known trip.sp trip.spice {} {
  near fire_code0_mv      61.5   0.2
  near release_code0_mv   61.2   0.2
  near hyst_code0_mv      0.3    0.1
  near fire_code4_mv      61.5   0.2
  near release_code4_mv   57.2   0.2
  near hyst_code4_mv      4.3    0.1
  near fire_code15_mv     61.5   0.2
  near release_code15_mv  46.2   0.2
  near hyst_code15_mv     15.3   0.1
  near hyst_rising        1      0.01
}

case trip_wide trip.sp trip.spice {stub_hyst_unit=2m stub_offset=-3m} {
  near fire_code15_mv     57.0   0.2
  near release_code15_mv  26.7   0.2
  near hyst_code15_mv     30.3   0.1
  near hyst_code4_mv      8.3    0.1
}

case trip_code15_below_code4 trip.sp trip.spice {stub_weight_3=-4} {
  less hyst_code15_mv     hyst_code4_mv
  near hyst_rising        0      0.01
}

case trip_code4_below_code0 trip.sp trip.spice {stub_hyst_base=5m stub_weight_2=-2} {
  less hyst_code4_mv      hyst_code0_mv
  near hyst_rising        0      0.01
}

case trip_inverted trip.sp trip.spice {stub_polarity=-1} {
  absent hyst_code0_mv
  absent hyst_code15_mv
  absent hyst_rising
}

case trip_never_fires trip.sp trip.spice {stub_offset=50m} {
  absent fire_code0_mv
  absent hyst_code15_mv
}

# Code 15 holds the output high from the start and never releases.
case trip_code15_latched trip.sp trip.spice {stub_hyst_unit=5m} {
  absent hyst_code15_mv
  absent hyst_rising
}

#-----------------------------------------------------------------------
# wave.sp
#-----------------------------------------------------------------------
case wave_known wave.sp pulse.spice {charge=20f} {
  near peak_mv            160    2%
}

case wave_scaled wave.sp pulse.spice {charge=80f stub_gain=5m} {
  near peak_mv            400    2%
}

case wave_offset wave.sp pulse.spice {charge=20f stub_offset=-30m} {
  near peak_mv            160    2%
}

#-----------------------------------------------------------------------
# baseline.sp
#-----------------------------------------------------------------------
# The overload stub's output 2 us after the charge is its 12 mV offset
# plus stub_shift, or stub_shift_other for the reversed charge. Its probe
# is removed, because the stub's sources set no breakpoint at 3.001 us.
case baseline_known baseline.sp overload.spice {stub_probe=0 stub_probe_other=0} {
  near tube_2us_mv        42     0.1
  near other_2us_mv       -8     0.1
}

case baseline_swapped baseline.sp overload.spice {stub_probe=0 stub_probe_other=0 stub_shift=-20m stub_shift_other=30m} {
  near tube_2us_mv        -8     0.1
  near other_2us_mv       42     0.1
}

#-----------------------------------------------------------------------
# codes.sp
#-----------------------------------------------------------------------
# The stub fires at 61.5 mV less 1 mV per signed trim step, and releases
# 0.3 mV plus 1 mV per hysteresis step below that.
case codes_known codes.sp trip.spice {} {
  near fire_mv            61.5   0.2
  near release_mv         61.2   0.2
  near hyst_mv            0.3    0.1
}

case codes_hyst5 codes.sp trip.spice {hyst=5} {
  near fire_mv            61.5   0.2
  near hyst_mv            5.3    0.1
}

case codes_hyst10 codes.sp trip.spice {hyst=10} {
  near hyst_mv            10.3   0.1
}

case codes_trim3 codes.sp trip.spice {trim=3} {
  near fire_mv            58.5   0.2
  near hyst_mv            0.3    0.1
}

case codes_trim29 codes.sp trip.spice {trim=29} {
  near fire_mv            64.5   0.2
}

case codes_trim16 codes.sp trip.spice {trim=16 hyst=15} {
  near fire_mv            77.5   0.2
  near hyst_mv            15.3   0.1
}

case codes_inverted codes.sp trip.spice {stub_polarity=-1} {
  absent fire_mv
  absent hyst_mv
}

case codes_never_fires codes.sp trip.spice {stub_offset=50m} {
  absent fire_mv
  absent hyst_mv
}

#-----------------------------------------------------------------------
# psrr.sp
#-----------------------------------------------------------------------
# A pole below the band puts the worst point at 1 MHz, and a zero above
# it at 30 MHz, where the deck's grid falls 0.4 dB short.
case psrr_flat psrr.sp psrr.spice {} {
  near diff_band_db       6.02   0.05
  near common_band_db     -6.02  0.05
  near rejection_db       -6.02  0.05
  near zin_ohm            120    0.5%
}

case psrr_low_pole psrr.sp psrr.spice {stub_pole=100k} {
  near diff_band_db       -14.02 0.1
  near rejection_db       14.02  0.1
}

case psrr_high_zero psrr.sp psrr.spice {stub_zero=1g} {
  near diff_band_db       -24.44 0.5
  near rejection_db       24.44  0.5
}

case psrr_common psrr.sp psrr.spice {stub_common=0.1 stub_ripple=0.5} {
  near diff_band_db       -6.02  0.05
  near common_band_db     -20.0  0.05
  near rejection_db       6.02   0.05
}

# The input capacitance's reactance equals the resistance at 10 MHz, so
# the magnitude there is 1/sqrt(2) of it.
case psrr_input_pole psrr.sp psrr.spice {stub_zin=240 stub_zin_cap=66.315p} {
  near zin_ohm            169.7  0.5%
}

case psrr_input_high psrr.sp psrr.spice {stub_zin=60} {
  near zin_ohm            60     0.5%
}

#-----------------------------------------------------------------------
# blocks.sp
#-----------------------------------------------------------------------
case blocks_known blocks.sp blocks.spice {} {
  near bias_mw            0.36   1%
  near preamp_mw          9.0    1%
  near dummy_mw           4.5    1%
  near shaper_mw          2.7    1%
  near disc_amp_mw        1.44   1%
  near comparator_mw      1.08   1%
  near logic_mw           1.80   2%
  near total_mw           20.88  1%
}

case blocks_unequal blocks.sp blocks.spice {stub_amp=0.4m stub_comparator=1.2m} {
  near disc_amp_mw        0.72   1%
  near comparator_mw      2.16   1%
  less disc_amp_mw comparator_mw
}

#-----------------------------------------------------------------------
# Wrapper deck
#-----------------------------------------------------------------------
# sign-off benches first, then the datasheet's plot decks
set deck_folders [list [file join $root benches] [file join $root doc plots]]

proc deck_path {deck} {
  foreach folder $::deck_folders {
    set path [file join $folder $deck]
    if {[file exists $path]} {
      return $path
    }
  }
  error "no deck $deck in [join $::deck_folders {, }]"
}


# The deck's own lines, with the stub in place of its levels. Case
# parameters follow the stub, so they override its defaults, and are
# repeated ahead of .end, as signoff writes a swept parameter, so they
# override the deck's own too.
proc wrapper {deck stub parameters} {
  global root stubs levels
  set path [deck_path $deck]
  set lines [split [read_text $path] \n]
  set body {}
  foreach line [lrange $lines 1 end] {
    if {[regexp -nocase {^\s*\.end\s*$} $line]} {
      foreach parameter $parameters {
        lappend body ".param $parameter"
      }
    }
    if {[regexp -nocase {^\s*\.lib\s} $line]} continue
    if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> target]} {
      set target [string map [list {$ROOT} $root] [string trim $target {"'}]]
      if {[file tail $target] in $levels} continue
      if {[file pathtype $target] eq "relative"} {
        set target [file normalize [file join [file dirname $path] $target]]
      }
      if {![file readable $target]} {
        error "$deck includes $target, which cannot be read"
      }
      set line ".include $target"
    }
    lappend body $line
  }
  set header [list [lindex $lines 0] ".param vdd = 1.8" ".param vddd = 1.8" \
                   ".include [file join $stubs $stub]"]
  foreach parameter $parameters {
    lappend header ".param $parameter"
  }
  return [join [concat $header $body] \n]\n
}

#-----------------------------------------------------------------------
# Runs, two at a time
#-----------------------------------------------------------------------
proc launch {index} {
  global cases scratch root stubs init running output
  set entry [lindex $cases $index]
  set folder [file join $scratch [dict get $entry name]]
  file mkdir $folder
  set output($index) ""
  if {[catch {
    write_text [file join $folder run.sp] \
      [wrapper [dict get $entry deck] [dict get $entry stub] [dict get $entry parameters]]
    set lines [lmap line [split [string trim $init] \n] {string trim $line}]
    write_text [file join $folder .spiceinit] [join $lines \n]\n

    # ngspice reads .spiceinit from its working folder
    cd $folder
    set pipe [open [list | ngspice -b run.sp 2>@1] r]
  } problem]} {
    cd $root
    finish $index 1 "cannot run: $problem"
    return
  }
  cd $root
  fconfigure $pipe -blocking 0
  incr running
  fileevent $pipe readable [list collect $index $pipe]
}

proc collect {index pipe} {
  global output running
  append output($index) [read $pipe]
  if {![eof $pipe]} return
  fconfigure $pipe -blocking 1
  set status [catch {close $pipe} message options]
  incr running -1
  finish $index $status $message
}

proc finish {index status message} {
  global output scratch cases verdict pending
  set entry [lindex $cases $index]
  write_text [file join $scratch [dict get $entry name] run.log] $output($index)
  set verdict($index) [judge $entry $output($index) $status $message]
  incr pending -1
  after idle next
}

proc next {} {
  global jobs running queue pending finished
  while {$running < $jobs && [llength $queue] > 0} {
    set index [lindex $queue 0]
    set queue [lrange $queue 1 end]
    launch $index
  }
  if {$pending == 0} {
    set finished 1
  }
}

#-----------------------------------------------------------------------
# Judgement
#-----------------------------------------------------------------------
proc finite {value} {
  expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

# "name = number" lines, without the plot prefix that print adds
proc figures {text} {
  set found [dict create]
  foreach {line name value} [regexp -all -line -inline \
      {^\s*(?:[A-Za-z_]\w*\.)*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $text] {
    dict set found [string tolower $name] $value
  }
  return $found
}

# A failed measure alone does not void a run, so a figure printed from
# its stale value still counts as printed.
proc errors {text status message} {
  set measure {}
  set other {}
  foreach line [split $text \n] {
    if {[regexp -nocase {^\s*error:\s*measure\b|^\s*meas\S*\s.*failed!} $line]} {
      lappend measure [string trim $line]
    } elseif {[regexp -nocase {^\s*error\b|timestep too small|simulation\(s\) aborted} $line]} {
      lappend other [string trim $line]
    }
  }
  if {$status != 0} {
    lappend other "exit: [lindex [split [string trim $message] \n] end]"
  }
  return [list $measure $other]
}

proc value_of {word found} {
  if {[string is double -strict $word]} {
    return $word
  }
  if {[dict exists $found $word] && [finite [dict get $found $word]]} {
    return [dict get $found $word]
  }
  return {}
}

proc judge {entry text status message} {
  if {[string match "cannot run:*" $message]} {
    return $message
  }

  # A stub that does not load would let every must-fail check pass.
  if {[regexp -nocase -line {^.*(undefined parameter|unknown subckt|expression err).*$} \
         $text problem]} {
    return "circuit not loaded: [string trim $problem]"
  }
  if {![regexp {Doing analysis|No\. of Data Rows} $text]} {
    return "circuit not loaded: [lindex [split [string trim $text] \n] end]"
  }

  set found [figures $text]
  lassign [errors $text $status $message] measure other
  set voided [expr {[llength $other] > 0}]
  set problems {}
  set clean 0
  foreach check [split [string trim [dict get $entry checks]] \n] {
    lassign [string trim $check] kind name
    if {$kind eq ""} continue
    set value [expr {[dict exists $found $name] ? [dict get $found $name] : ""}]
    set printed [expr {!$voided && [finite $value]}]
    switch -- $kind {
      near {
        set clean 1
        lassign [lrange [string trim $check] 2 3] target tolerance
        set expected [value_of $target $found]
        if {![finite $value]} {
          lappend problems "$name not printed"
        } elseif {$expected eq ""} {
          lappend problems "$target not printed"
        } else {
          if {[string match *% $tolerance]} {
            set allowed [expr {abs($expected)*[string trimright $tolerance %]/100.0}]
          } else {
            set allowed $tolerance
          }
          if {abs($value - $expected) > $allowed} {
            lappend problems "$name = $value, expected $expected +- $tolerance"
          }
        }
      }
      less {
        set clean 1
        set other_name [lindex $check 2]
        set lower [value_of $name $found]
        set upper [value_of $other_name $found]
        if {$lower eq "" || $upper eq ""} {
          lappend problems "$name or $other_name not printed"
        } elseif {!($lower < $upper)} {
          lappend problems "$name = $lower is not below $other_name = $upper"
        }
      }
      atmost {
        set bound [lindex $check 2]
        if {$printed && $value > $bound} {
          lappend problems "$name = $value, must be absent or at most $bound"
        }
      }
      absent {
        if {$printed} {
          lappend problems "$name = $value printed, must be absent"
        }
      }
      default {
        lappend problems "unknown check '$kind'"
      }
    }
  }
  if {$clean && [llength [concat $other $measure]] > 0} {
    lappend problems "ngspice: [lindex [concat $other $measure] 0]"
  }
  return [join $problems "; "]
}

#-----------------------------------------------------------------------
# Stub ports and deck coverage
#-----------------------------------------------------------------------
proc subcircuits {path} {
  set text [regsub -all {\n\+} [read_text $path] { }]
  set found [dict create]
  foreach line [split $text \n] {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name rest]} {
      set ports {}
      foreach word [regexp -all -inline {\S+} $rest] {
        if {[string first = $word] >= 0} break
        lappend ports [string tolower $word]
      }
      dict set found [string tolower $name] $ports
    }
  }
  return $found
}

# Kit devices and cells and the stubs' own helpers are left out. The
# project's levels and cells must match their netlists port for port.
proc port_results {} {
  global root stubs
  set real [dict create]
  foreach path [concat [glob -nocomplain [file join $root spice *.spice]] \
                       [glob -nocomplain [file join $root build spice *.spice]]] {
    set real [dict merge $real [subcircuits $path]]
  }
  set results {}
  foreach stub [lsort [glob -nocomplain [file join $stubs *.spice]]] {
    set problems {}
    dict for {name ports} [subcircuits $stub] {
      if {[string match sky130_* $name] || [string match stub_* $name]} continue
      if {![dict exists $real $name]} {
        lappend problems "no netlist of $name to compare (make build)"
      } elseif {[dict get $real $name] ne $ports} {
        lappend problems "$name ports differ from its netlist"
      }
    }
    lappend results [list ports_[file rootname [file tail $stub]] [join $problems "; "]]
  }
  return $results
}

proc coverage_result {} {
  global root cases
  set tested [lsort -unique [lmap entry $cases {dict get $entry deck}]]
  set missing {}
  foreach path [lsort [concat {*}[lmap folder $::deck_folders {
                    glob -nocomplain [file join $folder *.sp]}]]] {
    if {[file tail $path] ni $tested} {
      lappend missing [file tail $path]
    }
  }
  set problem [expr {[llength $missing] ? "no cases for [join $missing {, }]" : ""}]
  return [list coverage $problem]
}

#-----------------------------------------------------------------------
# corners.tcl
#-----------------------------------------------------------------------
# Each case writes a results folder as 'make corners' leaves it, runs
# the generator on tests/cases/measure/corners/sweep.toml and checks its
# exit and the page. FIGURES maps corner to "bench name value" triples;
# a gain or cm_pm_deg figure also goes into that corner's values.csv.
set corner_cases {}

proc corner_case {name figures checks {damage {}}} {
  lappend ::corner_cases [list $name $figures $checks $damage]
}

proc corner_results {folder figures} {
  set rows {gain_mv_fc gain cm_pm_deg cm_stability}
  write_text [file join $folder wall_s] "412\n"
  dict for {corner triples} $figures {
    set values "row,where,value,unit,netlist\n"
    foreach bench {pulse loops} {
      set log "Circuit: stub\n"
      foreach {owner name value} $triples {
        if {$owner ne $bench} continue
        append log "$name = $value\n"
        if {[dict exists $rows $name]} {
          append values "[dict get $rows $name],$corner,$value,unit,schematic\n"
        }
      }
      set run [file join $folder $corner spec $bench $corner]
      file mkdir $run
      write_text [file join $run run.log] $log
    }
    write_text [file join $folder $corner spec values.csv] $values
  }
}

proc corner_verdict {entry} {
  global root scratch
  lassign $entry name figures checks damage
  set folder [file join $scratch $name]
  file mkdir $folder
  corner_results $folder $figures
  if {$damage ne ""} {
    apply [list folder $damage] $folder
  }
  set page [file join $folder corners.rst]
  set status [catch {exec tclsh [file join $root scripts corners.tcl] \
    [file join $root tests cases measure corners sweep.toml] $folder $page 2>@1} output]
  set problems {}
  foreach check [split [string trim $checks] \n] {
    set check [string trim $check]
    if {$check eq ""} continue
    lassign $check kind pattern
    switch -- $kind {
      fails {
        if {!$status} {lappend problems "ran clean, must fail"}
      }
      says {
        if {$status} {
          lappend problems "failed: [lindex [split $output \n] end]"
        } elseif {![regexp -- $pattern [read_text $page]]} {
          lappend problems "page lacks /$pattern/"
        }
      }
      lacks {
        if {!$status && [regexp -- $pattern [read_text $page]]} {
          lappend problems "page holds /$pattern/"
        }
      }
    }
  }
  return [join $problems "; "]
}

# worst of each row, as its line in the first table
proc worst_line {row limit value corner} {
  return "\\* - $row\\n     - $limit\\n     - $value\\n     - $corner\\n"
}
set gain_limit {at least 6 mV/fC, at most 10 mV/fC}

# least and greatest of a row, as its line in the spread table
proc spread_line {row least least_corner greatest greatest_corner} {
  return "\\* - $row\\n     - $least\\n     - $least_corner\\n     - $greatest\\n     - $greatest_corner\\n"
}

corner_case corners_known {
  slow {pulse gain_mv_fc 8.0 loops cm_pm_deg 60 loops gm_bias_db 4.5}
  fast {pulse gain_mv_fc 7.5 loops cm_pm_deg 70 loops gm_bias_db 4.7}
} "
  says {[worst_line gain $gain_limit 7.5 fast]}
  says {[worst_line cm_stability {at least 45 deg} 60 slow]}
  says {412 s of wall time}
  says {Every row is met at every corner}
  says {\\* - fast\\n     - ff\\n     - 1.98\\n     - -40\\n     - low}
  says {Bias loop gain margin\\n     - 4.5\\n     - 4.7}
  lacks {power|enc_typical}
"

corner_case corners_miss {
  slow {pulse gain_mv_fc 8.0 loops cm_pm_deg 60 loops gm_bias_db 4.5}
  fast {pulse gain_mv_fc 10.5 loops cm_pm_deg 44 loops gm_bias_db 4.7}
} "
  says {[worst_line gain $gain_limit 10.5 fast]}
  says {gain is 10.5 mV/fC at fast, above the most of 10 mV/fC}
  says {cm_stability is 44 deg at fast, below the least of 45 deg}
  says {2 figures miss}
  says {10.5\\*}
"

corner_case corners_worst_first {
  slow {pulse gain_mv_fc 9.5 loops cm_pm_deg 50}
  fast {pulse gain_mv_fc 7.0 loops cm_pm_deg 80}
} "
  says {[worst_line gain $gain_limit 9.5 slow]}
  says {[worst_line cm_stability {at least 45 deg} 50 slow]}
  says {[spread_line gain 7 fast 9.5 slow]}
  says {[spread_line cm_stability 50 slow 80 fast]}
"

corner_case corners_worst_second {
  slow {pulse gain_mv_fc 7.0 loops cm_pm_deg 80}
  fast {pulse gain_mv_fc 9.5 loops cm_pm_deg 50}
} "
  says {[worst_line gain $gain_limit 9.5 fast]}
  says {[worst_line cm_stability {at least 45 deg} 50 fast]}
  says {[spread_line gain 7 slow 9.5 fast]}
  says {[spread_line cm_stability 50 fast 80 slow]}
"

corner_case corners_spread_one_corner {
  slow {pulse gain_mv_fc 8.0 loops cm_pm_deg 60}
  fast {pulse gain_mv_fc 4.0 loops cm_pm_deg 60}
} "
  says {[spread_line gain 4 fast 8 slow]}
  says {[spread_line cm_stability 60 slow 60 slow]}
"

corner_case corners_not_printed {
  slow {pulse gain_mv_fc 8.0 loops cm_pm_deg 60}
  fast {pulse gain_mv_fc 8.0 loops pm_stage1_deg 60}
} "
  says {cm_stability has no figure at fast}
  says {loops.gm_bias_db has no figure at slow}
  says {[worst_line cm_stability {at least 45 deg} -- fast]}
"

set two_corners {
  slow {pulse gain_mv_fc 8.0 loops cm_pm_deg 60}
  fast {pulse gain_mv_fc 8.0 loops cm_pm_deg 60}
}

corner_case corners_no_values $two_corners {fails} {
  file delete [file join $folder fast spec values.csv]
}

corner_case corners_garbled_value $two_corners {fails} {
  set path [file join $folder slow spec values.csv]
  write_text $path [string map {8.0 eight} [read_text $path]]
}

corner_case corners_no_log $two_corners {fails} {
  file delete -force [file join $folder slow spec loops]
}

corner_case corners_no_wall_time $two_corners {fails} {
  file delete [file join $folder wall_s]
}

corner_case corners_missing_corner {slow {pulse gain_mv_fc 8.0 loops cm_pm_deg 60}} {fails}

#-----------------------------------------------------------------------
# Run and report
#-----------------------------------------------------------------------
file mkdir $scratch
set running  0
set pending  [llength $cases]
set queue    [lsearch -all [lrepeat [llength $cases] x] x]
set finished [expr {$pending == 0}]
after idle next
if {!$finished} {
  vwait finished
}

set results [concat [port_results] [list [coverage_result]]]
for {set index 0} {$index < [llength $cases]} {incr index} {
  lappend results [list [dict get [lindex $cases $index] name] $verdict($index)]
}
foreach entry $corner_cases {
  lappend results [list [lindex $entry 0] [corner_verdict $entry]]
}

set passed 0
set failed 0
foreach result $results {
  lassign $result name problem
  if {$problem eq ""} {
    puts "pass $name"
    incr passed
  } else {
    puts "FAIL $name: $problem"
    incr failed
  }
}
if {$failed > 0} {
  puts "logs in $scratch"
} else {
  file delete -force $scratch
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
