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
* ILOOP into the input side, all with no AC value until a run sets it.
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

* probes
VLOOP_TAPP      TAPP      FEEDBACKP  dc 0 ac 0
ILOOP_TAPP      0         FEEDBACKP  dc 0 ac 0
VLOOP_TAPN      TAPN      FEEDBACKN  dc 0 ac 0
ILOOP_TAPN      0         FEEDBACKN  dc 0 ac 0
VLOOP_OTAOUTP   OTAOUTP   VOUTP      dc 0 ac 0
ILOOP_OTAOUTP   0         VOUTP      dc 0 ac 0
VLOOP_OTAOUTN   OTAOUTN   VOUTN      dc 0 ac 0
ILOOP_OTAOUTN   0         VOUTN      dc 0 ac 0
VLOOP_OUTCM     OUTCM     CMSENSE    dc 0 ac 0
ILOOP_OUTCM     0         CMSENSE    dc 0 ac 0
VLOOP_SENSEP    VOUTP     SENSEP     dc 0 ac 0
ILOOP_SENSEP    0         SENSEP     dc 0 ac 0
VLOOP_SENSEN    VOUTN     SENSEN     dc 0 ac 0
ILOOP_SENSEN    0         SENSEN     dc 0 ac 0
VLOOP_FOLLOWP   FOLLOWP   RETURNP    dc 0 ac 0
ILOOP_FOLLOWP   0         RETURNP    dc 0 ac 0
VLOOP_FOLLOWN   FOLLOWN   RETURNN    dc 0 ac 0
ILOOP_FOLLOWN   0         RETURNN    dc 0 ac 0
VLOOP_SERVOCM   SERVOCM   SERVOLOAD  dc 0 ac 0
ILOOP_SERVOCM   0         SERVOLOAD  dc 0 ac 0

VDD       VDD     0       {vdd}
XAMPLIFIER VINP VINN VOUTP VOUTN VREF IBIAS CLK CHPP CHPN VDD 0
+          TAPP FEEDBACKP TAPN FEEDBACKN OTAOUTP OTAOUTN OUTCM CMSENSE
+          SENSEP SENSEN FOLLOWP RETURNP FOLLOWN RETURNN SERVOCM SERVOLOAD jolt_lead_loops

.option trtol=20 method=gear reltol=1e-4 vntol=1e-7 abstol=1e-11 cshunt=1e-15

.control
* Each loop takes two runs, a voltage injection and a current injection,
* each with its own operating point. Source stepping finds it at ff_3v6_70c,
* where a 1 ms transient operating point in 0.5 us steps fails in held
* phase 2; where source stepping fails, at tt and ss_3v0_0c, that transient
* operating point follows and succeeds. Gmin stepping fails at ss_3v0_0c
* and leaves a state from which the transient operating point fails too.
* Sixteen copies of the amplifier joined in one matrix, to share one
* operating point, took 52 minutes at tt and then failed.
set wr_singlescale
set wr_vecnames
foreach phase 1 2
  if $phase = 2
    alterparam clock_low = 0
  end

  * feedback
  reset
  alter @vloop_tapp[acmag] = 1
  alter @vloop_tapn[acmag] = 1
  alter @vloop_tapn[acphase] = 180
  optran 0 0 1 0.5u 1m 0
  ac dec 20 0.01 10meg
  let side_a = (v(tapp) - v(tapn))/2
  let side_b = (v(feedbackp) - v(feedbackn))/2
  wrdata feedback_phase{$phase}_voltage.txt side_a side_b
  reset
  alter @iloop_tapp[acmag] = 1
  alter @iloop_tapn[acmag] = 1
  alter @iloop_tapn[acphase] = 180
  optran 0 0 1 0.5u 1m 0
  ac dec 20 0.01 10meg
  let probe = (i(vloop_tapp) - i(vloop_tapn))/2
  wrdata feedback_phase{$phase}_current.txt probe

  * tap cm
  reset
  alter @vloop_tapp[acmag] = 1
  alter @vloop_tapn[acmag] = 1
  optran 0 0 1 0.5u 1m 0
  ac dec 20 0.01 10meg
  let side_a = (v(tapp) + v(tapn))/2
  let side_b = (v(feedbackp) + v(feedbackn))/2
  wrdata tap_cm_phase{$phase}_voltage.txt side_a side_b
  reset
  alter @iloop_tapp[acmag] = 1
  alter @iloop_tapn[acmag] = 1
  optran 0 0 1 0.5u 1m 0
  ac dec 20 0.01 10meg
  let probe = (i(vloop_tapp) + i(vloop_tapn))/2
  wrdata tap_cm_phase{$phase}_current.txt probe

  * output cm
  reset
  alter @vloop_otaoutp[acmag] = 1
  alter @vloop_otaoutn[acmag] = 1
  optran 0 0 1 0.5u 1m 0
  ac dec 20 0.01 10meg
  let side_a = (v(otaoutp) + v(otaoutn))/2
  let side_b = (v(voutp) + v(voutn))/2
  wrdata output_cm_phase{$phase}_voltage.txt side_a side_b
  reset
  alter @iloop_otaoutp[acmag] = 1
  alter @iloop_otaoutn[acmag] = 1
  optran 0 0 1 0.5u 1m 0
  ac dec 20 0.01 10meg
  let probe = (i(vloop_otaoutp) + i(vloop_otaoutn))/2
  wrdata output_cm_phase{$phase}_current.txt probe

  * cmfb
  reset
  alter @vloop_outcm[acmag] = 1
  optran 0 0 1 0.5u 1m 0
  ac dec 20 0.01 10meg
  let side_a = v(outcm)
  let side_b = v(cmsense)
  wrdata cmfb_phase{$phase}_voltage.txt side_a side_b
  reset
  alter @iloop_outcm[acmag] = 1
  optran 0 0 1 0.5u 1m 0
  ac dec 20 0.01 10meg
  let probe = i(vloop_outcm)
  wrdata cmfb_phase{$phase}_current.txt probe

  * servo
  reset
  alter @vloop_sensep[acmag] = 1
  alter @vloop_sensen[acmag] = 1
  alter @vloop_sensen[acphase] = 180
  optran 0 0 1 0.5u 1m 0
  ac dec 20 0.01 10meg
  let side_a = (v(voutp) - v(voutn))/2
  let side_b = (v(sensep) - v(sensen))/2
  wrdata servo_phase{$phase}_voltage.txt side_a side_b
  reset
  alter @iloop_sensep[acmag] = 1
  alter @iloop_sensen[acmag] = 1
  alter @iloop_sensen[acphase] = 180
  optran 0 0 1 0.5u 1m 0
  ac dec 20 0.01 10meg
  let probe = (i(vloop_sensep) - i(vloop_sensen))/2
  wrdata servo_phase{$phase}_current.txt probe

  * follower p
  reset
  alter @vloop_followp[acmag] = 1
  optran 0 0 1 0.5u 1m 0
  ac dec 20 0.01 10meg
  let side_a = v(followp)
  let side_b = v(returnp)
  wrdata follower_p_phase{$phase}_voltage.txt side_a side_b
  reset
  alter @iloop_followp[acmag] = 1
  optran 0 0 1 0.5u 1m 0
  ac dec 20 0.01 10meg
  let probe = i(vloop_followp)
  wrdata follower_p_phase{$phase}_current.txt probe

  * follower n
  reset
  alter @vloop_follown[acmag] = 1
  optran 0 0 1 0.5u 1m 0
  ac dec 20 0.01 10meg
  let side_a = v(follown)
  let side_b = v(returnn)
  wrdata follower_n_phase{$phase}_voltage.txt side_a side_b
  reset
  alter @iloop_follown[acmag] = 1
  optran 0 0 1 0.5u 1m 0
  ac dec 20 0.01 10meg
  let probe = i(vloop_follown)
  wrdata follower_n_phase{$phase}_current.txt probe

  * servo cm
  reset
  alter @vloop_servocm[acmag] = 1
  optran 0 0 1 0.5u 1m 0
  ac dec 20 0.01 10meg
  let side_a = v(servocm)
  let side_b = v(servoload)
  wrdata servo_cm_phase{$phase}_voltage.txt side_a side_b
  reset
  alter @iloop_servocm[acmag] = 1
  optran 0 0 1 0.5u 1m 0
  ac dec 20 0.01 10meg
  let probe = i(vloop_servocm)
  wrdata servo_cm_phase{$phase}_current.txt probe
end
.endc
.end
