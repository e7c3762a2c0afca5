* ============================================================================
* jolt_lead.spice      Chopper-stabilised AC-coupled current-feedback amplifier
* ============================================================================

.subckt jolt_lead VINP VINN VOUTP VOUTN VREF IBIAS CLK CHPP CHPN VDD VSS

* ----------------------------------------------------------------------------
* Bias and clocks
* ----------------------------------------------------------------------------
XBIAS     IBIAS IBP_CORE IBN_CORE IBP_OTA IBN_OTA IBP_SERVO VDD VSS bias
XPHASE    CLK   PH1 PH1B PH2 PH2B PO1 PO1B PO2 PO2B VDD VSS phase_generator

* ----------------------------------------------------------------------------
* Signal path
* ----------------------------------------------------------------------------
XCHOPIN   VINP  VINN  INP   INN   PH1 PH1B PH2 PH2B VDD VSS chopper
XCHOPFB   TAPP  TAPN  FBP   FBN   PH1 PH1B PH2 PH2B VDD VSS chopper
XCORE     INP   INN   FBP   FBN   TAPP TAPN VOUTP VOUTN OUTCM FOLDP FOLDN
+         SINP  SINN  SCM   IBP_CORE IBN_CORE VDD VSS cfia_core
* The output chopper carries the cascode current, so it runs make before break.
XCHOPOUT  FOLDP FOLDN CASP  CASN  PO1 PO1B PO2 PO2B VDD VSS chopper
XOTA      FOLDP FOLDN CASP  CASN  VOUTP VOUTN OUTCM VREF IBP_OTA IBN_OTA VDD VSS output_ota

* ----------------------------------------------------------------------------
* Servo
* ----------------------------------------------------------------------------
* The servo's current outputs are chopped straight into the input pair's
* degeneration nodes.
XSERVO    VOUTP VOUTN CHPP  CHPN  SERVOP SERVON VREF SERVOCM SERVOCM
+         FOLLOWP FOLLOWP FOLLOWN FOLLOWN IBP_SERVO VDD VSS servo
XCHOPSRV  SERVOP SERVON SINP SINN PH1 PH1B PH2 PH2B VDD VSS chopper
.ends jolt_lead
