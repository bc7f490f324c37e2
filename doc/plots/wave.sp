wave: differential shaper output for 20 fC from the tube
*-----------------------------------------------------------------------
* wave.sp  shaped pulse of 20 fC for the datasheet
*-----------------------------------------------------------------------
.include ../../spice/frontend.spice
.include ../../tests/cases/tube.spice

.param charge_fc = 20
.param start     = 40n

* supply and sources
vsupply      vdd       0         {vdd}
vthr_p       thr_p_src 0         {0.58*vdd + 0.03}
vthr_n       thr_n_src 0         {0.58*vdd - 0.03}
rthr_p       thr_p_src thr_p     1k
rthr_n       thr_n_src thr_n     1k
rlow         code_low  0         1k
rhigh        code_high vdd       1k

* tube, dummy and charge
xtube        anode in tube
xdummy       in_dummy dummy
icharge      anode 0 pwl(0 0 {start} 0 {start+1n} {charge_fc*1f/1n} {start+2n} 0)

* front end, hysteresis 0100, trim 0, reset released
xfe          in in_dummy thr_p thr_n code_low code_high code_low code_low
+            code_low code_low code_low code_low code_low code_high hit vdd 0 frontend

.control
save v(xfe.sh_outp) v(xfe.sh_outn)
tran 0.05n 350n 0 0.2n

let signal = v(xfe.sh_outp) - v(xfe.sh_outn)
meas tran baseline find signal at=35n
meas tran top max signal from=40n to=140n
let peak_mv = (top - baseline)*1e3
print peak_mv

* time from the charge in ns, output above the baseline in mV
let after_ns = (time - 40n)*1e9
let output_mv = (signal - baseline)*1e3
set wr_singlescale
set wr_vecnames
wrdata wave.dat after_ns output_mv
.endc
.end
