*-----------------------------------------------------------------------
* power.spice  channel stub with known supply currents
*-----------------------------------------------------------------------
* stub_analog flows from vdd, and stub_logic from vddd while clk is
* high, so half of it on average. Both carry stub_surge during reset.
* stub_break starts a runaway at 150 ns that aborts the transient.

.param stub_analog  = 5m
.param stub_logic   = 2m
.param stub_surge   = 10m
.param stub_break   = 0

.subckt channel in in_dummy thr_p thr_n hyst_3 hyst_2 hyst_1 hyst_0
+ trim_4 trim_3 trim_2 trim_1 trim_0 clk rst_n enable mode_1 mode_0
+ dead_2 dead_1 dead_0 out vdd vddd vss

* input and output loads
rin          in       vss      1meg
rdummy       in_dummy vss      1meg
rout         out      vss      1meg

* reset surge, 0 to 1
vsurge       surge    vss      pwl(0 0 20n 0 21n 1 40n 1 41n 0)

* supply currents
banalog      vdd      vss      i = stub_analog + stub_surge*v(surge)
blogic       vddd     vss      i = stub_logic*v(clk)/v(vddd) + stub_surge*v(surge)

* runaway
vkick        kick     vss      pwl(0 0 150n 0 151n {stub_break})
brunaway     runaway  vss      i = -1m*v(runaway)*v(runaway) - 1u*v(kick)
crunaway     runaway  vss      1p
rrunaway     runaway  vss      1g
.ends channel
