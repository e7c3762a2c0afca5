* ============================================================================
* bias.spice         Quarter-current bias distribution
* ============================================================================
* The mirrors are plain long-channel units, and the gate lines are
* decoupled to filter the bench source.

.subckt bias IBIAS IBP_CORE IBN_CORE IBP_OTA IBN_OTA IBP_SERVO VDD VSS

* ----------------------------------------------------------------------------
* NMOS reference and sinks
* ----------------------------------------------------------------------------
XMNIN0    IBIAS     IBIAS VSS VSS sg13_hv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; four units for 1 uA
XMNIN1    IBIAS     IBIAS VSS VSS sg13_hv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNIN2    IBIAS     IBIAS VSS VSS sg13_hv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNIN3    IBIAS     IBIAS VSS VSS sg13_hv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNCORE   IBP_CORE  IBIAS VSS VSS sg13_hv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; one unit, long L for output resistance
XMNOTA    IBP_OTA   IBIAS VSS VSS sg13_hv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNSERVO  IBP_SERVO IBIAS VSS VSS sg13_hv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNPREF   PGATE     IBIAS VSS VSS sg13_hv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; feeds the PMOS reference

* ----------------------------------------------------------------------------
* PMOS reference and sources
* ----------------------------------------------------------------------------
XMPIN     PGATE     PGATE VDD VDD sg13_hv_pmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 0.25 uA diode
XMPCORE   IBN_CORE  PGATE VDD VDD sg13_hv_pmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; one unit each
XMPOTA    IBN_OTA   PGATE VDD VDD sg13_hv_pmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ----------------------------------------------------------------------------
* Gate-line decoupling
* ----------------------------------------------------------------------------
XCDECN    IBIAS     VSS   cap_cmim w=81.6u l=81.6u                                              ; 10 pF, also filters the bench source
XCDECP    PGATE     VDD   cap_cmim w=57.7u l=57.7u                                              ; 5 pF

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
XWIRE_IBP_CORE  IBP_CORE  VSS cparasitic c=50f
XWIRE_IBN_CORE  IBN_CORE  VSS cparasitic c=50f
XWIRE_IBP_OTA   IBP_OTA   VSS cparasitic c=50f
XWIRE_IBN_OTA   IBN_OTA   VSS cparasitic c=50f
XWIRE_IBP_SERVO IBP_SERVO VSS cparasitic c=50f
XWIRE_PGATE     PGATE     VSS cparasitic c=50f

.ends bias
