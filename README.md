# jolt-lead

jolt-lead is a chopper-stabilised, AC-coupled current-feedback instrumentation amplifier for the ECG, EEG and EMG channels of a wearable monitor. It is built at transistor level in IHP SG13G2 with the 3.3 V sg13_hv MOS devices, for a 3.0 to 3.6 V supply from 0 to 70 °C. The gain is 100 (40 dB), a gm-C servo on an off-chip capacitor sets a 0.5 Hz high-pass, the closed-loop pole is near 1 kHz and the choppers run at 20 kHz. The input stage follows the active-cascode current-feedback amplifier of Yazicioglu et al. (A 60 µW 60 nV/√Hz Readout Front-End for Portable Biopotential Acquisition Systems, ISSCC 2007, paper 2.6, the description of its Figure 2.6.2): each input and feedback transistor has its source copied onto its drain, so its drain-source voltage, and with it the CMRR, stays fixed as the electrode offset moves.

## 1 Block diagram

The following diagram shows the signal flow through the six leaf cells in `circuits/`.

```
VINP,VINN -> chopper (input) -> cfia_core: M1 pair + Rs ---+--> folded nodes -> chopper (output, make before break)
                                 M4 pair + Rs <-- chopper   |        |                         |
                                 (feedback)  <- R2/R1 taps  |   output_ota: folding sinks, cascodes, Miller stage -> VOUTP,VOUTN
                                        ^                   |                                               |
                                        +--------- R2/R1 divider in cfia_core <-----------------------------+
   M1 sources SA1,SB1 <- chopper (servo) <- servo: class-AB transconductor, cascoded current outputs
                                                   <- gm-C integrator on C_HP <- VOUTP,VOUTN
CLK -> phase_generator -> PH1/PH2 (non-overlapping), PO1/PO2 (overlapping)      IBIAS -> bias -> every block
```

The servo's gm-C integrator, behind a 16 kHz low-pass at each input, holds the output's low-frequency part on C_HP. Its transconductor, two class-AB followers across a 267 kΩ resistor, turns the voltage on C_HP into a current at 7.62 µS, and its cascoded source and sink outputs inject that current, chopped, into the input pair's sources. It cancels up to ±300 mV of electrode offset.

## 2 Pins

The top cell `jolt_lead` (`circuits/jolt_lead.spice`) has the following pins.

| Pin | Type | Description |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V, VSS is the substrate |
| VINP, VINN | input | electrodes, common mode at VREF; CMRR figures are for 1 kΩ source resistance per electrode |
| VOUTP, VOUTN | output | differential output, common mode at VREF |
| VREF | input | mid-supply reference (VDD/2), drives MOS gates only |
| IBIAS | input | 1.00 µA sunk from the bench's current source |
| CLK | input | 20 kHz clock, 0 to VDD, 50 % duty; held high it holds phase 1, held low phase 2 |
| CHPP, CHPN | analog | off-chip C_HP between the pins, 1 µF for 0.5 Hz |

## 3 Results

All figures below come from the schematic view (no layout is drawn yet), simulated with junction areas and estimated wire loads, in one run of `.ci/run` on a fresh clone of commit 295d13e beside `../shared`, with an empty HOME, on this machine's 8 cores. The following table gives each row of the specification, and the project's own rows, with its figure at the three corners; the limits are the specification's, or the project's where the row says so. CMRR is measured with 1 kΩ in series with each electrode. It changes with the electrode source resistance, because the input chopper's common-mode-dependent charge injection flows through it: with 10 kΩ per electrode and no mismatch it falls from 112.48 to 104.86 dB at tt and rises from 107.43 to 119.83 dB at ss_3v0_0c, where its share and the core's have opposite signs (`signoff sim` of the cmrr bench with the fixture's source resistors changed for 10 kΩ, schematic, circuits of 295d13e; the 1 kΩ figures are CI's).

| Row | Limit | tt | ss_3v0_0c | ff_3v6_70c | State |
|---|---|---|---|---|---|
| Gain at 100 Hz, held phases (dB) | 39.7 to 40.3 | 39.96 | 39.96 | 39.94 | met |
| Input noise at 20 kHz, 0 / 70 °C (nV/√Hz), an estimate from .noise | at most 90 | 68.7 / 79.4 | 71.8 / 82.8 | 65.5 / 76.1 | met; stretch (70) missed at 70 °C and at ss_3v0_0c, 0 °C |
| Ripple at 20 kHz, `ripple_mvpp`, 16 mismatch samples (mVpp) | at most 100 | 1.43 to 19.86 | mismatch runs at tt only | | met |
| Ripple waveform, `ripple_pp_mv`, 16 mismatch samples (mV), project row `ripple_pp` | at most 100 | 2.12 to 28.38 | mismatch runs at tt only | | met |
| CMRR, 16 mismatch samples (dB) | at least 100 | 110.98 to 130.44 | mismatch runs at tt only | | met; stretch (110) met in all 16 samples |
| CMRR without mismatch (dB) | at least 100 | 112.48 | 107.43 | 109.00 | met |
| `drift_uv`, 16 samples / without mismatch (µV), project rows | ±0.1 | −0.0246 to −0.0116 / −0.0195 | −0.0098 without mismatch | −0.0085 without mismatch | met |
| Gain shift at +50 / −50 mV offset (dB) | ±0.5 | −0.0100 / −0.0100 | −0.0081 / −0.0081 | −0.0125 / −0.0126 | met |
| Supply current at 3.3 V, 27 °C, +50 mV offset (µA) | at most 26 | 24.65 | 24.38 | 24.98 | met |
| Whole-circuit gain, 2 mVpp 100 Hz tone (dB) | 39.5 to 40.5 | 39.95 | 39.96 | 39.94 | met |
| Smallest phase margin of all loops (deg) | at least 45 | 63.8 | 66.9 | 59.8 | met |
| Servo start-up from a 10 µs supply ramp (ms) | at most 2 | 0.55 | 0.55 | 0.54 | met |
| Output at ±300 mV of electrode offset, held (mV), project row `offset_range` | ±50 | ±0.70 | ±0.77 | ±0.73 | met |
| Gain at 100 Hz at ±300 mV of electrode offset, held phases (dB), project row `range_gain` | 39.7 to 40.3 | 39.90 | 39.91 | 39.86 | met |
| Servo followers' phase margin over their output range (deg), project row `follower_margin` | at least 45 | 80.4 | 79.3 | 83.6 | met |
| Model against transistors at 100 Hz (dB) | ±0.2 | | | | model not built |

The verdict was SIGNOFF OPEN for both configurations, exit 0: 17 of 18 items of `jolt_lead` and both planted faults passed, and the model's row stands on the pending list. The phase margins per loop, each the worst over every crossing of unity, are, at tt, ss_3v0_0c and ff_3v6_70c: current-feedback loop 91.0°, 91.2° and 90.9°; output common mode 110.8°, 99.2° and 123.2°; output CMFB 110.6°, 99.3° and 123.3°; tap common mode below unity at all three; servo 90.0°; followers 81.3°, 80.0° and 85.5°; integrator CMFB 63.8°, 66.9° and 59.8°.

CI ran 50 transient benches of the whole circuit (ripple 16, cmrr 19, function 3, offset_tone 3, idd 3, startup 3, offset_range 3), and every one ran to its end and gave its figures. The folded-node excursion at the chopper edges is 35.2 to 74.2 mV over the corners (52.6 mV at tt, 52.2 to 56.2 mV over the ripple samples), above the 50 mV target of the plan's review except at ss_3v0_0c. The held .ac gives a high-pass corner of 0.547 Hz at tt, 0.496 Hz at ss_3v0_0c and 0.603 Hz at ff_3v6_70c, and a closed-loop pole of 1102, 1001 and 1178 Hz. The servo's in-band noise, 80.2 nV/√Hz at 10 Hz at tt input-referred, is about four times the plan's budget of 20 nV/√Hz (`doc/design_review.rst` section 3).

The output OTA's change of design note 21, which keeps its folding sinks in saturation at every crossing, took CMRR without mismatch from 113.47 to 111.21 dB at tt and from 104.16 to 102.70 dB at ss_3v0_0c (CI of 636f680 and of d990255). CI runs the mismatch samples at tt alone. The same 16 samples give 102.79 to 110.65 dB at ss_3v0_0c (`make cmrr-slow`) and 102.22 to 105.20 dB at ss_3v0_0c taken to 70 °C (`make cmrr-slow-hot`), schematic, on the circuits of 295d13e, whose input pair's followers are long and narrow so that the input devices keep more drain-source voltage (`doc/design_notes.md` section 29); before that change sample 11 gave 99.47 dB at ss_3v0_0c and three samples fell below 100 dB at 70 °C. At tt, where the core's term had nearly cancelled the others, the same change took CMRR without mismatch from 136.53 to 112.48 dB; the 110 dB stretch goal is still met in all 16 tt samples. Every row is met. At ±300 mV of electrode offset the chopped amplifier used to fall into an oscillation while its servo slewed. Its cause was the servo's followers, whose loops crossed unity a second time near 0.5 MHz once their output carried current; their compensation was changed (`doc/design_notes.md` section 24, `doc/design_review.rst` R55), and the project row `follower_margin` now reads their loops across the output range. The chopped start from C_HP at zero on 1 nF reaches its point at ±300 mV at tt, ss_3v0_0c, ss_3v0_0c_bcs and ff_3v6_70c_wcs, within 5.22 mV, with the core's degeneration midpoint never below 1.966 V (`make overload-300mv`, schematic, circuits of 295d13e). The common-mode step at +300 mV gives 106.37 dB and an answer of 0.48 µV at the input at tt and 94.78 dB at ff_3v6_70c (`make cmrr-300mv`, schematic, circuits of 295d13e). No row holds CMRR at 300 mV; the core's conversion of the offset grows sixfold from 50 mV, and the servo's copies of design note 26 no longer cancel part of it (`doc/design_notes.md` sections 28 and 29). It stands on the pending list as `cm_step_300mv`. The followers' gain margin is 1.7 dB on their loop bench and 3.7 dB at idle in the whole circuit, which stands on the pending list as `follower_gain_margin`. Every open item is listed in `signoff/pending`, which CI prints; the verdict of this circuit is not a sign-off.

CI of 295d13e took 3099 s (51.6 minutes) on this machine, with nothing else running, and 22,039 s of user CPU time, both above the 30 minutes and the 12,100 s that the review of the settled starts set as the budget; CI of b851241 took 3501 s and its benches 24,579 s of run time, and CI of a33266d 1874 s and 13,638 s. The circuits are not the cause: run side by side after CI of b851241, one ripple run without mismatch at tt took 224 s on a33266d and 216 s on b851241, against 129 s on a33266d when its CI was made, so the machine then ran about 1.7 times slower than when a33266d's CI was made. The earlier runs and the cost of each bench are in `doc/design_notes.md` section 20. The time stands on the pending list as `ci_time`. Cheaper solver settings were tried and rejected because they move CMRR by several decibels (`doc/design_notes.md` section 20).

## 4 Transient benches

Every chopped transient starts from the chopped amplifier's own settled point (`benches/settled_start.ngs`). The servo first settles on the 1 nF part of C_HP with the clock held, in phase 2 to 4.5 ms and in phase 1 to 6.4 ms. The run then steps the C_HP pins, through a source in series with the capacitor, to the mean of the two held points, which lies within tens of microvolts of the chopped point, and the clock runs from 6.45 ms. At 7.8 ms the run stops and checks that C_HP and the output have stopped moving. The other 999 nF (`benches/join.spice`), shorted until then, is set in series with a source at the settled voltage and joins the pins at 7.85 ms, so the same run goes on with 1 µF from the settled point. Tones and the common-mode step begin at the join or later, every window opens 0.5 ms after the join, and the cmrr bench's second window opens 1 ms after the step, past the step's tail (`doc/design_notes.md` section 11). The cmrr bench prints `drift_uv`, the input-referred change that the first window's own slope gives over the 3 ms between the window centres. The project's rows `cmrr_drift` (every mismatch sample) and `cmrr_drift_nominal` (tt without mismatch) in `signoff/jolt_lead.toml` hold it within ±0.1 µV. `doc/design_notes.md` section 10 describes the method and the errors that it removes.

Every deck sets `cshunt=1e-15`, a 1 fF capacitor from each node to ground, which is less than the wiring of any real net. It damps Newton's method at nodes that have almost no capacitance of their own while a transient starts from zero or a chopper switches, where the hv MOS models otherwise overflow to NaN and the run stops. Every deck also sets `trtol=20`, which lets the time step grow further on ngspice's estimate of the truncation error than its default of 7, with Newton's tolerances unchanged (`reltol=1e-4`). The settled start limits the step to 2 µs.

The following table compares every transient figure at tt without mismatch with the decks' settings, with a tenth of the floor and with `trtol` at its default, for the first circuit, whose servo drove injection resistors from voltage buffers; the comparison was not repeated on the current-injection servo. The first column comes from the CI run of 731cf98, except ripple, whose CI rows run mismatch samples only, from `signoff sim signoff/jolt_lead.toml ripple --corner tt --samples 0` of the same commit; the other two come from the same `signoff sim` of each bench on copies of that commit with `cshunt=1e-16` or without `trtol=20` in every deck. All are schematic figures.

| Figure at tt | Decks: 1 fF, `trtol=20` | 0.1 fF | `trtol` 7 |
|---|---|---|---|
| cmrr, `cmrr_db` (dB) | 115.20 | 115.65 | 115.10 |
| cmrr, `drift_uv` (µV) | −0.0006 | −0.0003 | +0.00002 |
| cmrr, `current_shift_na` (nA) | 0.1223 | 0.1197 | 0.1209 |
| function, gain (dB) | 39.9596 | 39.9596 | 39.9596 |
| function, folded-node excursion, both nodes (mV) | 72.63 / 72.81 | 73.70 / 73.88 | 72.59 / 72.77 |
| ripple, `ripple_mvpp` (mVpp) | 2.5·10⁻⁷ | 3.1·10⁻⁷ | 1.0·10⁻⁷ |
| ripple, folded-node excursion (mV) | 72.72 | 73.80 | 72.68 |
| offset_tone, gain shift at +50 / −50 mV (dB) | +0.002011 / +0.002008 | +0.002013 / +0.002015 | +0.001997 / +0.001997 |
| idd, supply current (µA) | 25.206 | 25.204 | 25.206 |
| startup, servo start-up (ms) | 0.45559 | 0.45552 | 0.45559 |

The floor moves the folded-node excursion by 1.1 mV (1.5 %), the CMRR figure by 0.45 dB, which is 9 nV at the input on a step effect of 0.17 µV, and the current shift by 2 %. `trtol` at 7 moves CMRR by 0.10 dB (2 nV at the input), the current shift by 1.2 % and the excursion by 0.04 mV. `drift_uv` stays within 0.001 µV of zero in all three columns. The gain, the supply current and the start-up time move by less than 0.02 %, and the offset_tone gain shift by at most 0.000014 dB, under 2 ppm of gain. The ripple figure without mismatch is below a nanovolt in all three columns, which is numerical noise. On the current-injection servo only the cmrr bench was run again with `trtol` at 7 (tt without mismatch, `signoff sim` on a copy of c115c42, schematic): 112.78 dB and −0.0187 µV, against 113.47 dB and −0.0185 µV with the decks' settings. Settings that would run faster move CMRR by several decibels (`doc/design_notes.md` section 20).

The held benches (ac, noise, stability, offset_range) start from a transient operating point. The noise and ac benches take it in 0.4 µs steps, since 0.5 µs steps stopped at ff_3v6_70c and 0 °C once the output OTA's cascode bias changed, and at ff_3v6_70c in the ac run of the planted divider fault once the followers' compensation changed (`doc/design_notes.md` sections 21 and 25). The stability bench runs each of its sixteen injections on one amplifier from its own operating point (`doc/design_notes.md` section 17). The offset_range bench holds the clock in each phase and settles the servo on 1 nF at ±300 mV from C_HP charged to 3.5 times the offset, for 6 ms (`doc/design_notes.md` section 16). It then presets 1 µF at the settled voltage, takes a 2 ms transient operating point in 0.25 µs steps, checks that the output is within 50 mV of zero, and reads the 100 Hz gain (`doc/design_notes.md` section 26).

The fixture also carries pulse sources, loaded by resistors only, that put breakpoints every 5 ns through every clock edge and from 20 to 115 ns after it, where the phase generator's delayed phases switch, through the one edge of the held phase 1, and every microsecond through the first 0.4 ms of each start. Without them one time step now and then crosses a switching event, Newton's method diverges and the hv MOS models return NaN, from which ngspice does not recover. This is where the runs of the first circuit stopped (`doc/design_notes.md` sections 5 and 10).

## 5 Use

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`. Only a verdict of SIGNOFF PASS, the last line of `signoff run`, is signed off; SIGNOFF OPEN means that every failing item stands on the pending list, `signoff/pending`.

The main job, the whole circuit at the typical corner with a 2 mVpp 100 Hz tone:

    make function

The tests, the measurement scripts' unit tests and then `signoff run` on each configuration in `signoff/`:

    make test

One bench at one corner is `make bench BENCH=ripple CORNER=ss_3v0_0c`. The block benches in `benches/blocks/` print the figures of each leaf in its real load, for example `make bench BENCH=block_chopper`, and `make bench` takes them, with `held_points`, from `benches/blocks/crossings.toml`, outside CI. No row reads them. `make crossings` runs the block benches, the followers' loop bench, the start-up and the servo range at the crossed corners that file declares, one folder per run under `build/crossings/`. The other records kept outside CI are `make cmrr-zero-step`, `make cmrr-300mv` (the common-mode step on +300 mV of electrode offset, `doc/design_review.rst` section 5), `make cmrr-slow` and `make cmrr-slow-hot` (the cmrr row's 16 mismatch samples at ss_3v0_0c, and at ss_3v0_0c taken to 70 °C, in `build/cmrr-slow/` and `build/cmrr-slow-hot/`), `make overload-300mv` (chopped starts from C_HP at zero on 1 nF at ±300 mV, in `build/overload/CORNER/`) and `make held-points`.

## 6 Files

| Path | Contents |
|---|---|
| `circuits/` | one leaf subcircuit a file, and the top cell |
| `benches/` | ngspice decks, their shared fixture and scripts, and the Python measurements |
| `benches/blocks/` | one bench per leaf and the configuration of the crossed corners |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurements, their cases, and the planted faults |
| `doc/` | the design review and the design notes |
