* ============================================================================
* bias.sp      Bias cell output currents in the whole circuit
* ============================================================================
* Each output runs into the block that it feeds, so every node sits where
* that block holds it. The currents are read from the output devices.
.include circuits/jolt_lead.spice
.include benches/fixture.spice
.param hold=0 chp_hold=0 chp=1u clock_low=1 clock_high=1 supply_start=1 clock_start=0

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
VCM       CM      0       {vdd/2}
VZEROP    VINPS   CM      0
VZERON    VINNS   CM      0

.option trtol=20 method=gear reltol=1e-4 vntol=1e-7 abstol=1e-11 cshunt=1e-15

.control
* held phase 1, operating point from a 1 ms transient as in the ac bench
optran 0 0 0 0.5u 1m 0
op
let output_cm = (v(voutp) + v(voutn))/2 - v(vref)
let output_dm = v(voutp) - v(voutn)
if abs(output_cm) > 0.05 | abs(output_dm) > 0.2
  echo "error: operating point off, cm $&output_cm dm $&output_dm"
  quit 1
end

* sinks
let ibp_core  = @n.xdut.xloops.xbias.xmncore.nsg13_hv_nmos[ids]*1e6
let ibp_ota   = @n.xdut.xloops.xbias.xmnota.nsg13_hv_nmos[ids]*1e6
let ibp_servo = @n.xdut.xloops.xbias.xmnservo.nsg13_hv_nmos[ids]*1e6
echo "ibp_core_ua = $&ibp_core"
echo "ibp_ota_ua = $&ibp_ota"
echo "ibp_servo_ua = $&ibp_servo"

* sources
let ibn_core  = @n.xdut.xloops.xbias.xmpcore.nsg13_hv_pmos[ids]*1e6
let ibn_ota   = @n.xdut.xloops.xbias.xmpota.nsg13_hv_pmos[ids]*1e6
echo "ibn_core_ua = $&ibn_core"
echo "ibn_ota_ua = $&ibn_ota"
.endc
.end
