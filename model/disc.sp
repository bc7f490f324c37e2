model disc: discriminator trip points and delay for the model fit
*-----------------------------------------------------------------------
* disc.sp  discriminator trip points and overdrive delay
*-----------------------------------------------------------------------

* supply, bias and levels, as in the trip bench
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
* steps, then a slow ramp, through the shaper's output impedance
*-----------------------------------------------------------------------
* Seven steps with 1 ns edges, 150 ns high and 250 ns low, from 0 to
* 70 to 300 mV, start at 1 us. The ramp runs from 0 to 100 mV and back
* at 5 mV/us from 5 us, as in the trip bench.
.param edge = 1n
vsig       signal     0          pwl(
+ 0 0 1u 0
+ {1.0u+edge} 70m  1.15u 70m  {1.15u+edge} 0  1.4u 0
+ {1.4u+edge} 75m  1.55u 75m  {1.55u+edge} 0  1.8u 0
+ {1.8u+edge} 85m  1.95u 85m  {1.95u+edge} 0  2.2u 0
+ {2.2u+edge} 100m 2.35u 100m {2.35u+edge} 0  2.6u 0
+ {2.6u+edge} 130m 2.75u 130m {2.75u+edge} 0  3.0u 0
+ {3.0u+edge} 200m 3.15u 200m {3.15u+edge} 0  3.4u 0
+ {3.4u+edge} 300m 3.55u 300m {3.55u+edge} 0  5u 0
+ 25u 100m 45u 0)
esigp      sigp       cm         signal     0          0.5
esign      sign       cm         signal     0          -0.5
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

.save v(signal) v(out0) v(out4) v(out15) v(vdd)
.options method=gear

.control
tran 1n 45u 0 2n
let half = v(vdd)[0]/2
wrdata disc.txt v(signal) v(out0) v(out4) v(out15)
.endc
.end
