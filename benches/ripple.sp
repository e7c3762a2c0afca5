* ============================================================================
* ripple.sp      Chopper ripple at the output, zero input
* ============================================================================
.include circuits/jolt_lead.spice
.include benches/fixture.spice
.include benches/join.spice
.param hold=0 chp_hold=0 chp=1n chp_join=999n join_time=7.85m supply_start=1
.param clock_low=0 clock_high=1 clock_start=6.45m

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
VCM       CM      0       {vdd/2}
VZEROP    VINPS   CM      0
VZERON    VINNS   CM      0

.save v(voutp) v(voutn) v(chpp) v(chpn) v(chpshift) v(xdut.xloops.foldp) v(xdut.xloops.foldn)
.option trtol=20 method=gear reltol=1e-4 vntol=1e-7 abstol=1e-11 cshunt=1e-15

.control
* 10 periods from 0.5 ms after the join
set run_end = 8.85m
source benches/settled_start.ngs
set wr_singlescale
set wr_vecnames
wrdata ripple.txt v(voutp) v(voutn) v(xdut.xloops.foldp) v(xdut.xloops.foldn)
.endc
.end
