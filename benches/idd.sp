* ============================================================================
* idd.sp      Mean supply current, choppers running, +50 mV offset
* ============================================================================
.include circuits/jolt_lead.spice
.include benches/fixture.spice
.include benches/join.spice
.param hold=0 chp_hold=0 chp=1n chp_join=999n join_time=7.85m supply_start=1
.param clock_low=0 clock_high=1 clock_start=6.45m offset=50m

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
VCM       CM      0       {vdd/2}
VOFFSETP  VINPS   CM      {offset/2}
VOFFSETN  VINNS   CM      {-offset/2}

.save v(voutp) v(voutn) v(chpp) v(chpn) v(chpshift) i(vdd)
.option trtol=20 method=gear reltol=1e-4 vntol=1e-7 abstol=1e-11 cshunt=1e-15

.control
* 20 periods from 0.5 ms after the join
set run_end = 9.35m
source benches/settled_start.ngs
let supply = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata idd.txt supply
.endc
.end
