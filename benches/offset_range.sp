* ============================================================================
* offset_range.sp      Held output and gain at the servo's range ends
* ============================================================================
.include circuits/jolt_lead.spice
.include benches/fixture.spice
.param hold=0 chp_hold=0 chp=1n clock_low=1 clock_high=1 supply_start=1 clock_start=0
.param offset=300m

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
VCM       CM      0       {vdd/2}
VOFFSETP  VINPS   CM      dc {offset/2} ac 0.5
VOFFSETN  VINNS   CM      dc {-offset/2} ac -0.5

.save v(voutp) v(voutn) v(chpp) v(chpn) i(vdd) v(vref) v(vdd)
+ v(xdut.xloops.xservo.sourcemidp) v(xdut.xloops.xservo.sourcemidn)
+ v(xdut.xloops.xservo.sinkmidop) v(xdut.xloops.xservo.sinkmidon)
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
    alterparam chp = 1n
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

    * Gain at 100 Hz on 1 uF preset at the settled point. The transient
    * operating point keeps C_HP's charge, and the integrator moves it by
    * well under a millivolt. It takes 2 ms, because after 1 ms the output
    * was still 107 mV from its settled point at +300 mV. Its first steps
    * from zero can return NaN from the models; 0.3 us steps did so at
    * ss_3v0_0c_bcs, and 0.25 us steps run at every corner and crossing.
    let settled = servo_late
    alterparam chp = 1u
    alterparam servo_preset = $&settled
    reset
    optran 0 0 0 0.25u 2m 0
    op
    let output_cm = (v(voutp) + v(voutn))/2 - v(vref)
    let output_dm = v(voutp) - v(voutn)
    if abs(output_dm) > 0.05
      echo "error: $offset_value V, phase $phase 1 uF point off by $&output_dm V"
      quit 1
    end

    * drain-source voltage of the servo's output copies, least of the two
    let source_p = v(vdd) - v(xdut.xloops.xservo.sourcemidp)
    let source_n = v(vdd) - v(xdut.xloops.xservo.sourcemidn)
    let sink_p = v(xdut.xloops.xservo.sinkmidop)
    let sink_n = v(xdut.xloops.xservo.sinkmidon)
    let source_least = (source_p + source_n - abs(source_p - source_n))/2
    let sink_least = (sink_p + sink_n - abs(sink_p - sink_n))/2
    let figure = output_dm*1000
    echo "ac_output_mv = $&figure"
    let figure = output_cm*1000
    echo "ac_output_cm_mv = $&figure"
    let figure = source_least*1000
    echo "source_copy_vds_mv = $&figure"
    let figure = sink_least*1000
    echo "sink_copy_vds_mv = $&figure"

    reset
    optran 0 0 0 0.25u 2m 0
    ac lin 3 90 110
    let gain = vdb(voutp, voutn)
    let gain_at_100 = 0
    meas ac gain_at_100 find gain at=100
    if gain_at_100 = 0
      echo "error: $offset_value V, phase $phase gain measure failed"
      quit 1
    end
    echo "gain_db = $&gain_at_100"
  end
end
.endc
.end
