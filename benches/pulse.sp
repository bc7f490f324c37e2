pulse: gain and peaking time for 20 fC from the tube
*-----------------------------------------------------------------------
* pulse.sp  charge gain and peaking time at the shaper output
*-----------------------------------------------------------------------
.include ../spice/frontend.spice
.include ../tests/cases/tube.spice

.param charge = 20f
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
save v(xfe.sh_outp) v(xfe.sh_outn) v(xfe.pre_out) v(xfe.dum_out) v(xfe.xsh.s1p) v(xfe.xsh.t1)
+    v(xfe.xsh.o1p) v(xfe.xsh.o1n) i(v.xfe.xpre.vclamp_n) i(v.xfe.xpre.vclamp_p)
+    i(v.xfe.xdum.vclamp_n) i(v.xfe.xdum.vclamp_p)
tran 0.05n 160n 0 0.2n

let signal = v(xfe.sh_outp) - v(xfe.sh_outn)
meas tran baseline find signal at=35n
meas tran top max signal from=40n to=140n
let slope = deriv(signal)
meas tran peak_at when slope=0 fall=1 from=45n

* stage 1 input level and its sink headroom
meas tran pre_level find v(xfe.pre_out) at=35n
meas tran dummy_level find v(xfe.dum_out) at=35n
meas tran sink_vds find v(xfe.xsh.s1p) at=35n
meas tran triode_vds find v(xfe.xsh.t1) at=35n

* output offsets before the pulse, for the mismatch rows
meas tran stage1_p find v(xfe.xsh.o1p) at=35n
meas tran stage1_n find v(xfe.xsh.o1n) at=35n

* clamp currents at the operating point, both preamplifiers
meas tran clamp_sig_n find i(v.xfe.xpre.vclamp_n) at=35n
meas tran clamp_sig_p find i(v.xfe.xpre.vclamp_p) at=35n
meas tran clamp_dum_n find i(v.xfe.xdum.vclamp_n) at=35n
meas tran clamp_dum_p find i(v.xfe.xdum.vclamp_p) at=35n

let gain_mv_fc = (top - baseline)*1e3/20
let peaking_ns = (peak_at - 41n)*1e9
let pre_level_v = pre_level
let dummy_level_v = dummy_level
let stage1_sink_vds_mv = (sink_vds - triode_vds)*1e3
let out_offset_mv = baseline*1e3
let stage1_offset_mv = (stage1_p - stage1_n)*1e3
print gain_mv_fc peaking_ns pre_level_v dummy_level_v stage1_sink_vds_mv
print out_offset_mv stage1_offset_mv
let clamp_signal_ua = max(abs(clamp_sig_n), abs(clamp_sig_p))*1e6
let clamp_dummy_ua = max(abs(clamp_dum_n), abs(clamp_dum_p))*1e6
let clamp_ua = max(clamp_signal_ua, clamp_dummy_ua)
print clamp_signal_ua clamp_dummy_ua clamp_ua
.endc
.end
