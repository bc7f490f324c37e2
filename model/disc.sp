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
* Seven levels from 70 to 300 mV, each 150 ns high and 250 ns low, first
* with 1 ns edges from 1 us and then with 15 ns edges from 5 us. The ramp
* runs from 0 to 100 mV and back at 5 mV/us from 9 us, as in the trip
* bench.
.param fast = 1n
.param slow = 15n
vsig       signal     0          pwl(
+ 0 0 1u 0
+ {1.0u+fast} 70m  1.15u 70m  {1.15u+fast} 0  1.4u 0
+ {1.4u+fast} 75m  1.55u 75m  {1.55u+fast} 0  1.8u 0
+ {1.8u+fast} 85m  1.95u 85m  {1.95u+fast} 0  2.2u 0
+ {2.2u+fast} 100m 2.35u 100m {2.35u+fast} 0  2.6u 0
+ {2.6u+fast} 130m 2.75u 130m {2.75u+fast} 0  3.0u 0
+ {3.0u+fast} 200m 3.15u 200m {3.15u+fast} 0  3.4u 0
+ {3.4u+fast} 300m 3.55u 300m {3.55u+fast} 0  5.0u 0
+ {5.0u+slow} 70m  5.15u 70m  {5.15u+fast} 0  5.4u 0
+ {5.4u+slow} 75m  5.55u 75m  {5.55u+fast} 0  5.8u 0
+ {5.8u+slow} 85m  5.95u 85m  {5.95u+fast} 0  6.2u 0
+ {6.2u+slow} 100m 6.35u 100m {6.35u+fast} 0  6.6u 0
+ {6.6u+slow} 130m 6.75u 130m {6.75u+fast} 0  7.0u 0
+ {7.0u+slow} 200m 7.15u 200m {7.15u+fast} 0  7.4u 0
+ {7.4u+slow} 300m 7.55u 300m {7.55u+fast} 0  9.0u 0
+ 29u 100m 49u 0)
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

.save v(inp) v(inn) v(out0) v(out4) v(out15) v(vdd)
.options method=gear

.control
tran 1n 49u 0 2n
let pins = v(inp) - v(inn)
wrdata disc.txt pins v(out0) v(out4) v(out15)
.endc
.end
