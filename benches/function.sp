* ============================================================================
* function.sp      Whole circuit, choppers running, 2 mVpp 100 Hz tone
* ============================================================================
.include circuits/jolt_lead.spice
.include benches/fixture.spice
.param hold=0 chp_hold=0 chp=1u clock_low=0 clock_high=1 supply_start=1 clock_start=0
.param chpp_start=0 chpn_start=0 tone=2m frequency=100 tone_on=1

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
VCM       CM      0       {vdd/2}
VTONEP    VINPS   CM      sin(0 {tone_on*tone/2} {frequency})
VTONEN    VINNS   CM      sin(0 {-tone_on*tone/2} {frequency})

.ic v(chpp)={chpp_start} v(chpn)={chpn_start}
.save v(voutp) v(voutn) v(chpp) v(chpn) v(vinp) v(vinn) v(xdut.foldp) v(xdut.foldn)
.option method=gear reltol=1e-4 vntol=1e-7 abstol=1e-11 cshunt=1e-15

.control
* The servo settles with the tone off, because on 1 nF it follows 100 Hz.
alterparam tone_on = 0
source benches/settled_start.ngs
alterparam tone_on = 1
reset
* The clock is held in phase 2 for the first millisecond, so the choppers
* start from the held amplifier with C_HP at the running point.
optran 0 0 0 0.02u 0.2m 0
tran 0.5u 12.1m
set wr_singlescale
set wr_vecnames
wrdata function.txt v(voutp) v(voutn) v(vinp) v(vinn) v(xdut.foldp) v(xdut.foldn)
.endc
.end
