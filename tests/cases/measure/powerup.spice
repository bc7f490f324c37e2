*-----------------------------------------------------------------------
* powerup.spice  front end stub with a start-up baseline and two hits
*-----------------------------------------------------------------------
* In the ramp run (steady = 0, the deck's own parameter) the baseline
* sits at 0.5 V from 0.5 to 3 us, then at stub_first from 5 to 30 us and
* at stub_second from 40 us, with a 0.2 V step from 10 to 10.5 us for
* stub_glitch = 1. CR-RC pulses of stub_pulse start 1 ns after the
* deck's first_start and second_start. In the steady run the baseline
* is flat and the pulses are stub_warm and stub_reference. Every level
* sits on a 12 mV output offset. hit is at half the supply where the
* differential output crosses 60 mV, inverted for stub_hit = -1 and held
* at 0 V for stub_hit = 0.

.param stub_first     = -20m
.param stub_second    = 10m
.param stub_glitch    = 0
.param stub_pulse     = 0.16
.param stub_warm      = 0.3
.param stub_reference = 0.16
.param stub_peaking   = 15n
.param stub_hit       = 1

.subckt frontend in in_dummy thr_p thr_n hyst_3 hyst_2 hyst_1 hyst_0
+ trim_4 trim_3 trim_2 trim_1 trim_0 rst_n hit vdd vss

* input loads
rin          in       vss      1meg
rdummy       in_dummy vss      1meg
rreset       rst_n    vss      1meg

* start-up baseline
vprofile     profile  vss      pwl(0 0 0.5u 0.5 3u 0.5 5u {stub_first} 30u {stub_first}
+                              40u {stub_second})
vglitch      glitch   vss      pwl(0 0 10u 0 10.01u 0.2 10.5u 0.2 10.51u 0)
bbase        base     vss      v = steady > 0.5 ? 0 : v(profile) + stub_glitch*v(glitch)

* pulses
bfirst       first    vss      v = (steady > 0.5 ? stub_warm : stub_pulse)
+                              * u(time - first_start - 1n)*(time - first_start - 1n)/stub_peaking
+                              * exp(1 - (time - first_start - 1n)/stub_peaking)
bsecond      second   vss      v = (steady > 0.5 ? stub_reference : stub_pulse)
+                              * u(time - second_start - 1n)*(time - second_start - 1n)/stub_peaking
+                              * exp(1 - (time - second_start - 1n)/stub_peaking)

* shaper, 12 mV output offset
bshape       shape    vss      v = v(base) + v(first) + v(second)
bplus        sh_outp  vss      v = 0.906 + 0.5*v(shape)
bminus       sh_outn  vss      v = 0.894 - 0.5*v(shape)

* comparator
bhit         hit      vss      v = stub_hit == 0 ? 0 : 0.5*v(vdd)
+                              * (1 + stub_hit*tanh((v(sh_outp) - v(sh_outn) - 0.06)/0.02))
.ends frontend
