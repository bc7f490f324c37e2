*-----------------------------------------------------------------------
* slew.spice  channel stub with a charge-dependent output edge
*-----------------------------------------------------------------------
* out moves from stub_before to stub_after (in units of vddd), crossing
* vddd/2 at 61 ns + stub_base + stub_walk*20f/charge, for charges of
* stub_least or more. stub_glitch puts a pulse on out during the first
* clocks after reset.

.param stub_base    = 2n
.param stub_walk    = 8n
.param stub_least   = 0
.param stub_before  = 0
.param stub_after   = 1
.param stub_glitch  = 0
.param stub_edge    = {61n + stub_base + stub_walk*20f/charge}
.param stub_fires   = {charge >= stub_least ? 1 : 0}

.subckt channel in in_dummy thr_p thr_n hyst_3 hyst_2 hyst_1 hyst_0
+ trim_4 trim_3 trim_2 trim_1 trim_0 clk rst_n enable mode_1 mode_0
+ dead_2 dead_1 dead_0 out vdd vddd vss

* input loads
rin          in       vss      1meg
rdummy       in_dummy vss      1meg

* edge and glitch, 0 to 1
vedge        edge     vss      pwl(0 0 {stub_edge - 0.1n} 0 {stub_edge + 0.1n} {stub_fires})
vglitch      glitch   vss      pwl(0 0 30n 0 30.2n {stub_glitch} 40n {stub_glitch} 40.2n 0)

* output
bout         out      vss      v = v(vddd)*(stub_before + (stub_after - stub_before)*v(edge) + v(glitch))
.ends channel
