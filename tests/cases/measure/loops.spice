*-----------------------------------------------------------------------
* loops.spice  two-pole loop stubs for the loop-gain deck
*-----------------------------------------------------------------------
* Each loop is a two-pole amplifier with a 10 Ohm output, closed through
* its probe onto 10 Ohm, so the loop gain is half the amplifier's and the
* probe's current run matters. The preamplifier senses a weighted sum of
* v(fb) and v(in). Because cfeed divides fb by the source capacitance, a
* weight on v(in) sets the signal and dummy copies apart. stub_ring and
* stub_stage_ring1 add a resonance that brings the loop gain back above
* 0 dB after its first crossing. The bias loop is positive feedback of
* 0.6 by default, as a constant-gm loop is. The output servo's loop
* crosses near 5 kHz, three decades below the common-mode loops.

.param stub_gain        = 1000
.param stub_pole1       = 10k
.param stub_pole2       = 10meg
.param stub_sense_fb    = 1
.param stub_sense_in    = 0
.param stub_ring        = 0
.param stub_ring_f      = 15meg
.param stub_ring_q      = 10
.param stub_stage_gain1 = 1000
.param stub_stage_gain2 = 1000
.param stub_stage_gain3 = 1000
.param stub_stage_pole1 = 10meg
.param stub_stage_pole2 = 20meg
.param stub_stage_pole3 = 40meg
.param stub_stage_ring1 = 0
.param stub_bias_gain   = -1.2
.param stub_bias_pole2  = 10meg
.param stub_servo_gain  = 1000
.param stub_servo_pole1 = 10
.param stub_servo_pole2 = 100k

.subckt stub_loop sense drive vss gain=1000 pole1=10k pole2=10meg
+ ring=0 ring_f=15meg ring_q=10
egain        first    vss      sense    vss      {-gain}
rpole1       first    second   1k
cpole1       second   vss      {1/(6.2831853*1k*pole1)}
ebuffer      third    vss      second   vss      1
rpole2       third    fourth   1k
cpole2       fourth   vss      {1/(6.2831853*1k*pole2)}

* resonance, 1 pF at ring_f
eresonance   fifth    vss      fourth   vss      1
rresonance   fifth    sixth    {1/(6.2831853*ring_f*1p*ring_q)}
lresonance   sixth    seventh  {1/((6.2831853*ring_f)**2*1p)}
cresonance   seventh  vss      1p

bselect      inner    vss      v = ring*v(seventh) + (1 - ring)*v(fourth)
rout         inner    drive    10
.ends stub_loop

.subckt bias vb_n vb_p vb_nc vb_pc vcm vdd vss
vloop        loop_n   vb_n     0
rload        vb_n     vss      10
xloop        vb_n     loop_n   vss      stub_loop
+            gain={stub_bias_gain} pole1={stub_pole1} pole2={stub_bias_pole2}
vp           vb_p     vss      1.0
vnc          vb_nc    vss      0.9
vpc          vb_pc    vss      0.8
vcommon      vcm      vss      0.9
.ends bias

.subckt preamp in out vb_n vb_p vb_nc vb_pc vcm vdd vss
vloop        out      fb       0
rload        fb       vss      10
cfeed        fb       in       1p
rfeed        fb       in       100meg
bsense       sense    vss      v = stub_sense_fb*v(fb) + stub_sense_in*v(in)
xamplifier   sense    out      vss      stub_loop
+            gain={stub_gain} pole1={stub_pole1} pole2={stub_pole2}
+            ring={stub_ring} ring_f={stub_ring_f} ring_q={stub_ring_q}
.ends preamp

.subckt shaper inp inn rst_n outp outn vb_p vdd vss
rp           outp     vss      1meg
rn           outn     vss      1meg

* common-mode loops
vloop1       tri1     t1       0
rload1       t1       vss      10
xstage1      t1       tri1     vss      stub_loop
+            gain={stub_stage_gain1} pole1={stub_pole1} pole2={stub_stage_pole1}
+            ring={stub_stage_ring1} ring_f={stub_ring_f} ring_q={stub_ring_q}
vloop2       tri2     t2       0
rload2       t2       vss      10
xstage2      t2       tri2     vss      stub_loop
+            gain={stub_stage_gain2} pole1={stub_pole1} pole2={stub_stage_pole2}
vloop3       tri3     t3       0
rload3       t3       vss      10
xstage3      t3       tri3     vss      stub_loop
+            gain={stub_stage_gain3} pole1={stub_pole1} pole2={stub_stage_pole3}

* output servo
vloop4       trg      vc       0
rload4       vc       vss      10
xservo       vc       trg      vss      stub_loop
+            gain={stub_servo_gain} pole1={stub_servo_pole1} pole2={stub_servo_pole2}
.ends shaper

.subckt frontend_probe in in_dummy thr_p thr_n hyst_3 hyst_2 hyst_1 hyst_0
+ trim_4 trim_3 trim_2 trim_1 trim_0 rst_n hit vdd vss
rin          in       vss      1meg
rdummy       in_dummy vss      1meg
rhit         hit      vss      1meg
xsh          vss vss rst_n sh_outp sh_outn vss vdd vss shaper
.ends frontend_probe
