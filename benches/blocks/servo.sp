* ============================================================================
* servo.sp      Servo output noise at 10 Hz and 20 kHz
* ============================================================================
* The whole circuit, choppers held, with the servo in its real loop. Only
* the servo's devices are summed, so the 10 Hz figure is the in-band noise
* that the servo chopper carries into the core and the output chopper
* returns to baseband, which the held noise row at 20 kHz does not see.
* The band figure is the servo's share of the input noise from 0.5 to
* 150 Hz, in uV rms.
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
* held operating point from a 1 ms transient, as in the noise bench
foreach phase 1 2
  if $phase = 2
    alterparam clock_low = 0
    alterparam clock_high = 0
  end
  reset
  optran 0 0 0 0.5u 1m 0
  op
  let output_cm = (v(voutp) + v(voutn))/2 - v(vref)
  let output_dm = v(voutp) - v(voutn)
  if abs(output_cm) > 0.05 | abs(output_dm) > 0.2
    echo "error: phase $phase operating point off, cm $&output_cm dm $&output_dm"
    quit 1
  end
  * A 0.2 Hz band round 10 Hz and a 200 Hz band round the chopping
  * frequency. ngspice integrates each interval as a power law, and over
  * a 0.2 Hz band at 20 kHz the last-digit jitter of a small contributor
  * gave an exponent of thousands, which overflowed to NaN.
  noise v(voutp, voutn) vdiff lin 3 9.9 10.1 1
  print all > servo_noise_10hz_phase{$phase}.txt
  noise v(voutp, voutn) vdiff lin 3 19900 20100 1
  print all > servo_noise_20khz_phase{$phase}.txt
  * the signal band, integrated by ngspice over the sweep
  noise v(voutp, voutn) vdiff dec 20 0.5 150 1
  print all > servo_noise_band_phase{$phase}.txt
end
.endc
.end
