powerup: 1 us supply ramp with reset held, 20 fC hits 20 and 50 us after it
*-----------------------------------------------------------------------
* powerup.sp  output baseline and hit timing after power-up
*-----------------------------------------------------------------------
.include ../spice/frontend.spice
.include ../tests/cases/tube.spice

* 0 for the ramp, 1 for the reference run at a steady supply
.param steady       = 0
.param first_start  = 21u
.param second_start = 51u
.param thr_high     = {0.58*vdd + 0.03}
.param thr_low      = {0.58*vdd - 0.03}

* supply from 0 in 1 us, reset released 1 us after the ramp
vsupply      vdd       0         pwl(0 {steady*vdd} 1u {vdd})
vthr_p       thr_p_src 0         pwl(0 {steady*thr_high} 1u {thr_high})
vthr_n       thr_n_src 0         pwl(0 {steady*thr_low} 1u {thr_low})
rthr_p       thr_p_src thr_p     1k
rthr_n       thr_n_src thr_n     1k
rlow         code_low  0         1k
rhigh        code_high vdd       1k
vreset       rst_src   0         pwl(0 {steady*vdd} 2u {steady*vdd} 2.001u {vdd})
rreset       rst_src   rst_n     1k
vhalf        half      0         {vdd/2}

* tube, dummy and two 20 fC hits
xtube        anode in tube
xdummy       in_dummy dummy
ifirst       anode 0 pwl(0 0 {first_start} 0 {first_start + 1n} 20u {first_start + 2n} 0)
isecond      anode 0 pwl(0 0 {second_start} 0 {second_start + 1n} 20u {second_start + 2n} 0)

* front end, hysteresis 0100, trim 0
xfe          in in_dummy thr_p thr_n code_low code_high code_low code_low
+            code_low code_low code_low code_low code_low rst_n hit vdd 0 frontend

* The default trtol lets the step grow to a few ns through a pulse's
* rise, which moved the hit edge by up to 1 ns with the max step.
.options trtol=1

.control
save v(xfe.sh_outp) v(xfe.sh_outn) v(hit) v(half)

*-----------------------------------------------------------------------
* supply ramp
*-----------------------------------------------------------------------
tran 0.1n 51.1u 0 20n
let signal = v(xfe.sh_outp) - v(xfe.sh_outn)
meas tran ramp_half find v(half) at=20u
meas tran first_base find signal at=20.995u
meas tran second_base find signal at=50.995u
meas tran quiet_peak max v(hit) from=7u to=21u
meas tran first_hit find v(hit) at=21u
meas tran first_peak max v(hit) from=21u to=21.1u
meas tran second_hit find v(hit) at=51u
meas tran second_peak max v(hit) from=51u to=51.1u
let baseline_20us_mv = first_base*1e3
let baseline_50us_mv = second_base*1e3
* A dead hit would stay low too, so hit_low also needs the first hit to
* rise.
let hit_low = (quiet_peak lt ramp_half) & (first_peak gt ramp_half)
print baseline_20us_mv baseline_50us_mv hit_low

* edges of hits that rise from low
let first_edge = 0
let second_edge = 0
if (first_hit lt ramp_half) & (first_peak gt ramp_half)
  meas tran first_edge when v(hit)=v(half) rise=1 from=21u to=21.1u
end
if (second_hit lt ramp_half) & (second_peak gt ramp_half)
  meas tran second_edge when v(hit)=v(half) rise=1 from=51u to=51.1u
end

*-----------------------------------------------------------------------
* reference hits at a steady supply
*-----------------------------------------------------------------------
alterparam steady = 1
alterparam first_start = 100n
alterparam second_start = 600n
reset
tran 0.1n 0.7u 0 20n
meas tran steady_half find v(half) at=95n
meas tran reference_hit find v(hit) at=600n
meas tran reference_peak max v(hit) from=600n to=700n
if (reference_hit lt steady_half) & (reference_peak gt steady_half)
  meas tran reference_edge when v(hit)=v(half) rise=1 from=600n to=700n
  if tran1.first_edge gt 0
    let shift_20us_ns = ((tran1.first_edge - 21u) - (reference_edge - 600n))*1e9
    print shift_20us_ns
  end
  if tran1.second_edge gt 0
    let shift_50us_ns = ((tran1.second_edge - 51u) - (reference_edge - 600n))*1e9
    print shift_50us_ns
  end
end
.endc
.end
