codes: discriminator trip points at one hysteresis and trim code
*-----------------------------------------------------------------------
* codes.sp  trip points against the hysteresis and trim codes
*-----------------------------------------------------------------------
.param hyst = 0
.param trim = 0

*-----------------------------------------------------------------------
* supply, bias and levels
*-----------------------------------------------------------------------
vdd        vdd        0          {vdd}
xbias      vb_n vb_p vb_nc vb_pc vcm vdd 0 bias

rtop       vdd        cm         4.2k
rbottom    cm         0          5.8k

vthr_p     thr_p_src  0          {0.58*vdd + 0.03}
vthr_n     thr_n_src  0          {0.58*vdd - 0.03}
rthr_p     thr_p_src  thr_p      1k
rthr_n     thr_n_src  thr_n      1k

*-----------------------------------------------------------------------
* code pins
*-----------------------------------------------------------------------
vhyst_3    hyst_3_src 0          {vdd*floor(hyst/8)}
vhyst_2    hyst_2_src 0          {vdd*(floor(hyst/4) - 2*floor(hyst/8))}
vhyst_1    hyst_1_src 0          {vdd*(floor(hyst/2) - 2*floor(hyst/4))}
vhyst_0    hyst_0_src 0          {vdd*(hyst - 2*floor(hyst/2))}
rhyst_3    hyst_3_src hyst_3     1k
rhyst_2    hyst_2_src hyst_2     1k
rhyst_1    hyst_1_src hyst_1     1k
rhyst_0    hyst_0_src hyst_0     1k

vtrim_4    trim_4_src 0          {vdd*floor(trim/16)}
vtrim_3    trim_3_src 0          {vdd*(floor(trim/8) - 2*floor(trim/16))}
vtrim_2    trim_2_src 0          {vdd*(floor(trim/4) - 2*floor(trim/8))}
vtrim_1    trim_1_src 0          {vdd*(floor(trim/2) - 2*floor(trim/4))}
vtrim_0    trim_0_src 0          {vdd*(trim - 2*floor(trim/2))}
rtrim_4    trim_4_src trim_4     1k
rtrim_3    trim_3_src trim_3     1k
rtrim_2    trim_2_src trim_2     1k
rtrim_1    trim_1_src trim_1     1k
rtrim_0    trim_0_src trim_0     1k

*-----------------------------------------------------------------------
* differential ramp through the shaper's output impedance
*-----------------------------------------------------------------------
* 0 to 100 mV and back at 5 mV/us, as in the trip bench, so the
* comparator's delay adds less than 0.1 mV to either trip point.
vramp      ramp       0          pwl(0 0 1u 0 21u 100m 41u 0)
esigp      sigp       cm         ramp       0          0.5
esign      sign       cm         ramp       0          -0.5
rsigp      sigp       inp        3k
rsign      sign       inn        3k

*-----------------------------------------------------------------------
* discriminator
*-----------------------------------------------------------------------
xamp       inp inn thr_p thr_n trim_4 trim_3 trim_2 trim_1 trim_0 ampp ampn vb_n vdd 0 disc_amp
xcomp      ampp ampn hyst_3 hyst_2 hyst_1 hyst_0 out vb_n vdd 0 comparator
cout       out        0          10f
xload      out 0 0 vdd vdd load sky130_fd_sc_hd__inv_2

.save v(ramp) v(out) v(vdd)

* Gear integration, as in the trip bench, because trapezoidal ringing on
* a comparator edge can cross half the supply twice.
.options method=gear

.control
set num_threads=1
tran 5n 41u
let half = v(vdd)[0]/2

* edges, -1 when missing
let rise = -1
let fall = -1
meas tran rise when v(out)=$&half rise=1
meas tran fall when v(out)=$&half fall=1

* A rise or fall outside its own half of the ramp is a bounce, and no
* trip point is printed for it.
if (rise gt 1u) & (rise lt 21u) & (fall gt 21u)
  meas tran fire find v(ramp) at=$&rise
  meas tran release find v(ramp) at=$&fall
  let fire_mv = fire*1e3
  let release_mv = release*1e3
  let hyst_mv = fire_mv - release_mv
  print fire_mv release_mv hyst_mv
end
.endc

.end
