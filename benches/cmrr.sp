* ============================================================================
* cmrr.sp      Common-mode step on 50 mV of electrode offset
* ============================================================================
.include circuits/jolt_lead.spice
.include benches/fixture.spice
.include benches/join.spice
.param hold=0 chp_hold=0 chp=1n chp_join=999n join_time=7.85m supply_start=1
.param clock_low=0 clock_high=1 clock_start=6.45m
.param offset=50m step=100m step_time={join_time+2.5m}

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* The common mode rises from VREF - 50 mV to VREF + 50 mV in 10 us, 1 ms
* before the second window opens. The differential output answers the step
* with a tail of about 0.14 ms, which a window 0.5 ms after the step read as
* 2 to 8 dB less CMRR; after 1 ms it reads within 0.4 dB of the settled step.
VCM       CM      0       pwl(0 {vdd/2-step/2} {step_time} {vdd/2-step/2} {step_time+10u} {vdd/2+step/2})
VOFFSETP  VINPS   CM      {offset/2}
VOFFSETN  VINNS   CM      {-offset/2}

.save v(voutp) v(voutn) v(chpp) v(chpn) v(chpshift)
.option trtol=20 method=gear reltol=1e-4 vntol=1e-7 abstol=1e-11 cshunt=1e-15

.control
* windows of 40 periods from 0.5 ms after the join and from 1 ms after the
* step
set run_end = 13.35m
source benches/settled_start.ngs
set wr_singlescale
set wr_vecnames
wrdata cmrr.txt v(voutp) v(voutn)
.endc
.end
