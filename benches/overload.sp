* ============================================================================
* overload.sp      Chopped start at the end of the servo range
* ============================================================================
* The startup deck with +-300 mV of electrode offset and C_HP at 1 nF, so
* that the servo slews from zero to its point within the run with the clock
* running, through every state of the slew. The degeneration midpoint's
* lowest value shows whether the input pair was ever turned off.
.include circuits/jolt_lead.spice
.include benches/fixture.spice
.param hold=0 chp_hold=0 chp=1n clock_low=0 clock_high=1 supply_start=0 clock_start=0
.param offset=300m

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
VCM       CM      0       pwl(0 0 10u {vdd/2})
VOFFSETP  VINPS   CM      {offset/2}
VOFFSETN  VINNS   CM      {-offset/2}

.save v(voutp) v(voutn) v(chpp) v(chpn) v(xdut.xloops.scm)
.option trtol=20 method=gear reltol=1e-4 vntol=1e-7 abstol=1e-11 cshunt=1e-15

.control
tran 0.5u 8m uic
let output = v(voutp) - v(voutn)
let servo = v(chpp) - v(chpn)
meas tran output_late avg output from=7.5m to=8m
meas tran servo_late avg servo from=7.5m to=8m
meas tran midpoint_low min v(xdut.xloops.scm) from=0.1m to=8m
let figure = output_late*1000
echo "output_mv = $&figure"
let figure = servo_late*1000
echo "servo_mv = $&figure"
let figure = midpoint_low
echo "midpoint_min_v = $&figure"
.endc
.end
