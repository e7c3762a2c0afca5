* ============================================================================
* offset_tone.sp      500 Hz tone gain on -50, 0 and +50 mV of offset
* ============================================================================
.include circuits/jolt_lead.spice
.include benches/fixture.spice
.param hold=0 chp_hold=0 chp=1u clock_low=0 clock_high=1 supply_start=1 clock_start=0
.param chpp_start=0 chpn_start=0 offset=0 tone=2m frequency=500 tone_on=1

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
VCM       CM      0       {vdd/2}
VOFFSETP  OFFP    CM      {offset/2}
VOFFSETN  OFFN    CM      {-offset/2}
VTONEP    VINPS   OFFP    sin(0 {tone_on*tone/2} {frequency})
VTONEN    VINNS   OFFN    sin(0 {-tone_on*tone/2} {frequency})

.ic v(chpp)={chpp_start} v(chpn)={chpn_start}
.save v(voutp) v(voutn) v(chpp) v(chpn) v(vinp) v(vinn)
.option method=gear reltol=1e-4 vntol=1e-7 abstol=1e-11 cshunt=1e-15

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
  * as in the function bench, each run starts from its settled point,
  * found with the tone off
  alterparam tone_on = 0
  source benches/settled_start.ngs
  alterparam tone_on = 1
  reset
  optran 0 0 0 0.02u 0.2m 0
  tran 0.5u 4.1m
  wrdata offset_{$case}.txt v(voutp) v(voutn) v(vinp) v(vinn)
end
.endc
.end
