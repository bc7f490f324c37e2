*-----------------------------------------------------------------------
* overload.spice  front end stub with reference, overload and probe
*-----------------------------------------------------------------------
* CR-RC pulses of stub_reference at 101 ns, stub_timing at 601 ns and
* stub_probe at 3.001 us, the probe on a baseline raised by stub_shift.
* The 100 pC pulse clips the shaper at 0.7 V and swings pre_out between
* 0.25 V and 1.55 V. With the overload reversed (overload_current below
* 0, the deck's own parameter), the probe is stub_probe_other on a
* baseline raised by stub_shift_other, and pre_out swings the other way,
* between 0.05 V and 0.9 V. The supply draws stub_supply. hit is at half
* the supply where the differential output crosses 60 mV, inverted for
* stub_hit = -1 and held at 0 V for stub_hit = 0.

.param stub_reference = 0.16
.param stub_probe     = 0.144
.param stub_shift     = 30m
.param stub_peaking   = 15n
.param stub_probe_other = 0.152
.param stub_shift_other = -20m
.param stub_timing    = 0.16
.param stub_hit       = 1
.param stub_supply    = 12m

.subckt frontend in in_dummy thr_p thr_n hyst_3 hyst_2 hyst_1 hyst_0
+ trim_4 trim_3 trim_2 trim_1 trim_0 rst_n hit vdd vss

* input and output loads
rin          in       vss      1meg
rdummy       in_dummy vss      1meg
rdum         dum_out  vss      1meg

* pulses
bref         ref      vss      v = stub_reference*u(time - 101n)*(time - 101n)/stub_peaking
+                              * exp(1 - (time - 101n)/stub_peaking)
bprobe       probe    vss      v = (overload_current > 0 ? stub_probe : stub_probe_other)
+                              * u(time - 3.001u)*(time - 3.001u)/stub_peaking
+                              * exp(1 - (time - 3.001u)/stub_peaking)
vclip        clip     vss      pwl(0 0 1.001u 0 1.02u 0.7 1.5u 0.7 1.6u 0)
btiming      timing   vss      v = stub_timing*u(time - 601n)*(time - 601n)/stub_peaking
+                              * exp(1 - (time - 601n)/stub_peaking)
vsettle      settle   vss      pwl(0 0 1.6u 0 2u 1)
bshift       shift    vss      v = (overload_current > 0 ? stub_shift : stub_shift_other)*v(settle)

* shaper, 12 mV output offset
bshape       shape    vss      v = v(ref) + v(timing) + v(clip) + v(shift) + v(probe)
bplus        sh_outp  vss      v = 0.906 + 0.5*v(shape)
bminus       sh_outn  vss      v = 0.894 - 0.5*v(shape)

* comparator
bhit         hit      vss      v = stub_hit == 0 ? 0 : 0.5*v(vdd)
+                              * (1 + stub_hit*tanh((v(sh_outp) - v(sh_outn) - 0.06)/0.02))

* preamplifier swing
vswing       swing    vss      pwl(0 0.9 1.001u 0.9 1.02u 0.25 1.08u 0.25 1.1u 1.55 1.15u 1.55 1.4u 0.9)
vswing_other swing_other vss   pwl(0 0.9 1.001u 0.9 1.02u 0.05 1.08u 0.05 1.4u 0.9)
bpre         pre_out  vss      v = overload_current > 0 ? v(swing) : v(swing_other)

* supply
isupply      vdd      vss      {stub_supply}
.ends frontend
