* ============================================================================
* jolt_lead.spice      Chopper-stabilised AC-coupled current-feedback amplifier
* ============================================================================

* ----------------------------------------------------------------------------
* Amplifier with every loop's break point brought out
* ----------------------------------------------------------------------------
* Each loop is broken at a net between two leaves, and the two ends are a
* pair of ports: the driven side first, then the input it feeds. jolt_lead
* joins each pair, and the stability bench puts its probes between them.
*   TAPP, TAPN     FEEDBACKP, FEEDBACKN   taps into the feedback chopper
*   OTAOUTP, OTAOUTN VOUTP, VOUTN         OTA into the divider, servo and pins
*   OUTCM          CMSENSE                divider midpoint into the CMFB
* The servo's pairs stand on their own port line.
*   VOUTP, VOUTN   SENSEP, SENSEN         pins into the servo
*   FOLLOWP, FOLLOWN RETURNP, RETURNN     transconductor followers' feedback
*   SERVOCM        SERVOLOAD              integrator CMFB into its loads
.subckt jolt_lead_loops VINP VINN VOUTP VOUTN VREF IBIAS CLK CHPP CHPN VDD VSS
+ TAPP FEEDBACKP TAPN FEEDBACKN OTAOUTP OTAOUTN OUTCM CMSENSE
+ SENSEP SENSEN FOLLOWP RETURNP FOLLOWN RETURNN SERVOCM SERVOLOAD

* ----------------------------------------------------------------------------
* Bias and clocks
* ----------------------------------------------------------------------------
XBIAS     IBIAS IBP_CORE IBN_CORE IBP_OTA IBN_OTA IBP_SERVO VDD VSS bias
XPHASE    CLK   PH1 PH1B PH2 PH2B PO1 PO1B PO2 PO2B VDD VSS phase_generator

* ----------------------------------------------------------------------------
* Signal path
* ----------------------------------------------------------------------------
XCHOPIN   VINP  VINN  INP   INN   PH1 PH1B PH2 PH2B VDD VSS chopper
XCHOPFB   FEEDBACKP FEEDBACKN FBP FBN PH1 PH1B PH2 PH2B VDD VSS chopper
XCORE     INP   INN   FBP   FBN   TAPP TAPN VOUTP VOUTN OUTCM FOLDP FOLDN
+         SINP  SINN  SCM   IBP_CORE IBN_CORE VDD VSS cfia_core
* The output chopper carries the cascode current, so it runs make before break.
XCHOPOUT  FOLDP FOLDN CASP  CASN  PO1 PO1B PO2 PO2B VDD VSS chopper
XOTA      FOLDP FOLDN CASP  CASN  OTAOUTP OTAOUTN CMSENSE VREF IBP_OTA IBN_OTA VDD VSS output_ota

* ----------------------------------------------------------------------------
* Servo
* ----------------------------------------------------------------------------
* The servo's current outputs are chopped straight into the input pair's
* degeneration nodes.
XSERVO    SENSEP SENSEN CHPP CHPN SERVOP SERVON VREF SERVOCM SERVOLOAD
+         FOLLOWP RETURNP FOLLOWN RETURNN IBP_SERVO VDD VSS servo
XCHOPSRV  SERVOP SERVON SINP SINN PH1 PH1B PH2 PH2B VDD VSS chopper
.ends jolt_lead_loops

* ----------------------------------------------------------------------------
* Top cell
* ----------------------------------------------------------------------------
* Every pair of break ports is one net here.
.subckt jolt_lead VINP VINN VOUTP VOUTN VREF IBIAS CLK CHPP CHPN VDD VSS
XLOOPS    VINP  VINN  VOUTP VOUTN VREF IBIAS CLK CHPP CHPN VDD VSS
+         TAPP  TAPP  TAPN  TAPN  VOUTP VOUTN OUTCM OUTCM
+         VOUTP VOUTN FOLLOWP FOLLOWP FOLLOWN FOLLOWN SERVOCM SERVOCM jolt_lead_loops
.ends jolt_lead
