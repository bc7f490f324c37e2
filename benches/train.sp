train: 20 fC probes after a 400 fC train and a 400 kHz train of 20 to 80 fC
*-----------------------------------------------------------------------
* train.sp  probe baseline and timing after pulse trains
*-----------------------------------------------------------------------
.include ../spice/frontend.spice
.include ../tests/cases/tube.spice

* 1 for the 400 fC train, 0 for the random train
.param saturated   = 1
.param probe_start = 25.5u
.param train_peak  = {400u*saturated}
.param rate_scale  = {1 - saturated}

* supply and sources
vsupply      vdd       0         {vdd}
vthr_p       thr_p_src 0         {0.58*vdd + 0.03}
vthr_n       thr_n_src 0         {0.58*vdd - 0.03}
rthr_p       thr_p_src thr_p     1k
rthr_n       thr_n_src thr_n     1k
rlow         code_low  0         1k
rhigh        code_high vdd       1k
vhalf        half      0         {vdd/2}

* tube, dummy and 20 fC hits at 100 ns (first) and 600 ns (reference)
xtube        anode in tube
xdummy       in_dummy dummy
iwarm        anode 0 pwl(0 0 100n 0 101n 20u 102n 0)
iref         anode 0 pwl(0 0 600n 0 601n 20u 602n 0)
iprobe       anode 0 pwl(0 0 {probe_start} 0 {probe_start + 1n} 20u {probe_start + 2n} 0)

* 400 fC every 2.5 us from 1 us, ten pulses
itrain       anode 0 pwl(0 0
+            1.0u  0 1.001u  {train_peak} 1.002u  0   3.5u  0 3.501u  {train_peak} 3.502u  0
+            6.0u  0 6.001u  {train_peak} 6.002u  0   8.5u  0 8.501u  {train_peak} 8.502u  0
+            11.0u 0 11.001u {train_peak} 11.002u 0   13.5u 0 13.501u {train_peak} 13.502u 0
+            16.0u 0 16.001u {train_peak} 16.002u 0   18.5u 0 18.501u {train_peak} 18.502u 0
+            21.0u 0 21.001u {train_peak} 21.002u 0   23.5u 0 23.501u {train_peak} 23.502u 0)

* Poisson train at 400 kHz from 1 to 19 us, charges uniform over 20 to
* 80 fC. The list was drawn once in Tcl after srand(2027), each gap as
* -log(1 - rand())/400e3 and each charge as 20 + 60*rand() fC.
irate        anode 0 pwl(0 0
+            3.466u  0 3.467u  {56.7u*rate_scale} 3.468u  0
+            6.345u  0 6.346u  {75.2u*rate_scale} 6.347u  0
+            10.779u 0 10.780u {41.6u*rate_scale} 10.781u 0
+            10.930u 0 10.931u {76.0u*rate_scale} 10.932u 0
+            13.365u 0 13.366u {41.5u*rate_scale} 13.367u 0
+            18.228u 0 18.229u {42.0u*rate_scale} 18.230u 0
+            18.430u 0 18.431u {42.0u*rate_scale} 18.432u 0)

* front end, hysteresis 0100, trim 0, reset released
xfe          in in_dummy thr_p thr_n code_low code_high code_low code_low
+            code_low code_low code_low code_low code_low code_high hit vdd 0 frontend

* The default trtol lets the step grow to a few ns through a pulse's
* rise, which moved the hit edge by up to 1 ns with the max step.
.options trtol=1

.control
save v(xfe.sh_outp) v(xfe.sh_outn) v(hit) v(half)

*-----------------------------------------------------------------------
* 400 fC train, probe at 25.5 us
*-----------------------------------------------------------------------
tran 0.1n 25.6u 0 10n
let signal = v(xfe.sh_outp) - v(xfe.sh_outn)
meas tran saturated_base find signal at=25.495u
meas tran saturated_half find v(half) at=95n
meas tran saturated_reference_hit find v(hit) at=600n
meas tran saturated_reference_peak max v(hit) from=600n to=700n
meas tran saturated_probe_hit find v(hit) at=25.5u
meas tran saturated_probe_peak max v(hit) from=25.5u to=25.6u
let saturated_baseline_mv = saturated_base*1e3
print saturated_baseline_mv
if (saturated_reference_hit lt saturated_half) & (saturated_reference_peak gt saturated_half) & (saturated_probe_hit lt saturated_half) & (saturated_probe_peak gt saturated_half)
  meas tran saturated_reference_edge when v(hit)=v(half) rise=1 from=600n to=700n
  meas tran saturated_probe_edge when v(hit)=v(half) rise=1 from=25.5u to=25.6u
  let saturated_shift_ns = ((saturated_probe_edge - 25.5u) - (saturated_reference_edge - 600n))*1e9
  print saturated_shift_ns
end

*-----------------------------------------------------------------------
* random train, probe at 20 us
*-----------------------------------------------------------------------
alterparam saturated = 0
alterparam probe_start = 20u
reset
tran 0.1n 20.1u 0 10n
let signal = v(xfe.sh_outp) - v(xfe.sh_outn)
meas tran rate_base find signal at=19.995u
meas tran rate_half find v(half) at=95n
meas tran rate_reference_hit find v(hit) at=600n
meas tran rate_reference_peak max v(hit) from=600n to=700n
meas tran rate_probe_hit find v(hit) at=20u
meas tran rate_probe_peak max v(hit) from=20u to=20.1u
let rate_baseline_mv = rate_base*1e3
print rate_baseline_mv
if (rate_reference_hit lt rate_half) & (rate_reference_peak gt rate_half) & (rate_probe_hit lt rate_half) & (rate_probe_peak gt rate_half)
  meas tran rate_reference_edge when v(hit)=v(half) rise=1 from=600n to=700n
  meas tran rate_probe_edge when v(hit)=v(half) rise=1 from=20u to=20.1u
  let rate_shift_ns = ((rate_probe_edge - 20u) - (rate_reference_edge - 600n))*1e9
  print rate_shift_ns
end
.endc
.end
