* ============================================================================
* phase_generator.sp      Dead time and overlap into the chopper gates
* ============================================================================
* The lines carry the choppers of the top cell: input, feedback and servo on
* PH1/PH2, output on PO1/PO2. Each chopper's signal side sits near the
* level of its node in the core at tt, since its gate load follows it.
.include circuits/phase_generator.spice
.include circuits/chopper.spice
.param source_level={vdd/2+0.65} fold_level=0.92

* ----------------------------------------------------------------------------
* Supply and clock
* ----------------------------------------------------------------------------
VDD       VDD     0       {vdd}
VCLK      CLKS    0       pulse(0 {vdd} 1u 20n 20n 24.98u 50u)
RCLK      CLKS    CLK     1k

* ----------------------------------------------------------------------------
* Chopper signal levels
* ----------------------------------------------------------------------------
VCM       CM      0       {vdd/2}
RSRCP     CM      VINP    1k
RSRCN     CM      VINN    1k
VSOURCE   SOURCE  0       {source_level}
VFOLD     FOLD    0       {fold_level}

* ----------------------------------------------------------------------------
* Phase generator and its loads
* ----------------------------------------------------------------------------
XPHASE    CLK     PH1 PH1B PH2 PH2B PO1 PO1B PO2 PO2B VDD 0 phase_generator
XCHOPIN   VINP    VINN    INP     INN     PH1 PH1B PH2 PH2B VDD 0 chopper
XCHOPFB   CM      CM      FBP     FBN     PH1 PH1B PH2 PH2B VDD 0 chopper
XCHOPSRV  SOURCE  SOURCE  SINP    SINN    PH1 PH1B PH2 PH2B VDD 0 chopper
XCHOPOUT  FOLD    FOLD    CASP    CASN    PO1 PO1B PO2 PO2B VDD 0 chopper

.option method=gear reltol=1e-4 vntol=1e-7 abstol=1e-11 cshunt=1e-15

.control
* one rising clock edge at 1 us and one falling edge at 26 us
tran 0.1n 27u 0 1n
let half = v(vdd)[0]/2

* PH1/PH2 dead time, positive when neither line is above VDD/2
meas tran dead_rise_s trig v(ph2) val=$&half fall=1 targ v(ph1) val=$&half rise=1
meas tran dead_fall_s trig v(ph1) val=$&half fall=1 targ v(ph2) val=$&half rise=1

* PO1/PO2 overlap, positive when both lines are above VDD/2
meas tran overlap_rise_s trig v(po1) val=$&half rise=1 targ v(po2) val=$&half fall=1
meas tran overlap_fall_s trig v(po2) val=$&half rise=1 targ v(po1) val=$&half fall=1

let dead_rise_ns    = dead_rise_s*1e9
let dead_fall_ns    = dead_fall_s*1e9
let overlap_rise_ns = overlap_rise_s*1e9
let overlap_fall_ns = overlap_fall_s*1e9
echo "dead_rise_ns = $&dead_rise_ns"
echo "dead_fall_ns = $&dead_fall_ns"
echo "overlap_rise_ns = $&overlap_rise_ns"
echo "overlap_fall_ns = $&overlap_fall_ns"
.endc
.end
