baseline: shaper output after 100 pC of either polarity
*-----------------------------------------------------------------------
* baseline.sp  output baseline after an overload, for the datasheet
*-----------------------------------------------------------------------
.include ../../spice/frontend.spice
.include ../../tests/cases/tube.spice

* supply and sources
vsupply      vdd       0         {vdd}
vthr_p       thr_p_src 0         {0.58*vdd + 0.03}
vthr_n       thr_n_src 0         {0.58*vdd - 0.03}
rthr_p       thr_p_src thr_p     1k
rthr_n       thr_n_src thr_n     1k
rlow         code_low  0         1k
rhigh        code_high vdd       1k

* tube, dummy and 100 pC at 1 us
.param overload_current = 5m
xtube        anode in tube
xdummy       in_dummy dummy
ioverload    anode 0 pwl(0 0 1u 0 1.001u {overload_current} 1.02u {overload_current} 1.021u 0)

* front end, hysteresis 0100, trim 0, reset released
xfe          in in_dummy thr_p thr_n code_low code_high code_low code_low
+            code_low code_low code_low code_low code_low code_high hit vdd 0 frontend

.control
save v(xfe.sh_outp) v(xfe.sh_outn)
set wr_singlescale
set wr_vecnames

* tube polarity
tran 1n 13u 0 5n
let signal = v(xfe.sh_outp) - v(xfe.sh_outn)
meas tran tube_2us find signal at=3u
let tube_2us_mv = tube_2us*1e3
print tube_2us_mv
let after_us = (time - 1u)*1e6
let output_mv = signal*1e3
wrdata baseline_tube.dat after_us output_mv

* other polarity
alterparam overload_current = -5m
reset
tran 1n 13u 0 5n
let signal = v(xfe.sh_outp) - v(xfe.sh_outn)
meas tran other_2us find signal at=3u
let other_2us_mv = other_2us*1e3
print other_2us_mv
let after_us = (time - 1u)*1e6
let output_mv = signal*1e3
wrdata baseline_other.dat after_us output_mv
.endc
.end
