* ============================================================================
* function.sp      Whole circuit, choppers running, 2 mVpp 100 Hz tone
* ============================================================================
.include circuits/jolt_lead.spice
.include benches/fixture.spice
.include benches/join.spice
.param hold=0 chp_hold=0 chp=1n chp_join=999n join_time=7.85m supply_start=1
.param clock_low=0 clock_high=1 clock_start=6.45m tone=2m frequency=100

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
VCM       CM      0       {vdd/2}
* The tone starts at the join, since the servo on 1 nF follows 100 Hz.
VTONEP    VINPS   CM      sin(0 {tone/2} {frequency} {join_time})
VTONEN    VINNS   CM      sin(0 {-tone/2} {frequency} {join_time})

.save v(voutp) v(voutn) v(chpp) v(chpn) v(chpshift) v(vinp) v(vinn) v(xdut.xloops.foldp) v(xdut.xloops.foldn)
.option trtol=20 method=gear reltol=1e-4 vntol=1e-7 abstol=1e-11 cshunt=1e-15

.control
* one tone period from 0.5 ms after the join
set run_end = 18.35m
source benches/settled_start.ngs
set wr_singlescale
set wr_vecnames
wrdata function.txt v(voutp) v(voutn) v(vinp) v(vinn) v(xdut.xloops.foldp) v(xdut.xloops.foldn)
.endc
.end
