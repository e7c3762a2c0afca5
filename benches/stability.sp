* ============================================================================
* stability.sp      Loop gains by Tian's method, choppers held
* ============================================================================
.include circuits/jolt_lead.spice
.param chp=1u clock_low=1

* ----------------------------------------------------------------------------
* Amplifier with its probes
* ----------------------------------------------------------------------------
* jolt_lead_loops with a probe between each pair of break ports: a series
* source VLOOP from the driven side to the input side and a current source
* ILOOP into the input side. The bench places one copy per Tian run and sets
* the AC values by parameters, so that one operating point serves every run.
* Each copy has its own sources, bias, C_HP and loads. A shared reference
* line carried the current runs' large AC swings into the other copies
* through the CMFB's gate and put a false resonance near 1 MHz in every
* common-mode loop.
.subckt probed_amplifier VDD
+ v_tapp=0      i_tapp=0      v_tapn=0      i_tapn=0
+ v_otaoutp=0   i_otaoutp=0   v_otaoutn=0   i_otaoutn=0
+ v_outcm=0     i_outcm=0
+ v_sensep=0    i_sensep=0    v_sensen=0    i_sensen=0
+ v_followp=0   i_followp=0   v_follown=0   i_follown=0
+ v_servocm=0   i_servocm=0

* reference, clock and electrodes
VREFSRC   VREFS   0       {vdd/2}
RREF      VREFS   VREF    1k
VCLK      CLKS    0       {vdd*clock_low}
RCLK      CLKS    CLK     1k
VCM       VINPS   0       {vdd/2}
VZERO     VINNS   VINPS   0

* bench source output resistance and pin capacitance
IBIAS     VDD     IBIAS   1u
RBIAS     VDD     IBIAS   100meg
CBIAS     IBIAS   0       2p
CHP       CHPP    CHPN    {chp}
CPINP     CHPP    0       5p
CPINN     CHPN    0       5p
CLOADP    VOUTP   0       5p
CLOADN    VOUTN   0       5p
RSRCP     VINPS   VINP    1k
RSRCN     VINNS   VINN    1k

* amplifier loops
VLOOP_TAPP      TAPP     FEEDBACKP  dc 0 ac {v_tapp}
ILOOP_TAPP      0        FEEDBACKP  dc 0 ac {i_tapp}
VLOOP_TAPN      TAPN     FEEDBACKN  dc 0 ac {v_tapn}
ILOOP_TAPN      0        FEEDBACKN  dc 0 ac {i_tapn}
VLOOP_OTAOUTP   OTAOUTP  VOUTP      dc 0 ac {v_otaoutp}
ILOOP_OTAOUTP   0        VOUTP      dc 0 ac {i_otaoutp}
VLOOP_OTAOUTN   OTAOUTN  VOUTN      dc 0 ac {v_otaoutn}
ILOOP_OTAOUTN   0        VOUTN      dc 0 ac {i_otaoutn}
VLOOP_OUTCM     OUTCM    CMSENSE    dc 0 ac {v_outcm}
ILOOP_OUTCM     0        CMSENSE    dc 0 ac {i_outcm}

* servo loops
VLOOP_SENSEP    VOUTP    SENSEP     dc 0 ac {v_sensep}
ILOOP_SENSEP    0        SENSEP     dc 0 ac {i_sensep}
VLOOP_SENSEN    VOUTN    SENSEN     dc 0 ac {v_sensen}
ILOOP_SENSEN    0        SENSEN     dc 0 ac {i_sensen}
VLOOP_FOLLOWP   FOLLOWP  RETURNP    dc 0 ac {v_followp}
ILOOP_FOLLOWP   0        RETURNP    dc 0 ac {i_followp}
VLOOP_FOLLOWN   FOLLOWN  RETURNN    dc 0 ac {v_follown}
ILOOP_FOLLOWN   0        RETURNN    dc 0 ac {i_follown}
VLOOP_SERVOCM   SERVOCM  SERVOLOAD  dc 0 ac {v_servocm}
ILOOP_SERVOCM   0        SERVOLOAD  dc 0 ac {i_servocm}

XAMPLIFIER VINP VINN VOUTP VOUTN VREF IBIAS CLK CHPP CHPN VDD 0
+          TAPP FEEDBACKP TAPN FEEDBACKN OTAOUTP OTAOUTN OUTCM CMSENSE
+          SENSEP SENSEN FOLLOWP RETURNP FOLLOWN RETURNN SERVOCM SERVOLOAD jolt_lead_loops
.ends probed_amplifier

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------
VDD       VDD     0       {vdd}

* ----------------------------------------------------------------------------
* One amplifier per Tian run
* ----------------------------------------------------------------------------
* current-feedback loop, differential at the taps
XFEEDBACKV  VDD probed_amplifier v_tapp=1 v_tapn=-1
XFEEDBACKI  VDD probed_amplifier i_tapp=1 i_tapn=-1
* tap path alone, common mode at the taps, CMFB closed
XTAPCMV     VDD probed_amplifier v_tapp=1 v_tapn=1
XTAPCMI     VDD probed_amplifier i_tapp=1 i_tapn=1
* output common mode at the OTA, every path from the outputs open
XOUTPUTCMV  VDD probed_amplifier v_otaoutp=1 v_otaoutn=1
XOUTPUTCMI  VDD probed_amplifier i_otaoutp=1 i_otaoutn=1
* CMFB alone at its input, tap path closed
XCMFBV      VDD probed_amplifier v_outcm=1
XCMFBI      VDD probed_amplifier i_outcm=1
* servo loops
XSERVOV     VDD probed_amplifier v_sensep=1 v_sensen=-1
XSERVOI     VDD probed_amplifier i_sensep=1 i_sensen=-1
XFOLLOWPV   VDD probed_amplifier v_followp=1
XFOLLOWPI   VDD probed_amplifier i_followp=1
XFOLLOWNV   VDD probed_amplifier v_follown=1
XFOLLOWNI   VDD probed_amplifier i_follown=1
XSERVOCMV   VDD probed_amplifier v_servocm=1
XSERVOCMI   VDD probed_amplifier i_servocm=1

.option trtol=20 method=gear reltol=1e-4 vntol=1e-7 abstol=1e-11 cshunt=1e-15

.control
* The held operating point comes from a 1 ms transient, as in the ac bench,
* and one operating point serves all sixteen copies in each phase.
set wr_singlescale
set wr_vecnames
foreach phase 1 2
  if $phase = 2
    alterparam clock_low = 0
  end
  reset
  * Dynamic gmin stepping finds the held point of all sixteen copies in
  * about a tenth of the time that a 1 ms transient operating point takes
  * on the joined matrix; the transient operating point stays as the
  * fallback.
  optran 0 1 0 0.5u 1m 0
  ac dec 20 0.01 10meg

  * pairs: half the difference, or half the sum for the common mode
  let side_a = (v(xfeedbackv.tapp) - v(xfeedbackv.tapn))/2
  let side_b = (v(xfeedbackv.feedbackp) - v(xfeedbackv.feedbackn))/2
  wrdata feedback_phase{$phase}_voltage.txt side_a side_b
  let probe = (i(v.xfeedbacki.vloop_tapp) - i(v.xfeedbacki.vloop_tapn))/2
  wrdata feedback_phase{$phase}_current.txt probe
  let side_a = (v(xtapcmv.tapp) + v(xtapcmv.tapn))/2
  let side_b = (v(xtapcmv.feedbackp) + v(xtapcmv.feedbackn))/2
  wrdata tap_cm_phase{$phase}_voltage.txt side_a side_b
  let probe = (i(v.xtapcmi.vloop_tapp) + i(v.xtapcmi.vloop_tapn))/2
  wrdata tap_cm_phase{$phase}_current.txt probe
  let side_a = (v(xoutputcmv.otaoutp) + v(xoutputcmv.otaoutn))/2
  let side_b = (v(xoutputcmv.voutp) + v(xoutputcmv.voutn))/2
  wrdata output_cm_phase{$phase}_voltage.txt side_a side_b
  let probe = (i(v.xoutputcmi.vloop_otaoutp) + i(v.xoutputcmi.vloop_otaoutn))/2
  wrdata output_cm_phase{$phase}_current.txt probe
  let side_a = (v(xservov.voutp) - v(xservov.voutn))/2
  let side_b = (v(xservov.sensep) - v(xservov.sensen))/2
  wrdata servo_phase{$phase}_voltage.txt side_a side_b
  let probe = (i(v.xservoi.vloop_sensep) - i(v.xservoi.vloop_sensen))/2
  wrdata servo_phase{$phase}_current.txt probe

  * single lines
  let side_a = v(xcmfbv.outcm)
  let side_b = v(xcmfbv.cmsense)
  wrdata cmfb_phase{$phase}_voltage.txt side_a side_b
  let probe = i(v.xcmfbi.vloop_outcm)
  wrdata cmfb_phase{$phase}_current.txt probe
  let side_a = v(xfollowpv.followp)
  let side_b = v(xfollowpv.returnp)
  wrdata follower_p_phase{$phase}_voltage.txt side_a side_b
  let probe = i(v.xfollowpi.vloop_followp)
  wrdata follower_p_phase{$phase}_current.txt probe
  let side_a = v(xfollownv.follown)
  let side_b = v(xfollownv.returnn)
  wrdata follower_n_phase{$phase}_voltage.txt side_a side_b
  let probe = i(v.xfollowni.vloop_follown)
  wrdata follower_n_phase{$phase}_current.txt probe
  let side_a = v(xservocmv.servocm)
  let side_b = v(xservocmv.servoload)
  wrdata servo_cm_phase{$phase}_voltage.txt side_a side_b
  let probe = i(v.xservocmi.vloop_servocm)
  wrdata servo_cm_phase{$phase}_current.txt probe
end
.endc
.end
