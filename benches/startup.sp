* ============================================================================
* startup.sp      Start-up from a 10 us supply ramp, C_HP discharged
* ============================================================================
.include circuits/jolt_lead.spice
.include benches/fixture.spice
.param hold=0 chp_hold=0 chp=1u clock_low=0 clock_high=1 supply_start=0 clock_start=0

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
VCM       CM      0       pwl(0 0 10u {vdd/2})
VZEROP    VINPS   CM      0
VZERON    VINNS   CM      0

.save v(voutp) v(voutn) v(vref)
.option trtol=20 method=gear reltol=1e-4 vntol=1e-7 abstol=1e-11 cshunt=1e-15

.control
tran 0.5u 4m uic
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(voutp) v(voutn) v(vref)
.endc
.end
