*-----------------------------------------------------------------------
* tube.spice  drift tube and dummy input source models
*-----------------------------------------------------------------------
* Charge is drawn out of the anode node by a current source placed in the
* bench, so the tube network is passive here. Board parts are ideal.

* The resistors are held at 27 C because the tube and its termination sit
* on the chamber, not on the die. ngspice 45 puts the noise of a resistor
* with an instance temp at that temp plus 27 C (temp=27 gives 54 C), so
* each resistor is noiseless and a shorted copy at the corner's
* temperature, scaled to 27 C through temper, supplies its noise.

* drift tube
.subckt tube anode in
c_tube       anode  0        60p
r_term       anode  term     380      noisy=0
c_term       term   0        470p
r_feed       anode  0        1meg     noisy=0
c_couple     anode  in       470p

* noise of r_term and r_feed at 27 C
r_term_noise term_n 0        380
v_term_noise term_n 0        0
b_term_noise anode  term     i = i(v_term_noise)*sqrt(300.15/(temper + 273.15))
r_feed_noise feed_n 0        1meg
v_feed_noise feed_n 0        0
b_feed_noise anode  0        i = i(v_feed_noise)*sqrt(300.15/(temper + 273.15))
.ends tube

* dummy input
.subckt dummy in
c_board      in     0        2p
.ends dummy
