# jolt-lead design notes

Each entry is a design failure met while building the circuit, with its cause and the fix now in the netlists or benches. Entries 1 to 11 belong to the first circuit, whose servo drove injection resistors from voltage buffers, and entries 12 on to the current-injection servo.

## 1 Outputs stuck high

The first held operating point of the core and the output OTA settled with both outputs at 3.26 V. With the outputs near VDD the taps lift the feedback pair's sources above the headroom of their branch sources, so the feedback pair carries almost no current. The folding sinks then pull the cascodes harder than the first-stage loads can supply, the first-stage outputs fall, and the output stage holds the outputs high. The output CMFB had a balanced pair, so a fully steered tail gave the loads only twice their idle current, less than the 3 µA needed to escape.

The CMFB pair is now ratioed 1:3 with a 2 µA tail. At balance the load mirror carries a quarter of the tail, and fully steered it gives the loads four times their idle current, which pulls the first stage up out of the state.

The CMFB only pulled the amplifier out once it was in the state, and every start from a supply ramp passed through it, because the outputs follow the ramp to VDD before the bias is up. A clamp on each of the feedback pair's sources now removes the state itself (section 9). With the taps at VDD the feedback pair is off, and each clamp, a twin of the branch cascode with its gate on the cascode line and its bulk on VDD, carries the branch current to the folded node that the feedback pair would have fed. In a sweep of the taps' common mode with the core alone, the folded nodes keep 8.24 µA up to VDD at ss_3v0_0c, where they fell to 4.03 µA before. In normal operation the clamp's source sits 0.32 V (ss_3v0_0c) to 0.93 V (ff_3v6_70c) below the cascode's source, and it carries no measurable current.

## 2 Held operating points did not converge

Newton's method, gmin stepping and source stepping all failed on the whole circuit, and ngspice then fell back on its transient operating point, whose default 10 µs run left the Miller and servo nodes unsettled. With a full set of node voltages from a transient as `.nodeset` the operating point converged, so the circuit itself was sound.

The held benches now take the operating point from a 1 ms transient (`optran 0 0 0 0.5u 1m 0`) that starts from zero. Two traps were met on the way. A Newton step ahead of the transient (`optran 1 ...`) leaves a state from which the transient does not converge at 0 °C, and `reset` clears the optran setting, so it is given again after every reset. Each held bench also checks the output common mode and differential voltage of its operating point and stops with an error if either is off.

## 3 Narrow bias diodes

The core's branch sources carried 1.79 µA instead of 2 µA, and the folding sinks 4.0 µA instead of 5 µA. Both reference diodes were narrow scaled copies (0.75 µm and 1 µm wide) of wide output devices, and the narrow-width effect of the HV devices changed their current density. The widths were corrected to 0.66 µm and 0.7 µm, which gives 2.0 µA and 5.0 µA within 2 % at all three corners.

## 4 Servo buffers at the rail

With the first servo draft the held operating point put both buffers at VDD and the core's sources at 3.1 V. The buffers' NMOS input pairs had no headroom at the 0.7 V that the capacitor pins held before the CMFB had pulled them up, and the injection resistors then drove the core's sources up, which lifted SCM and with it the CMFB's reference. The servo now starts correctly from zero at every corner (its inputs and its CMFB range were reworked), and the held and start-up runs show the common mode of the capacitor pins settle on SCM.

## 5 Transient stops at clock edges

Transients of the whole circuit stopped with "timestep too small" at a clock edge, at times from 0.28 ms to 5.5 ms depending on the run, and ngspice named the first node of the netlist (IBIAS, or VREF once IBIAS was decoupled). Tolerances, the integration method, KLU, shorter steps, ideal resistors, another bias topology and decoupled bias lines each moved the failing edge without removing it. A capacitance floor on every node (`cshunt`) of 100 fF made most runs finish, but 4 of 16 ripple runs, 5 of 16 cmrr runs and the offset_tone run at tt still stopped in the first CI run.

The search used the offset_tone deck at tt, whose -50 mV run stopped at 0.35 ms, the start of a rising clock edge, in every repeat of the same deck (also with glibc's `MALLOC_PERTURB_` set, so it is not a memory fault). With `set ngdebug` ngspice reported the node as NaN at every attempted step, from 50 ns down to 6·10⁻¹⁹ s, and the node it names is only the first one that its convergence test reads. A debugging shim loaded ahead of the kit's OSDI libraries (not part of the project) then printed every device evaluation whose terminals left the rails or whose currents were NaN. The first one came 50 ns after the start of the edge. That step is a tenth of the 0.5 µs maximum step, which is what ngspice takes after a breakpoint when the next breakpoint is far away: the breakpoint at the end of the 20 ns edge was missing from its list at this edge, so the step crossed the whole edge in one Newton solve. In that solve the phase generator's input inverter output went to -23.6 V, the servo chopper and buffer nodes to +46 V, and the hv MOS models (PSP 103 compiled by OpenVAF, which applies no voltage limiting) returned NaN. No smaller step converged after that, which fits a retry that starts from the NaN iterate.

The fault is therefore in the step across an unresolved clock edge, not in a node without capacitance. A floor only made Newton more nearly linear, so the divergence became rarer. The fixture now has a second pulse source, 1 ns behind the clock and loaded by a resistor only, whose own breakpoints lie inside every clock edge, so a lost breakpoint of the clock limits the next step to 0.1 ns. With it the failing deck runs to its end with a 100 fF floor, with 10 fF and with none, and the 100 fF floor was taken out of every deck. The following table gives the offset_tone figures of the three runs (tt, schematic, the bench's deck run by hand with the floor changed).

| Floor | gain_shift_db at +50 mV | gain_shift_db at -50 mV | CPU time |
|---|---|---|---|
| 100 fF | 0.000882 | 0.003717 | 618 s |
| 10 fF | 0.000877 | 0.003659 | 731 s |
| none | 0.000856 | 0.003644 | 753 s |

The same divergence remained in two other places once the edges were covered, both in mismatch samples with no floor at all. Starts from zero (ngspice's transient operating point, `optran`, with 0.5 µs steps) stopped in 3 of 16 ripple samples and in 2 of 10 cmrr samples at tt, with the phase generator's output lines at ±115 V in the first diverging iteration. In one cmrr sample the servo buffers' self-cascode midpoints (the loads' and tails' inner nodes) reached 65 V to 237 V in the iteration after a chopper edge, about 46 ns after the clock. Every start from zero now runs 0.2 ms in short fixed steps, the rest of the settling is done with the clock held, which costs little, and every deck keeps a 1 fF floor (`cshunt=1e-15`), less than the wiring of any real net.

The step of those starts took three attempts, which the following table records. Each row gives the runs of the whole-circuit CI that stopped, or the five runs that had stopped in the second attempt, run again alone with the changed start (schematic, 1 fF floor).

| Start from zero | Runs | Stopped or ended |
|---|---|---|
| 0.5 µs steps, no floor | 16 ripple and 10 cmrr samples at tt | 3 ripple and 2 cmrr samples, in the start |
| 0.05 µs steps, 1 fF floor | all 47 transient benches of CI, cmrr windows 1.1 ms after the clock starts | 5 in a start: cmrr sample 13, idd at all three corners and offset_tone at tt |
| 0.05 µs steps and a 0.1 ms supply ramp | the idd and offset_tone runs above | idd and offset_tone at tt at 3.875 ms, in a falling clock edge of the 1 nF settling run; idd at ff_3v6_70c ended by the held-point check (64.6 mV) |
| 0.02 µs steps, now in the decks | the five runs above, then CI of e396dbc | none in a start; in CI the idd run at ss_3v0_0c at 3.42505 ms, 50 ns into a falling clock edge of the settling run |

The stop at 3.42505 ms (idd at ss_3v0_0c, 3.3 V, 27 °C) repeats exactly, which made it the case for a second search. A shim loaded ahead of the kit's OSDI libraries (outside the project) wrapped each model's evaluation, recorded the instance whenever the evaluation raised a floating-point exception, and copied the solution vector at the start of every Newton iteration. Nothing raised an exception in the first 12.36 million evaluations. The last accepted point was 48.9 ns after the falling clock edge, with every node within its rails, while the phase generator's delayed lines (ph1_done, po2_made) were leaving ground on their RC edges. The next step, 7.4 ns long, crossed their switching. In its second iteration ph1_done and po2_made stood at 2.6 to 2.7 V, the overlapping line PO1 at -3.3 V and the servo chopper's output node SINN at 14.2 V. The iteration after that put the internal source of a servo chopper switch at 199 V, and 38 iterations later the iterates had grown to 1.6·10⁹ V in the servo buffers, the servo and sense choppers and the phase generator's drivers, and every model returned NaN. ngspice then cut the step eight-fold each time down to 6·10⁻¹⁹ s, each try starting from the NaN iterate.

So the cause is the same as at the clock edges: one Newton solve across a switching event with a step far longer than the event, in models without voltage limiting, and no recovery once NaN is in the iterate. Here the event is not a source edge but the switching of the phase generator's delayed phases, which the phase generator alone with its line loads puts 43 to 60 ns after the clock edge over the three corners, and no breakpoint was there. The fixture now has five more pulse sources in series, loaded by a resistor, whose corners put a breakpoint every 5 ns from 20 to 115 ns after each clock edge while the clock runs. After each breakpoint ngspice takes a step of at most a tenth of the gap, and the steps grow to about 2 ns before the next one, so no step crosses those edges whole. They cost little, because ngspice had cut its steps short after the event anyway. A first version, one repeating PWL source, ran the stopped deck (run by hand, schematic) to its end in 6.1 min, against 6.0 min for the same deck with a 10 fF floor and no breakpoints, but ngspice left out some of its breakpoints after each repeat, so the decks use the pulse sources. With them the idd run at ss_3v0_0c runs to its end (24.97 µA on the schematic, CI run of 0964818).

The NAND stack midpoints of the phase generator keep their 5 fF of estimated wire, and the bias cell keeps its 10 pF and 5 pF of gate-line decoupling, which were added during the first search and now only filter the bench source.

## 6 Probes inside the leaves

The first servo had zero-valued probe sources inside the cell. They were taken out, because no ideal source may sit inside a block. The integrator's CMFB loop is brought out to two ports (CMFBOUT, CMFBIN). The stability bench first repeated the top level in a copy of its own with the probed nets renamed, and nothing checked that the copy agreed with `jolt_lead`. Now `circuits/jolt_lead.spice` holds `jolt_lead_loops`, which has every instance and brings out each loop's break point, at a net between two leaves, as a pair of ports. `jolt_lead` is one instance of it with each pair joined, and the stability bench puts its probes between the pairs of the same subcircuit.

## 7 Start-up surge of servo common-mode current

From a supply ramp the outputs first sat at VDD for about 130 µs, until the CMFB had pulled the first stage up. Meanwhile the integrator's common mode ran above SCM, the buffers followed, and more than the 1 µA cascode margin of common-mode current entered the folded nodes. Both folded nodes then rose to the core's sources, the core lost its gain, and the servo's common-mode loop, positive through the injection resistors, ran SCM up to 3.1 V for 0.3 ms. A PMOS clamp from each folded node, with its gate on the cascode bias stack's lower diode, now holds the folded nodes below about 1.6 V, and SCM stays within 0.1 V of its final value. In normal operation the clamps sit 0.3 V below threshold.

## 8 Noise at ss_3v0_0c and 70 °C

The first whole circuit gave 90.1 nV/√Hz at ss_3v0_0c and 70 °C, above the 90 nV/√Hz limit. The largest new terms were the servo buffers, whose 21 kHz loop passed their input-stage noise to the injection nodes at the chopping frequency (about 45 nV/√Hz for the pair). Three times the buffers' Miller capacitance puts their loop near 7 kHz, and 0.7 V of sink degeneration instead of 0.5 V lowers the folding sinks' term. The figure is now 80.7 nV/√Hz there.

## 9 Common-mode loops

The output CMFB senses the gain divider's midpoint, and the taps feed the feedback pair, whose cascoded branch sources lose a little current as their drains rise with the taps. The second path was positive. With the CMFB closed its return ratio was 1.45·10⁻⁶ at tt, 1.90·10⁻⁶ at ss_3v0_0c and 3.66·10⁻⁶ at ff_3v6_70c, and with the CMFB open it was 3.6 to 5.8, which let the CMFB break start near 180° (stability bench at the OTA outputs, the taps and the divider midpoint, held phase 1, decks built by hand from the bench, schematic). In a sweep of the taps' common mode with the core alone, the folded nodes' current fell by 0.032 nS at tt.

The feedback pair's followers now draw their 1 µA through the branch-source diode, which is 3.9 µm wide in place of 0.66 µm so that the branches keep 2.0 µA. When the taps rise, the followers' sinks take a little more current and all four branch sources follow, so the folded nodes' current rises by 55 to 68 nS, far more than the cascoded sources lose, and the tap path is negative. The branch currents are 2.054 to 2.068 µA over the three corners, against 2.016 to 2.113 µA before, and the supply current is unchanged (held operating points run by hand). The clamps of section 1 remove the latch that the path could still reach at the rail.

The stability bench breaks three common-mode loops. The following table lists them with their figures from `signoff sim signoff/jolt_lead.toml stability` at each corner, on the schematic.

| Loop | Break | tt | ss_3v0_0c | ff_3v6_70c |
|---|---|---|---|---|
| `output_cm`, every path from the outputs open | OTA outputs into the divider, servo and pins | 114.1° | 103.1° | 122.1° |
| `cmfb`, the CMFB alone, the tap path closed | divider midpoint into the CMFB | 113.7° | 102.8° | 122.9° |
| `tap_cm`, the tap path alone, the CMFB closed | taps into the feedback chopper | T = +2.8·10⁻³ | T = +3.2·10⁻³ | T = +2.5·10⁻³ |

The tap path's return ratio stays below one at every frequency, at most -32.2 dB near 0.9 MHz. A negative loop whose |T| stays below one cannot reach -1 at any phase, so the post script prints its pm_deg as 180 and names its peak in the log. A positive loop fails the bench whatever its gain. The current-feedback loop is still read from 100 Hz up, where the servo no longer takes its gain away.

In the first bench every copy shared the reference line, 1 kΩ from its source. The current runs' 1 A injections gave AC swings of kilovolts, which reached the other copies through the CMFB's reference gate, and every common-mode break then showed |1 + T| near 0.09 close to 0.9 MHz. A 1 mV step of the probe source in a transient showed no ringing there. Each copy now has its own reference, clock and electrode sources.

A start from a supply ramp still leaves the outputs at VDD for a while, because the bias cell's decoupled PMOS gate line brings up the CMFB's tail about 30 µs after the ramp. The following table gives the time at which the outputs last stood within 0.1 V of VDD, from the startup bench's record (before the change, its deck run by hand, after, `signoff sim` of the startup bench, schematic).

| Corner | Before | After |
|---|---|---|
| tt | 126 µs | 57 µs |
| ss_3v0_0c | 236 µs | STARTSS µs |
| ff_3v6_70c | 47 µs | STARTFF µs |

At ss_3v0_0c the rest of that time comes from the servo, whose injection holds the input pair at 0.72 µA until its common mode settles (section 7). `t_start_ms` is 0.456 ms at tt, set by the servo's later surge, as before.

## 10 Start of the chopped runs

The first chopped runs started with C_HP at the mean of the two points that the servo holds with the clock stopped, and at tt without mismatch the cmrr bench's output drifted at 46 to 53 µV/ms through its windows, which reads as about 99 dB by itself. The held mean was not the cause. With the node floor of that time, at +50 mV of offset the running servo point lay 28.5 µV of C_HP above the held mean, 4.1 µV referred to the input, and at zero offset the two agreed within 0.001 µV. Without the floor the difference is -8 µV at +50 mV and +6 µV at -50 mV. The drift came from the measured run's own start, a 1 ms transient operating point that begins with every node at zero. While the integrator comes up, it moves the 1 µF part by -1.007 mV, which is -145 µV at the input or 14.5 mV at the output, and the servo then takes that back with its 0.32 s time constant.

The break-before-make choppers interrupt the servo's injection during their dead time, and the mean injected current does fall with it, by 1,710 ppm at the nominal 67 ns. The running point moves only once the dead time is longer than the output chopper's overlap, as the following table shows (tt, +50 mV, schematic with the 100 fF node floor of that time, the settling run with the phase generator's delays changed by hand).

| Variant | Timing | Mean injection against held | Running minus held point of C_HP |
|---|---|---|---|
| nominal | 67 ns dead time | -1,710 ppm | +28.9 µV |
| dead time halved | 40 ns | -716 ppm | +29.7 µV |
| dead time doubled | 122 ns | -4,618 ppm | -228 µV |
| output overlap halved | 42 ns | -2,015 ppm | -70 µV |
| switch charge halved in four choppers | 67 ns | -1,753 ppm | +30.5 µV |

Before the join, the settled voltage was carried into a new run on 1 µF, with a trial of that run's own start to cancel the shift that the start put on C_HP. In CI of e396dbc it failed its settling check in seven of 16 cmrr samples and in the ff_3v6_70c run without mismatch, with C_HP moving 41 to 65 µV between the last two groups (bar 40 µV) or the output 1.07 to 1.32 mV (bar 1 mV). The cause was in the cmrr deck: its settling run kept the deck's common-mode step, at 4.6 ms, inside the settling checks, so the servo on 1 nF was still answering the step there, and the voltage that it carried belonged to the common mode after the step. In the earlier run with the cmrr windows 1.1 ms after the clock started, the step had come at 4.1 ms, also inside the settling, which would account for the drift of -0.343 to +0.131 µV seen then and put down at the time to a slow tail of the start. That run was not repeated. The cmrr deck held the step off during the settling, and the samples that had failed then passed (samples 1 to 3 at tt gave 111.3 to 112.5 dB, with a drift of -0.005 to +0.005 µV, schematic, `signoff sim` of the cmrr bench with three samples on a copy of the working tree). The join replaced that version because it drops two starts from zero and a millisecond of held clock from every chopped run, which CI needed.

Every chopped run now starts in `benches/settled_start.ngs`, which went through two versions. In the first (commits 0964818 to 2a8da9a), the servo settled on the 1 nF part of C_HP (time constant 0.32 ms), in a 0.2 ms transient operating point from zero and a transient to 3 ms with the clock held in phase 2, and then for 2.25 ms with the clock running. The chopped settling was long because the point held in one phase is not the chopped point once mismatch acts: the servo then also cancels the core's offset, and in CI of 69d8518 the phase 2 point lay up to 20.7 mV of C_HP (about 3 mV at the input) from the chopped point (sample 3 of the cmrr bench). The two held points, however, lie on either side of the chopped point. In that sample the servo holds 327.315 mV in phase 1 and 368.758 mV in phase 2, whose mean, 348.036 mV, is 13 µV from the chopped point of 348.049 mV (schematic; the held points from the cmrr deck of 2a8da9a with `trtol=20`, the 2 µs step limit and its guard source, and the clock held in one phase to 8 ms, run by hand).

The second version therefore settles in both phases before the clock starts. The run holds phase 2 to 4.5 ms and phase 1 to 6.5 ms (6.4 ms since entry 19), stops, and steps a source in series with CHP (`VSHIFT` in the fixture) so that the pins move from the phase 1 point to the mean of the two in 1 µs, without a change of the capacitor's charge. The clock then runs from 6.55 ms (6.45 ms since entry 19), starting in phase 1, and the servo has only the few tens of microvolts between the held mean and the chopped point, and the kick of the clock's start described below, left to settle. At 7.8 ms, 1.25 ms later (1.35 ms since entry 19), the run stops again, and the script ends it with an error if it stopped early, if a measure failed, or if C_HP or the output still moved between the last two groups of five chopper periods. Otherwise it sets the source in series with the other 999 nF (`benches/join.spice`, shorted until then) to the mean of the last group, carried on its slope to the join, and resumes. At 7.85 ms that part joins the pins through 1 S, so the run goes on with 1 µF from the settled point, with no second start from zero. Any tone or common-mode step begins at the join or later, and every window opens 0.5 ms after it.

The held settling is slew-limited: from the transient operating point the servo's C_HP rises at about 0.2 V/ms, overshoots by 3 mV and comes within 10 µV of its held point 4.0 ms (tt, ff_3v6_70c) to 4.25 ms (ss_3v0_0c) after the start (cmrr deck without mismatch, clock held in phase 2 to 6 ms, run by hand). A first try of the second version held phase 2 only to 3 ms. At ss_3v0_0c its phase 2 point was then still 0.64 mV high, the output moved 0.91 mV between the last two groups of the chopped settling, and `drift_uv` was +0.085 µV, close to its 0.1 µV bar (`signoff sim` of the cmrr bench on the working tree), so phase 2 now ends at 4.5 ms.

The first CI of the second version (commit 6cd7635, SIGNOFF FAIL after 1070 s) failed in 15 of the 16 mismatch samples of both the ripple and the cmrr bench, for two causes, which the following table separates (cmrr and ripple decks of that CI run to the end of the chopped settling by hand, schematic, tt samples).

| Variant | cmrr sample 2 | cmrr sample 3 | cmrr sample 5 | ripple sample 14 |
|---|---|---|---|---|
| pins stepped 55 µs before the first edge, `trtol=20` (the CI) | stopped at 6.60001 ms | C_HP moved 457 µV | stopped at 6.77501 ms | stopped at 6.60001 ms |
| pins stepped at the first edge, `trtol=20` | stopped at 6.60001 ms | C_HP moved 181 µV | stopped at 6.82501 ms | stopped at 6.60001 ms |
| the same with `trtol` at 7 | settled | C_HP moved 185 µV | C_HP moved 86 µV | settled |
| pins stepped a quarter period before the first edge, `trtol=20` | stopped at 6.60001 ms | settled | settled | stopped at 6.60001 ms |
| the same with `trtol` at 7 | settled | settled | settled | settled |
| quarter period, `trtol=20`, breakpoints every 5 ns through the clock edge | settled | settled | settled | settled |

The settling failed because the pins were stepped too early, or at the first clock edge. Held in phase 1 at the mean, the servo starts back towards the phase 1 point. Once the clock runs, the core's offset reaches the output as a square wave at the chopping frequency (about ±0.3 V in sample 3 before the output filter), and the output filter and the servo, starting from the held state, saw it begin at an edge: their triangle then started at one extreme instead of its mean, a kick that 1 ms on 1 nF did not settle either. Stepped a quarter period before the edge, the square wave starts mid-period, centred as in the chopped steady state. The stops came 10 ns into a rising clock edge, inside its 20 ns ramp, where the fixture had breakpoints only 1 and 21 ns into the edge: with `trtol=20` the step grew to several nanoseconds across the phase generator's input switching, the failure of section 5. The edge source now puts a breakpoint every 5 ns from 1 to 16 ns into every edge.

Even stepped a quarter period early, the start leaves a kick. In ripple sample 3, which has the largest offset of the 16, the output's mean over the first chopper period was 16 mV, because the servo buffers, whose loop is near 7 kHz, bring the injected current to the stepped pins only after about 20 µs, and C_HP rose by 0.15 mV before it turned back. After 1 ms of chopping its C_HP still moved 45.9 µV between the last two groups, above the 40 µV bar, and that of cmrr sample 3 34.2 µV (the ripple and cmrr decks at tt run by hand to the end of the settling). Stepping the pins earlier, 25 to 62 µs before the edge, centred the output better but let the servo drift back towards the phase 1 point first, and left 113 to 539 µV. The chopped settling therefore runs 1.25 ms.

CI's duration set the rest. On 8 cores CI took 2191 to 2284 s with the first version, above its 30 minutes, and a profile of one ripple run at tt put 26 s in the transient operating point, 10 s in the held clock and 42 to 45 s in each millisecond of chopping. About 570 time points fall in each chopper period, most of them in the first 120 ns after each clock edge, where the truncation-error control follows the switching nodes; leaving out the breakpoint sources of section 5 saved only a sixth of them. Three changes cut the cost.

- The truncation-error tolerance factor `trtol` is 20 in every deck, against ngspice's default of 7. It sets only how far the step may grow on the estimated truncation error, not Newton's tolerances. A first try with `reltol=1e-3` instead was faster still, but it moved CMRR at tt from 112.36 to 109.05 dB and the folded-node excursion from 72.7 to 70.6 mV (cmrr and ripple benches with the windows of that time, `signoff sim` on copies of the working tree), so `reltol` stays at 1e-4. README section 4 compares every transient figure with `trtol` at 20 and at 7.
- The step limit is 2 µs in place of 0.5 µs. With it alone, 5 of the first 57 runs of an earlier CI stopped 46 to 157 µs into the held start. A pulse source in the fixture (`VGUARD`) now puts a breakpoint every microsecond for the first 0.4 ms, which keeps every step there below about 0.4 µs.
- The transient operating point runs 0.05 ms instead of 0.2 ms, still in 0.02 µs steps, and the held clock finishes what it leaves.

The start was tried on its own, the transient operating point and the held clock to 0.6 ms, in the cmrr and ripple decks at the three corners and in 24 mismatch samples of each at tt, 54 runs per variant (schematic, decks built by hand from the benches' runs). With the 2 µs limit and no guard, 4 of the 54 stopped (the cmrr deck at ss_3v0_0c at 6.6 µs and in samples 2, 11 and 21 at 147 to 153 µs). With the guard, all 54 ran through with a 0.2 ms, a 0.1 ms and a 0.05 ms operating point. Sample 11 is one of the runs that had stopped in CI with the 2 µs limit.

With these changes and the second version of the start, CI of 731cf98 took 1674 s on 8 cores, against 2191 to 2284 s before, with 253 to 278 s for each cmrr run and 430 to 486 s for each function or offset_tone run, and every one of its 47 transient runs ran to its end. The stability bench, now the last run to end, was also tried with 1 µs steps in its transient operating points in place of 0.5 µs: its phase margins at tt and ff_3v6_70c came out the same to the fourth decimal in two thirds of the time, but the run at ss_3v0_0c was still in its second operating point after 10 minutes and was stopped, so the bench keeps 0.5 µs.

## 11 CMRR window after the common-mode step

The cmrr bench opened its second window 0.5 ms after the common-mode step. The differential output answers the 100 mV step, even without mismatch, with about ±10 mV in the first two chopper periods and then a tail of roughly 0.14 ms. At tt without mismatch the output was still 92 µV above its final value when the window opened, and the window's mean carried about 7 µV of that tail on a step of 17 µV, so the figure read 3 dB low. The following table gives CMRR from the CI run of 69d8518 with the second window opened 0.5, 1.0 and 1.5 ms after the step, each against the step alone, read from the output's mean over its last 0.5 ms (schematic, the runs' own `cmrr.txt` read again).

| Run | Window after 0.5 ms (dB) | After 1.0 ms (dB) | After 1.5 ms (dB) | Step alone (dB) |
|---|---|---|---|---|
| tt | 112.19 | 115.20 | 115.33 | 115.34 |
| ss_3v0_0c | 107.50 | 109.57 | 109.68 | 109.69 |
| ff_3v6_70c | 112.90 | 115.66 | 115.75 | 115.76 |
| lowest of the 16 samples | 109.07 | 112.70 | 112.80 | 112.83 |
| largest shortfall among the samples | 7.98 (sample 8) | 0.41 (sample 8) | 0.08 (sample 6) | |

The second window now opens 1 ms after the step, where it read at most 0.41 dB low in these runs, on the safe side, and the run is 0.5 ms longer. The tail itself, a differential answer to a common-mode step in a circuit without mismatch, is the common-mode loops' business and is looked at with them.

## 12 Follower oscillation at low idle current

The servo's transconductor copies V(CHPP) and V(CHPN) onto the ends of a 267 kΩ resistor with two class-AB followers, and output devices twice the size of the followers' own carry the resistor's current, doubled, into the degeneration nodes. The first draft idled the followers' output stages at 0.05 µA so that the copies would idle at 0.1 µA. The followers then oscillated at about 17 kHz while the resistor carried no current, with ±15 mV of common mode on the pins and the nmos gates swinging from 0.42 to 0.69 V (whole circuit at tt, held phase 1, transient from zero). Its Miller zero resistor had been sized for the old buffers' 0.5 µA idle, 145 kΩ, while 1/gm of the output stage at 0.05 µA is about 670 kΩ, so the zero lay in the right half-plane near 20 kHz, the loop's crossover.

The following table gives the peak-to-peak of one follower's output at idle and 0.2 to 0.3 ms after a 50 mV step of one pin, for the variants that were tried (the servo leaf alone with ideal pin sources and its outputs held at 2.3 V, transient, schematic). A value of a few microvolts or less at idle is a quiet loop.

| Variant | Idle, tt / ss_3v0_0c / ff_3v6_70c (µV) | After the step, tt / ss / ff (µV) |
|---|---|---|
| 0.05 µA idle, 145 kΩ zero resistor, 14 pF Miller | 141,600 / 130,500 / 162,000 | 300 / 100 / 300 |
| 0.05 µA, 1 MΩ zero resistor, 14 pF | 26,400 / 11,900 / 45,200 | 200 / 100 / 300 |
| 0.05 µA, 1 MΩ, 28 pF | 80 / 20 / 2,095 | 1,880 / 1,458 / 2,725 |
| 0.1 µA, 1 MΩ, 14 pF | 0 / 0 / 0 | 102 / 111 / 165 |
| 0.1 µA, 1 MΩ, 28 pF (the circuit) | 1 / 1 / 0 | 1,470 / 1,645 / 2,083 |
| 0.1 µA, 1 MΩ, 28 pF, tail 0.1 µA in place of 0.3 µA | 70,840 / 247,712 / 77,856 (with 14 pF) | |
| 0.1 µA, 1 MΩ, 28 pF, tail 0.2 µA | 132 / 123 / 95 | 2,477 / 1,923 / 3,141 |

The followers idle at 0.1 µA with a 1 MΩ zero resistor, so the copies idle at 0.2 µA. The larger bypass capacitor between the two output gates (60 µm square) made every variant oscillate, and a smaller one (12 µm square in place of 26) is used. The tail stays at 0.3 µA, because the pole of the large mirror load falls towards the crossover with less current. The 28 pF Miller capacitor slows the followers' answer to a step to a few hundred microseconds, which the 0.5 Hz servo does not see, and it took the held noise at ss_3v0_0c and 70 °C from 89.08 to 88.20 nV/√Hz (`signoff sim` of the noise bench on copies of the working tree).

## 13 The copies pulled the core's sources to ground at power-up

With the followers stable, every held bench of the whole circuit at tt stopped in its transient operating point with "timestep too small", and the ac bench's operating point at ss_3v0_0c came out with both outputs high. In a transient from zero the input pair's source nodes SA1 and SB1 fell to 0.02 to 0.16 V within 2 µs and stayed there for 20 to 50 µs (tt, held phase 1). The nmos copies did it. The nmos stack of the class-AB control was fed by the bias cell's pmos output, which came up about 40 µs after the pmos stack, and until then the floating class-AB pair and the bypass capacitor held the nmos output gates near 1.2 to 1.7 V, where the copies sink tens of microamps. The single 25 nA sink on each nmos gate discharges its 0.6 pF only in about 30 µs.

Three changes fixed it. The nmos stack is fed from a copy of the servo's own pmos stack, so both rise together, and the bias cell's separate servo output was removed, with no change of supply current. The copies' cascode gates come from the long-channel reference, the last bias to rise, so the copies carry no current until the followers have settled. The bypass capacitor between the output gates is smaller. A transient from zero at tt now runs to its end with the nodes at their operating point after 0.2 ms, and the held benches start again from a 1 ms transient operating point in 0.5 µs steps. Biasing the followers' tails and class-AB sinks from the fast stack diode instead, which was tried first, also cured the start, but their short 2 µm by 12 µm units added noise through the nmos output gates and took the held noise at ss_3v0_0c and 70 °C from 89.1 to 91.5 nV/√Hz, above the limit, so the tails and sinks stay long-channel units of the slow reference.

## 14 Outputs stuck high as a stable state

With the injection resistors gone, the latch of entry 1 came back as a stable state. At ss_3v0_0c the held operating point settled with both outputs at 2.950 V, and a transient started from it stayed there for 2 ms. With the feedback pair starved, each cascode branch must carry the 5 µA of the folding sink less the 2 µA of the input pair, 3 µA, through the first-stage load and its 200 kΩ degeneration, which leaves at most VDD − 0.6 V for the output stage's gate, so the output pmos stays on whatever the CMFB asks (first-stage node 2.047 V, load top 2.359 V, CMFB tail fully steered). The 1:3 CMFB pair of entry 1 only helps while the load has room to deliver that current.

The load degeneration is now 100 kΩ, and the CMFB's replica 200 kΩ, so that in the latch the load's drop is about 0.3 V and its gate can rise far enough to turn the output pmos off. With it the held operating points come out right at all three corners, and the whole circuit recovers from a kick of 30 µA into each output for 0.3 ms, which drives both outputs above VDD, within the run at tt, ss_3v0_0c and ff_3v6_70c (the ac bench's deck with two current sources added, run by hand, schematic). The load's thermal noise rises by √2; it is in the held noise row.

## 15 Supply current at +50 mV

The followers carry the resistor's current, half the injected current, on top of the copies, so at +50 mV of offset the new servo drew 0.625 µA more than the old one, and the supply came out at 25.88 µA at tt and about 26.2 µA at ff_3v6_70c (chopped idd bench at 3.3 V and 27 °C, schematic), against 26 µA. The held supply at zero offset was the same as the old circuit's within 0.06 µA (23.91 against 23.97 µA at tt). The cascode-gate feeds were halved to 25 nA, the nmos stack of the class-AB control runs at 0.125 µA with its devices halved, and the core's four active-cascode followers sink 0.25 µA each in place of 0.5 µA, the reference diode's own size, which lowers the pairs' Vsd from 401 to 351 mV at tt (core block bench).

## 16 Settling at the ends of the servo's range

The offset_range bench settles the servo on 1 nF with the clock held. At ss_3v0_0c its output still moved 1.04 mV between the last two quarter-millisecond windows of an 8 ms run, at 2.3 and 1.3 mV, because the integrator slews at about 0.2 V/ms and the pins travel about 0.5 V each from zero. The run was lengthened to 10 ms, and each of its four runs then cost about 100 s of CPU at tt. C_HP now starts charged, through the fixture's series source, near its settled point, and each run is shorter. A first try charged it to 3.3 times the offset and ran 4 ms; it gave 0.753 mV at tt against 0.702 mV after 10 ms from zero, but at the crossing ff_3v0_70c the output still moved 6.3 mV between the last two windows. There the servo needs 1135 mV at +300 mV, the transconductor's gain falls near the end of its range, and the output settles to 35.05 mV only about 6 ms after a start at 990 mV (the deck run by hand to 12 ms, schematic). The preset is now 3.5 times the offset, within about 0.15 V of the settled point at every corner and crossing run (989 to 1135 mV), and each run lasts 6 ms.

## 17 The stability bench's operating point

The stability bench joined sixteen copies of the amplifier, one for each injection of each loop, in one matrix, so that one transient operating point, 1 ms in 0.5 µs steps, served every run. One copy alone takes 12.5 s that way at tt and eight take 134 s, but the joined sixteen ran for 52 minutes at tt and then stopped with "timestep too small". The CI run of 579ccf9 took 4414 s and failed; the part of its output on record does not name the failing item, and a run of over 30 minutes is a time-out. Dynamic gmin stepping found the point of all sixteen at tt in 168 s (`signoff sim` of the stability bench, schematic), but it fails at ss_3v0_0c, and the transient operating point that follows it then fails too.

The bench now has one amplifier with all its probes, and runs the sixteen injections of each phase one after another, each from its own operating point. The margins at tt are those of the joined copies to the fourth decimal, and the bench takes 455 s of CPU at tt (`signoff sim` of the stability bench, schematic). In CI of 636f680 each operating point was a 1 ms transient operating point in 0.5 µs steps, and all sixteen runs of held phase 2 at ff_3v6_70c stopped in it with "timestep too small", so the row had no value there. Source stepping finds that point, and each run now tries it first; where it fails, at tt and ss_3v0_0c, the same transient operating point follows and succeeds. Gmin stepping is no substitute: it fails at ss_3v0_0c and leaves a state from which the transient operating point fails too.

The follower loops were then printed at 455.4°. Their return ratio passes through a sharp pole and zero between 30 and 100 Hz, where the follower's loop runs on through the servo, and the unwrapped phase turned by a whole turn between two points of the 20-per-decade sweep. The phase margin is the distance of the phase from −180° at the crossover, which is defined modulo 360°, so the measurement now takes it into (−180°, 180°], and the followers read 95.4° at tt.

## 18 Servo noise in the signal band

The servo's transconductor copies the voltage on C_HP into a current through the input pair's degeneration, and its own 1/f noise is chopped with that current, so the output chopper brings it back into the signal band, where the held `.noise` at 20 kHz does not see it. The block_servo bench runs the held `.noise` of the whole circuit at 10 Hz, at 20 kHz and over 0.5 to 150 Hz and adds the servo's devices alone. The first cut gave 88 nV/√Hz at 10 Hz and 41 nV/√Hz at 20 kHz, input-referred, at tt. The following table gives the attempts to lower it (block_servo at tt, schematic).

| Attempt | 10 Hz (nV/√Hz) | 20 kHz (nV/√Hz) | Result |
|---|---|---|---|
| first cut | 88 | 41 | |
| output copies and the followers' nmos output devices four times the area | 80.2 | 27.7 | kept; 0.78 µV rms from 0.5 to 150 Hz |
| followers' input pairs twice the area | | | rejected: the larger gate capacitance made the followers ring after a step |

At 10 Hz the four input devices of the two followers, 120 µm by 80 µm each, give 27.7 nV/√Hz each, the 267 kΩ R_gm 20.1 and the two output pmos 20.0 each. The current per volt on C_HP, and with it the referral of the followers' noise, is fixed by the range: ±300 mV of electrode offset must fit in about ±1 V on C_HP (992.5 mV at +300 mV at tt). For 20 nV/√Hz the input devices alone would need more than ten times their area, over 0.1 mm² each. A chopper around the transconductor would remove its 1/f noise, at the cost of a change of architecture, so the figure stands on the pending list against the 20 nV/√Hz budget of the plan's review.

## 19 Chopped settling of the samples with the largest offset

The records of the ripple bench at ss_3v0_0c and ff_3v6_70c, 16 samples each, stopped in sample 11 at both corners, whose output moved 1.20 and 1.07 mV between the last two groups of the chopped settling, against the 1 mV bar. That sample's held points lie 15 mV of C_HP apart (−7.01 and +7.96 mV at ss_3v0_0c), and once the clock starts, the output's mean over the first periods swings to −26 mV and settles with a time constant of about 0.25 ms, while C_HP moves only 14 µV between the groups. The clock now starts 0.1 ms earlier, at 6.45 ms after phase 1 held to 6.4 ms, so the chopped settling runs 1.35 ms; the same sample at ss_3v0_0c then moved 0.80 mV (the ripple deck of that sample run by hand to the end of its settling, schematic). Every chopped run is 0.1 ms longer.

## 20 CI's CPU time

The following table gives the CPU time of each bench of CI, the sum over its runs, from the run folders of six CI runs: those of a33266d and 259e980, on this machine with the followers' change of section 24 (the README's run and the first version); those of 8bb1582 and d990255, on this machine, whose circuits and benches for CI are the same; that of 636f680, on the machine of an earlier session; and that of 1b64cb0, from the review of the settled starts, on the review's machine. One cmrr run of 1b64cb0 took 539 s at tt on the earlier machine and about 290 s in the review's CI; on this machine one cmrr run without mismatch takes 277 s alone and took 270 s on average in CI of 8bb1582, so this machine is about as fast as the review's, and the earlier one about 1.86 times slower.

| Bench | Runs | CI of a33266d (s) | CI of 259e980 (s) | CI of 8bb1582, this machine (s) | CI of d990255, this machine, shared (s) | CI of 636f680, earlier machine (s) | CI of 1b64cb0, the review's machine (s) |
|---|---|---|---|---|---|---|---|
| cmrr | 19 | 6,024 | 5,182 | 5,133 | 6,186 | 12,759 | 5,517 |
| ripple | 16 | 2,105 | 1,874 | 1,769 | 2,067 | 3,571 | 1,625 |
| offset_tone | 3 | 1,522 | 1,512 | 1,437 | 1,597 | 3,252 | 1,479 |
| function | 3 | 1,536 | 1,435 | 1,305 | 1,423 | 2,809 | 1,410 |
| stability | 3 | 560 | 574 | 506 | 525 | 1,894 | 974 |
| startup | 3 | 590 | 531 | 469 | 533 | 885 | 515 |
| offset_range | 3 | 510 | 436 | 409 | 472 | 759 | not a bench then |
| idd | 3 | 371 | 371 | 360 | 427 | 819 | 392 |
| noise | 6 | 225 | 195 | 181 | 212 | 325 | 155 |
| ac | 3 | 157 | 115 | 116 | 133 | 233 | 71 |
| follower_loop | 3 | 38 | 32 | not a bench then | | | |
| all | 65 (62 before) | 13,638 | 12,256 | 11,684 | 13,576 | 27,306 | 12,138 |

Each figure is the time from the start of a run's deck to the end of its log, summed over the bench's runs, so it includes the slowing of eight runs sharing the machine; in CI of d990255 one more ngspice run, outside CI, shared the machine for its first 22 minutes, and CI of 8bb1582 had the machine to itself. In CI of 8bb1582 the planted fault took 132 s and the core's configuration 112 s more, and the whole of CI took 1601 s. The benches' 11,684 s are within the 12,100 s of 1b64cb0, by 3.4 %, and CI within its 30 minutes. The cmrr bench gives 44 % of it, offset_range is new, and the stability bench, which now tries source stepping first, costs half of what it did. The block benches and held_points, about 620 s per corner, no longer run in CI.

CI of 259e980 and of a33266d, with the two versions of the followers' change of section 24, ran with the machine to themselves and took 1691 s and 1874 s; their benches used 12,256 s and 13,638 s, over the 12,100 s of 1b64cb0, and the second is over the 30 minutes as well. The circuits cost the same: the ripple bench without mismatch at tt took 129.5 s with the first version and 129.2 s with the second, run side by side (`signoff sim`, schematic), against 106 s alone for the ripple run of c115c42 in the profile below, and every transient bench rose by a similar share between the two CI runs. Most of the rise is therefore this machine running slower than before; the 38 s of the new follower_loop bench are the circuit's own share. It stands on the pending list as `ci_time`.

CI of b851241, with the servo's output stage of section 26, took 3501 s with the machine to itself, and its benches 24,579 s: cmrr 10,979 s, ripple 3,316 s, offset_tone 2,819 s, function 2,681 s, offset_range 1,461 s, stability 1,027 s, startup 903 s, idd 652 s, noise 392 s, ac 295 s and follower_loop 55 s. Run side by side after it, the ripple bench without mismatch at tt took 224 s on a33266d and 216 s on b851241 (`signoff sim`, schematic), against 129 s on a33266d when its CI was made, so the machine, not the circuits, accounts for the rise.

CI of 295d13e, with the input pair's followers of section 29, took 3099 s on a fresh machine of the same kind with nothing else running, and 22,039 s of user CPU time; its time per bench was not summed.

Cheaper settings were tried for CPU time, and none was taken. A profile of the ripple run at tt without mismatch (`rusage all` added to a copy of the deck, schematic, circuits of c115c42) gave 30,270 time points and 97,737 Newton iterations in 132 s, 82 % of it in the models' evaluation. About 435 points fall in each chopper period, 65 of them in the first 20 ns after each clock edge and 118 in the 20 to 120 ns after it, where the phase generator's delayed lines and the choppers switch, so the cost follows the number of edges, not the length of the quiet half-periods. The following table gives the runs, each `signoff sim` of the ripple and cmrr benches at tt on a copy of c115c42 with every deck's options changed, three mismatch samples and the run without mismatch, schematic; the time is that of the ripple run without mismatch alone.

| Settings | Ripple run alone (s) | cmrr, samples 1 to 3 (dB) | cmrr without mismatch (dB) | drift without mismatch (µV) |
|---|---|---|---|---|
| the decks' (`trtol=20`, gear) | 106 | 115.94 / 122.46 / 113.96 | 113.47 | −0.0185 |
| `trtol=50` | 86 | 116.41 to 131.39 | 113.20 | −0.0179 |
| trapezoidal integration | 88 | 113.66 to 120.97 | 111.12 | −0.0186 |
| both | not run alone | 104.46 to 114.40 | 106.33 | −0.0378 |
| `trtol` at its default of 7 | not run | not run | 112.78 | −0.0187 |
| KLU in place of Sparse | not run alone | not run | 113.49 | −0.0197 |

CMRR is the difference of two output means of about 20 µV, so it moves by several decibels with the truncation-error control, and the faster settings were rejected for that. `trtol` at 7 moves it by 0.7 dB from the decks' setting, which is the accuracy the figures carry. KLU gives the same figures within round-off but saved only about 4 %, and an earlier change of solver had moved the stops at clock edges without removing them (section 5), so the decks keep Sparse. Shorter waits were read from the same runs' records: a second CMRR window opened 0.5 ms after the step, in place of 1 ms, reads 0.04 to 0.21 dB high in these four runs, and a first window opened 0.2 ms after the join, in place of 0.5 ms, reads 0.5 to 1.3 dB low and takes `drift_uv` from −0.019 to −0.110 µV, past the row's bar, so both waits stay.

## 21 Headroom of the output OTA's folding sinks

At the crossings the OTA's folding sinks sat near or below the model's saturation voltage: 210 mV of drain-source voltage against 213 mV at tt, 194 against 229 mV at ff_3v0_70c and 100 against 254 mV at ff_3v6_70c_wcs, where the OTA's DC gain fell to 84.4 dB. The cascode gate came from two stacked nmos diodes, which follow neither the sinks' 0.7 V of rppd degeneration, which grows with high-resistance passives, nor its fall in Vgs at ff. The lower diode is now an rppd string, drawn like the sink replica, that carries the same 0.5 µA and drops 1.4 times the sinks' 0.7 V, with the upper diode standing on it, so the cascode gate follows the degeneration drop and its spread. The clamps of the folded nodes take their gate from a tap of the string 0.2 V below the diode, and are 16 µm wide in place of 2 µm: with the narrow clamps the start-up surge lifted the folded nodes to 1.91 V at ff_3v6_70c_wcs, and with the wide ones to 1.62 V, as before. Both new gate lines carry a 20 fF wire load; without them the held operating point failed at ss_3v0_0c in phase 2.

The following table gives the sinks before and after (`signoff sim` of block_output_ota with `benches/blocks/crossings.toml`, schematic, on af4f5b0 and on the same with the change).

| Corner | Sink Vds / Vdsat before (mV) | After (mV) | OTA DC gain before / after (dB) |
|---|---|---|---|
| tt | 210 / 213 | 363 / 212 | 93.2 / 94.5 |
| ss_3v0_0c | 216 / 205 | 384 / 204 | 96.6 / 97.9 |
| ff_3v0_70c | 194 / 229 | 339 / 226 | 87.1 / 87.9 |
| ss_3v0_0c_bcs | 345 / 204 | 330 / 204 | 96.0 / 96.0 |
| ff_3v6_70c_wcs | 100 / 254 | 401 / 227 | 84.4 / 88.0 |

The folded nodes sit 0.16 to 0.17 V higher (1.07 V at tt, 1.14 V at ss_3v0_0c). The core's cascodes above them keep 775 mV against a Vdsat of 102 mV at ss_3v0_0c, and the core's input pair M1 moves by less than 0.4 mV (block_cfia_core at the five corners). The supply current at tt moves from 24.535 to 24.569 µA (idd bench), and the folded-node excursion at the chopper edges falls from 66.1 to 52.6 mV at tt (ripple bench without mismatch); why the excursion fell was not looked into. The noise bench's held operating point at ff_3v6_70c and 0 °C then stopped in its 1 ms transient, where the amplifier leaves its start-up latch about 50 µs in, with 0.5 µs steps, and converged with 0.2, 0.4 and 0.6 µs; the bench now takes 0.4 µs steps, which give the same figures where both converge. With the servo's input filter of note 22 added as well, the block_output_ota bench's operating point at ff_3v6_70c_wcs stopped in the same way with 0.5 µs steps, and that bench takes 0.4 µs steps too (`signoff sim` of block_output_ota, schematic, on d990255).

## 22 Oscillation of the servo at the end of its range

At +300 mV of electrode offset the settled start, which slews the servo from zero on 1 nF, reached the switch from held phase 2 to held phase 1 with C_HP at 0.83 V of the 0.99 V it needs and the output saturated (2.85 V and 0.52 V). At the switch the degeneration nodes, their midpoint and the servo's outputs began to swing together from 0.08 V to 2.6 V at about 350 kHz, ngspice fell to steps of about 14 ns, and by 6.4 ms C_HP stood at 0.88 V with the output 460 mV off (tt, schematic, the cmrr deck's settled start run by hand to 6.4 ms). The held offset_range run at ss_3v0_0c_bcs fell into the same state from its preset.

The loop was found by replacing parts of it with ideal sources. With the servo's outputs pinned and their currents fed to the core by ideal sources, it still oscillated, so neither the output copies' compliance, their hold capacitors nor the servo chopper is the cause; with the integrator's inputs pinned as well, it was quiet. The output's step comes out of the saturated integrator pair as a current into one C_HP pin only, half of it common mode, which the pins' 5 pF alone carry. The followers, slowed to about 10 mV/µs by their 28 pF Miller capacitors, lose their inputs, their pmos and nmos copies stop matching (0 to 46 µA against 6 to 12 µA), and once the net sink exceeds the core branches' 2 × 1.94 µA the input pair turns off. With C_HP held or preset at the same 0.847 V the held phase 1 is stable, so this is a second state that needs the kick.

Each integrator input now has a 1 MΩ and 10 pF low-pass to ground (16 kHz). A 5 or 10 pF capacitor between the two inputs did not stop the oscillation, nor did 10 pF between them with 1 pF to ground, and an rhigh resistor in place of the rppd one made the held operating point of the noise bench fail at ff_3v6_70c. With the filter the settled start at +300 mV no longer oscillates after the switch and reaches 0.9926 V of C_HP by 6.4 ms, and offset_range at ss_3v0_0c_bcs gives ±0.76 mV (scratch decks and `signoff sim`, schematic).

With the clock running the same state has a second way in, which the filter does not close. From C_HP at zero on 1 nF at ±300 mV (the startup deck with the offset added, scratch copy, tt), at about 0.3 V of C_HP one follower lags its input, its nmos output gate, whose only pull-down is a 25 nA sink, climbs from 0.44 to 1.05 V, its nmos copy sinks 6.9 µA while the pmos copy swings from 0 to 34 µA, and the degeneration midpoint falls to 0.42 V; the run then stops at 1.669 ms. The circuit before the filter entered the same oscillation at the same point and ran on in it. Four times the class-AB control current, the same with twice the follower tail, the output hold capacitors removed and four times larger each still failed between 1.1 and 1.8 ms. The chopped amplifier settled at its own +300 mV point is not safe either. In a copy of the cmrr run at +300 mV with C_HP preset at 1.05 V (tt, schematic), the settled start passed, with C_HP at 0.991 V, the output at −5 mV and the degeneration midpoint within its normal 2.06 to 2.26 V; 4 µs after the start's stop and resume at 7.8 ms, which falls on a clock edge, the midpoint began to swing from 0.18 to 2.6 V and the output went to −0.83 V, with C_HP unchanged, and the run stayed in that state to its end at 10.3 ms. Whether the stop itself gave the kick was not found, but a point that a kick of that size leaves is one that a real disturbance would leave too. It stood open on the pending list as `overload_300mv` until the followers' compensation changed (entry 24), which closed it.

## 23 NaN from the servo's noise at the chopping frequency

block_servo's held `.noise` gave NaN at 20 kHz at ss_3v0_0c_bcs, with every term of the output OTA's nmos XMNC1 NaN in the totals. The density itself was finite, 1.18·10⁻¹⁸ V²/Hz at the output in three points 0.1 Hz apart, but it jittered by about 1 % in its last digits. ngspice integrates each interval of a sweep as a power law, and over 0.1 Hz at 20 kHz that jitter gave an exponent of thousands, which overflowed to NaN (the bench's deck run by hand with the spectrum printed, schematic, circuits of c115c42). The bench now integrates a 200 Hz band round 20 kHz, as the noise bench does, and gives 24.2 nV/√Hz there (24.3 after the changes of notes 21 and 22) and 27.8 nV/√Hz at tt, against 27.7 from the 0.2 Hz band (`doc/design_review.rst` section 3).

## 24 Follower loops with the output carrying current

The oscillation of entry 22 had a second way in with the clock running, which the integrator's input filter did not close. The fastest case that shows it holds C_HP still on 1 µF, preset to 0.3 V at +300 mV of electrode offset, so that follower P sources 1.1 µA and the output stays saturated: the chopped run (startup deck with the offset and the preset, scratch copy, tt, schematic) was quiet until 0.59 ms, when follower P's output began to swing from 1.70 to 2.12 V at about 220 kHz with its pin still at 1.80 V. The swing grew from small amplitude, so it was a small-signal instability and not a large-signal state. It reached the core through the copies, and at 0.72 ms the degeneration midpoint had fallen to 0.38 V and the run stopped. The same case with the injection made common-mode neutral (each follower's currents copied into both outputs with opposite signs through mirrors, scratch netlist) kept the midpoint above 1.98 V but left the follower's oscillation as it was, so the follower was the cause.

The stability bench reads the follower loops at zero offset only, where they had 95° of margin. With current in the output stage its gm rises up to 37 times, and above the Miller zero (5.7 kHz) the 28 pF and 1 MΩ branch acts as a 1 MΩ resistor from the output to the pmos gate. The loop gain then flattens at about gm of the input pair times 1 MΩ, 9 to 13 dB, and crosses unity a second time between 0.3 and 1.1 MHz with the phase 30° to 70° past −180°. The stability measure read only the first crossing, so it would not have seen this even at the right operating point; it now reads every crossing of unity, rising or falling, and gives the worst.

A bench of the servo leaf with its bias cell (`benches/follower_loop.sp`) holds the C_HP pins with ideal sources at VREF ± v/2, with v from −1 to +1 V, which puts 0 to 3.75 µA of either sign through follower P, and breaks its loop between its output and its feedback input. With the pins ideal, the integrator's CMFB loop is open, and the bench fixes its loads' gate; before that, ngspice failed to find half of the operating points and went on with the last iterate, which looked like a latch with both followers near 2.7 V. The bench now checks that both followers sit on their pins and stops otherwise. The following table gives the worst margin over the nine levels and six corners (tt, ss_3v0_0c, ff_3v6_70c and the three crossings, each with its passives as in the configurations) for the variants tried, at idle and with current (`signoff sim` of the bench on scratch copies of the servo, schematic).

| Follower compensation | Idle, worst to best (°) | With current, worst to best (°) |
|---|---|---|
| 28 pF and 1 MΩ (before) | 92.3 to 97.8 | −69.4 to 94.8 |
| 28 pF into the load's cascode node, no resistor | 78.4 to 79.8 | −79.3 to 86.4 |
| 28 pF and 300 kΩ | 27.9 to 79.6 | −45.9 to 93.1 |
| 28 pF and 200 kΩ | −1.9 to 75.2 | −19.2 to 82.9 |
| 28 pF and 150 kΩ | −10.7 to 68.9 | 64.9 to 78.0 |
| 28 pF and 1 MΩ, 3 pF direct | 17.4 to 90.2 | −9.4 to 121.9 |
| 28 pF and 300 kΩ, 3 pF direct | 25.6 to 78.2 | 70.2 to 87.4 |
| 28 pF and 500 kΩ, 3 pF direct (CI of 259e980) | 76.0 to 83.6 | 78.5 to 104.5 |
| 28 pF and 700 kΩ, 5 pF direct (the circuit) | 79.3 to 84.6 | 83.3 to 112.2 |

A smaller zero resistor lowers the plateau but, below 1/gm of the idle output stage (about 335 kΩ at 0.1 µA), puts the zero in the right half-plane at idle. A capacitor directly from the output to the pmos gate rolls the plateau off above about 100 kHz, and its own right-half-plane zero, at about (gm − 1/R_z)/C, lies near 50 kHz at idle, where the loop gain is about −14 dB at tt, so with it the zero resistor can stay above that. The first version, 500 kΩ and 3 pF, met the bench everywhere but gave the followers 45.2° at ff_3v6_70c in CI's stability bench at zero offset (CI of 259e980), where the loop hovered at unity from 5 to 11 kHz: with the pins held by ideal sources the leaf does not see the pins' common mode, which in the circuit is held only by the integrator's CMFB and couples into each follower through its input devices' large gate capacitance. The stability deck cut down to follower P at zero offset (scratch copies, schematic, six corners) then chose between the variants that met the leaf bench; the following table gives its phase margin and gain margin, the gain margin read where the phase passes −180° above 100 Hz.

| Follower compensation | Phase margin at idle, whole circuit (°) | Gain margin at idle, whole circuit (dB) |
|---|---|---|
| 28 pF and 1 MΩ (before) | 93.6 to 97.9 | 10.7 to 16.1 |
| 28 pF and 500 kΩ, 3 pF direct | 45.2 to 80.5 | 3.6 to 5.7 |
| 28 pF and 600 kΩ, 5 pF direct | 77.6 to 84.8 | 3.2 to 5.0 |
| 28 pF and 700 kΩ, 4 pF direct | 81.2 to 86.1 | 3.7 to 6.0 |
| 28 pF and 700 kΩ, 5 pF direct (the circuit) | 79.9 to 85.6 | 3.7 to 5.1 |

With 700 kΩ, 3 pF left the leaf's loop at full sinking current with 5.7° at ss_3v0_0c, and 4 pF met the bench with the same 1.7 dB of gain margin as 5 pF, so the circuit takes 5 pF, one step further from the failing value. Each follower now has 28 pF and 700 kΩ in series and 5 pF beside them, and every level at every corner of the leaf bench has a single crossing between 4 and 11 kHz. The project row `follower_margin` reads the bench at the three sign-off corners, and a planted fault that leaves follower P's resistor at its old length is caught by it.

The whole circuit confirms it. The overload bench (`benches/overload.sp`) starts the chopped amplifier from C_HP at zero on 1 nF at ±300 mV, so that the servo slews through every point of its range with the clock running, and prints the degeneration midpoint's lowest value. The following table gives `make overload-300mv` at four corners (schematic, on the circuits of dbc9d89, which a33266d keeps); each run took about 6 minutes, where the run before the change at tt had taken 24 minutes in the oscillation. The first version of the change gave the same figures within 0.05 mV and 1 mV of midpoint.

| Corner | Output at 8 ms, +300 / −300 mV (mV) | C_HP at 8 ms (mV) | Lowest midpoint (V) |
|---|---|---|---|
| tt | +0.64 / −0.64 | ±991.2 | 2.037 |
| ss_3v0_0c | +2.39 / −2.39 | ±987.1 | 1.971 |
| ss_3v0_0c_bcs | +0.77 / −0.77 | ±995.1 | 1.984 |
| ff_3v6_70c_wcs | +5.04 / −5.04 | ±998.4 | 2.080 |

The gain margin is still small. On the leaf bench at full sinking current and at idle the loop comes within 1.7 dB of unity where its phase passes −180° (ss_3v0_0c_bcs, near 20 kHz, and ss_3v0_0c, near 84 kHz), and the whole circuit at idle keeps 3.7 to 5.1 dB, against 10.7 to 16.1 dB before the change. A larger direct capacitor (5, 8 and 12 pF with 500 kΩ, 700 kΩ or 1 MΩ), a larger bypass between the output gates (24 and 36 µm square) and a larger Miller capacitor (164 µm square) each left the leaf's gain margin between 0.1 and 2.1 dB or lowered the phase margin, so it stands on the pending list as `follower_gain_margin`.

## 25 The planted fault's operating point in the ac bench

With the followers' compensation of entry 24, the planted divider fault's ac run at ff_3v6_70c stopped in its transient operating point with "timestep too small", so the fault was not judged and CI failed (CI of dbc9d89), while the same bench without the fault gave its figure at every corner. With 0.4 µs steps in place of 0.5 µs, as the noise bench already takes them (entry 21), the fault's run gives 39.29 dB and misses the gain row as intended, and the bench without the fault gives 39.95, 39.95 and 39.93 dB at the three corners, as before (`signoff sim` of the ac bench on copies of the working tree, schematic).

## 26 Gain at the ends of the servo's range

With C_HP settled on ±300 mV of electrode offset, the held 100 Hz gain was 37.57 dB at ff_3v6_70c, 39.75 dB at tt, 39.79 dB at ss_3v0_0c and 39.78 dB at ss_3v0_70c, against 39.93 to 39.95 dB at zero offset (offset_range bench with the gain added, schematic, circuits of 20c27e4). The held output itself stayed within 1.91 mV, so the offset_range row passed while the gain was low. The bench now reads the gain too, and the project row `range_gain` holds it to the gain row's limits.

Two faults of the servo's output copies gave the loss. The first was headroom. The pmos cascodes' gate sat one 0.35 V rhigh drop below a diode at the cascodes' idle density. At full current the cascode's source-gate voltage rises by about 0.15 V, and the rhigh drop falls by a quarter at the bcs passives and again at 70 °C, so at ff_3v6_70c the sourcing copy kept 77 mV against its 154 mV saturation voltage. It left saturation, and C_HP needed 1.12 V in place of 1.00 V. The nmos cascodes' stack left the sinking copies 0.34 to 0.45 V at full current against 0.39 to 0.45 V of saturation voltage, so they were at the edge at every corner (servo leaf with its bias, pins held 1.15 V apart, outputs at 1.9 and 2.3 V, ten corners, scratch deck).

The second was the common mode of the injected current. Each copy was one device twice the width of its output device, and the nmos copy gave 1.8 % more than twice its output device's current, from the models' width dependence, while the pmos copy, at 0.3 V against its output device's 1.15 V, gave about 0.8 % less from channel-length modulation. At +300 mV the copies' net sink of about 0.2 µA came out of the two degeneration nodes alike, lowered both input devices' currents by 5 % (1.94 to 1.84 µA), and with their transconductance the gain, by 0.2 dB at tt. A scratch run with the pmos cascode gates tied 0.95 V below VDD by an ideal source gave 40.02 dB at ff_3v6_70c, above the zero-offset gain, because its nmos copy left saturation and sank less, which cancelled the second fault.

The pmos cascode gate now sits one 0.43 V rppd drop below a diode at the cascode's full-current density (2 µm by 1 µm at 0.1 µA), fed by four sink units. rppd spreads by ±10 % against rhigh's ±25 %. The nmos stack is a diode at the nmos cascode's full-current density on a long diode whose gate-source voltage exceeds the sinking copy's saturation voltage. Each copy is two fingers of its output device's width, so the pmos and nmos copies keep the ratio of two. The following table gives the least drain-source voltage of the copies, less their saturation voltage, over both signs of 1.15 V between the pins and both output voltages, for the variants tried on the leaf (scratch decks, schematic, ten corners: tt, ss_3v0_0c, ff_3v6_70c, ss_3v0_70c, ss_3v6_0c, ff_3v0_70c, ff_3v6_0c, ff_3v0_0c, ss_3v0_0c_bcs and ff_3v6_70c_wcs).

| Cascode bias | Sourcing copy (V) | Sinking copy (V) | pmos cascode, outputs at 2.3 V (V) |
|---|---|---|---|
| before | −0.09 to 0.17 | −0.11 to 0.15 | 0.17 to 1.10 |
| full-density diodes, rhigh drop as before | 0.03 to 0.28 | 0.38 to 0.62 | 0.06 to 0.98 |
| the same, rhigh 27 % longer | 0.09 to 0.40 | 0.38 to 0.62 | −0.05 to 0.92 |
| rppd, 0.30 V at 0.1 µA | 0.02 to 0.10 | 0.47 to 0.69 | 0.19 to 1.02 |
| rppd, 0.35 V | 0.05 to 0.13 | 0.47 to 0.69 | 0.15 to 0.99 |
| rppd, 0.43 V (the circuit) | 0.10 to 0.19 | 0.47 to 0.69 | 0.09 to 0.94 |

The degeneration nodes, where the copies' outputs stand, sit at 2.04 V (ff_3v0_70c) to 2.30 V (tt) at zero offset and move by about ±0.16 V at ±300 mV, so 2.3 V at a 3.0 V supply is beyond the worst case. With headroom alone the gain at ff_3v6_70c came to 39.68 dB, still short, and the unit-width copies then took it to 39.85 dB. Cascoding the followers' own output devices with the copies' gates, so that output devices and copies see the same drain voltage, gave 39.96 dB at tt and 39.94 dB at ff_3v6_70c in a scratch run, but it changes the followers' loop and was not taken.

The offset_range bench reads the gain on 1 µF preset at the voltage that its 1 nF settling reached, from a transient operating point. After 1 ms that point was still 107 mV from the settled output at +300 mV, so it runs 2 ms. In 0.4 µs steps it stopped with "timestep too small" at ff_3v0_70c, and 0.25, 0.3, 0.35 and 0.5 µs steps each passed there, so it took 0.3 µs until entry 29. The following table gives the bench at the corners and crossings (`signoff sim`, schematic).

| Corner | Gain before (dB) | Gain now (dB) | Sourcing copy, before / now (mV) | Sinking copy, before / now (mV) |
|---|---|---|---|---|
| tt | 39.75 | 39.89 | 192 / 298 | 462 / 1023 |
| ss_3v0_0c | 39.79 | 39.91 | 306 / 326 | 544 / 1083 |
| ff_3v6_70c | 37.57 | 39.85 | 77 / 270 | 347 / 945 |
| ss_3v0_70c | 39.78 | 39.88 | 210 / 327 | 454 / 1022 |
| ff_3v0_70c | not run | 39.86 | not run / 265 | not run / 935 |
| ss_3v0_0c_bcs | not run | 39.88 | not run / 260 | not run / 1070 |
| ff_3v6_70c_wcs | not run | 39.87 | not run / 339 | not run / 959 |

Each gain is the least of the two offsets and two phases, which agree within 0.001 dB, and each copy voltage the least drain-source voltage of the two copies that carry the current. The remaining 0.05 to 0.08 dB below the zero-offset gain is the pmos copies' channel-length modulation. The chopped start from C_HP at zero on 1 nF at ±300 mV (`make overload-300mv`) ends within 5.21 mV at tt, ss_3v0_0c, ss_3v0_0c_bcs and ff_3v6_70c_wcs, with the degeneration midpoint never below 1.970 V, as before the change (entry 24).

## 27 CMRR at the slow corner taken to 70 °C

The cmrr row's 16 mismatch samples at ss_3v0_0c taken to 70 °C gave 98.59 to 101.53 dB, with samples 2, 11 and 12 below 100 dB, and 101.54 dB without mismatch (`make cmrr-slow-hot`, schematic, circuits of 63861f5). CI runs the samples at tt alone, where they met 110 dB.

The answer was traced by changing one part at a time in scratch copies and reading the signed input-referred change of the output across the step, from the same chopped cmrr run without mismatch at that crossing. The following table gives the runs (`signoff sim` of the cmrr bench, schematic).

| Change (diagnosis unless marked as an attempt) | Answer (µV at the input) | CMRR (dB) |
|---|---|---|
| none | +0.838 | 101.54 |
| 100 Ω per electrode in place of 1 kΩ | +1.014 | 99.88 |
| 10 kΩ per electrode | +0.604 | 104.39 |
| degeneration resistors' body on their midpoints | +0.940 | 100.53 |
| attempt: branch-source cascodes 40 µm by 4 µm, for more output resistance | +0.898 | 100.93 |
| attempt: cascode gate drop 15 % smaller, for more cascode headroom | +0.892 | 101.00 |
| both attempts together | +0.911 | 100.81 |
| ideal unity-gain followers at the input pair's cascodes | +0.308 | 110.23 |
| servo outputs replaced by ideal currents | no figure: the open servo drifted and the settled start stopped | |

The active-cascode followers were the largest term. Each was an nmos follower with its bulk on VSS, whose body effect gave it a gain of 0.81, so a 100 mV common-mode step moved each input device's Vsd by 19 mV. With 50 mV of electrode offset across the degeneration the two halves sit at different points, and that step reached the output. Ideal followers removed 0.53 µV of the 0.84 µV. The branch sources' headroom, which is least at this corner, was not the path: both attempts on it made the answer larger. The degeneration resistors' depletion gives −0.10 µV, and the input chopper's charge through the electrode resistance about −0.2 µV at 1 kΩ, both against the main term. A held `.ac` of the common-mode gain at 100 Hz (scratch deck) gave 104.6 dB here and 107.8 dB at tt against the chopped 101.5 and 136.5 dB, so held runs do not rank the terms, and every figure here is chopped.

Attempt four put each follower in its own isolated p-well with its bulk on its source, so that its gain was about 0.99. Without body effect a follower of the old size gave too little shift and left the input devices at the edge of saturation, so each was two 0.5 µm by 8 µm devices in series in strong inversion, and each well was written as 0.1 pF to VDD, because the kit's isolbox device stopped the first transient step of the offset_range bench at ff_3v6_70c with C_HP preset near +300 mV. The following table gives the input device's and its cascode's drain-source voltage at +300 mV of electrode offset in held phase 1 with that change, on the side where each is least (scratch operating points, schematic).

| Corner | Input device Vsd / saturation (V) | Cascode Vsd / saturation (V) |
|---|---|---|
| tt | 0.396 / 0.111 | 0.684 / 0.111 |
| ss_3v0_0c | 0.370 / 0.102 | 0.570 / 0.102 |
| ss_3v0_70c | 0.445 / 0.126 | 0.362 / 0.126 |
| ff_3v0_70c | 0.436 / 0.126 | 0.465 / 0.125 |
| ff_3v6_70c | 0.439 / 0.126 | 0.753 / 0.125 |

The following table gives CMRR before and with that change (`signoff sim` of the cmrr bench and the command of `make cmrr-slow-hot`, schematic, and for the tt samples CI of 1a83d4d).

| Figure | Circuits of 63861f5 (dB) | With the followers' change (dB) |
|---|---|---|
| ss_3v0_0c taken to 70 °C, 16 samples | 98.59 to 101.53 | 107.85 to 114.69 |
| the same without mismatch | 101.54 | 110.65 |
| tt without mismatch | 136.53 | 106.47 |
| tt, 16 samples (row cmrr_stretch, at least 110 dB) | 113.17 to 140.81 (CI of b851241) | 105.48 to 110.34 |

At tt the followers' term had nearly cancelled the others, which are of the opposite sign there and of the same sign at the slow hot crossing, so removing it cost the 110 dB stretch goal at tt in 15 of 16 samples. The same CI stopped two held transient starts with "timestep too small", the noise bench at tt and 0 °C and the offset_range bench at ss_3v0_0c, at nodes of the followers' wells. In scratch runs the noise start ran with no well capacitance and the offset_range start did not, and both ran with the capacitance returned to VSS, which is not where the well's junction goes. The change kept neither every row where it held nor the held starts, so it was withdrawn, and the miss stood on the pending list as `cmrr_slow_hot` until entry 29. A review by reading of the change, with only the specification and the changed plan, had found that the kit's LVS may not match isolated wells, that a 16 µm follower lay beyond the models' length range (hence the two 8 µm devices), and two headroom points at 3.0 V. The first, the input pair's cascode, went with the change. The second stands on the circuits now, since the followers do not set it: at ss_3v0_0c with +300 mV the branch-current cascode keeps 0.150 V against 0.129 V of saturation voltage, and the common-mode step's upper 50 mV takes it below, which bears on the record `cm_step_300mv_ss` on the pending list; the gain there holds (row `range_gain`).

A follower gain between 0.81 and 0.99 would sit between the two cases: at tt the terms cancel near 0.81, and at the slow hot crossing each step toward 0.99 helps. Setting a follower's gain between the two was not tried; entry 29 found that the term follows the input devices' drain-source voltage, which the followers set, and mends it there.

## 28 CMRR at +300 mV of electrode offset after the servo's change

The common-mode step on +300 mV of electrode offset (`make cmrr-300mv`, tt, schematic) gave 110.78 dB on the circuits of dbc9d89 and gives 95.13 dB on those of b851241, which carry the servo's output stage of entry 26; −300 mV gives 95.13 dB as well, and ff_3v6_70c 90.81 dB. The same run with no step (`--at step=0`) gives 127.71 dB on b851241 and 126.08 dB on dbc9d89's circuits, so the figure is the step's, not the settling's drift. It is not a row: the cmrr rows hold 100 dB at 50 mV.

The figure is about six times the core's conversion at 50 mV that entry 27 traced, 0.27 µV at tt on the circuits before entry 26 (111.21 dB, CI of a33266d), which scales with the offset across the degeneration. Before entry 26 the servo's copies cancelled most of it: at +300 mV the sinking side's output conductance exceeded the sourcing side's, and the common-mode step drew a differential current of the opposite sign. The following table gives the difference of the two outputs' conductance on the servo leaf (pins 1.15 V apart, both outputs moved from 2.20 to 2.25 V, tt, scratch deck, resolution 0.2 nS) beside the record at tt for each nmos cascode stack (scratch copies, `signoff sim`, schematic).

| nmos cascode stack | Output conductance difference (nS) | Step at +300 mV, tt (dB) |
|---|---|---|
| before entry 26 (2 by 20 µm on 4 by 12 µm, with the pmos cascode bias before it) | 2.2 | 110.78 |
| 2 by 20 µm on 4 by 12 µm | 1.4 | 107.98 |
| 0.5 by 20 µm on 4 by 12 µm | 0.6 | 97.05 |
| 2 by 20 µm on 0.5 by 80 µm | 0.0 | 95.13 |
| 0.5 by 20 µm on 0.5 by 80 µm (the circuit) | −0.2 | 95.13 |

On entry 26's leaf deck over its ten corners, the sinking copies' least drain-source voltage above saturation is −0.07 V with the second stack, 0.03 V with the third, 0.37 V with the fourth and 0.47 V with the circuit's, so the stacks that help leave the copies at or below the edge that entry 26 moved them from, and none is taken. Restoring the cancellation would trade the copies' saturation for a match between two unrelated terms, which entry 27 showed moves with the corner. The record stands on the pending list as `cm_step_300mv`. The input pair's followers of entry 29 raise it to 106.37 dB at tt and 94.78 dB at ff_3v6_70c.

## 29 CMRR at the slow corners under mismatch

The cmrr row's 16 mismatch samples at ss_3v0_0c gave 99.47 to 104.49 dB, with sample 11 below 100 dB (`make cmrr-slow`, schematic, circuits of 453cdbe), and at ss_3v0_0c taken to 70 °C 98.59 to 101.53 dB (entry 27). CI runs the samples at tt alone, and its row `cmrr_corners` runs ss_3v0_0c without mismatch, where it gave 102.69 dB, so neither miss showed in CI. Both misses come from the core term of entries 27 and 28.

The term was traced at both slow corners with one part changed at a time in scratch copies, from the chopped cmrr run without mismatch. The following table gives each variant's CMRR, its signed input-referred answer to the step, and the input device's drain-source voltage, the least of the two sides in held phase 1 at VREF − 50 mV (scratch operating point, ss_3v0_0c). The figures come from `signoff sim` of the cmrr bench on the schematic; the variants marked as attempts were candidate mends.

| Change from the circuits of 453cdbe | ss_3v0_0c (dB) | Answer (µV) | Input device Vsd (mV) | ss_3v0_0c at 70 °C (dB) |
|---|---|---|---|---|
| none | 102.69 | +0.734 | 302 | 101.54 |
| attempt: input pair's cascodes with their n-wells on the input devices' sources | 99.05 | +1.116 | 205 | 95.32 |
| attempt: input and feedback devices 160 by 4 µm in place of 80 by 2 µm | 102.73 | +0.730 | 303 | 101.52 |
| both | 101.78 | +0.815 | 205 | not run |
| attempt: input pair's followers 1 by 2 µm, a quarter of the area at the same W/L | 102.02 | +0.793 | 290 | 101.01 |
| input pair's followers 0.5 by 1 µm | 101.49 | +0.842 | 270 | 100.46 |
| branch-source cascodes' drain junctions removed (diagnosis) | 102.39 | +0.759 | 302 | not run |
| input pair's cascodes 80 by 1 µm | 103.69 | +0.654 | 333 | not run |
| attempt: input pair's followers 2 by 8 µm | 104.70 | +0.582 | 348 | 103.02 |
| input pair's followers 1 by 8 µm | 106.79 | +0.458 | 411 | 104.03 |
| input pair's followers 0.5 by 8 µm (the circuit) | 107.43 | +0.425 | 489 | 105.91 |

The answer follows the input devices' drain-source voltage, which the follower's Vgs less the cascode's Vsg sets, and every change that lowered it raised the answer. The first attempt, meant to raise the followers' effective gain through the cascodes' body effect, lowered that voltage by 0.1 V. The input devices' own size does not carry the term at their old voltage: twice the width and length cut their output conductance from 33 to 21 nS and left the answer within 0.004 µV, though at 0.1 V less drain-source voltage the same change took back four fifths of the rise. Neither does the followers' gate area, since a quarter of it at the same W/L moved the answer only through the followers' 12 mV lower Vgs. Which charge or conductance of the branch carries the dependence was not isolated. At tt the answer has the opposite sign and grows with the same change, from −0.015 µV to −0.238 µV, as entry 27 found for the followers with their bulk on their source.

The input pair's followers are now 0.5 by 8 µm, one sixteenth of the former W/L at half the area, which raises the input devices' drain-source voltage from 0.35 to 0.54 V at tt. The feedback pair's followers keep 2 by 4 µm, since they set the taps' common-mode path (entry 9) and the common-mode step does not reach them. The following table gives the cmrr bench without mismatch at the CI corners and the slow hot crossing before and after the change (`signoff sim`, schematic).

| Corner | Circuits of 453cdbe (dB) | Now (dB) | Answer before / now (µV) |
|---|---|---|---|
| tt | 136.53 | 112.48 | −0.015 / −0.238 |
| ss_3v0_0c | 102.69 | 107.43 | +0.734 / +0.425 |
| ss_3v0_0c at 70 °C | 101.54 | 105.91 | +0.838 / +0.506 |
| ff_3v6_70c | 105.30 | 109.00 | +0.543 / +0.355 |

The drain-source voltage that the input devices gain, the cascodes lose. The following table gives the least margin of each, its drain-source voltage less the model's saturation voltage, over both signs of 300 mV of electrode offset, both held phases and both sides, with the common mode at VREF + 50 mV, the top of the step (scratch copy of the offset_range bench, schematic).

| Crossing | Input device, before / now (mV) | Input pair's cascode, before / now (mV) |
|---|---|---|
| ss_3v0_70c | 208 / 411 | 396 / 193 |
| ff_3v0_70c | 203 / 400 | 497 / 301 |

The following table gives every sample of `make cmrr-slow` before and after the change, and of `make cmrr-slow-hot` after it (schematic; before, the circuits of 453cdbe, now those of 295d13e). Before the change the 70 °C set gave 98.59 to 101.53 dB, with samples 2, 11 and 12 at 99.61, 98.59 and 99.81 dB (entry 27); its other samples' figures were not kept. Every sample's `drift_uv` now lies between −0.051 and +0.014 µV, within the ±0.1 µV of the drift rows.

| Sample | ss_3v0_0c, circuits of 453cdbe (dB) | ss_3v0_0c now (dB) | ss_3v0_0c at 70 °C now (dB) |
|---|---|---|---|
| 1 | 102.30 | 107.01 | 102.99 |
| 2 | 102.51 | 106.77 | 102.79 |
| 3 | 101.56 | 104.52 | 104.21 |
| 4 | 103.47 | 106.78 | 105.14 |
| 5 | 102.29 | 106.88 | 104.22 |
| 6 | 102.63 | 109.47 | 103.73 |
| 7 | 102.98 | 107.25 | 104.23 |
| 8 | 104.49 | 110.65 | 104.46 |
| 9 | 100.77 | 105.28 | 103.88 |
| 10 | 101.98 | 106.14 | 104.05 |
| 11 | 99.47 | 102.79 | 102.22 |
| 12 | 101.60 | 105.88 | 103.06 |
| 13 | 102.01 | 106.89 | 104.26 |
| 14 | 102.85 | 105.85 | 105.20 |
| 15 | 102.13 | 106.58 | 104.25 |
| 16 | 102.48 | 107.45 | 102.97 |
| without mismatch | 102.69 | 107.43 | 105.91 |

Sample 11 is the least at both slow corners, 102.79 dB at 0 °C and 102.22 dB at 70 °C. At tt the 16 samples give 110.98 to 130.44 dB (CI of 295d13e), so the 110 dB stretch row `cmrr_stretch` is still met in all of them, against 113.17 to 140.81 dB before (CI of b851241).

The change moves the other records as follows, each from `signoff sim` on the schematic. The +300 mV common-mode step (`make cmrr-300mv`) gives 106.37 dB at tt and 94.78 dB at ff_3v6_70c, against 95.13 and 90.81 dB before (entry 28), and its tt run's `drift_uv` is −0.122 µV. With 10 kΩ per electrode in place of 1 kΩ, the cmrr bench without mismatch gives 104.86 dB at tt and 119.83 dB at ss_3v0_0c. The chopped start from C_HP at zero on 1 nF at ±300 mV (`make overload-300mv`) ends within 5.22 mV at tt, ss_3v0_0c, ss_3v0_0c_bcs and ff_3v6_70c_wcs, with the degeneration midpoint never below 1.966 V, against 5.21 mV and 1.970 V before (entry 26). At the five crossings of `make crossings` (ss_3v0_0c, ss_3v0_70c, ff_3v0_70c, ss_3v0_0c_bcs and ff_3v6_70c_wcs) the start-up takes 0.52 to 0.57 ms, and the core's block bench gives the input devices' drain-source voltage as 503 to 596 mV and the feedback devices' as 318 to 401 mV.

The offset_range bench's 2 ms start on 1 µF, in 0.3 µs steps, stopped with NaN from the models at ss_3v0_0c_bcs at −300 mV in held phase 1, as did a scratch run of the 1 by 8 µm followers at ff_3v0_70c with the common mode 50 mV higher. With 0.25 µs steps it runs at the three CI corners and the five crossings, where it gives a held output within ±0.98 mV and a gain of 39.857 to 39.909 dB. Its step was chosen by trial, as in entry 26, and the start from zero stays sensitive to it.
