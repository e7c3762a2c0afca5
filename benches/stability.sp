* ============================================================================
* stability.sp      Loop gains by Tian's method, choppers held
* ============================================================================
.include benches/fixture_probe.spice
.param chp=1u clock_low=1

* ----------------------------------------------------------------------------
* Shared sources
* ----------------------------------------------------------------------------
VDD       VDD     0       {vdd}
VREFSRC   VREFS   0       {vdd/2}
RREF      VREFS   VREF    1k
VCLK      CLKS    0       {vdd*clock_low}
RCLK      CLKS    CLK     1k
VCM       VINPS   0       {vdd/2}
VZERO     VINNS   VINPS   0

* ----------------------------------------------------------------------------
* One amplifier per Tian run
* ----------------------------------------------------------------------------
XFBV      VDD VREF CLK VINPS VINNS probed_amplifier vfbp=1 vfbn=-1
XFBI      VDD VREF CLK VINPS VINNS probed_amplifier ifbp=1 ifbn=-1
XFBCMV    VDD VREF CLK VINPS VINNS probed_amplifier vfbp=1 vfbn=1
XFBCMI    VDD VREF CLK VINPS VINNS probed_amplifier ifbp=1 ifbn=1
XSRVV     VDD VREF CLK VINPS VINNS probed_amplifier vsensep=1 vsensen=-1
XSRVI     VDD VREF CLK VINPS VINNS probed_amplifier isensep=1 isensen=-1
XOTACMV   VDD VREF CLK VINPS VINNS probed_amplifier vcm=1
XOTACMI   VDD VREF CLK VINPS VINNS probed_amplifier icm=1
XBUFPV    VDD VREF CLK VINPS VINNS probed_amplifier vbufp=1
XBUFPI    VDD VREF CLK VINPS VINNS probed_amplifier ibufp=1
XBUFNV    VDD VREF CLK VINPS VINNS probed_amplifier vbufn=1
XBUFNI    VDD VREF CLK VINPS VINNS probed_amplifier ibufn=1
XSRVCMV   VDD VREF CLK VINPS VINNS probed_amplifier vsrvcm=1
XSRVCMI   VDD VREF CLK VINPS VINNS probed_amplifier isrvcm=1

.option trtol=20 method=gear reltol=1e-4 vntol=1e-7 abstol=1e-11 cshunt=1e-15

.control
* The held operating point comes from a 1 ms transient, as in the ac bench,
* and one operating point serves all fourteen copies in each phase.
set wr_singlescale
set wr_vecnames
foreach phase 1 2
  if $phase = 2
    alterparam clock_low = 0
  end
  reset
  optran 0 0 0 0.5u 1m 0
  ac dec 20 0.01 10meg

  * pairs: half the difference, or half the sum for the common mode
  let side_a = (v(xfbv.tapp) - v(xfbv.tapn))/2
  let side_b = (v(xfbv.tapp_b) - v(xfbv.tapn_b))/2
  wrdata feedback_phase{$phase}_voltage.txt side_a side_b
  let probe = (i(v.xfbi.vloop_fbp) - i(v.xfbi.vloop_fbn))/2
  wrdata feedback_phase{$phase}_current.txt probe
  let side_a = (v(xfbcmv.tapp) + v(xfbcmv.tapn))/2
  let side_b = (v(xfbcmv.tapp_b) + v(xfbcmv.tapn_b))/2
  wrdata feedback_cm_phase{$phase}_voltage.txt side_a side_b
  let probe = (i(v.xfbcmi.vloop_fbp) + i(v.xfbcmi.vloop_fbn))/2
  wrdata feedback_cm_phase{$phase}_current.txt probe
  let side_a = (v(xsrvv.voutp) - v(xsrvv.voutn))/2
  let side_b = (v(xsrvv.sensep_b) - v(xsrvv.sensen_b))/2
  wrdata servo_phase{$phase}_voltage.txt side_a side_b
  let probe = (i(v.xsrvi.vloop_sensep) - i(v.xsrvi.vloop_sensen))/2
  wrdata servo_phase{$phase}_current.txt probe

  * single lines
  let side_a = v(xotacmv.outcm)
  let side_b = v(xotacmv.outcm_b)
  wrdata ota_cm_phase{$phase}_voltage.txt side_a side_b
  let probe = i(v.xotacmi.vloop_cm)
  wrdata ota_cm_phase{$phase}_current.txt probe
  let side_a = v(xbufpv.servop)
  let side_b = v(xbufpv.servop_b)
  wrdata buffer_p_phase{$phase}_voltage.txt side_a side_b
  let probe = i(v.xbufpi.vloop_bufp)
  wrdata buffer_p_phase{$phase}_current.txt probe
  let side_a = v(xbufnv.servon)
  let side_b = v(xbufnv.servon_b)
  wrdata buffer_n_phase{$phase}_voltage.txt side_a side_b
  let probe = i(v.xbufni.vloop_bufn)
  wrdata buffer_n_phase{$phase}_current.txt probe
  let side_a = v(xsrvcmv.servocm)
  let side_b = v(xsrvcmv.servocm_b)
  wrdata servo_cm_phase{$phase}_voltage.txt side_a side_b
  let probe = i(v.xsrvcmi.vloop_srvcm)
  wrdata servo_cm_phase{$phase}_current.txt probe
end
.endc
.end
