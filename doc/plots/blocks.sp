blocks: supply power of each block, quiet input, clock running
*-----------------------------------------------------------------------
* blocks.sp  supply power by block, as the power bench
*-----------------------------------------------------------------------
.include ../../tests/cases/tube.spice

* supplies, one 0 V sense source a block
vsupply      vdd       0         {vdd}
vlogic       vddd      0         {vddd}
vs_bias      vdd       vdd_bias  0
vs_pre       vdd       vdd_pre   0
vs_dum       vdd       vdd_dum   0
vs_sh        vdd       vdd_sh    0
vs_da        vdd       vdd_da    0
vs_cmp       vdd       vdd_cmp   0

* levels, clock and reset as in the power bench
vthr_p       thr_p_src 0         {0.58*vdd + 0.03}
vthr_n       thr_n_src 0         {0.58*vdd - 0.03}
rthr_p       thr_p_src thr_p     1k
rthr_n       thr_n_src thr_n     1k
rlow         code_low  0         1k
rhigh        code_high vdd       1k
rdlow        logic_low 0         1k
rdhigh       logic_high vddd     1k
vclock       clk_src   0         pulse(0 {vddd} 5n 0.5n 0.5n 12n 25n)
rclock       clk_src   clk       50
vreset       rst_src   0         pwl(0 0 20n 0 21n {vddd})
rreset       rst_src   rst_n     1k

* tube and dummy, no charge
xtube        anode in tube
xdummy       in_dummy dummy

* blocks wired as in frontend.spice and channel.spice, hysteresis 0100
xbias        vb_n vb_p vb_nc vb_pc vcm vdd_bias 0              bias
xpre         in       pre_out  vb_n vb_p vb_nc vb_pc vcm vdd_pre 0  preamp
xdum         in_dummy dum_out  vb_n vb_p vb_nc vb_pc vcm vdd_dum 0  preamp
xsh          pre_out dum_out rst_n sh_outp sh_outn vb_p vdd_sh 0  shaper
xda          sh_outp sh_outn thr_p thr_n code_low code_low code_low code_low code_low
+            da_outp da_outn vb_n vdd_da 0                     disc_amp
xcmp         da_outp da_outn code_low code_high code_low code_low hit vb_n vdd_cmp 0
+                                                              comparator
xctrl        hit clk rst_n logic_high logic_low logic_low logic_low logic_low logic_low
+            out vddd 0                                        ctrl
cw_pre       pre_out  0  20f
cw_dum       dum_out  0  20f
cw_shp       sh_outp  0  20f
cw_shn       sh_outn  0  20f
cw_dap       da_outp  0  10f
cw_dan       da_outn  0  10f
cw_hit       hit      0  10f
cout         out      0  20f

.control
save v(vdd) v(vddd) i(vlogic) i(vs_bias) i(vs_pre) i(vs_dum) i(vs_sh) i(vs_da) i(vs_cmp)
tran 0.1n 300n 0 0.5n
meas tran bias_avg avg i(vs_bias) from=100n to=300n
meas tran pre_avg avg i(vs_pre) from=100n to=300n
meas tran dum_avg avg i(vs_dum) from=100n to=300n
meas tran sh_avg avg i(vs_sh) from=100n to=300n
meas tran da_avg avg i(vs_da) from=100n to=300n
meas tran cmp_avg avg i(vs_cmp) from=100n to=300n
meas tran logic_avg avg i(vlogic) from=100n to=300n
meas tran supply find v(vdd) at=300n
meas tran supply_logic find v(vddd) at=300n
let bias_mw = bias_avg*supply*1e3
let preamp_mw = pre_avg*supply*1e3
let dummy_mw = dum_avg*supply*1e3
let shaper_mw = sh_avg*supply*1e3
let disc_amp_mw = da_avg*supply*1e3
let comparator_mw = cmp_avg*supply*1e3
let logic_mw = -logic_avg*supply_logic*1e3
let total_mw = bias_mw + preamp_mw + dummy_mw + shaper_mw + disc_amp_mw + comparator_mw + logic_mw
print bias_mw preamp_mw dummy_mw shaper_mw disc_amp_mw comparator_mw logic_mw total_mw
.endc
.end
