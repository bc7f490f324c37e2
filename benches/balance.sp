balance: bipolar tail after 80 fC, integral beyond 500 ns to the end of the servo's recovery
*-----------------------------------------------------------------------
* balance.sp  tail integral against the positive lobe
*-----------------------------------------------------------------------
* The tail runs from 500 ns after the charge to 40 us, past the longest
* hold (11.7 us at ss_cold) and the servo's recovery after it, and is
* taken against a second run without charge from the same operating
* point, so that a slow drift of the rest level is not counted. end_uv
* is what is left of the tail at 40 us.
.include ../spice/frontend.spice
.include ../tests/cases/tube.spice

.param charge = 80f
.param start  = 40n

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
icharge      anode 0 pwl(0 0 {start} 0 {start+1n} {charge/1n} {start+2n} 0)

* front end, hysteresis 0100, trim 0, reset released
xfe          in in_dummy thr_p thr_n code_low code_high code_low code_low
+            code_low code_low code_low code_low code_low code_high hit vdd 0 frontend

* edges of the hold and of the servo's switches within 1 ns
.option trtol=1

.control
save v(xfe.sh_outp) v(xfe.sh_outn)

* with charge
tran 0.1n 40.04u 0 10n
let raw = v(xfe.sh_outp) - v(xfe.sh_outn)
meas tran baseline find raw at=35n
let signal = raw - baseline
meas tran zero_at when signal=0 fall=1 from=45n
meas tran lobe integ signal from=40n to=zero_at
meas tran area_3u integ raw from=540n to=3.04u
meas tran area integ raw from=540n to=40.04u
meas tran end find raw at=40.04u
set lobe_v = "$&lobe"
set area_3u_v = "$&area_3u"
set area_v = "$&area"
set end_v = "$&end"

* without charge, the same operating point
alterparam charge=0
reset
tran 0.1n 40.04u 0 50n
let raw = v(xfe.sh_outp) - v(xfe.sh_outn)
meas tran rest_3u integ raw from=540n to=3.04u
meas tran rest integ raw from=540n to=40.04u
meas tran rest_end find raw at=40.04u

let lobe_ns_mv = $lobe_v*1e12
let tail_ns_mv = ($area_v - rest)*1e12
let tail_pct = 100*abs($area_v - rest)/$lobe_v
let tail_3us_pct = 100*abs($area_3u_v - rest_3u)/$lobe_v
let end_uv = ($end_v - rest_end)*1e6
print lobe_ns_mv tail_ns_mv tail_pct tail_3us_pct end_uv
.endc
.end
