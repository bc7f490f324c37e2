*-----------------------------------------------------------------------
* channel.spice  front end with its control logic
*-----------------------------------------------------------------------
.include frontend.spice

.subckt channel in in_dummy thr_p thr_n hyst_3 hyst_2 hyst_1 hyst_0
+ trim_4 trim_3 trim_2 trim_1 trim_0 clk rst_n enable mode_1 mode_0
+ dead_2 dead_1 dead_0 out vdd vddd vss

xfe          in in_dummy thr_p thr_n hyst_3 hyst_2 hyst_1 hyst_0
+            trim_4 trim_3 trim_2 trim_1 trim_0 rst_n hit vdd vss frontend
xctrl        hit clk rst_n enable mode_1 mode_0 dead_2 dead_1 dead_0 out vddd vss
+                                                             ctrl
.ends channel
