*-----------------------------------------------------------------------
* channel.spice  channel stub with output pulses of known timing
*-----------------------------------------------------------------------
* out moves from stub_before to stub_after (in units of vddd) for
* stub_count pulses of stub_width every stub_period from stub_rise, all
* timed at vddd/2. stub_glitch puts a pulse on out while reset holds.

.param stub_rise    = 70n
.param stub_width   = 310n
.param stub_period  = 400n
.param stub_count   = 1
.param stub_before  = 0
.param stub_after   = 1
.param stub_glitch  = 0

.subckt channel in in_dummy thr_p thr_n hyst_3 hyst_2 hyst_1 hyst_0
+ trim_4 trim_3 trim_2 trim_1 trim_0 clk rst_n enable mode_1 mode_0
+ dead_2 dead_1 dead_0 out vdd vddd vss

* input loads
rin          in       vss      1meg
rdummy       in_dummy vss      1meg

* pulses and glitch, 0 to 1
vpulses      pulses   vss      pulse(0 1 {stub_rise - 0.1n} 0.2n 0.2n {stub_width - 0.2n}
+                              {stub_period} {stub_count})
vglitch      glitch   vss      pwl(0 0 10n 0 10.2n {stub_glitch} 15n {stub_glitch} 15.2n 0)

* output
bout         out      vss      v = v(vddd)*(stub_before + (stub_after - stub_before)*v(pulses) + v(glitch))
.ends channel
