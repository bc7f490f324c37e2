noise: equivalent noise charge with the tube model, .noise estimate
*-----------------------------------------------------------------------
* noise.sp  ENC from .noise and the 20 fC gain
*-----------------------------------------------------------------------
.include ../spice/frontend.spice
.include ../tests/cases/tube.spice

* KLU gives wrong .noise results, so the sparse solver is used
.options sparse

.param charge = 20f
.param start  = 40n

* supply and sources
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
* The transient runs first with every node kept, because a save list
* ahead of the noise analysis leaves it nothing to store.
tran 0.05n 160n 0 0.2n
let signal = v(xfe.sh_outp) - v(xfe.sh_outn)
meas tran baseline find signal at=35n
meas tran top max signal from=40n to=140n
let volts_per_electron = (top - baseline)/20e-15*1.602177e-19

noise v(xfe.sh_outp,xfe.sh_outn) icharge dec 20 1k 2g
let noise_uv = noise2.onoise_total*1e6
let enc_e = noise2.onoise_total/tran1.volts_per_electron
print noise_uv enc_e
.endc
.end
