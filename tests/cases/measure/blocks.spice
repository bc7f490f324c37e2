*-----------------------------------------------------------------------
* blocks.spice  block stubs with known supply currents
*-----------------------------------------------------------------------
* Each block draws its stub current from its own supply pin. ctrl draws
* stub_logic from vddd while clk is high, so half of it on average. The
* shaper holds the signal preamplifier's output at 1 V and the dummy's at
* 0 V, and a preamplifier draws stub_pre times one plus its output, so
* the signal copy draws twice what the dummy does.

.param stub_bias       = 0.2m
.param stub_pre        = 2.5m
.param stub_shaper     = 1.5m
.param stub_amp        = 0.8m
.param stub_comparator = 0.6m
.param stub_logic      = 2m

.subckt bias vb_n vb_p vb_nc vb_pc vcm vdd vss
isupply      vdd      vss      {stub_bias}
vn           vb_n     vss      0.7
vp           vb_p     vss      1.0
vnc          vb_nc    vss      0.9
vpc          vb_pc    vss      0.8
vcommon      vcm      vss      0.9
.ends bias

.subckt preamp in out vb_n vb_p vb_nc vb_pc vcm vdd vss
bsupply      vdd      vss      i = stub_pre*(1 + v(out))
rin          in       vss      1meg
rout         out      vss      1meg
.ends preamp

.subckt shaper inp inn rst_n outp outn vb_p vdd vss
isupply      vdd      vss      {stub_shaper}
vhigh        high     vss      1
rinp         inp      high     1k
rinn         inn      vss      1k
rp           outp     vss      1meg
rn           outn     vss      1meg
.ends shaper

.subckt disc_amp inp inn thr_p thr_n trim_4 trim_3 trim_2 trim_1 trim_0
+ outp outn vb_n vdd vss
isupply      vdd      vss      {stub_amp}
rp           outp     vss      1meg
rn           outn     vss      1meg
.ends disc_amp

.subckt comparator inp inn hyst_3 hyst_2 hyst_1 hyst_0 out vb_n vdd vss
isupply      vdd      vss      {stub_comparator}
rout         out      vss      1meg
.ends comparator

.subckt ctrl hit clk rst_n enable mode_1 mode_0 dead_2 dead_1 dead_0 out vddd vss
blogic       vddd     vss      i = stub_logic*v(clk)/v(vddd)
rout         out      vss      1meg
.ends ctrl
