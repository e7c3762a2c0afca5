* ============================================================================
* cfia_core.spice      Four-branch current-feedback core, active cascodes
* ============================================================================

.subckt cfia_core INP INN FBP FBN TAPP TAPN OUTP OUTN OUTCM IOUTP IOUTN
+ SA1 SB1 SCM IBP IBN VDD VSS

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* The cascode gate sits one resistor drop below the source diode, so each
* branch source keeps about 0.35 V and its drain is fixed to VDD.
XMPB    VBP   VBP   VDD   VDD   sg13_hv_pmos w=2.34u l=4u  as=0.8p  ad=0.8p  ps=5.4u pd=5.4u   ; reference and both M4 followers, 2.0 uA branches
XRC     VBP   IBP   VSS         rhigh        w=0.5u  l=426u b=0                                 ; 0.29 V shift at 0.25 uA
XWBIAS  IBP   VSS   cparasitic  c=20f
XMNB    IBN   IBN   VSS   VSS   sg13_hv_nmos w=1u    l=8u  as=0.34p ad=0.34p ps=2.7u pd=2.7u   ; follower sink reference

* ----------------------------------------------------------------------------
* Branch current sources
* ----------------------------------------------------------------------------
XMSA1   YA1   VBP   VDD   VDD   sg13_hv_pmos w=6u  l=4u  as=2.04p ad=2.04p ps=12.7u pd=12.7u   ; 0.3 V overdrive, low gm noise
XMCA1   SA1   IBP   YA1   VDD   sg13_hv_pmos w=20u l=2u  as=6.8p  ad=6.8p  ps=40.7u pd=40.7u   ; weak inversion, little headroom
XMSB1   YB1   VBP   VDD   VDD   sg13_hv_pmos w=6u  l=4u  as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMCB1   SB1   IBP   YB1   VDD   sg13_hv_pmos w=20u l=2u  as=6.8p  ad=6.8p  ps=40.7u pd=40.7u
XMSA4   YA4   VBP   VDD   VDD   sg13_hv_pmos w=6u  l=4u  as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMCA4   SA4   IBP   YA4   VDD   sg13_hv_pmos w=20u l=2u  as=6.8p  ad=6.8p  ps=40.7u pd=40.7u
XMSB4   YB4   VBP   VDD   VDD   sg13_hv_pmos w=6u  l=4u  as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMCB4   SB4   IBP   YB4   VDD   sg13_hv_pmos w=20u l=2u  as=6.8p  ad=6.8p  ps=40.7u pd=40.7u

* ----------------------------------------------------------------------------
* Input pair M1 and feedback pair M4
* ----------------------------------------------------------------------------
XM1A    DA1   INP   SA1   SA1   sg13_hv_pmos w=80u l=2u  as=27.2p ad=27.2p ps=160.7u pd=160.7u ; wide for gm, area for 1/f
XM1B    DB1   INN   SB1   SB1   sg13_hv_pmos w=80u l=2u  as=27.2p ad=27.2p ps=160.7u pd=160.7u
XM4A    DA4   FBP   SA4   SA4   sg13_hv_pmos w=80u l=2u  as=27.2p ad=27.2p ps=160.7u pd=160.7u
XM4B    DB4   FBN   SB4   SB4   sg13_hv_pmos w=80u l=2u  as=27.2p ad=27.2p ps=160.7u pd=160.7u

* ----------------------------------------------------------------------------
* Degeneration
* ----------------------------------------------------------------------------
XRS1A   SA1   SCM   VSS   rppd  w=2u l=153.8u b=0                                              ; Rs/2, midpoint is SCM
XRS1B   SCM   SB1   VSS   rppd  w=2u l=153.8u b=0
XRS4A   SA4   SMID4 VSS   rppd  w=2u l=153.8u b=0
XRS4B   SMID4 SB4   VSS   rppd  w=2u l=153.8u b=0

* ----------------------------------------------------------------------------
* Active cascodes
* ----------------------------------------------------------------------------
* Each follower copies a source onto its cascode gate, so every pair keeps
* Vsd = Vgs(follower) - Vsg(cascode) whatever the input, about 0.54 V on
* the input pair and 0.35 V on the feedback pair at tt. Under electrode
* offset the common-mode answer grows as the input pair's Vsd shrinks, so
* its followers are long and narrow.
XMFA1   VDD   SA1   GA1   VSS   sg13_hv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.7u pd=1.7u     ; long and narrow for a large Vgs
XMFB1   VDD   SB1   GB1   VSS   sg13_hv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.7u pd=1.7u
* The feedback pair's followers draw their current through the source
* diode. When the taps' common mode rises, their sinks take a little more
* and all four branch sources follow, which outweighs the cascoded sources'
* own loss and makes the tap common-mode path negative.
XMFA4   VBP   SA4   GA4   VSS   sg13_hv_nmos w=2u  l=4u  as=0.68p ad=0.68p ps=4.7u pd=4.7u     ; body effect sets the shift
XMFB4   VBP   SB4   GB4   VSS   sg13_hv_nmos w=2u  l=4u  as=0.68p ad=0.68p ps=4.7u pd=4.7u
XMKA1   GA1   IBN   VSS   VSS   sg13_hv_nmos w=1u  l=8u  as=0.34p ad=0.34p ps=2.7u pd=2.7u     ; 0.25 uA follower sink, the reference's own size
XMKB1   GB1   IBN   VSS   VSS   sg13_hv_nmos w=1u  l=8u  as=0.34p ad=0.34p ps=2.7u pd=2.7u
XMKA4   GA4   IBN   VSS   VSS   sg13_hv_nmos w=1u  l=8u  as=0.34p ad=0.34p ps=2.7u pd=2.7u
XMKB4   GB4   IBN   VSS   VSS   sg13_hv_nmos w=1u  l=8u  as=0.34p ad=0.34p ps=2.7u pd=2.7u
XMCASA1 IOUTP GA1   DA1   DA1   sg13_hv_pmos w=40u l=1u  as=13.6p ad=13.6p ps=80.7u pd=80.7u   ; own well, low Vsg
XMCASB1 IOUTN GB1   DB1   DB1   sg13_hv_pmos w=40u l=1u  as=13.6p ad=13.6p ps=80.7u pd=80.7u
XMCASA4 IOUTN GA4   DA4   DA4   sg13_hv_pmos w=40u l=1u  as=13.6p ad=13.6p ps=80.7u pd=80.7u   ; feedback crosses over
XMCASB4 IOUTP GB4   DB4   DB4   sg13_hv_pmos w=40u l=1u  as=13.6p ad=13.6p ps=80.7u pd=80.7u

* ----------------------------------------------------------------------------
* Feedback-pair clamps
* ----------------------------------------------------------------------------
* With the taps near VDD the feedback pair turns off. Each clamp then takes
* its branch current to the same folded node, so the folded nodes keep
* their current and the outputs cannot latch high. Bulk on VDD, it stays
* off until its source reaches the branch cascode's.
XMCLA4  IOUTN IBP   SA4   VDD   sg13_hv_pmos w=20u l=2u  as=6.8p  ad=6.8p  ps=40.7u pd=40.7u   ; twin of the branch cascode
XMCLB4  IOUTP IBP   SB4   VDD   sg13_hv_pmos w=20u l=2u  as=6.8p  ad=6.8p  ps=40.7u pd=40.7u

* ----------------------------------------------------------------------------
* Gain divider
* ----------------------------------------------------------------------------
* R2 is one instance of 99 unit areas; lengths allow for the two contacts.
XR2P    OUTP  TAPP  VSS   rppd  w=2u l=3807.4u b=0                                             ; 495 kohm
XR1P    TAPP  OUTCM VSS   rppd  w=2u l=38.19u  b=0                                             ; 5 kohm
XR1N    OUTCM TAPN  VSS   rppd  w=2u l=38.19u  b=0
XR2N    TAPN  OUTN  VSS   rppd  w=2u l=3807.4u b=0

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
XWIOUTP IOUTP VSS   cparasitic c=30f
XWIOUTN IOUTN VSS   cparasitic c=30f
XWTAPP  TAPP  VSS   cparasitic c=20f
XWTAPN  TAPN  VSS   cparasitic c=20f
XWSA1   SA1   VSS   cparasitic c=20f                                                          ; servo injection line
XWSB1   SB1   VSS   cparasitic c=20f
.ends cfia_core
