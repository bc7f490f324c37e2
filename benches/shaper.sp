Shaper output offset, driven by the preamplifier pair's output impedance
* ============================================================================
* shaper.sp : output offset of the shaper alone at its operating point
* ============================================================================


* ----------------------------------------------------------------------------
* Supply, reset and stage bias
* ----------------------------------------------------------------------------
vdd      vdd   0     {vdd}
vrst     rst   0     {vddd}
rrst     rst   rst_n 1k

* One vb_p unit of the bias cell, 50 uA into a copy of MBP.
ibias    vbp   0     50u
xmbp     vbp   vbp   vdd  vdd  sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0

* ----------------------------------------------------------------------------
* Preamplifier pair as its output level and impedance
* ----------------------------------------------------------------------------
* The preamplifier's output sits at its input device's V_GS, 0.67 V at
* tt and 0.61 to 0.71 V over the corners, whatever the supply. 16 Ohm is
* its output impedance at 1 kHz, from an .ac run of the psrr deck at tt on
* commit 26033d0.
vpre     pre   0     0.67
rprep    pre   inp   16
rpren    pre   inn   16

* ----------------------------------------------------------------------------
* Shaper, loaded by the discriminator's inputs
* ----------------------------------------------------------------------------
* disc_amp input, 0.24 pF for both inputs at tt
xsh      inp   inn   rst_n outp  outn  vbp  vdd  0  shaper
cloadp   outp  0     120f
cloadn   outn  0     120f

* ----------------------------------------------------------------------------
* Offset
* ----------------------------------------------------------------------------
.control
set num_threads=1
op
let offset_mv = 1000 * (v(outp) - v(outn))
let level_v = (v(outp) + v(outn)) / 2

* An output level far from mid-rail means an unbiased or open stage, so no
* offset is printed.
let level_ratio = level_v / v(vdd)
if level_ratio > 0.3 and level_ratio < 0.9
  print offset_mv
end
print level_v
.endc
.end
