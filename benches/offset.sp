Discriminator offset at the shaper output
* ============================================================================
* offset.sp : disc_amp and comparator trip points on a slow ramp
* ============================================================================


* ----------------------------------------------------------------------------
* Supply, bias and common mode
* ----------------------------------------------------------------------------
vdd      vdd   0     {vdd}
xbias    vb_n  vb_p  vb_nc  vb_pc  vcm  vdd  0  bias

rtop     vdd   cm    4.2k
rbottom  cm    0     5.8k

* ----------------------------------------------------------------------------
* Differential ramp through the shaper's output impedance
* ----------------------------------------------------------------------------
* 5 mV/us keeps the comparator's delay below 0.1 mV of trip error.
vramp    ramp  0     pwl(0 -20m 1u -20m 9u 20m 17u -20m)
esigp    sigp  cm    ramp  0  0.5
esign    sign  cm    ramp  0  -0.5
rsigp    sigp  inp   3k
rsign    sign  inn   3k

* Threshold zero
rthrp    cm    thr_p 1k
rthrn    cm    thr_n 1k

* ----------------------------------------------------------------------------
* Discriminator, trim 0 and hysteresis 0
* ----------------------------------------------------------------------------
xamp     inp  inn  thr_p  thr_n  0  0  0  0  0  ampp  ampn  vb_n  vdd  0  disc_amp
xcomp    ampp ampn 0  0  0  0  out  vb_n  vdd  0  comparator

* Flip-flop clock pin and wire
cout     out   0     10f
xload    out   0  0  vdd  vdd  load  sky130_fd_sc_hd__inv_2

* ----------------------------------------------------------------------------
* Trip points
* ----------------------------------------------------------------------------
.control
set num_threads=1
tran 5n 17u
let half = v(vdd)[0] / 2
let t_rise = -1
let t_fall = -1
meas tran t_rise when v(out)=$&half rise=1
meas tran t_fall when v(out)=$&half fall=1

* A failed measure keeps -1, and a rise or fall outside its own half of
* the ramp is a bounce, so neither case prints a figure.
if t_rise > 1u & t_rise < 9u
  if t_fall > 9u
    meas tran v_rise find v(ramp) at=$&t_rise
    meas tran v_fall find v(ramp) at=$&t_fall
    let offset_mv = 500 * (v_rise + v_fall)
    print offset_mv
  end
end
.endc

.end
