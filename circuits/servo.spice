* ============================================================================
* servo.spice        gm-C integrator and class-AB current transconductor
* ============================================================================

* Three loops close through the top level: the integrator CMFB (CMFBOUT to
* CMFBIN) and the two followers (FOLLOWP to RETURNP, FOLLOWN to RETURNN).
* The top level joins each pair, and the stability bench breaks them there.
.subckt servo SENSEP SENSEN CHPP CHPN SERVOP SERVON VREF CMFBOUT CMFBIN
+ FOLLOWP RETURNP FOLLOWN RETURNN IBP VDD VSS

* ----------------------------------------------------------------------------
* Bias references
* ----------------------------------------------------------------------------
* IBP feeds a stack of two pmos diodes, and a copy of it a stack of two
* nmos diodes; the stack voltages are the translinear references of the
* followers' class-AB control. The nmos stack is fed from the pmos stack so
* that both come up together; with the nmos side late, the class-AB pair
* drove the nmos copies hard at power-up and they pulled the core's
* degeneration nodes to ground.

* pmos stack
XMBIAS_P_LOW       PBIAS      PBIAS      VDD        VDD  sg13_hv_pmos  w=100u    l=2u     as=34p      ad=34p      ps=200.68u   pd=200.68u   ; five times the output density, 0.1 uA idle
XMBIAS_P_HIGH      IBP        IBP        PBIAS      VDD  sg13_hv_pmos  w=40u     l=2u     as=13.6p    ad=13.6p    ps=80.68u    pd=80.68u    ; translinear twin of the pmos class-AB device

* nmos stack
XMSTACK_FEED       IBN        PBIAS      VDD        VDD  sg13_hv_pmos  w=50u     l=2u     as=17p      ad=17p      ps=100.68u   pd=100.68u   ; half the pmos stack current
XMBIAS_N_LOW       NBIAS      NBIAS      VSS        VSS  sg13_hv_nmos  w=10u     l=12u    as=3.4p     ad=3.4p     ps=20.68u    pd=20.68u    ; five times the output density, 0.1 uA idle
XMBIAS_N_HIGH      IBN        IBN        NBIAS      VSS  sg13_hv_nmos  w=1u      l=20u    as=0.34p    ad=0.34p    ps=2.68u     pd=2.68u     ; strong inversion, sets the nmos class-AB gate

* long-channel sink reference
* The integrator's tails need strong-inversion matching, so they get their
* own long diode fed from the pmos stack.
XMREF_FEED         NLONG      PBIAS      VDD        VDD  sg13_hv_pmos  w=40u     l=2u     as=13.6p    ad=13.6p    ps=80.68u    pd=80.68u    ; 0.1 uA copy of the pmos stack current
XMREF_DIODE        NLONG      NLONG      VSS        VSS  sg13_hv_nmos  w=4u      l=80u    as=1.36p    ad=1.36p    ps=8.68u     pd=8.68u     m=4 ; four sink units, long channel
XWIRE_NLONG        NLONG      VSS        cparasitic c=20f ; sink gate line across the cell

* output cascode gates
* The copies' cascode gates come from the long-channel reference, which is
* the last bias to rise at power-up, so the copies stay off until the
* followers have settled. Each gate is set for the copies at full current,
* where their headroom is least. The pmos gate sits one resistor drop
* below a diode at the cascode's full-current density, so each pmos copy
* keeps about that drop at 7.5 uA. The nmos stack puts a diode at the
* nmos cascode's full-current density on a long diode whose gate-source
* voltage exceeds the nmos copy's saturation voltage at 7.5 uA.
XMCASC_FEED        CASCFEED   NLONG      VSS        VSS  sg13_hv_nmos  w=4u      l=80u    as=1.36p    ad=1.36p    ps=8.68u     pd=8.68u     m=4 ; four sink units, 0.1 uA
XMCASC_DIODE       CASCDIODE  CASCDIODE  VDD        VDD  sg13_hv_pmos  w=2u      l=1u     as=0.68p    ad=0.68p    ps=4.68u     pd=4.68u     ; 50 nA/um, the cascode's density at 8 uA
XRCASC             CASCDIODE  CASCFEED   VSS        rppd w=0.5u l=8200u b=0 ; 0.43 V at 0.1 uA, rppd for its narrow spread
XMCASC_COPY        NCASC      CASCDIODE  VDD        VDD  sg13_hv_pmos  w=0.5u    l=1u     as=0.17p    ad=0.17p    ps=1.68u     pd=1.68u     ; 25 nA into the nmos stack
XMCASC_N_HIGH      NCASC      NCASC      NCASCMID   VSS  sg13_hv_nmos  w=0.5u    l=20u    as=0.17p    ad=0.17p    ps=1.68u     pd=1.68u     ; the nmos cascode's density at 8 uA
XMCASC_N_LOW       NCASCMID   NCASCMID   VSS        VSS  sg13_hv_nmos  w=0.5u    l=80u    as=0.17p    ad=0.17p    ps=1.68u     pd=1.68u     ; strong inversion, above the copy's saturation voltage
XWIRE_VCASP        CASCFEED   VSS        cparasitic c=20f ; cascode gate line
XWIRE_VCASN        NCASC      VSS        cparasitic c=20f ; cascode gate line

* ----------------------------------------------------------------------------
* Integrator
* ----------------------------------------------------------------------------
* input filter
* The core's output steps, fed straight to the pair, came out of it as a
* common-mode current on the C_HP pins, which the followers pass on to the
* degeneration nodes. With the pair saturated at the end of the range,
* that loop oscillated; the filter opens it far above the servo's corner.
XRSENSE_P          SENSEP     FILTEREDP  VSS  rppd w=0.5u l=1923u b=0 ; 1 Mohm, 16 kHz with its capacitor
XRSENSE_N          SENSEN     FILTEREDN  VSS  rppd w=0.5u l=1923u b=0 ; 1 Mohm
XCSENSE_P          FILTEREDP  VSS        cap_cmim w=81.6u l=81.6u ; 10 pF
XCSENSE_N          FILTEREDN  VSS        cap_cmim w=81.6u l=81.6u ; 10 pF

* input pair
XMINT_INPUT_P      CHPN       FILTEREDP  SOURCEP    VSS  sg13_hv_nmos  w=40u     l=10u    as=13.6p    ad=13.6p    ps=80.68u    pd=80.68u    ; weak inversion, low gate-source voltage
XMINT_INPUT_N      CHPP       FILTEREDN  SOURCEN    VSS  sg13_hv_nmos  w=40u     l=10u    as=13.6p    ad=13.6p    ps=80.68u    pd=80.68u    ; weak inversion, low gate-source voltage

* degeneration
XRINT_DEGEN_P      SOURCEP    DEGENMID   VSS  rppd w=0.5u l=6600u b=0 ; half of 1/Gm, 0.5 Hz with the 7.5 uS transconductor
XRINT_DEGEN_N      DEGENMID   SOURCEN    VSS  rppd w=0.5u l=6600u b=0 ; half of 1/Gm

* tail sinks
XMINT_TAIL_P       SOURCEP    NLONG      VSS        VSS  sg13_hv_nmos  w=4u      l=80u    as=1.36p    ad=1.36p    ps=8.68u     pd=8.68u     m=8 ; eight sink units, offset
XMINT_TAIL_N       SOURCEN    NLONG      VSS        VSS  sg13_hv_nmos  w=4u      l=80u    as=1.36p    ad=1.36p    ps=8.68u     pd=8.68u     m=8 ; eight sink units, offset

* self-cascoded loads
XMINT_LOAD_P       LOADMIDP   CMFBIN     VDD        VDD  sg13_hv_pmos  w=16u     l=20u    as=5.44p    ad=5.44p    ps=32.68u    pd=32.68u    ; long channel, offset
XMINT_CASC_P       CHPP       CMFBIN     LOADMIDP   VDD  sg13_hv_pmos  w=64u     l=2u     as=21.76p   ad=21.76p   ps=128.68u   pd=128.68u   ; wide, keeps the load saturated
XMINT_LOAD_N       LOADMIDN   CMFBIN     VDD        VDD  sg13_hv_pmos  w=16u     l=20u    as=5.44p    ad=5.44p    ps=32.68u    pd=32.68u    ; long channel, offset
XMINT_CASC_N       CHPN       CMFBIN     LOADMIDN   VDD  sg13_hv_pmos  w=64u     l=2u     as=21.76p   ad=21.76p   ps=128.68u   pd=128.68u   ; wide, keeps the load saturated

* ----------------------------------------------------------------------------
* Common-mode feedback
* ----------------------------------------------------------------------------
* Two long strong-inversion pairs compare each pin with VREF. Their odd
* large-signal curves cancel, so the null stays exact while the pins are
* up to 1 V apart.

* sense pairs
XMCM_SENSE_P       CMX        CHPP       CMTAILP    VSS  sg13_hv_nmos  w=0.5u    l=160u   as=0.17p    ad=0.17p    ps=1.68u     pd=1.68u     ; long, wide linear range
XMCM_REF_P         CMFBOUT    VREF       CMTAILP    VSS  sg13_hv_nmos  w=0.5u    l=160u   as=0.17p    ad=0.17p    ps=1.68u     pd=1.68u     ; long, wide linear range
XMCM_SENSE_N       CMX        CHPN       CMTAILN    VSS  sg13_hv_nmos  w=0.5u    l=160u   as=0.17p    ad=0.17p    ps=1.68u     pd=1.68u     ; long, wide linear range
XMCM_REF_N         CMFBOUT    VREF       CMTAILN    VSS  sg13_hv_nmos  w=0.5u    l=160u   as=0.17p    ad=0.17p    ps=1.68u     pd=1.68u     ; long, wide linear range

* tails
XMCM_TAIL_P        CMTAILP    NLONG      VSS        VSS  sg13_hv_nmos  w=4u      l=80u    as=1.36p    ad=1.36p    ps=8.68u     pd=8.68u     m=4 ; four sink units
XMCM_TAIL_N        CMTAILN    NLONG      VSS        VSS  sg13_hv_nmos  w=4u      l=80u    as=1.36p    ad=1.36p    ps=8.68u     pd=8.68u     m=4 ; four sink units

* mirror load
XMCM_DIODE         CMX        CMX        VDD        VDD  sg13_hv_pmos  w=8u      l=20u    as=2.72p    ad=2.72p    ps=16.68u    pd=16.68u    ; half-width twin of the integrator load
XMCM_MIRROR        CMFBOUT    CMX        VDD        VDD  sg13_hv_pmos  w=8u      l=20u    as=2.72p    ad=2.72p    ps=16.68u    pd=16.68u    ; matches the diode

* compensation
* Miller capacitors from the CMFB output to both pins; being equal they
* see only the common mode.
XCCM_P             CMFBIN     CHPP       cap_cmim w=52u l=52u ; dominant pole of the CMFB loop
XCCM_N             CMFBIN     CHPN       cap_cmim w=52u l=52u ; dominant pole of the CMFB loop

XWIRE_CMFBIN       CMFBIN     VSS        cparasitic c=20f ; gate line to both loads
XWIRE_VREF         VREF       VSS        cparasitic c=20f ; reference line

* ----------------------------------------------------------------------------
* Transconductor resistor
* ----------------------------------------------------------------------------
* The followers copy the pins onto its two ends, and its current, doubled
* by the output copies, is the injected current: 7.5 uS across C_HP.
XRGM               FOLLOWP    FOLLOWN    VSS  rppd w=1u l=1027u b=0 ; 267 kohm

* ----------------------------------------------------------------------------
* Follower P
* ----------------------------------------------------------------------------
* input pair
XMFOLP_INPUT_POS   GATEPP     CHPP       TAILP      VSS  sg13_hv_nmos  w=120u    l=80u    as=40.8p    ad=40.8p    ps=240.68u   pd=240.68u   ; large area, 1/f noise
XMFOLP_INPUT_NEG   DIODEP     RETURNP    TAILP      VSS  sg13_hv_nmos  w=120u    l=80u    as=40.8p    ad=40.8p    ps=240.68u   pd=240.68u   ; large area, 1/f noise

* self-cascoded tail
XMFOLP_TAIL        TAILMIDP   NLONG      VSS        VSS  sg13_hv_nmos  w=4u      l=80u    as=1.36p    ad=1.36p    ps=8.68u     pd=8.68u     m=12 ; twelve sink units
XMFOLP_TAIL_CASC   TAILP      NLONG      TAILMIDP   VSS  sg13_hv_nmos  w=60u     l=2u     as=20.4p    ad=20.4p    ps=120.68u   pd=120.68u   ; same density as the sink cascode

* self-cascoded mirror load
* The output side is wider by the class-AB branch current, which leaves
* through the floating pair to the sink below.
XMFOLP_LOAD_DIODE  LOADMIDDP  DIODEP     VDD        VDD  sg13_hv_pmos  w=56u     l=280u   as=19.04p   ad=19.04p   ps=112.68u   pd=112.68u   ; strong inversion, low referred noise
XMFOLP_LCASC_DIODE DIODEP     DIODEP     LOADMIDDP  VDD  sg13_hv_pmos  w=112u    l=2u     as=38.08p   ad=38.08p   ps=224.68u   pd=224.68u   ; wide, short: cascodes the load
XMFOLP_LOAD        LOADMIDOP  DIODEP     VDD        VDD  sg13_hv_pmos  w=65.378u l=280u   as=22.2285p ad=22.2285p ps=131.436u  pd=131.436u  ; diode width plus the class-AB branch
XMFOLP_LCASC       GATEPP     DIODEP     LOADMIDOP  VDD  sg13_hv_pmos  w=130.667u l=2u     as=44.4268p ad=44.4268p ps=262.014u  pd=262.014u  ; scaled with its load

* class-AB control
XMFOLP_AB_P        GATENP     IBP        GATEPP     VDD  sg13_hv_pmos  w=0.3u    l=2u     as=0.102p   ad=0.102p   ps=1.28u     pd=1.28u     ; sets the pmos idle current
* At 3.6 V this nmos sees about 2.6 V. Its avalanche current acts as a
* negative conductance on the pmos gate, so it is long and strongly
* inverted, which keeps that current below the node's own conductance.
XMFOLP_AB_N        GATEPP     IBN        GATENP     VSS  sg13_hv_nmos  w=0.3u    l=75u    as=0.102p   ad=0.102p   ps=1.28u     pd=1.28u     ; long: low avalanche gain at 3.6 V
XMFOLP_SINK        SINKMIDP   NLONG      VSS        VSS  sg13_hv_nmos  w=4u      l=80u    as=1.36p    ad=1.36p    ps=8.68u     pd=8.68u     ; one sink unit, tracks the tail
XMFOLP_SINK_CASC   GATENP     NLONG      SINKMIDP   VSS  sg13_hv_nmos  w=5u      l=2u     as=1.7p     ad=1.7p     ps=10.68u    pd=10.68u    ; wide, short: cascodes the sink unit

* output stage
XMFOLP_OUT_P       FOLLOWP    GATEPP     VDD        VDD  sg13_hv_pmos  w=40u     l=2u     as=13.6p    ad=13.6p    ps=80.68u    pd=80.68u    ; 3.75 uA into the resistor at full range
XMFOLP_OUT_N       FOLLOWP    GATENP     VSS        VSS  sg13_hv_nmos  w=8u      l=24u    as=2.72p    ad=2.72p    ps=16.68u    pd=16.68u    ; long for the nmos gate, area for 1/f

* compensation
* Above the zero the Miller branch is a resistor, and the loop flattens at
* about gm(input) x R; with the output sourcing microamps that plateau
* crossed unity again near 0.5 MHz. The direct capacitor rolls it off, and
* the zero resistor stays above 1/gm of the idle output stage.
XCFOLP_MILLER      FOLLOWP    ZEROP      cap_cmim w=137u l=137u ; Miller, keeps the loop below 20 kHz
XRFOLP_ZERO        ZEROP      GATEPP     VSS  rppd w=0.5u l=1351u b=0 ; 700 kohm, above 1/gm at idle
XCFOLP_DIRECT      FOLLOWP    GATEPP     cap_cmim w=57.7u l=57.7u ; 5 pF, rolls off the plateau
* The floating pair is a few megohms at its 10 nA; this capacitor ties
* the nmos gate to the pmos gate above the loop's crossover.
XCFOLP_GATES       GATEPP     GATENP     cap_cmim w=12u l=12u ; bypasses the floating pair

* output copies, twice the output stage
* Each copy is two fingers of its output device's own width, so that the
* pmos and nmos copies keep the ratio of two that cancels their common
* mode. With one double-width device the nmos copies gave 1.8 % more than
* twice and sank about 0.2 uA from the core's pair at +300 mV.
XMOUTP_SOURCE      SOURCEMIDP GATEPP     VDD        VDD  sg13_hv_pmos  w=80u     l=2u     as=27.2p    ad=27.2p    ps=160.68u   pd=160.68u   ng=2 ; two fingers of the pmos output device
XMOUTP_SOURCE_CASC SERVOP     CASCFEED   SOURCEMIDP VDD  sg13_hv_pmos  w=160u    l=1u     as=54.4p    ad=54.4p    ps=320.68u   pd=320.68u   ; weak inversion up to 7.5 uA
XMOUTP_SINK        SINKMIDOP  GATENP     VSS        VSS  sg13_hv_nmos  w=16u     l=24u    as=5.44p    ad=5.44p    ps=32.68u    pd=32.68u    ng=2 ; two fingers of the nmos output device
XMOUTP_SINK_CASC   SERVOP     NCASC      SINKMIDOP  VSS  sg13_hv_nmos  w=16u     l=2u     as=5.44p    ad=5.44p    ps=32.68u    pd=32.68u    ; cascodes the copy
* The servo chopper's dead time leaves the output open for tens of
* nanoseconds; this capacitor takes the charge and hands it on.
XCOUTP_HOLD        SERVOP     VSS        cap_cmim w=36u l=36u ; holds the output through the dead time

* ----------------------------------------------------------------------------
* Follower N
* ----------------------------------------------------------------------------
* input pair
XMFOLN_INPUT_POS   GATEPN     CHPN       TAILN      VSS  sg13_hv_nmos  w=120u    l=80u    as=40.8p    ad=40.8p    ps=240.68u   pd=240.68u   ; large area, 1/f noise
XMFOLN_INPUT_NEG   DIODEN     RETURNN    TAILN      VSS  sg13_hv_nmos  w=120u    l=80u    as=40.8p    ad=40.8p    ps=240.68u   pd=240.68u   ; large area, 1/f noise

* self-cascoded tail
XMFOLN_TAIL        TAILMIDN   NLONG      VSS        VSS  sg13_hv_nmos  w=4u      l=80u    as=1.36p    ad=1.36p    ps=8.68u     pd=8.68u     m=12 ; twelve sink units
XMFOLN_TAIL_CASC   TAILN      NLONG      TAILMIDN   VSS  sg13_hv_nmos  w=60u     l=2u     as=20.4p    ad=20.4p    ps=120.68u   pd=120.68u   ; same density as the sink cascode

* self-cascoded mirror load
XMFOLN_LOAD_DIODE  LOADMIDDN  DIODEN     VDD        VDD  sg13_hv_pmos  w=56u     l=280u   as=19.04p   ad=19.04p   ps=112.68u   pd=112.68u
XMFOLN_LCASC_DIODE DIODEN     DIODEN     LOADMIDDN  VDD  sg13_hv_pmos  w=112u    l=2u     as=38.08p   ad=38.08p   ps=224.68u   pd=224.68u
XMFOLN_LOAD        LOADMIDON  DIODEN     VDD        VDD  sg13_hv_pmos  w=65.378u l=280u   as=22.2285p ad=22.2285p ps=131.436u  pd=131.436u
XMFOLN_LCASC       GATEPN     DIODEN     LOADMIDON  VDD  sg13_hv_pmos  w=130.667u l=2u     as=44.4268p ad=44.4268p ps=262.014u  pd=262.014u

* class-AB control
XMFOLN_AB_P        GATENN     IBP        GATEPN     VDD  sg13_hv_pmos  w=0.3u    l=2u     as=0.102p   ad=0.102p   ps=1.28u     pd=1.28u
XMFOLN_AB_N        GATEPN     IBN        GATENN     VSS  sg13_hv_nmos  w=0.3u    l=75u    as=0.102p   ad=0.102p   ps=1.28u     pd=1.28u
XMFOLN_SINK        SINKMIDN   NLONG      VSS        VSS  sg13_hv_nmos  w=4u      l=80u    as=1.36p    ad=1.36p    ps=8.68u     pd=8.68u
XMFOLN_SINK_CASC   GATENN     NLONG      SINKMIDN   VSS  sg13_hv_nmos  w=5u      l=2u     as=1.7p     ad=1.7p     ps=10.68u    pd=10.68u

* output stage
XMFOLN_OUT_P       FOLLOWN    GATEPN     VDD        VDD  sg13_hv_pmos  w=40u     l=2u     as=13.6p    ad=13.6p    ps=80.68u    pd=80.68u
XMFOLN_OUT_N       FOLLOWN    GATENN     VSS        VSS  sg13_hv_nmos  w=8u      l=24u    as=2.72p    ad=2.72p    ps=16.68u    pd=16.68u

* compensation
XCFOLN_MILLER      FOLLOWN    ZERON      cap_cmim w=137u l=137u
XRFOLN_ZERO        ZERON      GATEPN     VSS  rppd w=0.5u l=1351u b=0
XCFOLN_DIRECT      FOLLOWN    GATEPN     cap_cmim w=57.7u l=57.7u
XCFOLN_GATES       GATEPN     GATENN     cap_cmim w=12u l=12u

* output copies
XMOUTN_SOURCE      SOURCEMIDN GATEPN     VDD        VDD  sg13_hv_pmos  w=80u     l=2u     as=27.2p    ad=27.2p    ps=160.68u   pd=160.68u   ng=2
XMOUTN_SOURCE_CASC SERVON     CASCFEED   SOURCEMIDN VDD  sg13_hv_pmos  w=160u    l=1u     as=54.4p    ad=54.4p    ps=320.68u   pd=320.68u
XMOUTN_SINK        SINKMIDON  GATENN     VSS        VSS  sg13_hv_nmos  w=16u     l=24u    as=5.44p    ad=5.44p    ps=32.68u    pd=32.68u    ng=2
XMOUTN_SINK_CASC   SERVON     NCASC      SINKMIDON  VSS  sg13_hv_nmos  w=16u     l=2u     as=5.44p    ad=5.44p    ps=32.68u    pd=32.68u
XCOUTN_HOLD        SERVON     VSS        cap_cmim w=36u l=36u

XWIRE_FOLLOWP      FOLLOWP    VSS        cparasitic c=20f ; resistor line
XWIRE_FOLLOWN      FOLLOWN    VSS        cparasitic c=20f ; resistor line

.ends servo
