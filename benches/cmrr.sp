* ============================================================================
* cmrr.sp      Common-mode step on 50 mV of electrode offset
* ============================================================================
.include circuits/jolt_lead.spice
.include benches/fixture.spice
.param hold=0 chp_hold=0 chp=1u clock_low=0 clock_high=1 supply_start=1 clock_start=0
.param chpp_start=0 chpn_start=0 offset=50m step=100m step_time=4.6m

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* The common mode rises from VREF - 50 mV to VREF + 50 mV in 10 us, 0.5 ms
* before the second window opens.
VCM       CM      0       pwl(0 {vdd/2-step/2} {step_time} {vdd/2-step/2} {step_time+10u} {vdd/2+step/2})
VOFFSETP  VINPS   CM      {offset/2}
VOFFSETN  VINNS   CM      {-offset/2}

.ic v(chpp)={chpp_start} v(chpn)={chpn_start}
.save v(voutp) v(voutn) v(chpp) v(chpn) v(xdut.sinp) v(xdut.sinn) v(xdut.xcore.sa1) v(xdut.xcore.sb1)
.option method=gear reltol=1e-4 vntol=1e-7 abstol=1e-11 cshunt=1e-15

.control
source benches/settled_start.ngs
* The clock is held in phase 2 for the first millisecond, so the choppers
* start from the held amplifier with C_HP at the running point.
optran 0 0 0 0.02u 0.2m 0
tran 0.5u 7.1m
let injection_cm = (v(xdut.sinp) - v(xdut.xcore.sa1) + v(xdut.sinn) - v(xdut.xcore.sb1))/2
set wr_singlescale
set wr_vecnames
wrdata cmrr.txt v(voutp) v(voutn) injection_cm
.endc
.end
