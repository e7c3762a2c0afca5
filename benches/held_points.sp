* ============================================================================
* held_points.sp      Held outputs across the common-mode step, C_HP fixed
* ============================================================================
* The servo first settles at +50 mV of offset in each held phase. C_HP is
* then fixed at the mean of the two points, and the held outputs at VREF and
* VREF +- 50 mV show what the core alone does across the step.
.include circuits/jolt_lead.spice
.include benches/fixture.spice
.param hold=0 chp_hold=0 chp=1e-9 clock_low=1 clock_high=1 supply_start=1 clock_start=0
.param offset=50m common=0

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
VCM       CM      0       {vdd/2+common}
VOFFSETP  VINPS   CM      {offset/2}
VOFFSETN  VINNS   CM      {-offset/2}

.save v(voutp) v(voutn) v(chpp) v(chpn)
.option trtol=20 method=gear reltol=1e-4 vntol=1e-7 abstol=1e-11 cshunt=1e-15

.control
* servo point, one held transient of 4 ms (twelve time constants) per phase
foreach level 1 0
  alterparam clock_low = $level
  alterparam clock_high = $level
  reset
  optran 0 0 0 0.5u 4m 0
  op
  let held = v(chpp) - v(chpn)
  if $level = 1
    set servo_phase1 = $&held
  else
    set servo_phase2 = $&held
  end
end
let servo_mean = ($servo_phase1 + $servo_phase2)/2
set servo_fixed = $&servo_mean

* outputs at three common modes, C_HP fixed
alterparam hold = 1
alterparam chp_hold = $servo_fixed
foreach common -0.05 0 0.05
  foreach level 1 0
    alterparam common = $common
    alterparam clock_low = $level
    alterparam clock_high = $level
    reset
    * 5 ms is 30 time constants of the 1 kHz loop, for microvolt settling
    optran 0 0 0 0.5u 5m 0
    op
    let held = v(voutp) - v(voutn)
    if $level = 1
      set output_phase1 = $&held
    else
      set output_phase2 = $&held
    end
  end
  let output_mean = ($output_phase1 + $output_phase2)/2
  let held = output_mean*1e6
  echo "held output at common $common: $&held uV"
  if $common = -0.05
    set output_low = $&output_mean
  end
  if $common = 0.05
    set output_high = $&output_mean
  end
end

* input-referred shift across the 100 mV step
let shift = ($output_high - $output_low)/100*1e6
echo "held_shift_uv = $&shift"
.endc
.end
