bias start-up after a supply ramp
*-----------------------------------------------------------------------
* startup.sp  bias start-up after a supply ramp
*-----------------------------------------------------------------------
.include $ROOT/tests/cases/tube.spice


*-----------------------------------------------------------------------
* ramped copy
*-----------------------------------------------------------------------
vramp      ramp       0          pwl(0 0 10u {vdd})
rramp      ramp       vdd_ramp   10
xramp      rvb_n rvb_p rvb_nc rvb_pc rvcm vdd_ramp 0 bias

* unit loads on vb_n and vb_p
vrn        vdd_ramp   rdn        0
xrn        rdn rvb_n 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
+ nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
vrp        rdp        0          0
xrp        rdp rvb_p vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58
+ ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0

* gate loads of the channel's current sources, as MOS capacitors
xrgn       0 rvb_n 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=400 nf=80 ad=58 as=58 pd=446 ps=446
+ nrd=0.0007 nrs=0.0007 sa=0 sb=0 sd=0
xrgp       vdd_ramp rvb_p vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8 L=0.5 W=600 nf=60 ad=87 as=87
+ pd=620 ps=620 nrd=0.0005 nrs=0.0005 sa=0 sb=0 sd=0

* one preamplifier, whose filtered gate biases settle last
vrpre      vdd_ramp   rpre_vdd   0
xrpre      rpre_in rpre_out rvb_n rvb_p rvb_nc rvb_pc rvcm rpre_vdd 0 preamp
xrboard    rpre_in    dummy

*-----------------------------------------------------------------------
* live copy, reference for the final currents
*-----------------------------------------------------------------------
vlive      vdd_live   0          {vdd}
xlive      lvb_n lvb_p lvb_nc lvb_pc lvcm vdd_live 0 bias

vln        vdd_live   ldn        0
xln        ldn lvb_n 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
+ nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
vlp        ldp        0          0
xlp        ldp lvb_p vdd_live vdd_live sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58
+ ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0

xlgn       0 lvb_n 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=400 nf=80 ad=58 as=58 pd=446 ps=446
+ nrd=0.0007 nrs=0.0007 sa=0 sb=0 sd=0
xlgp       vdd_live lvb_p vdd_live vdd_live sky130_fd_pr__pfet_01v8 L=0.5 W=600 nf=60 ad=87 as=87
+ pd=620 ps=620 nrd=0.0005 nrs=0.0005 sa=0 sb=0 sd=0

vlpre      vdd_live   lpre_vdd   0
xlpre      lpre_in lpre_out lvb_n lvb_p lvb_nc lvb_pc lvcm lpre_vdd 0 preamp
xlboard    lpre_in    dummy

* The nodesets hold the live copy out of the zero-current state, so its
* operating point is the live one even without a start-up circuit.
.nodeset v(lvb_n)=0.8 v(lvb_p)={vdd-1.2} v(xlive.pref)={vdd-1.1}

.save i(vrn) i(vrp) i(vln) i(vlp) i(vrpre) i(vlpre) @m.xramp.xm1.msky130_fd_pr__nfet_01v8[id]

.control
set num_threads=1

*-----------------------------------------------------------------------
* live currents
*-----------------------------------------------------------------------
op
let ref_live = @m.xlive.xm1.msky130_fd_pr__nfet_01v8[id]
let unit_n_live = i(vln)
let unit_p_live = i(vlp)
let pre_live = i(vlpre)
let pre_live_ma = pre_live*1e3
let ref_live_ua = ref_live*1e6
let unit_n_live_ua = unit_n_live*1e6
let unit_p_live_ua = unit_p_live*1e6
print ref_live_ua unit_n_live_ua unit_p_live_ua pre_live_ma

* The live window is the design's own spread over the crossing sweep
* (make corners), widened by at least 30% either way and rounded out:
* the bias reference ran 31.5 to 87.0 uA and the preamplifier's supply
* 2.34 to 6.64 mA (sweep of commit 5126623). Both preamplifiers draw the
* same, because their inputs are AC-coupled. A dead bias gives well under
* 1 uA.
let live_ok = (ref_live_ua gt 20) & (ref_live_ua lt 125) & (unit_n_live_ua gt 20) & (unit_n_live_ua lt 125) & (unit_p_live_ua gt 20) & (unit_p_live_ua lt 125) & (pre_live_ma gt 0.9) & (pre_live_ma lt 9)

*-----------------------------------------------------------------------
* supply ramp
*-----------------------------------------------------------------------
tran 20n 30u
let err_ref = abs(@m.xramp.xm1.msky130_fd_pr__nfet_01v8[id]/op1.ref_live - 1)
let err_n = abs(i(vrn)/op1.unit_n_live - 1)
let err_p = abs(i(vrp)/op1.unit_p_live - 1)
let err_pre = abs(i(vrpre)/op1.pre_live - 1)
let err_np = 0.5*(err_n + err_p + abs(err_n - err_p))
let err_bias = 0.5*(err_np + err_ref + abs(err_np - err_ref))
let err = 0.5*(err_bias + err_pre + abs(err_bias - err_pre))

* A failed measure keeps its old value, so both start from values that
* fail the check below. Currents settled before the end of the ramp give 0.
let settled_at = -1
let err_end = 1
meas tran settled_at when err=0.05 cross=last
meas tran err_end find err at=29.9u

if (op1.live_ok) & (err_end lt 0.05) & (settled_at gt 0)
  let settle_us = (settled_at - 10u)*1e6
  if (settle_us lt 0)
    let settle_us = 0
  end
  let ramp_settled_us = settled_at*1e6
  echo "ramp_settled_us = $&ramp_settled_us"
  echo "settle_us = $&settle_us"
end
.endc

.end
