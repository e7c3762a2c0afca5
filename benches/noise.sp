* ============================================================================
* noise.sp      Input-referred noise at 20 kHz, choppers held
* ============================================================================
* ngspice has no periodic noise analysis, so this is the held core's density
* at the chopping frequency, an estimate.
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
* Held operating points come from a 1 ms transient after a reset, as in the
* ac bench, but in 0.4 us steps: at ff_3v6_70c and 0 C the 0.5 us steps
* stopped where the amplifier leaves its start-up latch, about 50 us in.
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
  noise v(voutp, voutn) vdiff lin 3 19.9k 20.1k 1
  print all > noise_contributors_phase{$phase}.txt
  setplot previous
  let density = inoise_spectrum[1]*1e9
  echo "vn_nv = $&density"
end
.endc
.end
