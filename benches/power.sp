power: supply power of the channel, quiet input, clock running
*-----------------------------------------------------------------------
* power.sp  average supply power from a transient
*-----------------------------------------------------------------------
.include ../spice/channel.spice
.include ../tests/cases/tube.spice

* supplies and sources
vsupply      vdd       0         {vdd}
vlogic       vddd      0         {vddd}
vthr_p       thr_p_src 0         {0.58*vdd + 0.03}
vthr_n       thr_n_src 0         {0.58*vdd - 0.03}
rthr_p       thr_p_src thr_p     1k
rthr_n       thr_n_src thr_n     1k
rlow         code_low  0         1k
rhigh        code_high vdd       1k
rdlow        logic_low 0         1k
rdhigh       logic_high vddd     1k

* clock and reset
vclock       clk_src   0         pulse(0 {vddd} 5n 0.5n 0.5n 12n 25n)
rclock       clk_src   clk       50
vreset       rst_src   0         pwl(0 0 20n 0 21n {vddd})
rreset       rst_src   rst_n     1k

* tube and dummy, no charge
xtube        anode in tube
xdummy       in_dummy dummy

* channel, hysteresis 0100, trim 0, enable, mode 00, dead 0
xch          in in_dummy thr_p thr_n code_low code_high code_low code_low
+            code_low code_low code_low code_low code_low clk rst_n logic_high
+            logic_low logic_low logic_low logic_low logic_low out vdd vddd 0 channel
cout         out 0 20f

.control
save v(vdd) v(vddd) i(vsupply) i(vlogic)
tran 0.1n 300n 0 0.5n
let analog = -v(vdd)*i(vsupply)
let logic = -v(vddd)*i(vlogic)
meas tran analog_avg avg analog from=100n to=300n
meas tran logic_avg avg logic from=100n to=300n
meas tran supply_end find v(vdd) at=300n
let analog_mw = analog_avg*1e3
let logic_mw = logic_avg*1e3
let power_mw = analog_mw + logic_mw + 0*supply_end
print analog_mw logic_mw power_mw
.endc
.end
