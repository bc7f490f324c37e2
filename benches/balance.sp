balance: bipolar tail after 80 fC, integral beyond 500 ns
*-----------------------------------------------------------------------
* balance.sp  tail integral against the positive lobe
*-----------------------------------------------------------------------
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

.control
save v(xfe.sh_outp) v(xfe.sh_outn)
tran 0.1n 3.04u 0 1n

let raw = v(xfe.sh_outp) - v(xfe.sh_outn)
meas tran baseline find raw at=35n
let signal = raw - baseline
meas tran zero_at when signal=0 fall=1 from=45n
meas tran lobe integ signal from=40n to=zero_at
meas tran tail integ signal from=540n to=3.04u
let lobe_ns_mv = lobe*1e12
let tail_ns_mv = tail*1e12
let tail_pct = 100*abs(tail)/lobe
print lobe_ns_mv tail_ns_mv tail_pct
.endc
.end
