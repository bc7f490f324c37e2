trip: firing and release points at hysteresis codes 0, 4 and 15
*-----------------------------------------------------------------------
* trip.sp  discriminator trip points referred to the shaper output
*-----------------------------------------------------------------------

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

rlow       code_low   0          1k
rhigh      code_high  vdd        1k

*-----------------------------------------------------------------------
* differential ramp through the shaper's output impedance
*-----------------------------------------------------------------------
* 0 to 100 mV and back at 5 mV/us, so the comparator's delay adds less
* than 0.1 mV to either trip point.
vramp      ramp       0          pwl(0 0 1u 0 21u 100m 41u 0)
esigp      sigp       cm         ramp       0          0.5
esign      sign       cm         ramp       0          -0.5
rsigp      sigp       inp        3k
rsign      sign       inn        3k

*-----------------------------------------------------------------------
* one discriminator for each code, trim 0
*-----------------------------------------------------------------------
xamp0      inp inn thr_p thr_n 0 0 0 0 0 ampp0 ampn0 vb_n vdd 0 disc_amp
xcomp0     ampp0 ampn0 code_low code_low code_low code_low out0 vb_n vdd 0 comparator
cout0      out0       0          10f
xload0     out0 0 0 vdd vdd load0 sky130_fd_sc_hd__inv_2

xamp4      inp inn thr_p thr_n 0 0 0 0 0 ampp4 ampn4 vb_n vdd 0 disc_amp
xcomp4     ampp4 ampn4 code_low code_high code_low code_low out4 vb_n vdd 0 comparator
cout4      out4       0          10f
xload4     out4 0 0 vdd vdd load4 sky130_fd_sc_hd__inv_2

xamp15     inp inn thr_p thr_n 0 0 0 0 0 ampp15 ampn15 vb_n vdd 0 disc_amp
xcomp15    ampp15 ampn15 code_high code_high code_high code_high out15 vb_n vdd 0 comparator
cout15     out15      0          10f
xload15    out15 0 0 vdd vdd load15 sky130_fd_sc_hd__inv_2

.save v(ramp) v(out0) v(out4) v(out15) v(vdd)

* Gear integration, because trapezoidal ringing on a comparator edge can
* cross half the supply twice and read as a bounce.
.options method=gear

.control
set num_threads=1
tran 5n 41u
let half = v(vdd)[0]/2

*-----------------------------------------------------------------------
* edges
*-----------------------------------------------------------------------
* A failed measure keeps -1. A rise or fall outside its own half of the
* ramp is a bounce, and no trip point of that code is printed.
let rise0 = -1
let fall0 = -1
let rise4 = -1
let fall4 = -1
let rise15 = -1
let fall15 = -1
meas tran rise0 when v(out0)=$&half rise=1
meas tran fall0 when v(out0)=$&half fall=1
meas tran rise4 when v(out4)=$&half rise=1
meas tran fall4 when v(out4)=$&half fall=1
meas tran rise15 when v(out15)=$&half rise=1
meas tran fall15 when v(out15)=$&half fall=1

let ok0 = (rise0 gt 1u) & (rise0 lt 21u) & (fall0 gt 21u)
let ok4 = (rise4 gt 1u) & (rise4 lt 21u) & (fall4 gt 21u)
let ok15 = (rise15 gt 1u) & (rise15 lt 21u) & (fall15 gt 21u)

*-----------------------------------------------------------------------
* trip points
*-----------------------------------------------------------------------
if (ok0)
  meas tran fire0 find v(ramp) at=$&rise0
  meas tran release0 find v(ramp) at=$&fall0
  let fire_code0_mv = fire0*1e3
  let release_code0_mv = release0*1e3
  let hyst_code0_mv = fire_code0_mv - release_code0_mv
  print fire_code0_mv release_code0_mv hyst_code0_mv
end
if (ok4)
  meas tran fire4 find v(ramp) at=$&rise4
  meas tran release4 find v(ramp) at=$&fall4
  let fire_code4_mv = fire4*1e3
  let release_code4_mv = release4*1e3
  let hyst_code4_mv = fire_code4_mv - release_code4_mv
  print fire_code4_mv release_code4_mv hyst_code4_mv
end
if (ok15)
  meas tran fire15 find v(ramp) at=$&rise15
  meas tran release15 find v(ramp) at=$&fall15
  let fire_code15_mv = fire15*1e3
  let release_code15_mv = release15*1e3
  let hyst_code15_mv = fire_code15_mv - release_code15_mv
  print fire_code15_mv release_code15_mv hyst_code15_mv
end

* 1 when the hysteresis rises from code 0 to 4 to 15
if (ok0) & (ok4) & (ok15)
  let hyst_rising = (hyst_code0_mv lt hyst_code4_mv) & (hyst_code4_mv lt hyst_code15_mv)
  print hyst_rising
end
.endc

.end
