overload: 20 fC probe 2 us after a 100 pC pulse of either polarity
*-----------------------------------------------------------------------
* overload.sp  probe gain, baseline and timing after overload
*-----------------------------------------------------------------------
.include ../spice/frontend.spice
.include ../tests/cases/tube.spice

* supply and sources
vsupply      vdd       0         {vdd}
vthr_p       thr_p_src 0         {0.58*vdd + 0.03}
vthr_n       thr_n_src 0         {0.58*vdd - 0.03}
rthr_p       thr_p_src thr_p     1k
rthr_n       thr_n_src thr_n     1k
rlow         code_low  0         1k
rhigh        code_high vdd       1k
vhalf        half      0         {vdd/2}

* tube, dummy and charges: 20 fC references at 100 and 600 ns, 100 pC at
* 1 us, 20 fC probe 2 us later
.param overload_current = 5m
xtube        anode in tube
xdummy       in_dummy dummy
iref         anode 0 pwl(0 0 100n 0 101n 20u 102n 0)
itiming      anode 0 pwl(0 0 600n 0 601n 20u 602n 0)
ioverload    anode 0 pwl(0 0 1u 0 1.001u {overload_current} 1.02u {overload_current} 1.021u 0)
iprobe       anode 0 pwl(0 0 3u 0 3.001u 20u 3.002u 0)

* front end, hysteresis 0100, trim 0, reset released
xfe          in in_dummy thr_p thr_n code_low code_high code_low code_low
+            code_low code_low code_low code_low code_low code_high hit vdd 0 frontend

* The default trtol lets the step grow to a few ns through a pulse's
* rise, which moved the hit edge by up to 1 ns with the max step.
.options trtol=1

.control
save v(xfe.sh_outp) v(xfe.sh_outn) v(xfe.pre_out) i(vsupply) v(hit) v(half)

*-----------------------------------------------------------------------
* signal polarity
*-----------------------------------------------------------------------
tran 0.1n 3.15u 0 0.5n
let signal = v(xfe.sh_outp) - v(xfe.sh_outn)
meas tran ref_base find signal at=95n
meas tran ref_top max signal from=100n to=200n
meas tran probe_base find signal at=2.995u
meas tran probe_top max signal from=3u to=3.1u
meas tran preamp_low min v(xfe.pre_out) from=1u to=1.2u
meas tran preamp_high max v(xfe.pre_out) from=1u to=1.2u
meas tran supply find i(vsupply) at=95n
let reference_mv = (ref_top - ref_base)*1e3
let probe_mv = (probe_top - probe_base)*1e3
let error_pct = 100*abs(probe_mv - reference_mv)/reference_mv
let supply_ma = -supply*1e3
print reference_mv probe_mv error_pct preamp_low preamp_high supply_ma

* baseline and hit edge of the probe against the second reference
let baseline_mv = probe_base*1e3
print baseline_mv
meas tran half_level find v(half) at=95n
meas tran timing_hit find v(hit) at=600n
meas tran timing_peak max v(hit) from=600n to=700n
meas tran probe_hit find v(hit) at=3u
meas tran probe_peak max v(hit) from=3u to=3.1u
if (timing_hit lt half_level) & (timing_peak gt half_level) & (probe_hit lt half_level) & (probe_peak gt half_level)
  meas tran timing_edge when v(hit)=v(half) rise=1 from=600n to=700n
  meas tran probe_edge when v(hit)=v(half) rise=1 from=3u to=3.1u
  let shift_ns = ((probe_edge - 3u) - (timing_edge - 600n))*1e9
  print shift_ns
end

*-----------------------------------------------------------------------
* other polarity
*-----------------------------------------------------------------------
* The same 100 pC into the anode the other way, judged against this
* run's own reference pulses.
alterparam overload_current = -5m
reset
tran 0.1n 3.15u 0 0.5n
let signal = v(xfe.sh_outp) - v(xfe.sh_outn)
meas tran ref_base_other find signal at=95n
meas tran ref_top_other max signal from=100n to=200n
meas tran probe_base_other find signal at=2.995u
meas tran probe_top_other max signal from=3u to=3.1u
meas tran preamp_low_other min v(xfe.pre_out) from=1u to=1.2u
meas tran preamp_high_other max v(xfe.pre_out) from=1u to=1.2u
let reference_other_mv = (ref_top_other - ref_base_other)*1e3
let probe_other_mv = (probe_top_other - probe_base_other)*1e3
let error_other_pct = 100*abs(probe_other_mv - reference_other_mv)/reference_other_mv
print reference_other_mv probe_other_mv error_other_pct preamp_low_other preamp_high_other

let baseline_other_mv = probe_base_other*1e3
print baseline_other_mv
meas tran half_other find v(half) at=95n
meas tran timing_hit_other find v(hit) at=600n
meas tran timing_peak_other max v(hit) from=600n to=700n
meas tran probe_hit_other find v(hit) at=3u
meas tran probe_peak_other max v(hit) from=3u to=3.1u
if (timing_hit_other lt half_other) & (timing_peak_other gt half_other) & (probe_hit_other lt half_other) & (probe_peak_other gt half_other)
  meas tran timing_edge_other when v(hit)=v(half) rise=1 from=600n to=700n
  meas tran probe_edge_other when v(hit)=v(half) rise=1 from=3u to=3.1u
  let shift_other_ns = ((probe_edge_other - 3u) - (timing_edge_other - 600n))*1e9
  print shift_other_ns
end
.endc
.end
