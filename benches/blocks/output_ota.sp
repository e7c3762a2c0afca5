* ============================================================================
* output_ota.sp      Held output stage and open-loop gain, divider loaded
* ============================================================================
* The whole amplifier, with a series source between the divider taps and the
* feedback chopper. The forward gain is read from the chopper's side of the
* source to the outputs, so the divider stays on the OTA as its real load.
.include circuits/jolt_lead.spice
.param chp=1u clock_low=1 hold=0 chp_hold=0

* ----------------------------------------------------------------------------
* Sources and loads
* ----------------------------------------------------------------------------
VDD       VDD     0       {vdd}
VREFSRC   VREFS   0       {vdd/2}
RREF      VREFS   VREF    1k
VCLK      CLKS    0       {vdd*clock_low}
RCLK      CLKS    CLK     1k
VCM       VINPS   0       {vdd/2}
VZERO     VINNS   VINPS   0
RSRCP     VINPS   VINP    1k
RSRCN     VINNS   VINN    1k
IBIAS     VDD     IBIAS   1u
RBIAS     VDD     IBIAS   100meg
CBIAS     IBIAS   0       2p
CHP       CHPP    CHPN    {chp}
CPINP     CHPP    0       5p
CPINN     CHPN    0       5p
CLOADP    VOUTP   0       5p
CLOADN    VOUTN   0       5p

* ----------------------------------------------------------------------------
* Amplifier, loop broken at the taps
* ----------------------------------------------------------------------------
VLOOPP    TAPP    FEEDBACKP dc 0 ac 0.5
VLOOPN    TAPN    FEEDBACKN dc 0 ac -0.5
XAMP      VINP VINN VOUTP VOUTN VREF IBIAS CLK CHPP CHPN VDD 0
+         TAPP FEEDBACKP TAPN FEEDBACKN VOUTP VOUTN OUTCM OUTCM
+         VOUTP VOUTN FOLLOWP FOLLOWP FOLLOWN FOLLOWN SERVOCM SERVOCM jolt_lead_loops

* The servo loop, closed through the core, bends the forward gain up to
* about 100 Hz, so it is opened for the gain by holding C_HP at its
* settled voltage.
RHOLD     CHPP    CHPHOLD {1e15*(1-hold)+1}
VHOLD     CHPHOLD CHPN    {chp_hold}

.option trtol=20 method=gear reltol=1e-4 vntol=1e-7 abstol=1e-11 cshunt=1e-15

.control
* held phase 1, operating point from a 1 ms transient in 0.4 us steps, as
* in the noise bench; with 0.5 us steps it stopped at ff_3v6_70c_wcs
optran 0 0 0 0.4u 1m 0
op
let output_cm = (v(voutp) + v(voutn))/2
let output_dm = v(voutp) - v(voutn)
if abs(output_cm - v(vref)) > 0.05 | abs(output_dm) > 0.2
  echo "error: operating point off, cm $&output_cm dm $&output_dm"
  quit 1
end

* folded nodes, folding sink and output common mode
let foldp = v(xamp.foldp)
let foldn = v(xamp.foldn)
let sink_vds = (v(xamp.foldp) - v(xamp.xota.ssp))*1e3
let sink_vdsat = @n.xamp.xota.xmsp.nsg13_hv_nmos[vdss]*1e3
echo "foldp_v = $&foldp"
echo "foldn_v = $&foldn"
echo "sink_vds_mv = $&sink_vds"
echo "sink_vdsat_mv = $&sink_vdsat"
echo "output_cm_v = $&output_cm"

* forward gain from the feedback chopper's input to the outputs, servo held
let held = v(chpp) - v(chpn)
alterparam hold = 1
alterparam chp_hold = $&held
reset
optran 0 0 0 0.4u 1m 0
ac dec 20 0.01 100meg
let forward = (v(voutp) - v(voutn))/(v(feedbackp) - v(feedbackn))
let forward_db = db(forward)
meas ac gain_dc_db find forward_db at=0.01
meas ac gain_100hz_db find forward_db at=100
meas ac unity_hz when forward_db=0 fall=1

* The Miller zero flattens the gain a few dB above unity beyond 100 kHz, so
* the product at 100 Hz, which sets the closed-loop pole, is printed too.
let gbw = 10^(gain_100hz_db/20)*100/1e3
echo "gbw_100hz_khz = $&gbw"
.endc
.end
