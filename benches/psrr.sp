psrr: supply rejection at the shaper output and preamplifier input impedance
*-----------------------------------------------------------------------
* psrr.sp  supply rejection and input impedance
*-----------------------------------------------------------------------
.include ../spice/frontend.spice
.include ../tests/cases/tube.spice

* supply, ripple in series
vsupply      vdd_dc    0         {vdd}
vripple      vdd       vdd_dc    dc 0 ac 1

* sources
vthr_p       thr_p_src 0         {0.58*vdd + 0.03}
vthr_n       thr_n_src 0         {0.58*vdd - 0.03}
rthr_p       thr_p_src thr_p     1k
rthr_n       thr_n_src thr_n     1k
rlow         code_low  0         1k
rhigh        code_high vdd       1k

* tube and dummy, no charge
xtube        anode in tube
xdummy       in_dummy dummy

* front end, hysteresis 0100, trim 0, reset released
xfe          in in_dummy thr_p thr_n code_low code_high code_low code_low
+            code_low code_low code_low code_low code_low code_high hit vdd 0 frontend

* Second front end for the input impedance. Its signal input has no tube,
* so the probe current sees the preamplifier alone.
xzin_dummy   zin_dummy dummy
iprobe       0         zin_in    dc 0 ac 0
xzin         zin_in zin_dummy thr_p thr_n code_low code_high code_low code_low
+            code_low code_low code_low code_low code_low code_high zin_hit vdd 0 frontend

.control
save v(xfe.sh_outp) v(xfe.sh_outn) v(zin_in)
ac dec 50 1k 1g

let frequency_hz = real(frequency)
let diff_db = db(v(xfe.sh_outp) - v(xfe.sh_outn))
let common_db = db((v(xfe.sh_outp) + v(xfe.sh_outn))/2)

* worst differential ripple in the shaper's band
meas ac diff_band_db max diff_db from=1meg to=30meg
meas ac common_band_db max common_db from=1meg to=30meg
let rejection_db = -diff_band_db
print diff_band_db common_band_db rejection_db

set wr_singlescale
set wr_vecnames
wrdata psrr.dat frequency_hz diff_db common_db

* input impedance, 1 A into the bare input
alter vripple acmag=0
alter iprobe acmag=1
ac lin 1 10meg 10meg
let zin_ohm = mag(v(zin_in))
print zin_ohm
.endc
.end
