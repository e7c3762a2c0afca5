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

All figures below come from the schematic view (no layout is drawn yet), simulated with junction areas and estimated wire loads, in one `signoff run signoff/jolt_lead.toml` of CI on 8 cores (1564 s including the unit tests). The following table gives each row of the specification with its figure at the three corners; the limits are the specification's.

| Row | Limit | tt | ss_3v0_0c | ff_3v6_70c | State |
|---|---|---|---|---|---|
| Gain at 100 Hz, held phases (dB) | 39.7 to 40.3 | 39.96 | 39.96 | 39.95 | met |
| Input noise at 20 kHz, 0 / 70 °C (nV/√Hz), an estimate from .noise | at most 90 | 68.0 / 78.3 | 69.9 / 80.7 | 66.4 / 76.0 | met; stretch (70) missed at 70 °C |
| Ripple at 20 kHz, 16 mismatch samples (mVpp) | at most 100 | 0.15 to 47.5 in 12 runs; 4 runs stop | mismatch runs at tt only | | pending |
| CMRR, 16 mismatch samples (dB) | at least 100 | 99.03 to 100.59 in 11 runs; 5 runs stop | mismatch runs at tt only | | missed, pending |
| Gain shift at ±50 mV offset (dB) | ±0.5 | run stops | +0.0014 / +0.0043 | −0.0001 / +0.0027 | pending |
| Supply current at 3.3 V, 27 °C, +50 mV offset (µA) | at most 26 | 25.42 | 25.18 | 25.70 | met |
| Whole-circuit gain, 2 mVpp 100 Hz tone (dB) | 39.5 to 40.5 | 39.96 | 39.96 | 39.95 | met |
| Smallest phase margin of the printed loops (deg) | at least 45 | 60.2 | 59.5 | 61.8 | met; the output CMFB and tap common-mode loops are not printed |
| Servo start-up from a 10 µs supply ramp (ms) | at most 2 | 0.46 | 0.46 | 0.45 | met |
| Model against transistors at 100 Hz (dB) | ±0.2 | | | | model not built |

Several whole-circuit transients stop in ngspice with "timestep too small" at a chopper edge or in their held start, so those runs give no figure; `doc/design_notes.md` section 5 describes the search so far. Every open item is listed in `signoff/pending`, and the verdict of this first circuit is SIGNOFF OPEN, not a sign-off.

## 4 Transient benches

Every chopped transient starts from the chopped amplifier's own settled point (`benches/settled_start.ngs`). The servo first settles on a 1 nF capacitor, for 3 ms with the clock held in phase 2 and then for 2.25 ms with it running, and the voltage it reaches is carried onto the 1 µF part. The measured run holds the clock in phase 2 for its first millisecond, with C_HP started that much off its target that this start brings it onto the running point, and its first window opens 1.1 ms after the clock starts. The cmrr bench prints `drift_uv`, the input-referred change that the first window's own slope gives over the 2.5 ms between the window centres. The project's rows `cmrr_drift` (every mismatch sample) and `cmrr_drift_nominal` (tt without mismatch) in `signoff/jolt_lead.toml` hold it within ±0.1 µV. `doc/design_notes.md` section 10 describes the method and the error that it removes.

Every deck sets `cshunt=1e-15`, a 1 fF capacitor from each node to ground, which is less than the wiring of any real net. It damps Newton's method at nodes that have almost no capacitance of their own while a transient starts from zero or a chopper switches, where the hv MOS models otherwise overflow to NaN and the run stops. @@FLOORTABLE@@

The fixture also carries a pulse source 1 ns behind the clock, loaded by a resistor only. ngspice now and then leaves out the breakpoint at the end of a clock edge, and without this source one time step then crosses the whole edge, which is where the runs of the first circuit stopped (`doc/design_notes.md` section 5).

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
