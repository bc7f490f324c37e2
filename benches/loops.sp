loops: preamplifier, common-mode and bias loop gains
*-----------------------------------------------------------------------
* loops.sp  loop gain and phase margin of the feedback amplifiers
*-----------------------------------------------------------------------

.include $ROOT/tests/cases/tube.spice
* The shaper's loops are broken at its probes, which the drawn shaper does
* not have. A probe copy of the schematic carries the extracted wiring
* capacitance instead (scripts/probe_copy.tcl).
.include $ROOT/build/spice/shaper_probe.spice
.include $ROOT/build/spice/frontend_probe.spice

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

*-----------------------------------------------------------------------
* whole front end for the shaper common-mode loops
*-----------------------------------------------------------------------
vthr_p     thr_p_src  0          {0.58*vdd + 0.03}
vthr_n     thr_n_src  0          {0.58*vdd - 0.03}
rthr_p     thr_p_src  thr_p      1k
rthr_n     thr_n_src  thr_n      1k
rlow       code_low   0          1k
rhigh      code_high  vdd        1k
xfe_tube   fe_anode   fe_in      tube
xfe_board  fe_in_dummy           dummy
xfe        fe_in fe_in_dummy thr_p thr_n code_low code_high code_low code_low
+          code_low code_low code_low code_low code_low code_high hit vdd 0 frontend_probe
icm1       0          xfe.xsh.t1 dc 0 ac 0
icm2       0          xfe.xsh.t2 dc 0 ac 0
icm3       0          xfe.xsh.t3 dc 0 ac 0
iservo     0          xfe.xsh.vc dc 0 ac 0

*-----------------------------------------------------------------------
* constant-gm loop of the bias cell that feeds both preamplifiers
*-----------------------------------------------------------------------
ibl        0          vb_n       dc 0 ac 0

.control
set num_threads=1
op

*-----------------------------------------------------------------------
* preamplifier loops
*-----------------------------------------------------------------------
* Tian's method (Tian et al., Striving for Small-Signal Stability, IEEE
* Circuits and Devices Magazine, 2001) at the probe vloop (out to fb) of
* each copy. One copy is driven at a time, so that nothing couples in
* through the shared bias nodes. These must stay the deck's first four
* AC analyses, because the results are read from plots ac1 to ac4.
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
let loop_sig_deg = 180/pi*cph(loop_sig)
let low_sig = loop_sig_deg[0]

* dummy input
let i1 = ac3.i(v.xdum.vloop)
let v1 = ac3.v(xdum.fb)
let i2 = ac4.i(v.xdum.vloop)
let v2 = ac4.v(xdum.fb)
let loop_dum = -1/(1 - 1/(2*(i1*v2 - v1*i2) - v1 - i2))
let loop_dum_db = db(loop_dum)
let loop_dum_deg = 180/pi*cph(loop_dum)
let low_dum = loop_dum_deg[0]

* The phase is unwrapped from 1 kHz, where both loops are near 0 degrees,
* so a loop past -180 degrees at its crossing gives a negative margin.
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

if (fu_sig gt 0) & (fu_dum gt 0) & (abs(low_sig) lt 90) & (abs(low_dum) lt 90)
  let pm_signal_deg = 180 + ph_sig
  let pm_dummy_deg = 180 + ph_dum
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

*-----------------------------------------------------------------------
* shaper common-mode loops
*-----------------------------------------------------------------------
* Each stage's loop is broken at its probe between the triode pair and the
* sinks, with the same method. These are AC analyses ac5 to ac10.

* stage 1
alter @v.xfe.xsh.vloop1[acmag]=1
ac dec 50 1k 10g
alter @v.xfe.xsh.vloop1[acmag]=0
alter icm1 acmag=1
ac dec 50 1k 10g
alter icm1 acmag=0
let i1 = ac5.i(v.xfe.xsh.vloop1)
let v1 = ac5.v(xfe.xsh.t1)
let i2 = i(v.xfe.xsh.vloop1)
let v2 = v(xfe.xsh.t1)
let loop_cm = -1/(1 - 1/(2*(i1*v2 - v1*i2) - v1 - i2))
let loop_cm_db = db(loop_cm)
let loop_cm_deg = 180/pi*cph(loop_cm)
let fu_cm = -1
let ph_cm = 0
meas ac fu_cm when loop_cm_db=0 cross=last
meas ac ph_cm find loop_cm_deg at=fu_cm
let pm_cm = 180 + ph_cm
let low_cm = loop_cm_deg[0]

* stage 2
alter @v.xfe.xsh.vloop2[acmag]=1
ac dec 50 1k 10g
alter @v.xfe.xsh.vloop2[acmag]=0
alter icm2 acmag=1
ac dec 50 1k 10g
alter icm2 acmag=0
let i1 = ac7.i(v.xfe.xsh.vloop2)
let v1 = ac7.v(xfe.xsh.t2)
let i2 = i(v.xfe.xsh.vloop2)
let v2 = v(xfe.xsh.t2)
let loop_cm = -1/(1 - 1/(2*(i1*v2 - v1*i2) - v1 - i2))
let loop_cm_db = db(loop_cm)
let loop_cm_deg = 180/pi*cph(loop_cm)
let fu_cm = -1
let ph_cm = 0
meas ac fu_cm when loop_cm_db=0 cross=last
meas ac ph_cm find loop_cm_deg at=fu_cm
let pm_cm = 180 + ph_cm
let low_cm = loop_cm_deg[0]

* stage 3
alter @v.xfe.xsh.vloop3[acmag]=1
ac dec 50 1k 10g
alter @v.xfe.xsh.vloop3[acmag]=0
alter icm3 acmag=1
ac dec 50 1k 10g
alter icm3 acmag=0
let i1 = ac9.i(v.xfe.xsh.vloop3)
let v1 = ac9.v(xfe.xsh.t3)
let i2 = i(v.xfe.xsh.vloop3)
let v2 = v(xfe.xsh.t3)
let loop_cm = -1/(1 - 1/(2*(i1*v2 - v1*i2) - v1 - i2))
let loop_cm_db = db(loop_cm)
let loop_cm_deg = 180/pi*cph(loop_cm)
let fu_cm = -1
let ph_cm = 0
meas ac fu_cm when loop_cm_db=0 cross=last
meas ac ph_cm find loop_cm_deg at=fu_cm
let pm_cm = 180 + ph_cm
let low_cm = loop_cm_deg[0]

*-----------------------------------------------------------------------
* bias loop
*-----------------------------------------------------------------------
* The constant-gm loop is broken at VLOOP, between the mirror output and
* the diode at vb_n, with the same method. These are ac11 and ac12.
alter @v.xbias.vloop[acmag]=1
ac dec 50 1k 10g
alter @v.xbias.vloop[acmag]=0
alter ibl acmag=1
ac dec 50 1k 10g
alter ibl acmag=0
let i1 = ac11.i(v.xbias.vloop)
let v1 = ac11.v(vb_n)
let i2 = i(v.xbias.vloop)
let v2 = v(vb_n)
let loop_bias = -1/(1 - 1/(2*(i1*v2 - v1*i2) - v1 - i2))
let loop_bias_db = db(loop_bias)
let loop_bias_deg = 180/pi*cph(loop_bias)
let peak_bias = vecmax(loop_bias_db)
let low_bias = loop_bias_deg[0]
let fu_bias = -1
let ph_bias = 0
if (peak_bias ge 0)
  meas ac fu_bias when loop_bias_db=0 cross=last
  meas ac ph_bias find loop_bias_deg at=fu_bias
end

* A constant-gm loop is positive feedback below unity gain, so it has no
* crossing and no phase margin. Its gain margin is printed instead, and
* it is accepted only while its gain stays below 0 dB at every frequency,
* or, if it crosses, while it starts as negative feedback. A crossing
* bias loop then joins the common-mode loops in the least margin.
let gm_bias_db = -peak_bias
let bias_crosses = (peak_bias ge 0) & (fu_bias gt 0) & (abs(low_bias) lt 90)
let bias_ok = (peak_bias lt 0) | bias_crosses
echo "gm_bias_db = $&gm_bias_db"
if (bias_crosses)
  let pm_bias_deg = 180 + ph_bias
  let fu_bias_mhz = fu_bias/1e6
  echo "pm_bias_deg = $&pm_bias_deg"
  echo "fu_bias_mhz = $&fu_bias_mhz"
end

*-----------------------------------------------------------------------
* output offset servo
*-----------------------------------------------------------------------
* The integrator crosses near 10 kHz, so this pair starts at 1 Hz. These
* are ac13 and ac14, and the bias loop's plot is made current again for
* the least margin below.
alter @v.xfe.xsh.vloop4[acmag]=1
ac dec 50 1 1g
alter @v.xfe.xsh.vloop4[acmag]=0
alter iservo acmag=1
ac dec 50 1 1g
alter iservo acmag=0
let i1 = ac13.i(v.xfe.xsh.vloop4)
let v1 = ac13.v(xfe.xsh.vc)
let i2 = i(v.xfe.xsh.vloop4)
let v2 = v(xfe.xsh.vc)
let loop_servo = -1/(1 - 1/(2*(i1*v2 - v1*i2) - v1 - i2))
let loop_servo_db = db(loop_servo)
let loop_servo_deg = 180/pi*cph(loop_servo)
let low_servo = loop_servo_deg[0]
let fu_servo = -1
let ph_servo = 0
meas ac fu_servo when loop_servo_db=0 cross=last
meas ac ph_servo find loop_servo_deg at=fu_servo
let servo_ok = (fu_servo gt 0) & (abs(low_servo) lt 90)
setplot ac12

*-----------------------------------------------------------------------
* least margin
*-----------------------------------------------------------------------
* Printed only when every shaper crossing was found, every shaper loop
* starts as negative feedback and the bias loop is accepted as above.
if (ac6.fu_cm gt 0) & (ac8.fu_cm gt 0) & (ac10.fu_cm gt 0) & (abs(ac6.low_cm) lt 90) & (abs(ac8.low_cm) lt 90) & (abs(ac10.low_cm) lt 90) & (bias_ok) & (ac14.servo_ok)
  let pm_stage1_deg = ac6.pm_cm
  let pm_stage2_deg = ac8.pm_cm
  let pm_stage3_deg = ac10.pm_cm
  let cm_pm_deg = pm_stage1_deg
  if (pm_stage2_deg lt cm_pm_deg)
    let cm_pm_deg = pm_stage2_deg
  end
  if (pm_stage3_deg lt cm_pm_deg)
    let cm_pm_deg = pm_stage3_deg
  end
  if (bias_crosses)
    if (pm_bias_deg lt cm_pm_deg)
      let cm_pm_deg = pm_bias_deg
    end
  end
  let pm_servo_deg = 180 + ac14.ph_servo
  let fu_servo_khz = ac14.fu_servo/1e3
  if (pm_servo_deg lt cm_pm_deg)
    let cm_pm_deg = pm_servo_deg
  end
  let fu_stage1_mhz = ac6.fu_cm/1e6
  let fu_stage2_mhz = ac8.fu_cm/1e6
  let fu_stage3_mhz = ac10.fu_cm/1e6
  echo "pm_stage1_deg = $&pm_stage1_deg"
  echo "pm_stage2_deg = $&pm_stage2_deg"
  echo "pm_stage3_deg = $&pm_stage3_deg"
  echo "fu_stage1_mhz = $&fu_stage1_mhz"
  echo "fu_stage2_mhz = $&fu_stage2_mhz"
  echo "fu_stage3_mhz = $&fu_stage3_mhz"
  echo "pm_servo_deg = $&pm_servo_deg"
  echo "fu_servo_khz = $&fu_servo_khz"
  echo "cm_pm_deg = $&cm_pm_deg"
end
.endc

.end
