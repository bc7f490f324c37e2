preamplifier loop gain, signal and dummy inputs
*-----------------------------------------------------------------------
* loops.sp  loop gain and phase margin of the feedback amplifiers
*-----------------------------------------------------------------------

.param vdd=1.8
.include $ROOT/tests/cases/tube.spice

vdd        vdd        0          {vdd}
xbias      vb_n vb_p vb_nc vb_pc vcm vdd 0 bias

*-----------------------------------------------------------------------
* preamplifiers, each with its own source and a stage-1 load
*-----------------------------------------------------------------------
xtube      anode      sig_in     tube
xsig       sig_in sig_out vb_n vb_p vb_nc vb_pc vcm vdd 0 preamp
csig       sig_out    0          0.2p
isig       0          xsig.fb    dc 0 ac 0

xboard     dum_in     dummy
xdum       dum_in dum_out vb_n vb_p vb_nc vb_pc vcm vdd 0 preamp
cdum       dum_out    0          0.2p
idum       0          xdum.fb    dc 0 ac 0

.control
set num_threads=1
op

*-----------------------------------------------------------------------
* preamplifier loops
*-----------------------------------------------------------------------
* Tian's method at the probe vloop (out to fb) of each copy: a voltage
* run and a current run, one copy at a time, so that nothing couples in
* through the shared bias nodes. Plots ac1 to ac4 in that order.
alter @v.xsig.vloop[acmag]=1
ac dec 50 1k 10g
alter @v.xsig.vloop[acmag]=0
alter isig acmag=1
ac dec 50 1k 10g
alter isig acmag=0
alter @v.xdum.vloop[acmag]=1
ac dec 50 1k 10g
alter @v.xdum.vloop[acmag]=0
alter idum acmag=1
ac dec 50 1k 10g
alter idum acmag=0

* signal input
let i1 = ac1.i(v.xsig.vloop)
let v1 = ac1.v(xsig.fb)
let i2 = ac2.i(v.xsig.vloop)
let v2 = ac2.v(xsig.fb)
let loop_sig = -1/(1 - 1/(2*(i1*v2 - v1*i2) - v1 - i2))
let loop_sig_db = db(loop_sig)
let loop_sig_deg = 180/pi*ph(loop_sig)

* dummy input
let i1 = ac3.i(v.xdum.vloop)
let v1 = ac3.v(xdum.fb)
let i2 = ac4.i(v.xdum.vloop)
let v2 = ac4.v(xdum.fb)
let loop_dum = -1/(1 - 1/(2*(i1*v2 - v1*i2) - v1 - i2))
let loop_dum_db = db(loop_dum)
let loop_dum_deg = 180/pi*ph(loop_dum)

* A failed measure keeps its old value, so each starts from one that
* fails the check below and no margin is printed without its crossing.
let fu_sig = -1
let fu_dum = -1
let ph_sig = 0
let ph_dum = 0
meas ac fu_sig when loop_sig_db=0 cross=last
meas ac ph_sig find loop_sig_deg at=fu_sig
meas ac fu_dum when loop_dum_db=0 cross=last
meas ac ph_dum find loop_dum_deg at=fu_dum

if (fu_sig gt 0) & (fu_dum gt 0)
  let pm_signal_deg = 180 - abs(ph_sig)
  let pm_dummy_deg = 180 - abs(ph_dum)
  let fu_signal_mhz = fu_sig/1e6
  let fu_dummy_mhz = fu_dum/1e6
  let preamp_pm_deg = pm_signal_deg
  if (pm_dummy_deg lt pm_signal_deg)
    let preamp_pm_deg = pm_dummy_deg
  end
  echo "pm_signal_deg = $&pm_signal_deg"
  echo "pm_dummy_deg = $&pm_dummy_deg"
  echo "fu_signal_mhz = $&fu_signal_mhz"
  echo "fu_dummy_mhz = $&fu_dummy_mhz"
  echo "preamp_pm_deg = $&preamp_pm_deg"
end
.endc

.end
