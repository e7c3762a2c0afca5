* ============================================================================
* offset_tone.sp      500 Hz tone gain on -50, 0 and +50 mV of offset
* ============================================================================
.include circuits/jolt_lead.spice
.include benches/fixture.spice
.include benches/join.spice
.param hold=0 chp_hold=0 chp=1n chp_join=999n join_time=7.85m supply_start=1
.param clock_low=0 clock_high=1 clock_start=6.45m offset=0 tone=2m frequency=500

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
VCM       CM      0       {vdd/2}
VOFFSETP  OFFP    CM      {offset/2}
VOFFSETN  OFFN    CM      {-offset/2}
* The tone starts at the join, since the servo on 1 nF follows 500 Hz.
VTONEP    VINPS   OFFP    sin(0 {tone/2} {frequency} {join_time})
VTONEN    VINNS   OFFN    sin(0 {-tone/2} {frequency} {join_time})

.save v(voutp) v(voutn) v(chpp) v(chpn) v(chpshift) v(vinp) v(vinn)
.option trtol=20 method=gear reltol=1e-4 vntol=1e-7 abstol=1e-11 cshunt=1e-15

.control
set wr_singlescale
set wr_vecnames
foreach offset_value 0 0.05 -0.05
  alterparam offset = $offset_value
  set case = zero
  if $offset_value > 0
    set case = positive
  end
  if $offset_value < 0
    set case = negative
  end
  * one tone period from 0.5 ms after the join
  set run_end = 10.35m
  source benches/settled_start.ngs
  wrdata offset_{$case}.txt v(voutp) v(voutn) v(vinp) v(vinn)
end
.endc
.end
