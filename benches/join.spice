* ============================================================================
* join.spice      Rest of C_HP, joined after the servo settles
* ============================================================================
* Until join_time the servo runs on the fixture's CHP of 1 nF.
* settled_start.ngs then sets VJOINED to the settled voltage, and CJOIN,
* shorted until then, joins the pins in series with VJOINED, so the 1 uF in
* all starts there. Once joined, the series source only offsets the voltage
* that CJOIN holds.
CJOIN     JOINP   JOINN   {chp_join}
VJOINED   JOINN   CHPN    dc 0
VJOIN     JOIN    0       pwl(0 0 {join_time} 0 {join_time+100n} 1)

* conductances of 1 S, each ramped over 100 ns
BSHORT    JOINP   JOINN   i = v(joinp, joinn)*(1 - v(join))
BJOIN     CHPP    JOINP   i = v(chpp, joinp)*(1e-12 + v(join))
