*-----------------------------------------------------------------------
* psrr.spice  front end stub with a known supply transfer
*-----------------------------------------------------------------------
* The input is stub_zin in parallel with stub_zin_cap.
* The differential output follows the supply with a gain of
* stub_ripple, through one pole at stub_pole and one zero at stub_zero
* with its own pole there. The output common mode follows the supply by
* stub_common at every frequency.

.param stub_ripple = 2
.param stub_pole   = 1e12
.param stub_zero   = 1
.param stub_common = 0.5
.param stub_zin     = 120
.param stub_zin_cap = 1f

.subckt frontend in in_dummy thr_p thr_n hyst_3 hyst_2 hyst_1 hyst_0
+ trim_4 trim_3 trim_2 trim_1 trim_0 rst_n hit vdd vss

* input and output loads
rin          in       vss      {stub_zin}
cin          in       vss      {stub_zin_cap}
rdummy       in_dummy vss      1meg
rhit         hit      vss      1meg

* supply to the differential output
eripple      drive    vss      vdd      vss      {stub_ripple}
rpole        drive    pole     {1/(6.283185*stub_pole*1p)}
cpole        pole     vss      1p
ebuffer      buffer   vss      pole     vss      1
czero        buffer   zero     1p
rzero        zero     vss      {1/(6.283185*stub_zero*1p)}

* outputs
ecommon      common   vss      vdd      vss      {stub_common}
eplus        sh_outp  common   zero     vss      0.5
eminus       sh_outn  common   zero     vss      -0.5
.ends frontend
