channel: whole channel with its logic as kit cells, 20 fC, dead time 0
*-----------------------------------------------------------------------
* channel.sp  output pulses and width for one 20 fC hit
*-----------------------------------------------------------------------
.include ../spice/channel.spice
.include ../tests/cases/tube.spice

.param charge = 20f
.param start  = 60n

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

* tube, dummy and charge
xtube        anode in tube
xdummy       in_dummy dummy
icharge      anode 0 pwl(0 0 {start} 0 {start+1n} {charge/1n} {start+2n} 0)

* channel, hysteresis 0100, trim 0, enable, mode 00, dead 0
xch          in in_dummy thr_p thr_n code_low code_high code_low code_low
+            code_low code_low code_low code_low code_low clk rst_n logic_high
+            logic_low logic_low logic_low logic_low logic_low out vdd vddd 0 channel
cout         out 0 20f

* logic threshold for the measurement
rhalf_top    vddd half 100k
rhalf_bottom half 0   100k

.control
save v(out) v(half)
tran 0.05n 700n 0 0.25n

* rising edges of out after reset
let high = v(out) gt v(half)
let samples = length(high)
let last = samples - 1
let prior = samples - 2
let before = high[0,$&prior]
let after = high[1,$&last]
let late = time gt 30n
let rising = (after gt before)*late[1,$&last]
let hits = mean(rising)*length(rising)

meas tran rise_at when v(out)=v(half) rise=1 from=30n
meas tran fall_at when v(out)=v(half) fall=1 from=30n
let delay_ns = (rise_at - 61n)*1e9
let width_cycles = (fall_at - rise_at)/25n
print hits delay_ns width_cycles
.endc
.end
