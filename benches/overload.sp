overload: 20 fC probe 2 us after a 100 pC pulse
*-----------------------------------------------------------------------
* overload.sp  gain error of a probe pulse after overload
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

* tube, dummy and charges: 20 fC reference, 100 pC at 1 us, 20 fC probe 2 us later
xtube        anode in tube
xdummy       in_dummy dummy
iref         anode 0 pwl(0 0 100n 0 101n 20u 102n 0)
ioverload    anode 0 pwl(0 0 1u 0 1.001u 5m 1.02u 5m 1.021u 0)
iprobe       anode 0 pwl(0 0 3u 0 3.001u 20u 3.002u 0)

* front end, hysteresis 0100, trim 0
xfe          in in_dummy thr_p thr_n code_low code_high code_low code_low
+            code_low code_low code_low code_low code_low hit vdd 0 frontend

.control
save v(xfe.sh_outp) v(xfe.sh_outn) v(xfe.pre_out)
tran 0.1n 3.15u 0 0.5n

let signal = v(xfe.sh_outp) - v(xfe.sh_outn)
meas tran ref_base find signal at=95n
meas tran ref_top max signal from=100n to=200n
meas tran probe_base find signal at=2.995u
meas tran probe_top max signal from=3u to=3.1u
meas tran preamp_low min v(xfe.pre_out) from=1u to=1.2u
meas tran preamp_high max v(xfe.pre_out) from=1u to=1.2u
let reference_mv = (ref_top - ref_base)*1e3
let probe_mv = (probe_top - probe_base)*1e3
let error_pct = 100*abs(probe_mv - reference_mv)/reference_mv
print reference_mv probe_mv error_pct preamp_low preamp_high
.endc
.end
