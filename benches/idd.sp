* ============================================================================
* idd.sp      Mean supply current, choppers running, +50 mV offset
* ============================================================================
.include circuits/jolt_lead.spice
.include benches/fixture.spice
.param hold=0 chp_hold=0 chp=1u clock_low=0 clock_high=1 supply_start=1 clock_start=0
.param chpp_start=0 chpn_start=0 offset=50m

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
VCM       CM      0       {vdd/2}
VOFFSETP  VINPS   CM      {offset/2}
VOFFSETN  VINNS   CM      {-offset/2}

.ic v(chpp)={chpp_start} v(chpn)={chpn_start}
.save v(voutp) v(voutn) v(chpp) v(chpn) i(vdd)
.option method=gear reltol=1e-4 vntol=1e-7 abstol=1e-11 cshunt=1e-15

.control
source benches/settled_start.ngs
* The clock is held in phase 2 for the first millisecond, so the choppers
* start from the held amplifier with C_HP at the running point.
optran 0 0 0 0.02u 0.2m 0
tran 0.5u 3.1m
let supply = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata idd.txt supply
.endc
.end
