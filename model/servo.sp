model servo: output servo loop, hold and trim range for the model fit
*-----------------------------------------------------------------------
* servo.sp  shaper output servo runs for the model fit
*-----------------------------------------------------------------------
.include ../spice/frontend.spice
.include ../tests/cases/tube.spice

* supply and thresholds, as in the pulse bench
vsupply      vdd       0         {vdd}
vthr_p       thr_p_src 0         {0.58*vdd + 0.03}
vthr_n       thr_n_src 0         {0.58*vdd - 0.03}
rthr_p       thr_p_src thr_p     1k
rthr_n       thr_n_src thr_n     1k
rlow         code_low  0         1k

* reset, released in the small-signal runs and low in the transient
* until 3 us and again from 80 us to 84 us
vreset       reset_src 0         dc {vdd} pwl(0 0 3u 0 3.01u {vdd} 80u {vdd} 80.01u 0 84u 0
+            84.01u {vdd})
rreset       reset_src rst_n     1k

* tube and dummy, AC drive into the preamplifier input
xtube        anode in tube
xdummy       in_dummy dummy
idrive       0         in        dc 0 ac 1

* Differential offset current into the stage-2 outputs, where the trim
* pair acts. 18 uA gives about 0.25 V at the output, well inside the
* hold's window and several times the trim range. The ramps to 100 uA
* carry the output through the window at 25 to 50 mV/us, and each
* returns within 0.5 us so that the window's own hysteresis adds little
* to the hold time. The hold lasts up to 12 us at ss_cold, so each
* ramp starts 16 us or more after the reset or return before it.
ioffset      xfe.xsh.o2n xfe.xsh.o2p dc 0 pwl(0 18u 40u 18u 41u -18u 83.9u -18u 83.91u 0
+            100u 0 140u 100u 140.5u 0 160u 0 200u -100u 200.5u 0)

* The capacitor holds the integrator node at AC when set to 1 F, which
* opens the loop without moving the operating point.
chold        xfe.xsh.vc vdd    1e-18

* front end, hysteresis 0100, trim 0
xfe          in in_dummy thr_p thr_n code_low rst_n code_low code_low
+            code_low code_low code_low code_low code_low rst_n hit vdd 0 frontend

.control
save v(xfe.pre_out) v(xfe.dum_out) v(xfe.sh_outp) v(xfe.sh_outn) v(xfe.xsh.hold)
+    v(xfe.xsh.pwr)

*-----------------------------------------------------------------------
* operating point
*-----------------------------------------------------------------------
* The loop runs only with the hold and the reset latch released. Both
* are logic levels, printed for the fit to check.
op
let servo_hold_op  = v(xfe.xsh.hold)
let servo_latch_op = v(xfe.xsh.pwr)
print servo_hold_op servo_latch_op

*-----------------------------------------------------------------------
* small signal, loop closed and held
*-----------------------------------------------------------------------
ac dec 20 10 1meg
let pre = v(xfe.pre_out) - v(xfe.dum_out)
let out = v(xfe.sh_outp) - v(xfe.sh_outn)
wrdata servo_closed.txt pre out
alter chold = 1
ac dec 20 10 1meg
let pre = v(xfe.pre_out) - v(xfe.dum_out)
let out = v(xfe.sh_outp) - v(xfe.sh_outn)
wrdata servo_held.txt pre out
alter chold = 1e-18

*-----------------------------------------------------------------------
* offsets, reset and window ramps
*-----------------------------------------------------------------------
tran 20n 222u 0 100n
let out = v(xfe.sh_outp) - v(xfe.sh_outn)
wrdata servo_tran.txt out v(xfe.xsh.hold)
.endc
.end
