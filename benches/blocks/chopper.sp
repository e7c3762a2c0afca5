* ============================================================================
* chopper.sp      Switch resistance and charge injection of the chopper
* ============================================================================
* The phase generator drives the gates and carries the top cell's chopper
* loads. The input chopper feeds the core's input pair from 1 kohm sources,
* and a second chopper, held at a level by sources, gives the resistance.
.include circuits/bias.spice
.include circuits/phase_generator.spice
.include circuits/chopper.spice
.include circuits/cfia_core.spice
.param clock_low=1 clock_high=1 ron_shift=0 fold_level=0.92

* ----------------------------------------------------------------------------
* Supply, bias and clock
* ----------------------------------------------------------------------------
VDD       VDD     0       {vdd}
IBIAS     VDD     IBIAS   1u
RBIAS     VDD     IBIAS   100meg
CBIAS     IBIAS   0       2p
* rising edge at 1 us, falling edge at 5 us
VCLK      CLKS    0       pulse({vdd*clock_low} {vdd*clock_high} 1u 20n 20n 3.98u 50u)
RCLK      CLKS    CLK     1k

* ----------------------------------------------------------------------------
* Input chopper into the core
* ----------------------------------------------------------------------------
VCM       CM      0       {vdd/2}
VMEASP    CM      SOURCEP 0
VMEASN    CM      SOURCEN 0
RSRCP     SOURCEP VINP    1k
RSRCN     SOURCEN VINN    1k
XCHOPIN   VINP    VINN    INP     INN     PH1 PH1B PH2 PH2B VDD 0 chopper

* The divider ends and the feedback gates sit at the common mode, and the
* folded nodes at their level at tt.
VFOLDP    IOUTP   0       {fold_level}
VFOLDN    IOUTN   0       {fold_level}
XBIAS     IBIAS   IBP_CORE IBN_CORE IBP_OTA IBN_OTA IBP_SERVO VDD 0 bias
XCORE     INP     INN     CM      CM      TAPP    TAPN    CM      CM      OUTCM   IOUTP   IOUTN
+         SINP    SINN    SCM     IBP_CORE IBN_CORE VDD 0 cfia_core

* ----------------------------------------------------------------------------
* Held chopper for the switch resistance
* ----------------------------------------------------------------------------
* Both inputs sit 0.5 mV above VDD/2 + ron_shift and both outputs 0.5 mV
* below it, so the current from VRONINP is that of the one gate on from INP.
VRONINP   RONINP  0       {vdd/2+ron_shift+0.5m}
VRONINN   RONINN  0       {vdd/2+ron_shift+0.5m}
VRONOUTP  RONOUTP 0       {vdd/2+ron_shift-0.5m}
VRONOUTN  RONOUTN 0       {vdd/2+ron_shift-0.5m}
XCHOPRON  RONINP  RONINN  RONOUTP RONOUTN PH1 PH1B PH2 PH2B VDD 0 chopper

* ----------------------------------------------------------------------------
* Phase generator and the other line loads
* ----------------------------------------------------------------------------
XPHASE    CLK     PH1 PH1B PH2 PH2B PO1 PO1B PO2 PO2B VDD 0 phase_generator
XCHOPLOAD CM      CM      LOADP   LOADN   PH1 PH1B PH2 PH2B VDD 0 chopper
XCHOPOUT  FOLD    FOLD    CASP    CASN    PO1 PO1B PO2 PO2B VDD 0 chopper
VFOLD     FOLD    0       {fold_level}

.option method=gear reltol=1e-4 vntol=1e-7 abstol=1e-11 cshunt=1e-15

.control
* Newton's method alone fails on this deck at ss, so every operating point
* comes from a transient that settles the bias lines' decoupling. The
* setting is cleared by each reset, so it is given again after each one.

* core source level, held phase 1
optran 0 0 0 0.1u 0.2m 0
op
let core_level = v(sinp)
echo "core_source_v = $&core_level"
let core_shift = v(sinp) - v(cm)
set core_shift = $&core_shift

* one gate's resistance at VREF and at that level, each phase
foreach phase 1 2
  if $phase = 2
    alterparam clock_low = 0
    alterparam clock_high = 0
  end
  alterparam ron_shift = 0
  reset
  optran 0 0 0 0.1u 0.2m 0
  op
  let ron = -1e-6/i(vroninp)
  echo "ron_phase{$phase}_vref_kohm = $&ron"
  alterparam ron_shift = $core_shift
  reset
  optran 0 0 0 0.1u 0.2m 0
  op
  let ron = -1e-6/i(vroninp)
  echo "ron_phase{$phase}_core_kohm = $&ron"
end

* Charge into the 1 kohm source from each edge up to the middle of the dead
* time, when the switches turning off are off and none is on yet. Positive
* when the chopper pushes charge into the source.
alterparam clock_low = 0
alterparam clock_high = 1
reset
optran 0 0 0 0.1u 0.2m 0
tran 0.1n 9u 0 1n
let half = v(vdd)[0]/2
meas tran off_rise_s when v(ph2)=$&half fall=1
meas tran on_rise_s when v(ph1)=$&half rise=1
meas tran off_fall_s when v(ph1)=$&half fall=1
meas tran on_fall_s when v(ph2)=$&half rise=1
let middle_rise = (off_rise_s + on_rise_s)/2
let middle_fall = (off_fall_s + on_fall_s)/2
meas tran drawn_rise_c integ i(vmeasp) from=0.99u to=$&middle_rise
meas tran drawn_fall_c integ i(vmeasp) from=4.99u to=$&middle_fall
let charge_rise_fc = -drawn_rise_c*1e15
let charge_fall_fc = -drawn_fall_c*1e15
echo "charge_rise_fc = $&charge_rise_fc"
echo "charge_fall_fc = $&charge_fall_fc"
.endc
.end
