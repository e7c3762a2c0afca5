* ============================================================================
* follower_loop.sp      Servo follower loop gain across its output range
* ============================================================================
* The servo leaf with its bias cell. The C_HP pins are ideal sources at
* VREF +- vchp/2, so follower P carries the resistor's current, 0 to
* 3.75 uA of either sign, and its loop is broken between its output and its
* feedback input. The outputs stand at the degeneration nodes' voltage.
.include circuits/jolt_lead.spice
.param vchp=0

* ----------------------------------------------------------------------------
* Supplies, bias and pins
* ----------------------------------------------------------------------------
VDD       VDD     0       {vdd}
IBIAS     VDD     IBIAS   1u
XBIAS     IBIAS   IBP_CORE IBN_CORE IBP_OTA IBN_OTA IBP_SERVO VDD 0 bias
VREF      VREF    0       {vdd/2}
VPINP     CHPP    0       {vdd/2+vchp/2}
VPINN     CHPN    0       {vdd/2-vchp/2}
VSERVOP   SERVOP  0       2.2
VSERVON   SERVON  0       2.2
VSENSEP   SENSEP  0       {vdd/2}
VSENSEN   SENSEN  0       {vdd/2}
* The pins are ideal, so the integrator's CMFB loop is open; its output
* sees a resistor and its loads a fixed gate, or the operating point fails.
VCMFB     CMFBIN  0       {vdd-0.9}
RCMFB     CMFBOUT 0       10meg

* ----------------------------------------------------------------------------
* Servo with the probe in follower P's loop
* ----------------------------------------------------------------------------
VLOOP     FOLLOWP RETURNP dc 0 ac 0
ILOOP     0       RETURNP dc 0 ac 0
XSERVO    SENSEP  SENSEN  CHPP    CHPN    SERVOP  SERVON  VREF    CMFBOUT CMFBIN
+         FOLLOWP RETURNP FOLLOWN FOLLOWN IBP_SERVO VDD   0       servo

.nodeset v(followp)={vdd/2+vchp/2} v(follown)={vdd/2-vchp/2}
.option reltol=1e-5 abstol=1e-13 method=gear

.control
* An operating point that ngspice fails to find leaves the followers off
* their pins, and the run stops there.
* Both followers see the same range mirrored, so follower P over both
* signs covers them. Idle is vchp = 0; 1 V is the end of the range.
set wr_singlescale
set wr_vecnames
foreach level 0 0.1 0.3 0.6 1.0 -0.1 -0.3 -0.6 -1.0
  alterparam vchp = $level
  reset
  op
  let error_p = abs(v(followp) - v(chpp))
  let error_n = abs(v(follown) - v(chpn))
  if error_p > 0.01 | error_n > 0.01
    echo "error: operating point at vchp = $level has the followers off their pins"
    quit 1
  end
  reset
  alter @vloop[acmag] = 1
  ac dec 40 1 10meg
  let side_a = v(followp)
  let side_b = v(returnp)
  wrdata follower_{$level}_phase1_voltage.txt side_a side_b
  reset
  alter @iloop[acmag] = 1
  ac dec 40 1 10meg
  let probe = i(vloop)
  wrdata follower_{$level}_phase1_current.txt probe
end
.endc
.end
