# ============================================================================
# test_measure.py    Known answers and failures of the bench figures
# ============================================================================
"""Known answers and failures of the bench figures."""

import importlib
import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))
measure = importlib.import_module("measure")
MeasureError = measure.MeasureError

CHOPPER = 20e3
TONE = 100.0


# ----------------------------------------------------------------------------
# Synthetic records
# ----------------------------------------------------------------------------

def write_record(path, scale_name, scale, columns):
    """Write columns in ngspice wrdata layout."""
    names = [scale_name]
    fields = [np.asarray(scale, dtype=float)]
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            fields += [values.real, values.imag]
        else:
            names.append(name)
            fields.append(values.astype(float))
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<18}" for name in names) + "\n")
        for row in zip(*fields):
            handle.write("".join(f" {value: .10e} " for value in row) + "\n")
    return path


def uneven_time(stop, breakpoints=(), seed=7):
    """Random simulator-like steps with forced breakpoints."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.05e-6, 0.5e-6, size=int(stop / 0.2e-6) + 1000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    breakpoints = np.asarray(breakpoints, dtype=float)
    return np.union1d(np.append(time, stop), breakpoints[breakpoints <= stop])


def square_knots(stop, amplitude, rise, frequency=CHOPPER, delay=3e-6):
    """Corner times and values of a square wave with linear edges."""
    half = 0.5 / frequency
    times, values = [0.0], [-amplitude]
    level = -amplitude
    centre = delay
    while centre < stop + half:
        times += [centre - rise / 2, centre + rise / 2]
        values += [level, -level]
        level = -level
        centre += half
    return np.array(times), np.array(values)


def square_fundamental(amplitude, rise, frequency=CHOPPER):
    """Fundamental amplitude of that square wave."""
    argument = math.pi * frequency * rise
    return 4 * amplitude / math.pi * math.sin(argument) / argument


def tone_record(stop=12e-3, tone=1e-3, ripple=20e-3, rise=0.2e-6, seed=7):
    """100 Hz tone at gain 100 with 20 kHz square ripple."""
    knots, levels = square_knots(stop, ripple, rise)
    time = uneven_time(stop, knots, seed)
    source = tone * np.sin(2 * np.pi * TONE * time)
    square = np.interp(time, knots, levels)
    positive = 1.65 + 0.5 * (100 * source + square)
    negative = 1.65 - 0.5 * (100 * source + square)
    return time, source, positive, negative


def run_post(folder, *arguments):
    """Run post.py as a deck would."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(
        [sys.executable, os.path.join(ROOT, "benches", "post.py"), *arguments],
        cwd=ROOT, env=environment, capture_output=True, text=True)


def figure(result, name):
    """Value of one printed figure."""
    assert result.returncode == 0, result.stderr
    for line in result.stdout.splitlines():
        key, _, value = line.partition(" = ")
        if key == name:
            return float(value)
    raise AssertionError(f"{name} not printed: {result.stdout!r}")


def assert_fails(result, message):
    """Non-zero exit, a clear message and no figure."""
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def test_reads_ngspice_ac_columns():
    record = measure.read_record(os.path.join(CASES, "ac_sample.txt"))
    frequency = record.scale
    expected = 1 / (1 + 2j * np.pi * frequency * 1e3 * 100e-9)
    assert record.scale_name == "frequency"
    assert np.allclose(record.complex("v(out)"), expected, rtol=1e-9)
    assert np.allclose(record.complex("I(V1)"), (expected - 1) / 1e3, rtol=1e-9)
    assert np.allclose(record.real("mag(v(out))"), abs(expected), rtol=1e-9)
    with pytest.raises(MeasureError, match="complex"):
        record.real("v(out)")
    with pytest.raises(MeasureError, match="real"):
        record.complex("mag(v(out))")


@pytest.mark.parametrize("name, message", [
    ("garbled.txt", "line 3 is not numeric"),
    ("ragged.txt", "line 3 has 2 fields"),
    ("no_header.txt", "no header line"),
    ("repeated_scale.txt", "repeats"),
    ("not_finite.txt", "not finite"),
    ("time_decreasing.txt", "decreases"),
    ("absent.txt", "missing file"),
])
def test_bad_files_fail(name, message):
    with pytest.raises(MeasureError, match=message):
        measure.read_record(os.path.join(CASES, name))


def test_missing_column_fails():
    record = measure.read_record(os.path.join(CASES, "short.txt"))
    with pytest.raises(MeasureError, match="no column 'v\\(out\\)'"):
        record.real("v(out)")


# ----------------------------------------------------------------------------
# Windows
# ----------------------------------------------------------------------------

def test_window_mean_interpolates_edges():
    time = uneven_time(1e-3)
    assert measure.window_mean(time, time, 0.1234e-3, 0.8765e-3) == pytest.approx(0.49995e-3, rel=1e-12)


def test_window_mean_of_quarter_sine():
    time = uneven_time(10e-3)
    values = 2 + np.sin(2 * np.pi * TONE * time)
    assert measure.window_mean(time, values, 0, 2.5e-3) == pytest.approx(2 + 2 / np.pi, rel=1e-5)


def test_window_past_record_fails():
    record = measure.read_record(os.path.join(CASES, "short.txt"))
    with pytest.raises(MeasureError, match="record ends"):
        measure.window_mean(record.scale, record.real("v(outp)"), 0, 5e-4)
    with pytest.raises(MeasureError, match="record starts"):
        measure.window_mean(record.scale, record.real("v(outp)"), -1e-5, 1e-4)


def test_partial_periods_fail():
    assert measure.whole_periods(1e-3, 1e-3 + 10 / CHOPPER * (1 + 1e-8), CHOPPER) == 10
    for periods in (10.5, 10 + 1e-5, 0.0):
        with pytest.raises(MeasureError):
            measure.whole_periods(1e-3, 1e-3 + periods / CHOPPER, CHOPPER)


def test_fourier_amplitude_phase_and_dc():
    time = uneven_time(12e-3)
    values = 1.65 + 1e-3 * np.cos(2 * np.pi * TONE * time + 0.3)
    amplitude = measure.fourier_amplitude(time, values, TONE, 1e-3, 11e-3)
    assert amplitude == pytest.approx(1e-3 * np.exp(0.3j), abs=1e-8)
    with pytest.raises(MeasureError, match="whole number"):
        measure.fourier_amplitude(time, values, TONE, 1e-3, 10e-3)


def test_fourier_amplitude_keeps_dc_out_on_coarse_steps():
    generator = np.random.default_rng(3)
    time = np.concatenate(([0.0], np.cumsum(generator.uniform(0.5e-6, 3e-6, 2000))))
    values = 1.65 + 1e-3 * np.cos(2 * np.pi * CHOPPER * time)
    amplitude = measure.fourier_amplitude(time, values, CHOPPER, 1e-4, 1e-4 + 10 / CHOPPER)
    assert abs(amplitude) == pytest.approx(1e-3, rel=1e-3)


# ----------------------------------------------------------------------------
# Tone, ripple, CMRR
# ----------------------------------------------------------------------------

def test_tone_gain_ignores_ripple():
    time, source, positive, negative = tone_record()
    output = positive - negative
    assert measure.tone_gain_db(time, output, source, TONE, 1e-3, 11e-3) == pytest.approx(40, abs=1e-3)
    assert measure.tone_gain_db(time, source, output, TONE, 1e-3, 11e-3) == pytest.approx(-40, abs=1e-3)


def test_ripple_of_square():
    time, source, positive, negative = tone_record(stop=2e-3, tone=0.0)
    expected = 2 * square_fundamental(20e-3, 0.2e-6) * 1e3
    ripple = measure.ripple_mvpp(time, positive - negative, CHOPPER, 1.1e-3, 10)
    assert ripple == pytest.approx(expected, rel=2e-3)


def triangle_record(stop, peak_to_peak, slope, frequency=CHOPPER, seed=11):
    """Triangle of known peak-to-peak on a straight line, uneven steps."""
    period = 1.0 / frequency
    corners = np.arange(0.0, stop + period, period / 2)
    time = uneven_time(stop, corners[corners <= stop], seed=seed)
    phase = (time / period) % 1.0
    triangle = peak_to_peak * (np.abs(2.0 * phase - 1.0) - 0.5)
    return time, triangle + slope * time


@pytest.mark.parametrize("slope", [0.0, 40.0, -40.0])
def test_ripple_peak_to_peak_of_triangle(slope):
    time, values = triangle_record(2e-3, 74e-3, slope)
    assert measure.ripple_pp_mv(time, values, CHOPPER, 1.1e-3, 10) == pytest.approx(74.0, rel=2e-3)
    # the Fourier figure of the same triangle is 8/pi^2 of it, as the ripple row reads
    assert measure.ripple_mvpp(time, values - slope * time, CHOPPER, 1.1e-3, 10) == pytest.approx(
        74.0 * 8 / math.pi ** 2, rel=2e-3)


def test_ripple_peak_to_peak_failures():
    time, values = triangle_record(2e-3, 74e-3, 0.0)
    with pytest.raises(MeasureError, match="record ends"):
        measure.ripple_pp_mv(time, values, CHOPPER, 1.6e-3, 10)
    with pytest.raises(MeasureError, match="finite"):
        measure.ripple_pp_mv(time, np.where(time > 1.5e-3, np.nan, values), CHOPPER, 1.1e-3, 10)


def test_tone_and_ripple_commands(tmp_path):
    time, source, positive, negative = tone_record()
    write_record(tmp_path / "tone.txt", "time", time,
                 {"v(outp)": positive, "v(outn)": negative, "v(inp)": source})
    gain = run_post(tmp_path, "tone", "--file", "tone.txt", "--out", "v(outp)", "--ref", "v(outn)",
                    "--input", "v(inp)", "--start", "1e-3", "--frequency", "100", "--periods", "1")
    assert figure(gain, "gain_db") == pytest.approx(40, abs=1e-3)

    time, source, positive, negative = tone_record(stop=2e-3, tone=0.0)
    write_record(tmp_path / "ripple.txt", "time", time, {"v(outp)": positive, "v(outn)": negative})
    ripple = run_post(tmp_path, "ripple", "--file", "ripple.txt", "--out", "v(outp)", "--ref", "v(outn)",
                      "--start", "1.1e-3", "--frequency", "20e3", "--periods", "10")
    assert figure(ripple, "ripple_mvpp") == pytest.approx(2 * square_fundamental(20e-3, 0.2e-6) * 1e3, rel=2e-3)
    assert figure(ripple, "ripple_pp_mv") == pytest.approx(40.0, rel=1e-3)
    short = run_post(tmp_path, "tone", "--file", "tone.txt", "--out", "v(outp)", "--input", "v(inp)",
                     "--start", "5e-3", "--frequency", "100", "--periods", "1")
    assert_fails(short, "record ends")


def cmrr_record(shift, slope=0.0):
    """50 mV input at gain 100, output shifted after a step at 2.5 ms, drifting at slope."""
    stop = 5e-3
    knots, levels = square_knots(stop, 5e-3, 0.2e-6)
    time = uneven_time(stop, np.append(knots, [2.5e-3, 2.52e-3]))
    step = np.interp(time, [2.5e-3, 2.52e-3], [0.0, shift])
    output = 5.0 + slope * time + step + np.interp(time, knots, levels)
    sense = 0.2 + np.interp(time, [2.5e-3, 2.52e-3], [0.0, 0.05])
    return time, output, sense


@pytest.mark.parametrize("shift", [1e-4, -1e-4])
def test_cmrr_known_step(shift):
    time, output, sense = cmrr_record(shift)
    before = measure.window_mean(time, output, 0.4e-3, 2.4e-3)
    after = measure.window_mean(time, output, 2.6e-3, 4.6e-3)
    assert after - before == pytest.approx(shift, rel=1e-9)
    assert measure.cmrr_db(before, after, 0.1, 100) == pytest.approx(100, abs=1e-6)
    assert measure.cmrr_db(before, after, 0.1, 10) == pytest.approx(80, abs=1e-6)


def test_cmrr_command(tmp_path):
    time, output, sense = cmrr_record(1e-4)
    write_record(tmp_path / "cmrr.txt", "time", time,
                 {"v(outp)": 1.65 + output / 2, "v(outn)": 1.65 - output / 2, "v(sense)": sense})
    result = run_post(tmp_path, "cmrr", "--file", "cmrr.txt", "--out", "v(outp)", "--ref", "v(outn)",
                      "--before", "0.4e-3", "--after", "2.6e-3", "--frequency", "20e3", "--periods", "40",
                      "--step", "0.1", "--gain", "100", "--current", "v(sense)", "--current-scale", "1e-6")
    assert figure(result, "cmrr_db") == pytest.approx(100, abs=1e-4)
    assert figure(result, "current_shift_na") == pytest.approx(50, rel=1e-6)
    assert figure(result, "drift_uv") == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("bump", [3e-3, -3e-3])
def test_cmrr_step_answer(tmp_path, bump):
    time, output, sense = cmrr_record(1e-4)
    # a one-period pulse two periods after the step, and a smaller one later of the other sign
    period = 1 / CHOPPER
    first = (time > 2.6e-3) & (time < 2.6e-3 + period)
    second = (time > 2.8e-3) & (time < 2.8e-3 + period)
    output = output + bump * first - 0.4 * bump * second
    write_record(tmp_path / "cmrr.txt", "time", time,
                 {"v(outp)": 1.65 + output / 2, "v(outn)": 1.65 - output / 2})
    result = run_post(tmp_path, "cmrr", "--file", "cmrr.txt", "--out", "v(outp)", "--ref", "v(outn)",
                      "--before", "0.4e-3", "--after", "3.0e-3", "--frequency", "20e3", "--periods", "20",
                      "--step", "0.1", "--gain", "100", "--answer", "2.5e-3", "--answer-periods", "10")
    # the pulse period's mean is the step plus the bump, 100 uV plus 30 uV at the input for 3 mV
    assert figure(result, "step_peak_uv") == pytest.approx((1e-4 + bump) / 100 * 1e6, rel=1e-3)
    late = run_post(tmp_path, "cmrr", "--file", "cmrr.txt", "--out", "v(outp)", "--ref", "v(outn)",
                    "--before", "0.4e-3", "--after", "3.0e-3", "--frequency", "20e3", "--periods", "20",
                    "--step", "0.1", "--gain", "100", "--answer", "4.9e-3", "--answer-periods", "10")
    assert_fails(late, "record ends")


@pytest.mark.parametrize("slope", [0.05, -0.05])
def test_drift_of_known_slope(slope):
    time, output, sense = cmrr_record(0.0, slope)
    assert measure.window_slope(time, output, CHOPPER, 0.4e-3, 2.4e-3) == pytest.approx(slope, rel=1e-6)
    # 50 uV/ms at the output over 2.2 ms is 1.1 uV at the input
    assert measure.drift_uv(slope, 2.2e-3, 100) == pytest.approx(1.1 * np.sign(slope), rel=1e-12)
    with pytest.raises(MeasureError, match="two whole periods"):
        measure.window_slope(time, output, CHOPPER, 0.4e-3, 0.4e-3 + 1 / CHOPPER)


@pytest.mark.parametrize("slope", [0.05, -0.05])
def test_cmrr_command_drift(tmp_path, slope):
    time, output, sense = cmrr_record(0.0, slope)
    write_record(tmp_path / "cmrr.txt", "time", time,
                 {"v(outp)": 1.65 + output / 2, "v(outn)": 1.65 - output / 2})
    result = run_post(tmp_path, "cmrr", "--file", "cmrr.txt", "--out", "v(outp)", "--ref", "v(outn)",
                      "--before", "0.4e-3", "--after", "2.6e-3", "--frequency", "20e3", "--periods", "40",
                      "--step", "0.1", "--gain", "100")
    drift = figure(result, "drift_uv")
    assert drift == pytest.approx(1.1 * np.sign(slope), rel=1e-6)
    # with no step, the drift is the whole reading of the two windows
    assert figure(result, "cmrr_db") == pytest.approx(20 * math.log10(0.1 / (abs(drift) * 1e-6)), abs=1e-3)


@pytest.mark.parametrize("case, message", [
    ("absent.txt", "missing file"),
    ("garbled.txt", "not numeric"),
    ("short.txt", "record ends"),
])
def test_cmrr_command_failures(tmp_path, case, message):
    for name in os.listdir(CASES):
        shutil.copy(os.path.join(CASES, name), tmp_path / name)
    result = run_post(tmp_path, "cmrr", "--file", case, "--out", "v(outp)", "--ref", "v(outn)",
                      "--before", "0.4e-3", "--after", "2.6e-3", "--frequency", "20e3", "--periods", "40",
                      "--step", "0.1", "--gain", "100")
    assert_fails(result, message)


def test_results_that_are_not_finite_fail(tmp_path):
    with pytest.raises(MeasureError, match="did not move"):
        measure.cmrr_db(0.5, 0.5, 0.1, 100)
    time, source, positive, negative = tone_record()
    write_record(tmp_path / "tone.txt", "time", time, {"v(out)": 0 * time, "v(inp)": source})
    dead = run_post(tmp_path, "tone", "--file", "tone.txt", "--out", "v(out)", "--input", "v(inp)",
                    "--start", "1e-3", "--frequency", "100", "--periods", "1")
    assert_fails(dead, "tone gain is not finite")


# ----------------------------------------------------------------------------
# Settling and excursion
# ----------------------------------------------------------------------------

def settle_record(common_constant, differential_constant, bump=None):
    """Exponential approach of both outputs, optional late bump."""
    time = np.linspace(0, 3e-3, 30001)
    common = 1.65 - 0.5 * np.exp(-time / common_constant)
    differential = 2.0 * np.exp(-time / differential_constant)
    if bump is not None:
        differential = differential + np.interp(time, [bump - 20e-6, bump, bump + 20e-6], [0, 0.15, 0])
    return time, common, differential


@pytest.mark.parametrize("common_constant, differential_constant", [(300e-6, 100e-6), (100e-6, 300e-6)])
def test_settling_takes_the_later_output(common_constant, differential_constant):
    time, common, differential = settle_record(common_constant, differential_constant)
    expected = max(common_constant * math.log(10), differential_constant * math.log(20))
    settled = measure.settling_time(time, common, differential, 1.65, 0.05, 0.1)
    assert settled == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("bump, late", [(1.5e-3, True), (0.1e-3, False)])
def test_settling_after_last_excursion(bump, late):
    time, common, differential = settle_record(100e-6, 100e-6, bump)
    settled = measure.settling_time(time, common, differential, np.full_like(time, 1.65), 0.05, 0.1)
    if late:
        # the bump tops at 150 mV and is back under 100 mV after a third of its fall
        assert settled == pytest.approx(bump + 20e-6 / 3, rel=1e-4)
    else:
        assert settled == pytest.approx(100e-6 * math.log(20), rel=1e-4)


def test_never_settling_fails():
    time, common, differential = settle_record(100e-6, 100e-6)
    with pytest.raises(MeasureError, match="never settle"):
        measure.settling_time(time, common, differential + 0.2, 1.65, 0.05, 0.1)


def test_settle_command(tmp_path):
    time, common, differential = settle_record(300e-6, 100e-6)
    write_record(tmp_path / "startup.txt", "time", time,
                 {"v(outp)": common + differential / 2, "v(outn)": common - differential / 2,
                  "v(vref)": np.full_like(time, 1.65)})
    result = run_post(tmp_path, "settle", "--file", "startup.txt", "--out", "v(outp)", "--ref", "v(outn)",
                      "--common-level", "v(vref)", "--common-tolerance", "0.05",
                      "--differential-tolerance", "0.1")
    assert figure(result, "t_start_ms") == pytest.approx(0.3 * math.log(10), rel=1e-4)


def excursion_record(spikes, stop=1.2e-3):
    """Chopped node with one spike after each given edge."""
    half = 0.5 / CHOPPER
    edges = 1e-4 + half * np.arange(int((stop - 1e-4) / half))
    knots, values = [0.0], [1.0]
    for index, edge in enumerate(edges):
        level = 1.0 + 0.01 * (index % 2)
        spike = spikes.get(index, 0.004)
        knots += [edge, edge + 0.5e-6, edge + 1e-6]
        values += [values[-1], level + spike, level]
    time = uneven_time(stop, knots)
    return time, np.interp(time, knots, values)


@pytest.mark.parametrize("spikes", [{3: 0.030, 12: 0.050}, {3: 0.050, 12: 0.030}, {5: -0.050, 8: 0.030}])
def test_excursion_takes_the_worst_half(spikes):
    time, node = excursion_record(spikes)
    worst = measure.excursion(time, node, CHOPPER, 1e-4, 1e-4 + 10 / CHOPPER)
    assert worst == pytest.approx(0.050, rel=1e-6)


def test_excursion_command(tmp_path):
    time, node = excursion_record({4: 0.030, 9: 0.045})
    write_record(tmp_path / "excursion.txt", "time", time, {"v(node)": node})
    result = run_post(tmp_path, "excursion", "--file", "excursion.txt", "--out", "v(node)",
                      "--start", "1e-4", "--frequency", "20e3", "--periods", "10")
    assert figure(result, "excursion_mv") == pytest.approx(45, rel=1e-6)


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def probe_runs(frequency, gain, pole_low, pole_high, output_resistance, input_resistance):
    """Tian probe runs of a two-pole loop broken between two resistances."""
    s = 2j * np.pi * frequency
    forward = gain / ((1 + s / pole_low) * (1 + s / pole_high))
    ratio = output_resistance / input_resistance
    # voltage run, VLOOP ac 1
    voltage_b = -1 / (1 + forward + ratio)
    voltage_a = voltage_b + 1
    voltage_probe = voltage_b / input_resistance
    # current run, ILOOP ac 1 into b
    current_node = 1 / (1 / input_resistance + (1 + forward) / output_resistance)
    current_probe = -(1 + forward) * current_node / output_resistance
    voltage_run = {"v(a)": voltage_a, "v(b)": voltage_b, "i(vloop)": voltage_probe}
    current_run = {"v(a)": current_node, "v(b)": current_node, "i(vloop)": current_probe}
    return voltage_run, current_run


def two_pole_margin(gain, pole_low, pole_high):
    """Closed-form phase margin of a two-pole loop."""
    a = 1 / (pole_low * pole_high) ** 2
    b = 1 / pole_low ** 2 + 1 / pole_high ** 2
    c = 1 - gain ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(crossover / pole_low) + math.atan(crossover / pole_high))


def test_tian_two_pole_margin(tmp_path):
    frequency = np.logspace(0, 8, 801)
    voltage_run, current_run = probe_runs(frequency, 2000, 1e3, 2e5, 10e3, 10e3)
    loop = measure.tian_loop_gain(voltage_run["v(a)"], voltage_run["v(b)"], current_run["i(vloop)"])
    expected = two_pole_margin(1000, 1e3, 2e5)
    assert measure.phase_margin(frequency, loop) == pytest.approx(expected, abs=0.02)

    # the break loads the loop, so neither ratio alone is T
    voltage_ratio = -voltage_run["v(a)"] / voltage_run["v(b)"]
    assert abs(measure.phase_margin(frequency, voltage_ratio) - expected) > 5
    assert abs(loop[0]) == pytest.approx(1000, rel=1e-3)

    write_record(tmp_path / "loop_voltage.txt", "frequency", frequency, voltage_run)
    write_record(tmp_path / "loop_current.txt", "frequency", frequency, current_run)
    result = run_post(tmp_path, "loop", "--voltage-file", "loop_voltage.txt",
                      "--current-file", "loop_current.txt", "--a-side", "v(a)", "--b-side", "v(b)",
                      "--probe", "i(vloop)")
    assert figure(result, "pm_deg") == pytest.approx(expected, abs=0.02)
    missing = run_post(tmp_path, "loop", "--voltage-file", "loop_voltage.txt",
                       "--current-file", "absent.txt", "--a-side", "v(a)", "--b-side", "v(b)",
                       "--probe", "i(vloop)")
    assert_fails(missing, "missing file")


def log_crossing_margin(magnitude, phases):
    """Margin at a crossing between two points, interpolated in log |T|."""
    fraction = math.log(magnitude[0]) / (math.log(magnitude[0]) - math.log(magnitude[1]))
    return 180 + phases[0] + fraction * (phases[1] - phases[0])


@pytest.mark.parametrize("magnitude, phases, expected", [
    # three crossings, the last the worst: 100, 72.3 and 39.7 degrees
    ([10, 2, 0.5, 3, 0.2], [-10, -60, -100, -120, -170],
     log_crossing_margin([3, 0.2], [-120, -170])),
    # the same crossings, the first the worst: 30, 37.1 and 96.2 degrees
    ([10, 2, 0.5, 3, 0.2], [-10, -130, -170, -100, -60], 30.0),
    ([10, 5, 2, 0.5, 0.2], [-10, -90, -150, -250, -260], -20.0),
    # a whole turn below the crossover: 437.5 unwrapped is 77.5
    ([10, 5, 2, 0.5, 0.2], [0, 120, 240, 275, 280], 77.5),
    ([10, 5, 2, 0.5, 0.2], [0, -120, -240, -275, -280], -77.5),
])
def test_margin_at_every_crossing(magnitude, phases, expected):
    frequency = np.array([1.0, 10.0, 100.0, 1e3, 1e4])
    loop = np.array(magnitude) * np.exp(1j * np.radians(phases))
    assert measure.phase_margin(frequency, loop) == pytest.approx(expected, abs=1e-9)


def test_integrator_loop_margin():
    frequency = np.logspace(-2, 6, 801)
    # integrator to 1 kHz with a second pole at 10 kHz: 84.3 degrees
    loop = 1e3 / (1j * frequency) / (1 + 1j * frequency / 1e4)
    crossover = 1e3 / math.sqrt(1 + 0.01)
    expected = 90 - math.degrees(math.atan(crossover / 1e4))
    assert measure.phase_margin(frequency, loop) == pytest.approx(expected, abs=0.05)
    with pytest.raises(MeasureError, match="not negative"):
        measure.phase_margin(frequency, -loop * 1j)


def test_loop_failures():
    frequency = np.logspace(0, 6, 61)
    falling = 100 / (1 + 1j * frequency / 10)
    with pytest.raises(MeasureError, match="not negative"):
        measure.phase_margin(frequency, -falling)
    with pytest.raises(MeasureError, match="never falls"):
        measure.phase_margin(frequency, falling / 1e6)


def write_loop_runs(folder, stem, frequency, voltage_run, current_run):
    """Probe runs under the stability bench's file and column names."""
    write_record(folder / f"{stem}_voltage.txt", "frequency", frequency,
                 {"side_a": voltage_run["v(a)"], "side_b": voltage_run["v(b)"]})
    write_record(folder / f"{stem}_current.txt", "frequency", frequency,
                 {"probe": current_run["i(vloop)"]})


def test_stability_command_in_both_orders(tmp_path):
    frequency = np.logspace(0, 8, 801)
    steady = probe_runs(frequency, 2000, 1e3, 2e5, 10e3, 10e3)
    marginal = probe_runs(frequency, 2000, 1e3, 2e4, 10e3, 10e3)
    weak = probe_runs(frequency, 0.2, 1e3, 2e5, 10e3, 10e3)
    for phase, (first, second) in {1: (steady, marginal), 2: (marginal, steady)}.items():
        write_loop_runs(tmp_path, f"alpha_phase{phase}", frequency, *first)
        write_loop_runs(tmp_path, f"beta_phase{phase}", frequency, *second)
        write_loop_runs(tmp_path, f"weak_phase{phase}", frequency, *weak)
    result = run_post(tmp_path, "stability", "--loops", "alpha", "beta",
                      "--below-unity", "weak", "--phases", "1", "2")
    assert result.returncode == 0, result.stderr
    margins = [float(line.split(" = ")[1]) for line in result.stdout.splitlines()
               if line.startswith("pm_deg")]
    steady_margin = two_pole_margin(1000, 1e3, 2e5)
    marginal_margin = two_pole_margin(1000, 1e3, 2e4)
    assert margins == pytest.approx(
        [steady_margin, marginal_margin, marginal_margin, steady_margin], abs=0.05)
    peaks = [float(line.split(" = ")[1]) for line in result.stdout.splitlines()
             if line.startswith("loop_gain_max_db")]
    assert peaks == pytest.approx([20 * math.log10(0.1)] * 2, abs=0.01)


def test_stability_command_from_frequency(tmp_path):
    frequency = np.logspace(-2, 8, 1001)
    # a servo-like high-pass takes the loop gain away below 1 Hz
    high_pass = (1j * frequency) / (1 + 1j * frequency)
    voltage_run, current_run = probe_runs(frequency, 2000 * high_pass, 1e3, 2e5, 10e3, 10e3)
    write_loop_runs(tmp_path, "alpha_phase1", frequency, voltage_run, current_run)
    assert_fails(run_post(tmp_path, "stability", "--loops", "alpha", "--phases", "1"),
                 "not negative feedback")
    result = run_post(tmp_path, "stability", "--loops", "alpha", "--phases", "1", "--from", "10")
    assert figure(result, "pm_deg") == pytest.approx(two_pole_margin(1000, 1e3, 2e5), abs=0.05)
    assert_fails(run_post(tmp_path, "stability", "--loops", "alpha", "--phases", "1",
                          "--from", "2e8"), "fewer than two frequencies")


def test_stability_command_failures(tmp_path):
    frequency = np.logspace(0, 8, 801)
    write_loop_runs(tmp_path, "alpha_phase1", frequency,
                    *probe_runs(frequency, 2000, 1e3, 2e5, 10e3, 10e3))
    assert_fails(run_post(tmp_path, "stability", "--loops", "alpha", "--phases", "1", "2"),
                 "missing file")
    # a loop with a crossover is not accepted as below unity
    assert_fails(run_post(tmp_path, "stability", "--loops", "--below-unity", "alpha",
                          "--phases", "1"), "needs a phase margin")
    shutil.copy(os.path.join(CASES, "garbled.txt"), tmp_path / "alpha_phase1_current.txt")
    assert_fails(run_post(tmp_path, "stability", "--loops", "alpha", "--phases", "1"),
                 "not numeric")


def test_loop_margin_below_unity():
    frequency = np.logspace(0, 6, 61)
    weak = 0.5 / (1 + 1j * frequency / 1e3)
    margin, note = measure.loop_margin(frequency, weak)
    assert margin == measure.BELOW_UNITY_MARGIN == 180
    assert "at most -6.0 dB at 1 Hz" in note
    # a peak away from the first frequency is named where it lies
    resonant = 0.05 / (1 - (frequency / 1e4) ** 2 + 0.1j * frequency / 1e4)
    margin, note = measure.loop_margin(frequency, resonant)
    assert margin == 180
    assert "at most -6.0 dB at 1e+04 Hz" in note
    with pytest.raises(MeasureError, match="not negative"):
        measure.loop_margin(frequency, -weak)
    # a loop with a crossover gives its phase margin and no note
    loop = 1e3 / (1j * frequency) / (1 + 1j * frequency / 1e4)
    margin, note = measure.loop_margin(frequency, loop)
    assert margin == pytest.approx(measure.phase_margin(frequency, loop), abs=1e-12)
    assert 80 < margin < 90 and note == ""
    with pytest.raises(MeasureError, match="two frequencies"):
        measure.loop_margin(frequency[:1], loop[:1])
    with pytest.raises(MeasureError, match="not finite"):
        measure.loop_margin(frequency, np.where(frequency > 1e3, np.nan, loop))


def test_stability_command_prints_every_loop(tmp_path):
    frequency = np.logspace(0, 8, 801)
    steady = probe_runs(frequency, 2000, 1e3, 2e5, 10e3, 10e3)
    marginal = probe_runs(frequency, 2000, 1e3, 2e4, 10e3, 10e3)
    weak = probe_runs(frequency, 0.2, 1e3, 2e5, 10e3, 10e3)
    for phase, first in {1: steady, 2: marginal}.items():
        write_loop_runs(tmp_path, f"alpha_phase{phase}", frequency, *first)
        write_loop_runs(tmp_path, f"weak_phase{phase}", frequency, *weak)
    steady_margin = two_pole_margin(1000, 1e3, 2e5)
    marginal_margin = two_pole_margin(1000, 1e3, 2e4)
    for loops, expected in (
            (["alpha", "weak"], [steady_margin, 180, marginal_margin, 180]),
            (["weak", "alpha"], [180, steady_margin, 180, marginal_margin])):
        result = run_post(tmp_path, "stability", "--loops", *loops, "--phases", "1", "2")
        assert result.returncode == 0, result.stderr
        margins = [float(line.split(" = ")[1]) for line in result.stdout.splitlines()
                   if line.startswith("pm_deg")]
        assert margins == pytest.approx(expected, abs=0.05)
        # the weak loop is half of 0.2 once the break loads it
        assert "loop weak, phase 2: |T| stays below 1, at most -20.0 dB" in result.stderr


def test_stability_command_positive_loop_fails(tmp_path):
    frequency = np.logspace(0, 8, 801)
    write_loop_runs(tmp_path, "alpha_phase1", frequency,
                    *probe_runs(frequency, 2000, 1e3, 2e5, 10e3, 10e3))
    write_loop_runs(tmp_path, "weak_phase1", frequency,
                    *probe_runs(frequency, -0.2, 1e3, 2e5, 10e3, 10e3))
    assert_fails(run_post(tmp_path, "stability", "--loops", "alpha", "weak", "--phases", "1"),
                 "loop weak, phase 1: loop is not negative feedback")


@pytest.mark.parametrize("low, high", [(0.9, 1.1), (1.1, 0.9)])
def test_toneshift_command(tmp_path, low, high):
    time, source, positive, negative = tone_record()
    write_record(tmp_path / "zero.txt", "time", time,
                 {"v(outp)": positive, "v(outn)": negative, "v(inp)": source})
    for name, factor in (("low.txt", low), ("high.txt", high)):
        write_record(tmp_path / name, "time", time,
                     {"v(outp)": 1.65 + factor * (positive - 1.65),
                      "v(outn)": 1.65 + factor * (negative - 1.65), "v(inp)": source})
    result = run_post(tmp_path, "toneshift", "--reference", "zero.txt", "--files", "low.txt",
                      "high.txt", "--out", "v(outp)", "--ref", "v(outn)", "--input", "v(inp)",
                      "--start", "1.1e-3", "--frequency", "100", "--periods", "1")
    assert result.returncode == 0, result.stderr
    shifts = [float(line.split(" = ")[1]) for line in result.stdout.splitlines()]
    assert shifts == pytest.approx([20 * math.log10(low), 20 * math.log10(high)], abs=1e-3)
    missing = run_post(tmp_path, "toneshift", "--reference", "absent.txt", "--files", "low.txt",
                       "--out", "v(outp)", "--ref", "v(outn)", "--input", "v(inp)",
                       "--start", "1.1e-3", "--frequency", "100", "--periods", "1")
    assert_fails(missing, "missing file")


def write_summary(path, densities, bandwidth, total_scale=1.0):
    """An ngspice noise2 listing with per-device totals and their terms."""
    lines = []
    total = math.sqrt(sum(value ** 2 for value in densities.values())) * math.sqrt(bandwidth)
    lines.append(f"inoise_total = {total * total_scale:.10e}")
    for device, density in densities.items():
        lines.append(f"inoise_total_{device} = {density * math.sqrt(bandwidth):.10e}")
        # source terms are listed too, and must not count
        lines.append(f"inoise_total_{device}_flicker = {3 * density * math.sqrt(bandwidth):.10e}")
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("order", [1, -1])
def test_noise_contributors_ranked(tmp_path, order):
    densities = {"n.xc.xm1a.nsg13_hv_pmos": 21e-9, "n.xc.xrs1a.nr1": 15e-9,
                 "n.xo.xmsp.nsg13_hv_nmos": 9e-9}
    devices = list(densities.items())[::order]
    write_summary(tmp_path / "summary.txt", dict(devices), 200)
    ranked = measure.noise_contributors(measure.read_summary(str(tmp_path / "summary.txt")), 200)
    assert [name for name, _ in ranked] == list(densities)
    assert [value for _, value in ranked] == pytest.approx(list(densities.values()), rel=1e-9)
    result = run_post(tmp_path, "contributors", "--files", "summary.txt", "--bandwidth", "200",
                      "--count", "2")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "noise contributor in summary.txt: n.xc.xm1a.nsg13_hv_pmos 21.00 nV/rtHz",
        "noise contributor in summary.txt: n.xc.xrs1a.nr1 15.00 nV/rtHz"]


def test_noise_contributors_failures(tmp_path):
    write_summary(tmp_path / "short.txt", {"n.xc.xm1a.nsg13_hv_pmos": 21e-9}, 200, total_scale=2)
    assert_fails(run_post(tmp_path, "contributors", "--files", "short.txt", "--bandwidth", "200"),
                 "not the total")
    assert_fails(run_post(tmp_path, "contributors", "--files", "absent.txt", "--bandwidth", "200"),
                 "missing file")
    (tmp_path / "garbled.txt").write_text("inoise_total = 1e-7\ninoise_total_x = abc\n")
    assert_fails(run_post(tmp_path, "contributors", "--files", "garbled.txt", "--bandwidth", "200"),
                 "not 'name = number'")


@pytest.mark.parametrize("order", [1, -1])
def test_group_density(tmp_path, order):
    densities = {"n.xdut.xservo.xmfolp_sink.nsg13_hv_nmos": 15e-9, "n.xdut.xcore.xm1a.nsg13_hv_pmos": 23e-9,
                 "n.xdut.xservo.xrgm.nr1": 11e-9, "n.xdut.xota.xrsp.nr1": 16e-9}
    write_summary(tmp_path / "summary.txt", dict(list(densities.items())[::order]), 0.2)
    totals = measure.read_summary(str(tmp_path / "summary.txt"))
    assert measure.group_density(totals, 0.2, ".xservo.") == pytest.approx(math.hypot(15e-9, 11e-9), rel=1e-9)
    result = run_post(tmp_path, "group", "--files", "summary.txt", "--bandwidth", "0.2",
                      "--match", ".xservo.", "--scale", "1e9", "--name", "servo_nv")
    assert figure(result, "servo_nv") == pytest.approx(math.hypot(15, 11), rel=1e-4)


def test_group_density_failures(tmp_path):
    write_summary(tmp_path / "summary.txt", {"n.xdut.xcore.xm1a.nsg13_hv_pmos": 23e-9}, 0.2)
    assert_fails(run_post(tmp_path, "group", "--files", "summary.txt", "--bandwidth", "0.2",
                          "--match", ".xservo.", "--name", "servo_nv"), "no noise device matches")
    assert_fails(run_post(tmp_path, "group", "--files", "absent.txt", "--bandwidth", "0.2",
                          "--match", ".xservo.", "--name", "servo_nv"), "missing file")
    (tmp_path / "garbled.txt").write_text("inoise_total = 1e-7\ninoise_total_x = abc\n")
    assert_fails(run_post(tmp_path, "group", "--files", "garbled.txt", "--bandwidth", "0.2",
                          "--match", "x", "--name", "servo_nv"), "not 'name = number'")


# ----------------------------------------------------------------------------
# Generic mean and command failures
# ----------------------------------------------------------------------------

def test_mean_command(tmp_path):
    shutil.copy(os.path.join(CASES, "short.txt"), tmp_path / "short.txt")
    result = run_post(tmp_path, "mean", "--file", "short.txt", "--out", "v(outp)", "--ref", "v(outn)",
                      "--start", "0", "--stop", "4e-4", "--scale", "1e3", "--name", "offset_mv")
    assert figure(result, "offset_mv") == pytest.approx(150, rel=1e-9)


@pytest.mark.parametrize("case, arguments, message", [
    ("absent.txt", ["--out", "v(outp)"], "missing file"),
    ("short.txt", ["--out", "v(out)"], "no column"),
    ("garbled.txt", ["--out", "v(outp)"], "not numeric"),
    ("short.txt", ["--out", "v(outp)", "--stop", "1e-3"], "record ends"),
])
def test_mean_command_failures(tmp_path, case, arguments, message):
    for name in os.listdir(CASES):
        shutil.copy(os.path.join(CASES, name), tmp_path / name)
    if "--stop" not in arguments:
        arguments = arguments + ["--stop", "1e-6"]
    result = run_post(tmp_path, "mean", "--file", case, "--start", "0", "--name", "level", *arguments)
    assert_fails(result, message)


def test_unset_run_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run(
        [sys.executable, os.path.join(ROOT, "benches", "post.py"), "mean", "--file", "short.txt",
         "--out", "v(outp)", "--start", "0", "--stop", "1e-4", "--name", "level"],
        cwd=ROOT, env=environment, capture_output=True, text=True)
    assert_fails(result, "SIGNOFF_DIR is not set")


# ----------------------------------------------------------------------------
# End to end through ngspice
# ----------------------------------------------------------------------------

def test_ngspice_probe_and_tone(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed, so this check cannot run"
    deck = os.path.join(CASES, "loop_ideal.sp")
    run = subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr

    result = run_post(tmp_path, "loop", "--voltage-file", "loop_voltage.txt",
                      "--current-file", "loop_current.txt", "--a-side", "v(a)", "--b-side", "v(b)",
                      "--probe", "i(vloop)")
    assert figure(result, "pm_deg") == pytest.approx(two_pole_margin(500, 1e3, 1e6), abs=0.02)

    result = run_post(tmp_path, "tone", "--file", "tone.txt", "--out", "v(amplified)",
                      "--input", "v(tone)", "--start", "10e-3", "--frequency", "100", "--periods", "2")
    assert figure(result, "gain_db") == pytest.approx(40, abs=1e-6)


def test_ngspice_pair_probes(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed, so this check cannot run"
    deck = os.path.join(CASES, "loop_pair.sp")
    run = subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    # half the sum and half the difference, as the stability bench takes them
    result = run_post(tmp_path, "stability", "--loops", "cm", "dm", "--phases", "1")
    assert result.returncode == 0, result.stderr
    margins = [float(line.split(" = ")[1]) for line in result.stdout.splitlines()]
    assert margins == pytest.approx(
        [two_pole_margin(500, 1e3, 1e6), two_pole_margin(200, 1e3, 1e5)], abs=0.02)
