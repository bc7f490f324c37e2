*-----------------------------------------------------------------------
* train.spice  front end stub with reference hits and a moved baseline
*-----------------------------------------------------------------------
* CR-RC pulses of stub_warm at 101 ns, stub_reference at 601 ns and
* stub_probe 1 ns after the deck's probe_start, over a 12 mV output
* offset. From 1 to 2 us the baseline moves by stub_saturated in the
* 400 fC run (saturated = 1, the deck's own parameter) and by stub_rate
* in the random run. hit is at half the supply where the differential
* output crosses 60 mV, inverted for stub_hit = -1 and held at 0 V for
* stub_hit = 0.

.param stub_warm      = 0.3
.param stub_reference = 0.16
.param stub_probe     = 0.16
.param stub_saturated = -30m
.param stub_rate      = 8m
.param stub_peaking   = 15n
.param stub_hit       = 1

.subckt frontend in in_dummy thr_p thr_n hyst_3 hyst_2 hyst_1 hyst_0
+ trim_4 trim_3 trim_2 trim_1 trim_0 rst_n hit vdd vss

* input loads
rin          in       vss      1meg
rdummy       in_dummy vss      1meg

* pulses
bwarm        warm     vss      v = stub_warm*u(time - 101n)*(time - 101n)/stub_peaking
+                              * exp(1 - (time - 101n)/stub_peaking)
bref         ref      vss      v = stub_reference*u(time - 601n)*(time - 601n)/stub_peaking
+                              * exp(1 - (time - 601n)/stub_peaking)
bprobe       probe    vss      v = stub_probe*u(time - probe_start - 1n)
+                              * (time - probe_start - 1n)/stub_peaking
+                              * exp(1 - (time - probe_start - 1n)/stub_peaking)
* The B sources store no charge, so nothing but breakpoints holds the
* step small through the probe. This grid puts one every 0.25 ns.
vgrid        grid     vss      pwl(0 0 0.25n 0 r=0 td={probe_start})
rgrid        grid     vss      1k
vsettle      settle   vss      pwl(0 0 1u 0 2u 1)
bshift       shift    vss      v = (saturated > 0.5 ? stub_saturated : stub_rate)*v(settle)

* shaper, 12 mV output offset
bshape       shape    vss      v = v(warm) + v(ref) + v(probe) + v(shift)
bplus        sh_outp  vss      v = 0.906 + 0.5*v(shape)
bminus       sh_outn  vss      v = 0.894 - 0.5*v(shape)

* comparator
bhit         hit      vss      v = stub_hit == 0 ? 0 : 0.5*v(vdd)
+                              * (1 + stub_hit*tanh((v(sh_outp) - v(sh_outn) - 0.06)/0.02))
.ends frontend
