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
   injection resistors <- chopper (force) <- servo: class-AB buffers <- gm-C integrator on C_HP <- VOUTP,VOUTN
                      -> chopper (sense) -> buffer feedback inputs
CLK -> phase_generator -> PH1/PH2 (non-overlapping), PO1/PO2 (overlapping)      IBIAS -> bias -> every block
```

## 2 Pins

The top cell `jolt_lead` (`circuits/jolt_lead.spice`) has the following pins.

| Pin | Type | Description |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V, VSS is the substrate |
| VINP, VINN | input | electrodes, common mode at VREF |
| VOUTP, VOUTN | output | differential output, common mode at VREF |
| VREF | input | mid-supply reference (VDD/2), drives MOS gates only |
| IBIAS | input | 1.00 µA sunk from the bench's current source |
| CLK | input | 20 kHz clock, 0 to VDD, 50 % duty; held high it holds phase 1, held low phase 2 |
| CHPP, CHPN | analog | off-chip C_HP between the pins, 1 µF for 0.5 Hz |

## 3 Results

All figures below come from the schematic view (no layout is drawn yet), simulated with junction areas and estimated wire loads, in one run of `.ci/run` on a fresh clone of commit 0964818 with an empty HOME on 8 cores. `signoff run signoff/jolt_lead.toml` took 2206 s of it and the whole of CI 2268 s, above the 30-minute budget. The following table gives each row of the specification with its figure at the three corners; the limits are the specification's.

| Row | Limit | tt | ss_3v0_0c | ff_3v6_70c | State |
|---|---|---|---|---|---|
| Gain at 100 Hz, held phases (dB) | 39.7 to 40.3 | 39.96 | 39.96 | 39.95 | met |
| Input noise at 20 kHz, 0 / 70 °C (nV/√Hz), an estimate from .noise | at most 90 | 68.1 / 78.5 | 70.0 / 80.9 | 66.5 / 76.3 | met; stretch (70) missed at 70 °C |
| Ripple at 20 kHz, 16 mismatch samples (mVpp) | at most 100 | 0.16 to 47.4 | mismatch runs at tt only | | met |
| CMRR, 16 mismatch samples (dB) | at least 100 | 109.07 to 115.10 | mismatch runs at tt only | | met; stretch (110) missed in sample 16 |
| CMRR without mismatch (dB) | at least 100 | 112.19 | 107.51 | 112.90 | met |
| `drift_uv`, 16 samples / without mismatch (µV) | ±0.1 (project rows) | −0.0031 to +0.0044 / +0.0002 | +0.0007 without mismatch | +0.00004 without mismatch | met |
| Gain shift at ±50 mV offset (dB) | ±0.5 | +0.0020 / +0.0020 | +0.0027 / +0.0027 | +0.0011 / +0.0011 | met |
| Supply current at 3.3 V, 27 °C, +50 mV offset (µA) | at most 26 | 25.21 | 24.97 | 25.48 | met |
| Whole-circuit gain, 2 mVpp 100 Hz tone (dB) | 39.5 to 40.5 | 39.96 | 39.96 | 39.95 | met |
| Smallest phase margin of the printed loops (deg) | at least 45 | 61.2 | 60.5 | 62.8 | met; the output CMFB and tap common-mode loops are not printed |
| Servo start-up from a 10 µs supply ramp (ms) | at most 2 | 0.46 | 0.46 | 0.45 | met |
| Model against transistors at 100 Hz (dB) | ±0.2 | | | | model not built |

CI ran 47 transient benches of the whole circuit (ripple 16, cmrr 19, function 3, offset_tone 3, idd 3, startup 3), and every one ran to its end and gave its figures. The verdict of that run was SIGNOFF FAIL, for one reason only: the cmrr, cmrr_corners, cmrr_drift and supply_current rows, now met, still stood on the pending list, and signoff fails a pending row under which nothing fails. They have been taken off it, and CI of the next commit, 6140eca, on a fresh clone with an empty HOME, then ended SIGNOFF OPEN for both configurations, exit 0, in 2284 s, with every figure above unchanged. The folded-node excursion at the chopper edges is 57.3 to 99.7 mV over the corners (72.6 and 72.8 mV at tt), above the 50 mV target of the plan's review. Every open item is listed in `signoff/pending`, which CI prints; the verdict of this circuit is not a sign-off.

## 4 Transient benches

Every chopped transient starts from the chopped amplifier's own settled point (`benches/settled_start.ngs`). The servo first settles on the 1 nF part of C_HP, for 3 ms with the clock held in phase 2 and then for 2.25 ms with it running. The run stops there and checks that C_HP and the output have stopped moving. The other 999 nF (`benches/join.spice`), shorted until then, is set in series with a source at the settled voltage and joins the pins at 5.3 ms, so the same run goes on with 1 µF from the settled point. Tones and the common-mode step begin at the join or later, and every window opens 0.5 ms after it. The cmrr bench prints `drift_uv`, the input-referred change that the first window's own slope gives over the 2.5 ms between the window centres. The project's rows `cmrr_drift` (every mismatch sample) and `cmrr_drift_nominal` (tt without mismatch) in `signoff/jolt_lead.toml` hold it within ±0.1 µV. `doc/design_notes.md` section 10 describes the method and the error that it removes.

Every deck sets `cshunt=1e-15`, a 1 fF capacitor from each node to ground, which is less than the wiring of any real net. It damps Newton's method at nodes that have almost no capacitance of their own while a transient starts from zero or a chopper switches, where the hv MOS models otherwise overflow to NaN and the run stops. 

The following table compares every transient figure at tt without mismatch with the 1 fF floor and with a tenth of it, on the benches of commit e396dbc, which carried the settled voltage into a second run. The 1 fF column comes from the CI run of e396dbc, except ripple, whose CI rows run mismatch samples only, from `signoff sim signoff/jolt_lead.toml ripple --corner tt --samples 0` of the same commit; the 0.1 fF column comes from the same `signoff sim` of each bench on a copy of that commit with `cshunt=1e-16` in every deck. All are schematic figures.

| Figure at tt | 1 fF | 0.1 fF |
|---|---|---|
| cmrr, `cmrr_db` (dB) | 110.649 | 110.515 |
| cmrr, `drift_uv` (µV) | +0.0482 | +0.0463 |
| cmrr, `current_shift_na` (nA) | 0.1159 | 0.1163 |
| function, gain (dB) | 39.9597 | 39.9597 |
| function, folded-node excursion, both nodes (mV) | 72.64 / 72.72 | 73.73 / 73.81 |
| ripple, `ripple_mvpp` (mVpp) | 2.4·10⁻⁷ | 1.4·10⁻⁷ |
| ripple, folded-node excursion (mV) | 72.67 | 73.76 |
| offset_tone, gain shift at +50 / −50 mV (dB) | +0.002016 / +0.002001 | +0.002014 / +0.001995 |
| idd, supply current (µA) | 25.206 | 25.204 |
| startup, servo start-up (ms) | 0.45564 | 0.45557 |

The floor moves the folded-node excursion by 1.1 mV (1.5 %) and the CMRR figure by 0.13 dB, about 5 nV between the windows at the input, and every other figure by less than 0.1 %. The ripple figure without mismatch is below a nanovolt in both columns, which is numerical noise.

The fixture also carries pulse sources, loaded by resistors only, that put breakpoints inside every clock edge and every 5 ns from 20 to 115 ns after it, where the phase generator's delayed phases switch. Without them one time step now and then crosses a whole edge, Newton's method diverges and the hv MOS models return NaN, from which ngspice does not recover. This is where the runs of the first circuit stopped (`doc/design_notes.md` section 5).

## 5 Use

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`. Only a verdict of SIGNOFF PASS, the last line of `signoff run`, is signed off; SIGNOFF OPEN means that every failing item stands on the pending list, `signoff/pending`.

The main job, the whole circuit at the typical corner with a 2 mVpp 100 Hz tone:

    make function

The tests, the measurement scripts' unit tests and then `signoff run` on each configuration in `signoff/`:

    make test

One bench at one corner is `make bench BENCH=ripple CORNER=ss_3v0_0c`. The records kept outside CI are `make cmrr-zero-step` and `make held-points`.

## 6 Files

| Path | Contents |
|---|---|
| `circuits/` | one leaf subcircuit a file, and the top cell |
| `benches/` | ngspice decks, their shared fixture and scripts, and the Python measurements |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurements, their cases, and the planted fault |
| `doc/` | the design review and the design notes |
