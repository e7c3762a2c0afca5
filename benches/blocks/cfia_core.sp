* ============================================================================
* cfia_core.sp      Held core operating point in the whole circuit
* ============================================================================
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

* drain-source voltage of the pair devices
let vsd_m1a = (v(xdut.xloops.sinp) - v(xdut.xloops.xcore.da1))*1e3
let vsd_m1b = (v(xdut.xloops.sinn) - v(xdut.xloops.xcore.db1))*1e3
let vsd_m4a = (v(xdut.xloops.xcore.sa4) - v(xdut.xloops.xcore.da4))*1e3
let vsd_m4b = (v(xdut.xloops.xcore.sb4) - v(xdut.xloops.xcore.db4))*1e3
echo "vsd_m1a_mv = $&vsd_m1a"
echo "vsd_m1b_mv = $&vsd_m1b"
echo "vsd_m4a_mv = $&vsd_m4a"
echo "vsd_m4b_mv = $&vsd_m4b"

* drop across each cascoded branch source, and the margin of its lower
* device above its saturation voltage
let headroom_m1a = (v(vdd) - v(xdut.xloops.sinp))*1e3
let headroom_m1b = (v(vdd) - v(xdut.xloops.sinn))*1e3
let headroom_m4a = (v(vdd) - v(xdut.xloops.xcore.sa4))*1e3
let headroom_m4b = (v(vdd) - v(xdut.xloops.xcore.sb4))*1e3
let margin_m1a = (v(vdd) - v(xdut.xloops.xcore.ya1) - @n.xdut.xloops.xcore.xmsa1.nsg13_hv_pmos[vdss])*1e3
let margin_m1b = (v(vdd) - v(xdut.xloops.xcore.yb1) - @n.xdut.xloops.xcore.xmsb1.nsg13_hv_pmos[vdss])*1e3
let margin_m4a = (v(vdd) - v(xdut.xloops.xcore.ya4) - @n.xdut.xloops.xcore.xmsa4.nsg13_hv_pmos[vdss])*1e3
let margin_m4b = (v(vdd) - v(xdut.xloops.xcore.yb4) - @n.xdut.xloops.xcore.xmsb4.nsg13_hv_pmos[vdss])*1e3
echo "headroom_m1a_mv = $&headroom_m1a"
echo "headroom_m1b_mv = $&headroom_m1b"
echo "headroom_m4a_mv = $&headroom_m4a"
echo "headroom_m4b_mv = $&headroom_m4b"
echo "source_margin_m1a_mv = $&margin_m1a"
echo "source_margin_m1b_mv = $&margin_m1b"
echo "source_margin_m4a_mv = $&margin_m4a"
echo "source_margin_m4b_mv = $&margin_m4b"

* branch currents
let current_m1a = @n.xdut.xloops.xcore.xm1a.nsg13_hv_pmos[ids]*1e6
let current_m1b = @n.xdut.xloops.xcore.xm1b.nsg13_hv_pmos[ids]*1e6
let current_m4a = @n.xdut.xloops.xcore.xm4a.nsg13_hv_pmos[ids]*1e6
let current_m4b = @n.xdut.xloops.xcore.xm4b.nsg13_hv_pmos[ids]*1e6
echo "current_m1a_ua = $&current_m1a"
echo "current_m1b_ua = $&current_m1b"
echo "current_m4a_ua = $&current_m4a"
echo "current_m4b_ua = $&current_m4b"
.endc
.end
