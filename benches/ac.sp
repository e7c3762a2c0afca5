* ============================================================================
* ac.sp      Differential gain at 100 Hz, choppers held
* ============================================================================
.include circuits/jolt_lead.spice
.include benches/fixture.spice
.param hold=0 chp_hold=0 chp=1u clock_low=1 clock_high=1 supply_start=1 clock_start=0

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
VCM       CM      0       {vdd/2}
VDIFF     VINPS   CM      dc 0 ac 1
VZERO     VINNS   CM      0

.option trtol=20 method=gear reltol=1e-4 vntol=1e-7 abstol=1e-11 cshunt=1e-15

.control
* Held operating points come from a 1 ms transient, because Newton's method
* alone falls into the state with both outputs high. The transient start
* must begin from zero, so every analysis follows a reset. Its 0.4 us
* steps, as in the noise bench: with 0.5 us the planted divider fault's
* operating point at ff_3v6_70c stopped on "timestep too small".
foreach phase 1 2
  if $phase = 2
    alterparam clock_low = 0
    alterparam clock_high = 0
  end
  reset
  optran 0 0 0 0.4u 1m 0
  op
  let output_cm = (v(voutp) + v(voutn))/2 - v(vref)
  let output_dm = v(voutp) - v(voutn)
  if abs(output_cm) > 0.05 | abs(output_dm) > 0.2
    echo "error: phase $phase operating point off, cm $&output_cm dm $&output_dm"
    quit 1
  end
  reset
  optran 0 0 0 0.4u 1m 0
  ac lin 3 90 110
  let gain = vdb(voutp, voutn)
  meas ac gain_at_100 find gain at=100
  echo "gain_db = $&gain_at_100"

  * corners 3 dB below the 100 Hz gain: the servo's high-pass and the
  * closed-loop pole
  let corner_level = gain_at_100 - 3
  set corner_level = $&corner_level
  ac dec 20 0.05 100k
  let gain = vdb(voutp, voutn)
  let high_pass = 0
  let low_pass = 0
  meas ac high_pass when gain=$corner_level rise=1
  meas ac low_pass when gain=$corner_level fall=1
  if high_pass = 0 | low_pass = 0
    echo "error: phase $phase corner measure failed"
    quit 1
  end
  echo "high_pass_hz = $&high_pass"
  echo "low_pass_hz = $&low_pass"
end
.endc
.end
