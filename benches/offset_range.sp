* ============================================================================
* offset_range.sp      Held output at the ends of the servo's range
* ============================================================================
.include circuits/jolt_lead.spice
.include benches/fixture.spice
.param hold=0 chp_hold=0 chp=1n clock_low=1 clock_high=1 supply_start=1 clock_start=0
.param offset=300m

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
VCM       CM      0       {vdd/2}
VOFFSETP  VINPS   CM      {offset/2}
VOFFSETN  VINNS   CM      {-offset/2}

.save v(voutp) v(voutn) v(chpp) v(chpn) i(vdd)
.option trtol=20 method=gear reltol=1e-4 vntol=1e-7 abstol=1e-11 cshunt=1e-15

.control
* The servo settles on 1 nF with the clock held in each phase, at +300 mV
* and at -300 mV of electrode offset. C_HP starts charged to 3.5 times the
* offset, within about 0.15 V of the settled point at every corner (989 to
* 1135 mV at +300 mV), so the integrator has only the rest to cover, and
* each run lasts 6 ms. Near the end of its range the transconductor's gain
* falls and the last millivolts settle in a few milliseconds. The settling
* check below holds whatever start it is given.
foreach offset_value 0.3 -0.3
  alterparam offset = $offset_value
  foreach phase 1 2
    alterparam clock_low = 1
    alterparam clock_high = 1
    if $phase = 2
      alterparam clock_low = 0
      alterparam clock_high = 0
    end
    let preset = $offset_value*3.5
    alterparam servo_preset = $&preset
    reset
    optran 0 0 0 0.02u 0.05m 0
    tran 2u 6m
    let run_stop = 0
    let run_stop = time[length(time) - 1]
    if run_stop < 6m - 1n
      echo "error: $offset_value V, phase $phase run stopped at $&run_stop s"
      quit 1
    end
    let output = v(voutp) - v(voutn)
    let servo = v(chpp) - v(chpn)
    let supply = -i(vdd)

    * meas keeps an old value when it fails, so each result starts as a marker
    let output_early = 1e30
    let output_late = 1e30
    let servo_late = 1e30
    let supply_late = 1e30
    meas tran output_early avg output from=5.5m to=5.75m
    meas tran output_late avg output from=5.75m to=6m
    meas tran servo_late avg servo from=5.75m to=6m
    meas tran supply_late avg supply from=5.75m to=6m
    let measured = abs(output_early) + abs(output_late) + abs(servo_late) + abs(supply_late)
    if measured > 1e29
      echo "error: a phase $phase measure failed"
      quit 1
    end

    * A servo still slewing at the end is not a settled point.
    let output_step = abs(output_late - output_early)
    if output_step > 1m
      echo "error: $offset_value V, phase $phase output moved $&output_step V between the last windows"
      quit 1
    end
    let figure = output_late*1000
    echo "output_mv = $&figure"
    let figure = servo_late*1000
    echo "servo_mv = $&figure"
    let figure = supply_late*1e6
    echo "supply_ua = $&figure"
  end
end
.endc
.end
