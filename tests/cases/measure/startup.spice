*-----------------------------------------------------------------------
* startup.spice  bias and transistor stubs with known settling
*-----------------------------------------------------------------------
* Level 1 transistors carry 250 uA/V^2 times the square of the overdrive.
* The bias outputs hold the overdrive at zero until vdd passes 1.7 V, then
* move it to stub_overdrive with time constants stub_tau_ref (xm1 gate),
* stub_tau_n (vb_n) and stub_tau_p (vb_p). stub_approach = 1 makes them
* settle from above. In a transient, the overdrive becomes stub_final of
* the operating point's at stub_drift, and stub_dip lowers it by a fifth
* from 20 us to 21 us.

.param stub_overdrive = 0.4
.param stub_tau_ref   = 1u
.param stub_tau_n     = 1u
.param stub_tau_p     = 1u
.param stub_approach  = -1
.param stub_final     = 1
.param stub_drift     = 1u
.param stub_dip       = 0

.model stub_nmos nmos level=1 vto=0.4  kp=500u lambda=0
.model stub_pmos pmos level=1 vto=-0.4 kp=500u lambda=0

.subckt sky130_fd_pr__nfet_01v8 d g s b l=0.15 w=1 nf=1 ad=0 as=0 pd=0 ps=0
+ nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
msky130_fd_pr__nfet_01v8 d g s b stub_nmos l=1u w=1u
.ends sky130_fd_pr__nfet_01v8

.subckt sky130_fd_pr__pfet_01v8 d g s b l=0.15 w=1 nf=1 ad=0 as=0 pd=0 ps=0
+ nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
msky130_fd_pr__pfet_01v8 d g s b stub_pmos l=1u w=1u
.ends sky130_fd_pr__pfet_01v8

.subckt bias vb_n vb_p vb_nc vb_pc vcm vdd vss

* supply detector and final level, 0 to 1
bon          on       vss      v = u(v(vdd) - 1.7)
vdip         dip      vss      pwl(0 0 20u 0 20.02u {stub_dip} 21u {stub_dip} 21.02u 0)
bfinal       final    vss      v = (1 - (1 - stub_final)*u(time - stub_drift))*(1 - 0.2*v(dip))

* settling, 0 to 1
rfast        on       fast     1k
cfast        fast     vss      10p
rref         on       slow_ref 1k
cref         slow_ref vss      {stub_tau_ref/1k}
rn           on       slow_n   1k
cn           slow_n   vss      {stub_tau_n/1k}
rp           on       slow_p   1k
cp           slow_p   vss      {stub_tau_p/1k}

* outputs
bref         gate_ref vss      v = 0.4 + stub_overdrive*v(final)
+                              *(v(fast) + stub_approach*(v(fast) - v(slow_ref)))
bvbn         vb_n     vss      v = 0.4 + stub_overdrive*v(final)
+                              *(v(fast) + stub_approach*(v(fast) - v(slow_n)))
bvbp         vb_p     vss      v = v(vdd) - 0.4 - stub_overdrive*v(final)
+                              *(v(fast) + stub_approach*(v(fast) - v(slow_p)))
vnc          vb_nc    vss      0.9
vpc          vb_pc    vss      0.8
vcommon      vcm      vss      0.9
rpref        pref     vss      1meg

* reference transistor
xm1          vdd gate_ref vss vss sky130_fd_pr__nfet_01v8
.ends bias

* preamplifier, its supply current settling linearly with stub_tau_pre.
* A smooth supply detector keeps its step from landing on the bias stub's.
.param stub_tau_pre = 0.5u
.param stub_pre     = 1m

.subckt preamp in out vb_n vb_p vb_nc vb_pc vcm vdd vss
bon          on       vss      v = 1/(1 + exp(-(v(vdd) - 1.7)/2m))
rfast        on       fast     1k
cfast        fast     vss      10p
rslow        on       slow     1k
cslow        slow     vss      {stub_tau_pre/1k}
bload        vdd      vss      i = stub_pre*(v(fast) + stub_approach*(v(fast) - v(slow)))
rin          in       vss      1meg
rout         out      vss      1meg
.ends preamp
