*-----------------------------------------------------------------------
* balance.spice  front end stub with a bipolar pulse and slow tail
*-----------------------------------------------------------------------
* A triangular lobe from 41 ns to 101 ns peaks at stub_gain per fC of the
* deck's charge. The tail falls to stub_ratio of the peak below zero by
* 131 ns and decays with stub_decay. stub_floor is a baseline step that
* keeps the output above zero after the lobe. stub_drift is a ramp of
* the rest level in V/s that does not depend on the charge.

.param stub_gain    = 2m
.param stub_ratio   = 0.002
.param stub_decay   = 1u
.param stub_floor   = 0
.param stub_drift   = 0
.param stub_peak    = {stub_gain*charge/1f}

.subckt frontend in in_dummy thr_p thr_n hyst_3 hyst_2 hyst_1 hyst_0
+ trim_4 trim_3 trim_2 trim_1 trim_0 rst_n hit vdd vss

* input and output loads
rin          in       vss      1meg
rdummy       in_dummy vss      1meg
rhit         hit      vss      1meg

* lobe, tail and floor, 0 to 1
vlobe        lobe     vss      pwl(0 0 41n 0 71n 1 101n 0)
vtail        tail     vss      pwl(0 0 101n 0 131n 1)
vfloor       floor    vss      pwl(0 0 41n 0 71n 1)

* shaper, 12 mV output offset
bshape       shape    vss      v = stub_peak*v(lobe) + stub_floor*v(floor)
+                              - stub_ratio*stub_peak*v(tail)*exp(-max(time - 131n, 0)/stub_decay)
+                              + stub_drift*time
bplus        sh_outp  vss      v = 0.906 + 0.5*v(shape)
bminus       sh_outn  vss      v = 0.894 - 0.5*v(shape)
.ends frontend
