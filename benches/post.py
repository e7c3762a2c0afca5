# ============================================================================
# post.py            Bench figures from a run folder's wrdata files
# ============================================================================
"""Print bench figures as 'name = value' from files in $SIGNOFF_DIR."""

import argparse
import math
import os
import re
import sys

import numpy as np

import measure
from measure import MeasureError


# ----------------------------------------------------------------------------
# Run folder and records
# ----------------------------------------------------------------------------

def run_folder():
    """The run folder named by SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    if not os.path.isdir(folder):
        raise MeasureError(f"SIGNOFF_DIR {folder} is not a folder")
    return folder


def load(name, scale):
    """Read one file of the run folder, checking its scale."""
    record = measure.read_record(os.path.join(run_folder(), name))
    if record.scale_name != scale:
        raise MeasureError(
            f"{record.path}: scale is '{record.scale_name}', expected '{scale}'")
    return record


def signal(record, out, ref):
    """A node, or the difference of two nodes."""
    values = record.real(out)
    if ref:
        values = values - record.real(ref)
    return values


def window_stop(arguments):
    """Window end from --stop or from whole periods."""
    if arguments.stop is not None:
        return arguments.stop
    if arguments.frequency is None or arguments.periods is None:
        raise MeasureError("give --stop, or --frequency with --periods")
    return arguments.start + measure.periods_length(arguments.frequency, arguments.periods)


# ----------------------------------------------------------------------------
# Sub-commands
# ----------------------------------------------------------------------------

def command_mean(arguments):
    """Window mean of a node times a scale."""
    if not re.fullmatch(r"[a-z][a-z0-9_]*", arguments.name):
        raise MeasureError(f"figure name '{arguments.name}' is not a lower-case word")
    record = load(arguments.file, "time")
    values = signal(record, arguments.out, arguments.ref)
    mean = measure.window_mean(record.scale, values, arguments.start, window_stop(arguments))
    return [(arguments.name, mean * arguments.scale)]


def command_tone(arguments):
    """Tone gain over whole periods."""
    record = load(arguments.file, "time")
    stop = arguments.start + measure.periods_length(arguments.frequency, arguments.periods)
    gain = measure.tone_gain_db(
        record.scale,
        signal(record, arguments.out, arguments.ref),
        signal(record, arguments.input, arguments.input_ref),
        arguments.frequency, arguments.start, stop)
    return [("gain_db", gain)]


def command_ripple(arguments):
    """Ripple at the chopping frequency."""
    record = load(arguments.file, "time")
    ripple = measure.ripple_mvpp(
        record.scale, signal(record, arguments.out, arguments.ref),
        arguments.frequency, arguments.start, arguments.periods)
    peak_to_peak = measure.ripple_pp_mv(
        record.scale, signal(record, arguments.out, arguments.ref),
        arguments.frequency, arguments.start, arguments.periods)
    return [("ripple_mvpp", ripple), ("ripple_pp_mv", peak_to_peak)]


def command_cmrr(arguments):
    """CMRR and drift, and optionally a current shift, across a step."""
    record = load(arguments.file, "time")
    length = measure.periods_length(arguments.frequency, arguments.periods)
    windows = [(arguments.before, arguments.before + length),
               (arguments.after, arguments.after + length)]
    for start, stop in windows:
        measure.whole_periods(start, stop, arguments.frequency)

    output = signal(record, arguments.out, arguments.ref)
    before, after = (measure.window_mean(record.scale, output, *window) for window in windows)
    figures = [("cmrr_db", measure.cmrr_db(before, after, arguments.step, arguments.gain))]

    # The first window's own slope, carried over the spacing of the window
    # centres, is the part of the step's reading that drift alone would give.
    slope = measure.window_slope(record.scale, output, arguments.frequency, *windows[0])
    spacing = arguments.after - arguments.before
    figures.append(("drift_uv", measure.drift_uv(slope, spacing, arguments.gain)))

    # the answer to the step itself, period by period, against the first window
    if arguments.answer is not None:
        figures.append(("step_peak_uv", measure.step_peak_uv(
            record.scale, output, arguments.frequency, arguments.answer, arguments.answer_periods,
            before, arguments.gain)))

    if arguments.current:
        current = record.real(arguments.current)
        before, after = (measure.window_mean(record.scale, current, *window) for window in windows)
        figures.append(("current_shift_na", (after - before) * arguments.current_scale * 1e9))
    return figures


def command_settle(arguments):
    """Start-up settling time in ms."""
    record = load(arguments.file, "time")
    positive = record.real(arguments.out)
    negative = record.real(arguments.ref)
    if measure.is_number(arguments.common_level):
        level = float(arguments.common_level)
    else:
        level = record.real(arguments.common_level)
    settled = measure.settling_time(
        record.scale, 0.5 * (positive + negative), positive - negative, level,
        arguments.common_tolerance, arguments.differential_tolerance)
    return [("t_start_ms", settled * 1e3)]


def command_excursion(arguments):
    """Largest half-period excursion in mV."""
    record = load(arguments.file, "time")
    stop = arguments.start + measure.periods_length(arguments.frequency, arguments.periods)
    worst = measure.excursion(
        record.scale, signal(record, arguments.out, arguments.ref),
        arguments.frequency, arguments.start, stop)
    return [("excursion_mv", worst * 1e3)]


def probe_loop(voltage_name, current_name, a_side, b_side, probe, lowest=0.0):
    """Frequencies and Tian loop gain of one probe's two runs, from lowest up."""
    voltage_run = load(voltage_name, "frequency")
    current_run = load(current_name, "frequency")
    if not np.array_equal(voltage_run.scale, current_run.scale):
        raise MeasureError(f"{voltage_name} and {current_name} have different frequencies")
    band = voltage_run.scale >= lowest
    if np.count_nonzero(band) < 2:
        raise MeasureError(f"{voltage_name}: fewer than two frequencies from {lowest:g} Hz")
    loop = measure.tian_loop_gain(
        voltage_run.complex(a_side)[band], voltage_run.complex(b_side)[band],
        current_run.complex(probe)[band])
    return voltage_run.scale[band], loop


def command_loop(arguments):
    """Phase margin from the two Tian probe runs."""
    frequency, loop = probe_loop(arguments.voltage_file, arguments.current_file,
                                 arguments.a_side, arguments.b_side, arguments.probe)
    return [("pm_deg", measure.phase_margin(frequency, loop))]


def loop_figure(voltage_name, current_name, below_unity, lowest):
    """pm_deg of one probe's two runs and its note, or the peak gain of a loop below unity.

    Only frequencies from lowest up are used, so that a loop can be read
    above the band where the servo takes the gain away.
    """
    frequency, loop = probe_loop(voltage_name, current_name, "side_a", "side_b", "probe", lowest)
    if below_unity:
        return ("loop_gain_max_db", measure.loop_gain_peak_db(loop)), ""
    margin, note = measure.loop_margin(frequency, loop)
    return ("pm_deg", margin), note


def command_stability(arguments):
    """Every loop of the stability bench in every held phase."""
    figures = []
    for phase in arguments.phases:
        for loop in arguments.loops + arguments.below_unity:
            stem = f"{loop}_phase{phase}"
            try:
                figure, note = loop_figure(
                    f"{stem}_voltage.txt", f"{stem}_current.txt", loop in arguments.below_unity,
                    arguments.lowest)
            except MeasureError as error:
                raise MeasureError(f"loop {loop}, phase {phase}: {error}")
            print(f"loop {loop}, phase {phase}" + (f": {note}" if note else ""), file=sys.stderr)
            figures.append(figure)
    return figures


def command_contributors(arguments):
    """Largest noise contributors of each held phase, as text lines."""
    lines = []
    for name in arguments.files:
        summary = measure.read_summary(os.path.join(run_folder(), name))
        ranked = measure.noise_contributors(summary, arguments.bandwidth)
        for device, density in ranked[:arguments.count]:
            lines.append(f"noise contributor in {name}: {device} {density * 1e9:.2f} nV/rtHz")
    print("\n".join(lines))
    return []


def command_group(arguments):
    """Noise of one group of devices in each file, printed as NAME."""
    if not re.fullmatch(r"[a-z][a-z0-9_]*", arguments.name):
        raise MeasureError(f"figure name '{arguments.name}' is not a lower-case word")
    figures = []
    for name in arguments.files:
        summary = measure.read_summary(os.path.join(run_folder(), name))
        density = measure.group_density(summary, arguments.bandwidth, arguments.match)
        figures.append((arguments.name, density * arguments.scale))
    return figures


def command_toneshift(arguments):
    """Tone gain of each run against the reference run."""
    def gain(name):
        record = load(name, "time")
        stop = arguments.start + measure.periods_length(arguments.frequency, arguments.periods)
        return measure.tone_gain_db(
            record.scale,
            signal(record, arguments.out, arguments.ref),
            signal(record, arguments.input, arguments.input_ref),
            arguments.frequency, arguments.start, stop)

    reference = gain(arguments.reference)
    return [("gain_shift_db", gain(name) - reference) for name in arguments.files]


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def parser():
    """Argument parser with one sub-command per bench."""
    top = argparse.ArgumentParser(description=__doc__)
    commands = top.add_subparsers(dest="command", required=True)

    def add(name, handler, description):
        command = commands.add_parser(name, help=description, description=description)
        command.set_defaults(handler=handler)
        return command

    def node(command, required_ref=False):
        command.add_argument("--file", required=True, help="wrdata file in the run folder")
        command.add_argument("--out", required=True, help="output vector")
        command.add_argument("--ref", required=required_ref, help="vector subtracted from --out")

    def periods(command):
        command.add_argument("--start", type=float, required=True, help="window start, s")
        command.add_argument("--frequency", type=float, required=True, help="Hz")
        command.add_argument("--periods", type=int, required=True, help="whole periods")

    command = add("mean", command_mean, "window mean, printed as NAME")
    node(command)
    command.add_argument("--start", type=float, required=True, help="window start, s")
    command.add_argument("--stop", type=float, help="window stop, s")
    command.add_argument("--frequency", type=float, help="Hz, with --periods instead of --stop")
    command.add_argument("--periods", type=int, help="whole periods instead of --stop")
    command.add_argument("--scale", type=float, default=1.0, help="factor on the mean")
    command.add_argument("--name", required=True, help="printed figure name")

    command = add("tone", command_tone, "tone gain, prints gain_db")
    node(command)
    command.add_argument("--input", required=True, help="input vector")
    command.add_argument("--input-ref", help="vector subtracted from --input")
    periods(command)

    command = add("ripple", command_ripple, "chopper ripple, prints ripple_mvpp and ripple_pp_mv")
    node(command)
    periods(command)

    command = add("cmrr", command_cmrr, "CMRR across a step, prints cmrr_db and drift_uv")
    node(command)
    command.add_argument("--before", type=float, required=True, help="start of the window before, s")
    command.add_argument("--after", type=float, required=True, help="start of the window after, s")
    command.add_argument("--frequency", type=float, required=True, help="Hz")
    command.add_argument("--periods", type=int, required=True, help="whole periods per window")
    command.add_argument("--step", type=float, required=True, help="common-mode step, V")
    command.add_argument("--gain", type=float, required=True, help="nominal gain")
    command.add_argument("--answer", type=float, help="start of the step's answer, s: prints step_peak_uv")
    command.add_argument("--answer-periods", type=int, default=20, help="whole periods of the answer")
    command.add_argument("--current", help="vector whose shift prints as current_shift_na")
    command.add_argument("--current-scale", type=float, default=1.0, help="amperes per unit")

    command = add("settle", command_settle, "start-up time, prints t_start_ms")
    node(command, required_ref=True)
    command.add_argument("--common-level", required=True, help="vector or volts")
    command.add_argument("--common-tolerance", type=float, required=True, help="V")
    command.add_argument("--differential-tolerance", type=float, required=True, help="V")

    command = add("excursion", command_excursion, "half-period excursion, prints excursion_mv")
    node(command)
    periods(command)

    command = add("loop", command_loop, "Tian phase margin, prints pm_deg")
    command.add_argument("--voltage-file", required=True, help="run with VLOOP ac 1")
    command.add_argument("--current-file", required=True, help="run with ILOOP ac 1")
    command.add_argument("--a-side", required=True, help="v(a), loop output side")
    command.add_argument("--b-side", required=True, help="v(b), loop input side")
    command.add_argument("--probe", required=True, help="i(VLOOP)")

    command = add("stability", command_stability,
                  "loops from LOOP_phaseN_voltage.txt and _current.txt, prints pm_deg")
    command.add_argument("--loops", nargs="*", default=[],
                         help=f"loops printed as pm_deg, {measure.BELOW_UNITY_MARGIN:g} for a "
                              "negative loop that stays below unity")
    command.add_argument("--below-unity", nargs="*", default=[],
                         help="loops whose gain stays below 1, printed as loop_gain_max_db")
    command.add_argument("--phases", nargs="+", required=True, help="held phases")
    command.add_argument("--from", dest="lowest", type=float, default=0.0,
                         help="lowest frequency used, Hz")

    command = add("contributors", command_contributors, "largest noise contributors, as text")
    command.add_argument("--files", nargs="+", required=True, help="'print all' of each noise2 plot")
    command.add_argument("--bandwidth", type=float, required=True, help="noise band, Hz")
    command.add_argument("--count", type=int, default=5, help="contributors per file")

    command = add("group", command_group, "noise of the devices matching a name, printed as NAME")
    command.add_argument("--files", nargs="+", required=True, help="'print all' of each noise2 plot")
    command.add_argument("--bandwidth", type=float, required=True, help="noise band, Hz")
    command.add_argument("--match", required=True, help="text that the device names contain")
    command.add_argument("--scale", type=float, default=1.0, help="factor on V/rtHz")
    command.add_argument("--name", required=True, help="printed figure name")

    command = add("toneshift", command_toneshift, "tone gain against a reference run, prints gain_shift_db")
    command.add_argument("--reference", required=True, help="wrdata file of the reference run")
    command.add_argument("--files", nargs="+", required=True, help="wrdata files of the other runs")
    command.add_argument("--out", required=True, help="output vector")
    command.add_argument("--ref", help="vector subtracted from --out")
    command.add_argument("--input", required=True, help="input vector")
    command.add_argument("--input-ref", help="vector subtracted from --input")
    periods(command)
    return top


def main(argv=None):
    """Run one sub-command; exit 1 on any failed figure."""
    arguments = parser().parse_args(argv)
    try:
        figures = arguments.handler(arguments)
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except MeasureError as error:
        print(f"post.py {arguments.command}: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
