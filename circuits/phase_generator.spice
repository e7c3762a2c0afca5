* ============================================================================
* phase_generator.spice      Non-overlapping and overlapping chopper clocks
* ============================================================================
* Each phase is a NAND whose second input is the other phase, taken from
* its lagging line and delayed by a poly-resistor and MIM-capacitor RC.
* The NAND drives the leading line directly and one inverter the lagging
* one, so a pair switches within one inverter delay. The passive RC sets
* the dead time and the overlap, so these follow the 10 % resistor and
* capacitor corners more than the transistor corners. The RC charging
* current holds the lagging line about 0.1 V off its rail for the first
* 100 ns after each edge.

.subckt phase_generator CLK PH1 PH1B PH2 PH2B PO1 PO1B PO2 PO2B VDD VSS

* ============================================================================
* Clock input
* ============================================================================

* complementary clock
XN_clock_bar  clock_bar CLK       VSS       VSS       sg13_hv_nmos w=0.5u  l=0.45u  ng=1  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u ; small, 20 ns input edge limits shoot-through
XP_clock_bar  clock_bar CLK       VDD       VDD       sg13_hv_pmos w=1.2u  l=0.40u  ng=1  as=0.408p ad=0.408p ps=3.08u pd=3.08u ; threshold near mid-rail
XN_clock      clock     clock_bar VSS       VSS       sg13_hv_nmos w=0.5u  l=0.45u  ng=1  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u ; drives two NAND inputs only
XP_clock      clock     clock_bar VDD       VDD       sg13_hv_pmos w=1.2u  l=0.40u  ng=1  as=0.408p ad=0.408p ps=3.08u pd=3.08u ; balanced rise and fall

* ============================================================================
* Non-overlapping phases
* ============================================================================

* ----------------------------------------------------------------------------
* Phase 1
* ----------------------------------------------------------------------------

* PH1B = NAND(clock, ph2_done)
XN_ph1_late   PH1B      ph2_done  ph1_stack VSS       sg13_hv_nmos w=1.0u  l=0.45u  ng=1  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u ; delayed input near output, drives the line
XN_ph1_clock  ph1_stack clock     VSS       VSS       sg13_hv_nmos w=1.0u  l=0.45u  ng=1  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u ; series stack, drives the line
XP_ph1_late   PH1B      ph2_done  VDD       VDD       sg13_hv_pmos w=1.0u  l=0.40u  ng=1  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u ; line rise matched to fall
XP_ph1_clock  PH1B      clock     VDD       VDD       sg13_hv_pmos w=1.0u  l=0.40u  ng=1  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u ; line rise matched to fall

* PH1 line driver
XN_ph1_drive  PH1       PH1B      VSS       VSS       sg13_hv_nmos w=0.6u  l=0.45u  ng=1  as=0.204p ad=0.204p ps=1.88u pd=1.88u ; edge near 1.5 ns into 120 fF
XP_ph1_drive  PH1       PH1B      VDD       VDD       sg13_hv_pmos w=1.5u  l=0.40u  ng=1  as=0.51p  ad=0.51p  ps=3.68u pd=3.68u ; edge near 1.5 ns into 120 fF

* PH1 off delay
XR_ph1_delay  PH1       ph1_slow  VSS                 rppd         w=0.5u  l=192u   b=0                                 ; 100k, with 400 fF about 30 ns of dead time
XC_ph1_delay  ph1_slow  VSS                           cap_cmim     w=16.3u l=16.3u                                      ; 400 fF, large to keep the resistor short
XN_ph1_square ph1_done  ph1_slow  VSS       VSS       sg13_hv_nmos w=0.3u  l=1.0u   ng=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak and long, slow RC edge at its input
XP_ph1_square ph1_done  ph1_slow  VDD       VDD       sg13_hv_pmos w=0.6u  l=1.0u   ng=1  as=0.204p ad=0.204p ps=1.88u pd=1.88u ; weak and long, slow RC edge at its input

* ----------------------------------------------------------------------------
* Phase 2
* ----------------------------------------------------------------------------

* PH2B = NAND(clock_bar, ph1_done)
XN_ph2_late   PH2B      ph1_done  ph2_stack VSS       sg13_hv_nmos w=1.0u  l=0.45u  ng=1  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u ; delayed input near output, drives the line
XN_ph2_clock  ph2_stack clock_bar VSS       VSS       sg13_hv_nmos w=1.0u  l=0.45u  ng=1  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u ; series stack, drives the line
XP_ph2_late   PH2B      ph1_done  VDD       VDD       sg13_hv_pmos w=1.0u  l=0.40u  ng=1  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u ; line rise matched to fall
XP_ph2_clock  PH2B      clock_bar VDD       VDD       sg13_hv_pmos w=1.0u  l=0.40u  ng=1  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u ; line rise matched to fall

* PH2 line driver
XN_ph2_drive  PH2       PH2B      VSS       VSS       sg13_hv_nmos w=0.6u  l=0.45u  ng=1  as=0.204p ad=0.204p ps=1.88u pd=1.88u ; edge near 1.5 ns into 120 fF
XP_ph2_drive  PH2       PH2B      VDD       VDD       sg13_hv_pmos w=1.5u  l=0.40u  ng=1  as=0.51p  ad=0.51p  ps=3.68u pd=3.68u ; edge near 1.5 ns into 120 fF

* PH2 off delay
XR_ph2_delay  PH2       ph2_slow  VSS                 rppd         w=0.5u  l=192u   b=0                                 ; 100k, with 400 fF about 30 ns of dead time
XC_ph2_delay  ph2_slow  VSS                           cap_cmim     w=16.3u l=16.3u                                      ; 400 fF, large to keep the resistor short
XN_ph2_square ph2_done  ph2_slow  VSS       VSS       sg13_hv_nmos w=0.3u  l=1.0u   ng=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak and long, slow RC edge at its input
XP_ph2_square ph2_done  ph2_slow  VDD       VDD       sg13_hv_pmos w=0.6u  l=1.0u   ng=1  as=0.204p ad=0.204p ps=1.88u pd=1.88u ; weak and long, slow RC edge at its input

* ============================================================================
* Overlapping phases
* ============================================================================

* ----------------------------------------------------------------------------
* Phase 1
* ----------------------------------------------------------------------------

* PO1 = NAND(clock_bar, po2_made)
XN_po1_late   PO1       po2_made  po1_stack VSS       sg13_hv_nmos w=0.6u  l=0.45u  ng=1  as=0.204p ad=0.204p ps=1.88u pd=1.88u ; delayed input near output, one chopper load
XN_po1_clock  po1_stack clock_bar VSS       VSS       sg13_hv_nmos w=0.6u  l=0.45u  ng=1  as=0.204p ad=0.204p ps=1.88u pd=1.88u ; series stack, one chopper load
XP_po1_late   PO1       po2_made  VDD       VDD       sg13_hv_pmos w=0.6u  l=0.40u  ng=1  as=0.204p ad=0.204p ps=1.88u pd=1.88u ; edge near 2 ns into one chopper load
XP_po1_clock  PO1       clock_bar VDD       VDD       sg13_hv_pmos w=0.6u  l=0.40u  ng=1  as=0.204p ad=0.204p ps=1.88u pd=1.88u ; edge near 2 ns into one chopper load

* PO1B line driver
XN_po1_drive  PO1B      PO1       VSS       VSS       sg13_hv_nmos w=0.4u  l=0.45u  ng=1  as=0.136p ad=0.136p ps=1.48u pd=1.48u ; edge near 2 ns into one chopper load
XP_po1_drive  PO1B      PO1       VDD       VDD       sg13_hv_pmos w=1.0u  l=0.40u  ng=1  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u ; edge near 2 ns into one chopper load

* PO1 on delay
XR_po1_delay  PO1B      po1_slow  VSS                 rppd         w=0.5u  l=192u   b=0                                 ; 100k, with 400 fF about 30 ns of overlap
XC_po1_delay  po1_slow  VSS                           cap_cmim     w=16.3u l=16.3u                                      ; 400 fF, large to keep the resistor short
XN_po1_square po1_made  po1_slow  VSS       VSS       sg13_hv_nmos w=0.3u  l=1.0u   ng=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak and long, slow RC edge at its input
XP_po1_square po1_made  po1_slow  VDD       VDD       sg13_hv_pmos w=0.6u  l=1.0u   ng=1  as=0.204p ad=0.204p ps=1.88u pd=1.88u ; weak and long, slow RC edge at its input

* ----------------------------------------------------------------------------
* Phase 2
* ----------------------------------------------------------------------------

* PO2 = NAND(clock, po1_made)
XN_po2_late   PO2       po1_made  po2_stack VSS       sg13_hv_nmos w=0.6u  l=0.45u  ng=1  as=0.204p ad=0.204p ps=1.88u pd=1.88u ; delayed input near output, one chopper load
XN_po2_clock  po2_stack clock     VSS       VSS       sg13_hv_nmos w=0.6u  l=0.45u  ng=1  as=0.204p ad=0.204p ps=1.88u pd=1.88u ; series stack, one chopper load
XP_po2_late   PO2       po1_made  VDD       VDD       sg13_hv_pmos w=0.6u  l=0.40u  ng=1  as=0.204p ad=0.204p ps=1.88u pd=1.88u ; edge near 2 ns into one chopper load
XP_po2_clock  PO2       clock     VDD       VDD       sg13_hv_pmos w=0.6u  l=0.40u  ng=1  as=0.204p ad=0.204p ps=1.88u pd=1.88u ; edge near 2 ns into one chopper load

* PO2B line driver
XN_po2_drive  PO2B      PO2       VSS       VSS       sg13_hv_nmos w=0.4u  l=0.45u  ng=1  as=0.136p ad=0.136p ps=1.48u pd=1.48u ; edge near 2 ns into one chopper load
XP_po2_drive  PO2B      PO2       VDD       VDD       sg13_hv_pmos w=1.0u  l=0.40u  ng=1  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u ; edge near 2 ns into one chopper load

* PO2 on delay
XR_po2_delay  PO2B      po2_slow  VSS                 rppd         w=0.5u  l=192u   b=0                                 ; 100k, with 400 fF about 30 ns of overlap
XC_po2_delay  po2_slow  VSS                           cap_cmim     w=16.3u l=16.3u                                      ; 400 fF, large to keep the resistor short
XN_po2_square po2_made  po2_slow  VSS       VSS       sg13_hv_nmos w=0.3u  l=1.0u   ng=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak and long, slow RC edge at its input
XP_po2_square po2_made  po2_slow  VDD       VDD       sg13_hv_pmos w=0.6u  l=1.0u   ng=1  as=0.204p ad=0.204p ps=1.88u pd=1.88u ; weak and long, slow RC edge at its input

* ============================================================================
* Wire loads
* ============================================================================

* NAND stack midpoints
XWIRE_ph1_stack ph1_stack VSS cparasitic c=5f
XWIRE_ph2_stack ph2_stack VSS cparasitic c=5f
XWIRE_po1_stack po1_stack VSS cparasitic c=5f
XWIRE_po2_stack po2_stack VSS cparasitic c=5f

* outputs
XWIRE_ph1  PH1  VSS cparasitic c=30f
XWIRE_ph1b PH1B VSS cparasitic c=30f
XWIRE_ph2  PH2  VSS cparasitic c=30f
XWIRE_ph2b PH2B VSS cparasitic c=30f
XWIRE_po1  PO1  VSS cparasitic c=30f
XWIRE_po1b PO1B VSS cparasitic c=30f
XWIRE_po2  PO2  VSS cparasitic c=30f
XWIRE_po2b PO2B VSS cparasitic c=30f

.ends phase_generator
