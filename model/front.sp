model front: frontend response for the model fit
*-----------------------------------------------------------------------
* front.sp  frontend small-signal and pulse runs for the model fit
*-----------------------------------------------------------------------
.include ../spice/frontend.spice
.include ../tests/cases/tube.spice

.param charge = 20f
.param start  = 40n

* supply and sources, as in the pulse bench
vsupply      vdd       0         {vdd}
vthr_p       thr_p_src 0         {0.58*vdd + 0.03}
vthr_n       thr_n_src 0         {0.58*vdd - 0.03}
rthr_p       thr_p_src thr_p     1k
rthr_n       thr_n_src thr_n     1k
rlow         code_low  0         1k
rhigh        code_high vdd       1k

* tube, dummy and charge
xtube        anode in tube
xdummy       in_dummy dummy
icharge      anode 0 pwl(0 0 {start} 0 {start+1n} {charge/1n} {start+2n} 0) ac 1

* front end, hysteresis 0100, trim 0, reset released
xfe          in in_dummy thr_p thr_n code_low code_high code_low code_low
+            code_low code_low code_low code_low code_low code_high hit vdd 0 frontend

.control
save v(anode) v(in) v(xfe.pre_out) v(xfe.dum_out) v(xfe.xsh.o1p) v(xfe.xsh.o1n)
+    v(xfe.xsh.o2p) v(xfe.xsh.o2n) v(xfe.sh_outp) v(xfe.sh_outn)

*-----------------------------------------------------------------------
* small signal, per ampere drawn from the anode
*-----------------------------------------------------------------------
ac dec 10 10k 300meg
let pre = v(xfe.pre_out) - v(xfe.dum_out)
let stage1 = v(xfe.xsh.o1p) - v(xfe.xsh.o1n)
let stage2 = v(xfe.xsh.o2p) - v(xfe.xsh.o2n)
let stage3 = v(xfe.sh_outp) - v(xfe.sh_outn)
wrdata ac.txt v(anode) v(in) pre stage1 stage2 stage3

*-----------------------------------------------------------------------
* 20 fC, as the pulse bench
*-----------------------------------------------------------------------
tran 0.05n 160n 0 0.2n
let signal = v(xfe.sh_outp) - v(xfe.sh_outn)
meas tran baseline find signal at=35n
meas tran top max signal from=40n to=140n
let transistor_gain_mv_fc = (top - baseline)*1e3/20
print transistor_gain_mv_fc

*-----------------------------------------------------------------------
* 40 fC, for the third stage's expansion
*-----------------------------------------------------------------------
alterparam charge = 40f
reset
tran 0.05n 160n 0 0.2n
let signal = v(xfe.sh_outp) - v(xfe.sh_outn)
meas tran baseline40 find signal at=35n
meas tran top40 max signal from=40n to=140n
let transistor_peak40_mv = (top40 - baseline40)*1e3
print transistor_peak40_mv

*-----------------------------------------------------------------------
* 2 pC, for the swing of each stage
*-----------------------------------------------------------------------
alterparam charge = 2p
reset
tran 0.1n 400n 0 0.5n
let pre = v(xfe.pre_out) - v(xfe.dum_out)
let stage1 = v(xfe.xsh.o1p) - v(xfe.xsh.o1n)
let stage2 = v(xfe.xsh.o2p) - v(xfe.xsh.o2n)
let stage3 = v(xfe.sh_outp) - v(xfe.sh_outn)
wrdata swing.txt pre stage1 stage2 stage3
.endc
.end
