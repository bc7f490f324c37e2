*-----------------------------------------------------------------------
* tube.spice  drift tube and dummy input source models
*-----------------------------------------------------------------------
* Charge is drawn out of the anode node by a current source placed in the
* bench, so the tube network is passive here. Board parts are ideal.

* drift tube
.subckt tube anode in
c_tube       anode  0        60p
r_term       anode  term     380
c_term       term   0        470p
r_feed       anode  0        1meg
c_couple     anode  in       470p
.ends tube

* dummy input
.subckt dummy in
c_board      in     0        2p
.ends dummy
