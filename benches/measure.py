# ============================================================================
# measure.py         Figures from ngspice wrdata waveform files
# ============================================================================
"""Figures from ngspice wrdata waveform files."""

import math
import os
from dataclasses import dataclass

import numpy as np


class MeasureError(Exception):
    """A figure that cannot be computed from the record."""


# ----------------------------------------------------------------------------
# Reading wrdata files
# ----------------------------------------------------------------------------

@dataclass
class Record:
    """Named columns of one wrdata file, first column the scale."""

    path: str
    scale_name: str
    columns: dict

    @property
    def scale(self):
        """The scale column (time, frequency or sweep)."""
        return self.columns[self.scale_name]

    def column(self, name):
        """One column, real or complex, looked up without case."""
        key = name.lower()
        if key not in self.columns:
            raise MeasureError(
                f"{self.path}: no column '{name}' (columns: {', '.join(self.columns)})")
        return self.columns[key]

    def real(self, name):
        """One real column."""
        values = self.column(name)
        if np.iscomplexobj(values):
            raise MeasureError(f"{self.path}: column '{name}' is complex, expected real")
        return values

    def complex(self, name):
        """One complex column."""
        values = self.column(name)
        if not np.iscomplexobj(values):
            raise MeasureError(f"{self.path}: column '{name}' is real, expected complex")
        return values


def _header_layout(path, names):
    """Map header names to (name, first index, is complex)."""
    layout = []
    seen = set()
    index = 1
    while index < len(names):
        name = names[index]
        if name in seen or name == names[0]:
            raise MeasureError(
                f"{path}: column '{name}' repeats (write with 'set wr_singlescale')")
        seen.add(name)
        # ngspice writes a complex vector as two columns of one name.
        paired = index + 1 < len(names) and names[index + 1] == name
        layout.append((name, index, paired))
        index += 2 if paired else 1
    return layout


def read_record(path):
    """Read a wrdata file strictly into named numpy columns."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing file")
    with open(path, encoding="ascii", errors="replace") as handle:
        lines = [line for line in handle.read().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    names = [name.lower() for name in lines[0].split()]
    if not names or is_number(names[0]):
        raise MeasureError(f"{path}: no header line (write with 'set wr_vecnames')")
    layout = _header_layout(path, names)

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(
                f"{path}: line {number} has {len(fields)} fields, header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric: {line.strip()!r}")
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}: line {number} holds a value that is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two data lines")

    table = np.array(rows)
    scale = table[:, 0]
    if np.any(np.diff(scale) < 0):
        raise MeasureError(f"{path}: scale '{names[0]}' decreases")

    columns = {names[0]: scale}
    for name, index, paired in layout:
        if paired:
            columns[name] = table[:, index] + 1j * table[:, index + 1]
        else:
            columns[name] = table[:, index]
    return Record(path=path, scale_name=names[0], columns=columns)


def is_number(text):
    """True for text that parses as a float."""
    try:
        float(text)
    except ValueError:
        return False
    return True


# ----------------------------------------------------------------------------
# Windows on uneven time steps
# ----------------------------------------------------------------------------

def _finite(value, what):
    """Return value, or fail when it is not finite."""
    if not np.all(np.isfinite(value)):
        raise MeasureError(f"{what} is not finite")
    return value


def segment(time, values, start, stop):
    """Samples inside [start, stop] with interpolated end points."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not start < stop:
        raise MeasureError(f"window start {start:g} s is not before stop {stop:g} s")
    # Allow for print rounding of the last time point.
    slack = 1e-9 * (time[-1] - time[0])
    if start < time[0] - slack:
        raise MeasureError(f"record starts at {time[0]:g} s, window at {start:g} s")
    if stop > time[-1] + slack:
        raise MeasureError(f"record ends at {time[-1]:g} s, window needs {stop:g} s")
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, values)
    segment_time = np.concatenate(([start], time[inside], [stop]))
    segment_values = np.concatenate(([edges[0]], values[inside], [edges[1]]))
    return segment_time, segment_values


def window_mean(time, values, start, stop):
    """Trapezoidal mean over [start, stop]."""
    segment_time, segment_values = segment(time, values, start, stop)
    area = np.trapezoid(segment_values, segment_time)
    return _finite(area / (stop - start), "window mean")


def whole_periods(start, stop, frequency):
    """Number of whole periods in the window, or fail."""
    if not frequency > 0:
        raise MeasureError(f"frequency {frequency:g} Hz is not positive")
    count = (stop - start) * frequency
    whole = round(count)
    if whole < 1 or abs(count - whole) > 1e-6:
        raise MeasureError(
            f"window of {count:.9g} periods at {frequency:g} Hz is not a whole number")
    return whole


def periods_length(frequency, periods):
    """Duration of a whole number of periods."""
    if not frequency > 0:
        raise MeasureError(f"frequency {frequency:g} Hz is not positive")
    if periods != int(periods) or periods < 1:
        raise MeasureError(f"{periods} is not a whole number of periods")
    return periods / frequency


def fourier_amplitude(time, values, frequency, start, stop):
    """Complex amplitude at frequency over whole periods."""
    whole_periods(start, stop, frequency)
    segment_time, segment_values = segment(time, values, start, stop)
    # The window mean is removed first so that the trapezoid error of the
    # exponential on uneven steps does not leak the DC level into the result.
    level = np.trapezoid(segment_values, segment_time) / (stop - start)
    rotated = (segment_values - level) * np.exp(-2j * np.pi * frequency * segment_time)
    amplitude = 2.0 * np.trapezoid(rotated, segment_time) / (stop - start)
    return _finite(amplitude, "Fourier amplitude")


# ----------------------------------------------------------------------------
# Transient figures
# ----------------------------------------------------------------------------

def tone_gain_db(time, output, source, frequency, start, stop):
    """Fundamental gain of output over source in dB."""
    output_amplitude = abs(fourier_amplitude(time, output, frequency, start, stop))
    source_amplitude = abs(fourier_amplitude(time, source, frequency, start, stop))
    if source_amplitude == 0:
        raise MeasureError("input tone has zero amplitude")
    with np.errstate(divide="ignore"):
        gain = 20.0 * np.log10(output_amplitude / source_amplitude)
    return float(_finite(gain, "tone gain"))


def ripple_mvpp(time, values, frequency, start, periods=10):
    """Twice the chopper-frequency amplitude, in mV."""
    stop = start + periods_length(frequency, periods)
    amplitude = abs(fourier_amplitude(time, values, frequency, start, stop))
    return float(_finite(2.0 * amplitude * 1e3, "ripple"))


def ripple_pp_mv(time, values, frequency, start, periods=10):
    """Peak-to-peak in mV over whole periods, with the drift taken out."""
    stop = start + periods_length(frequency, periods)
    # The drift is the least-squares line through the period means, as for
    # drift_uv, so the ripple's own shape does not tilt it.
    slope = window_slope(time, values, frequency, start, stop)
    segment_time, segment_values = segment(time, values, start, stop)
    residual = segment_values - slope * (segment_time - start)
    return float(_finite((residual.max() - residual.min()) * 1e3, "ripple peak-to-peak"))


def group_density(totals, bandwidth, pattern):
    """Density in V/rtHz of the noise devices whose names contain pattern."""
    if not pattern:
        raise MeasureError("no device pattern given")
    densities = dict(noise_contributors(totals, bandwidth))
    members = [density for name, density in densities.items() if pattern in name]
    if not members:
        raise MeasureError(f"no noise device matches '{pattern}'")
    return float(math.sqrt(sum(density ** 2 for density in members)))


def cmrr_db(mean_before, mean_after, step, gain):
    """CMRR from output means around a common-mode step."""
    if not gain > 0:
        raise MeasureError(f"gain {gain:g} is not positive")
    referred = abs(mean_after - mean_before) / gain
    if referred == 0:
        raise MeasureError("output did not move with the common-mode step")
    return float(_finite(20.0 * math.log10(abs(step) / referred), "CMRR"))


def period_means(time, values, frequency, start, stop):
    """Mean of each whole period in [start, stop]."""
    count = whole_periods(start, stop, frequency)
    period = 1.0 / frequency
    return np.array([window_mean(time, values, start + index * period, start + (index + 1) * period)
                     for index in range(count)])


def window_slope(time, values, frequency, start, stop):
    """Least-squares slope through the period means, per second."""
    means = period_means(time, values, frequency, start, stop)
    if len(means) < 2:
        raise MeasureError("a slope needs at least two whole periods")
    centres = start + (np.arange(len(means)) + 0.5) / frequency
    slope = np.polyfit(centres, means, 1)[0]
    return float(_finite(slope, "window slope"))


def step_peak_uv(time, values, frequency, start, periods, reference, gain):
    """Largest period mean from start on, against reference, in uV at the input."""
    if not gain > 0:
        raise MeasureError(f"gain {gain:g} is not positive")
    stop = start + periods_length(frequency, periods)
    deviation = period_means(time, values, frequency, start, stop) - reference
    return float(_finite(deviation[np.argmax(np.abs(deviation))] / gain * 1e6, "step answer"))


def drift_uv(slope, spacing, gain):
    """Input-referred change in uV that an output slope gives over spacing."""
    if not gain > 0:
        raise MeasureError(f"gain {gain:g} is not positive")
    return float(_finite(slope * spacing / gain * 1e6, "drift"))


def _return_time(time, error, tolerance, index):
    """Time after sample index where |error| comes back to tolerance."""
    before, after = error[index], error[index + 1]
    bound = math.copysign(tolerance, before)
    fraction = (before - bound) / (before - after)
    return time[index] + fraction * (time[index + 1] - time[index])


def settling_time(time, common, differential, level,
                  common_tolerance, differential_tolerance):
    """First time after which both outputs stay within tolerance."""
    time = np.asarray(time, dtype=float)
    common_error = np.asarray(common, dtype=float) - level
    differential = np.asarray(differential, dtype=float)
    common_bad = np.abs(common_error) > common_tolerance
    differential_bad = np.abs(differential) > differential_tolerance
    bad = common_bad | differential_bad
    if bad[-1]:
        raise MeasureError("outputs never settle within tolerance by the end of the record")
    if not bad.any():
        return float(time[0])

    # last violation, then its crossing
    last = int(np.flatnonzero(bad)[-1])
    settled = time[last]
    if common_bad[last]:
        settled = max(settled, _return_time(time, common_error, common_tolerance, last))
    if differential_bad[last]:
        settled = max(settled, _return_time(time, differential, differential_tolerance, last))
    return float(settled)


def _weighted_median(values, weights):
    """Median of values weighted by time share."""
    order = np.argsort(values)
    cumulative = np.cumsum(weights[order])
    index = int(np.searchsorted(cumulative, 0.5 * cumulative[-1]))
    return values[order][index]


def excursion(time, values, frequency, start, stop):
    """Largest deviation from the median within each half period."""
    halves = 2 * whole_periods(start, stop, frequency)
    half = 0.5 / frequency
    worst = 0.0
    for count in range(halves):
        first = start + count * half
        segment_time, segment_values = segment(time, values, first, first + half)
        # time share of each sample
        steps = np.diff(segment_time)
        weights = np.concatenate(([0.0], steps)) + np.concatenate((steps, [0.0]))
        median = _weighted_median(segment_values, weights)
        worst = max(worst, float(np.max(np.abs(segment_values - median))))
    return float(_finite(worst, "excursion"))


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def tian_loop_gain(side_a, side_b, probe_current):
    """Tian loop gain: v(a), v(b) at VLOOP ac 1, i(VLOOP) at ILOOP ac 1."""
    side_a = np.asarray(side_a, dtype=complex)
    side_b = np.asarray(side_b, dtype=complex)
    probe_current = np.asarray(probe_current, dtype=complex)
    if np.any(side_b == 0):
        raise MeasureError("v(b) of the voltage run is zero")
    voltage_ratio = -side_a / side_b

    # i(VLOOP) flows from a through the source to b: it is the current the
    # a side drives on around the loop, and the b side also takes the 1 A.
    from_a_side = probe_current
    into_b_side = probe_current + 1.0
    if np.any(into_b_side == 0):
        raise MeasureError("no current enters the b side in the current run")
    current_ratio = -from_a_side / into_b_side

    denominator = 2.0 + voltage_ratio + current_ratio
    if np.any(denominator == 0):
        raise MeasureError("loop gain denominator is zero")
    loop = (voltage_ratio * current_ratio - 1.0) / denominator
    return _finite(loop, "loop gain")


def noise_contributors(totals, bandwidth):
    """Device densities in V/rtHz from ngspice's integrated input noise.

    totals maps each inoise_total name to its value. A device's entry is the
    one that no other name extends, so source terms are not counted twice.
    The devices must add in power to the printed total within 1 %.
    """
    if "inoise_total" not in totals:
        raise MeasureError("no inoise_total in the noise summary")
    if not bandwidth > 0:
        raise MeasureError("bandwidth must be positive")
    names = [name for name in totals if name.startswith("inoise_total_")]
    devices = [name for name in names
               if not any(other != name and name.startswith(other + "_") for other in names)]
    if not devices:
        raise MeasureError("no device entries in the noise summary")
    total = _finite(totals["inoise_total"], "inoise_total")
    power = sum(_finite(totals[name], name) ** 2 for name in devices)
    if total <= 0 or abs(math.sqrt(power) / total - 1) > 0.01:
        raise MeasureError(f"devices add to {math.sqrt(power):.4g} V, not the total {total:.4g} V")
    densities = {name[len("inoise_total_"):]: totals[name] / math.sqrt(bandwidth) for name in devices}
    return sorted(densities.items(), key=lambda item: -item[1])


def read_summary(path):
    """name = value lines of an ngspice 'print all' listing."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing file")
    values = {}
    with open(path) as handle:
        for line in handle:
            if not line.strip():
                continue
            name, separator, value = line.partition(" = ")
            if not separator or not is_number(value.strip()):
                raise MeasureError(f"{path}: line '{line.strip()}' is not 'name = number'")
            values.setdefault(name.strip(), float(value))
    return values


def loop_gain_peak_db(loop):
    """Peak of |T| in dB for a loop that must stay below unity."""
    magnitude = np.abs(np.asarray(loop, dtype=complex))
    _finite(magnitude, "loop gain")
    peak = float(np.max(magnitude))
    if peak >= 1.0:
        raise MeasureError(f"|T| reaches {peak:.4g}, so the loop needs a phase margin")
    return 20.0 * math.log10(peak)


def _negative_loop(frequency, loop):
    """Checked arrays of a loop that is negative feedback at its first frequency."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if len(frequency) < 2 or len(loop) != len(frequency):
        raise MeasureError("a loop needs at least two frequencies, one value each")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must be positive and rising")
    _finite(loop, "loop gain")
    # a negative loop starts near 0 degrees, or near -90 with an integrator
    start_phase = math.degrees(np.angle(loop[0]))
    if not -135.0 < start_phase < 45.0:
        raise MeasureError(
            f"loop is not negative feedback at {frequency[0]:g} Hz (T = {loop[0]:.4g})")
    return frequency, loop


def phase_margin(frequency, loop):
    """Worst phase margin in degrees over every crossing of |T| through 1.

    A loop whose gain flattens above its first crossover can cross unity
    again at a higher frequency, so every crossing, rising or falling, is
    read, and at least one must fall. The margin is the phase's distance
    from -180 degrees, which is defined modulo 360: a sharp pole-zero pair
    below the crossover can turn the unwrapped phase by a whole turn, so
    each margin is taken into (-180, 180].
    """
    frequency, loop = _negative_loop(frequency, loop)
    magnitude = np.abs(loop)
    above = magnitude >= 1.0
    if not np.any(above[:-1] & ~above[1:]):
        raise MeasureError("|T| never falls through 1")
    crossings = np.flatnonzero(above[:-1] != above[1:])
    phase = np.unwrap(np.angle(loop))
    margins = []
    for index in crossings:
        # interpolate in log frequency
        log_magnitude = np.log(magnitude[index:index + 2])
        fraction = log_magnitude[0] / (log_magnitude[0] - log_magnitude[1])
        crossing = phase[index] + fraction * (phase[index + 1] - phase[index])
        margin = 180.0 + math.degrees(crossing)
        margins.append(180.0 - (180.0 - margin) % 360.0)
    return float(_finite(min(margins), "phase margin"))


# A negative loop whose |T| stays below one cannot reach -1 at any phase, so
# its margin is the largest that a phase margin can be.
BELOW_UNITY_MARGIN = 180.0


def loop_margin(frequency, loop):
    """Phase margin in degrees, and a note for a loop that stays below unity.

    A loop with a crossover gives its phase margin and no note. A negative
    loop whose |T| stays below one gives BELOW_UNITY_MARGIN and a note with
    its peak. A positive loop fails either way.
    """
    frequency, loop = _negative_loop(frequency, loop)
    magnitude = np.abs(loop)
    if np.max(magnitude) >= 1.0:
        return phase_margin(frequency, loop), ""
    peak = int(np.argmax(magnitude))
    note = (f"|T| stays below 1, at most {20.0 * math.log10(magnitude[peak]):.1f} dB "
            f"at {frequency[peak]:.3g} Hz, so pm_deg is {BELOW_UNITY_MARGIN:g}")
    return BELOW_UNITY_MARGIN, note
