"""Measurements on ngspice results: noise, loop gain, linearity and power."""

import math
import os
import re

import numpy as np

BOLTZMANN = 1.380649e-23


class MeasureError(Exception):
    pass


def read_table(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if not header or not rows:
        raise MeasureError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: nan or inf in data")

    # complex vectors repeat their name over the real and imaginary columns
    table = {}
    column = 0
    while column < len(header):
        name = header[column]
        if column + 1 < len(header) and header[column + 1] == name:
            table[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            table[name] = data[:, column]
            column += 1
    return table


def column(table, name):
    """A column by name; a plot prefix such as ac1. may be left out."""
    if name in table:
        return table[name]
    matches = [key for key in table if key.split(".", 1)[-1] == name]
    if len(matches) != 1:
        raise MeasureError(f"no single column {name!r} (have {', '.join(table)})")
    return table[matches[0]]


def _check_frequencies(freq):
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or len(freq) < 2:
        raise MeasureError("need at least two frequency points")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must rise")
    return freq


def noise_rms(freq, density, weight=None):
    """RMS of a noise density in units/sqrt(Hz), times an optional transfer weight."""
    freq = _check_frequencies(freq)
    density = np.abs(np.asarray(density, dtype=float))
    if density.shape != freq.shape:
        raise MeasureError("density and frequency differ in length")
    power = density ** 2
    if weight is not None:
        power = power * np.abs(np.asarray(weight)) ** 2

    # trapezoids in linear frequency; log-spaced points are fine when dense
    return math.sqrt(np.trapezoid(power, freq))


def channel_charge_rms(freq, current_density, upper=None):
    """RMS charge carried by a noise current density, integrated up to upper.

    The current density (A/sqrt(Hz)) is divided by 2 pi f, so only charge that
    passes the probed branch counts.
    """
    freq = _check_frequencies(freq)
    if freq[0] <= 0:
        raise MeasureError("frequencies must be positive to turn a current into a charge")
    density = np.abs(np.asarray(current_density, dtype=float))
    if density.shape != freq.shape:
        raise MeasureError("density and frequency differ in length")
    if not np.all(np.isfinite(density)):
        raise MeasureError("nan or inf in the current density")
    if upper is not None:
        if upper > freq[-1] * (1 + 1e-6) or upper <= freq[0]:
            raise MeasureError(f"upper limit {upper:.3g} Hz lies outside the record")
        keep = freq <= upper * (1 + 1e-6)
        freq = freq[keep]
        density = density[keep]
    charge = density / (2 * np.pi * freq)
    return math.sqrt(np.trapezoid(charge ** 2, freq))


def node_capacitance(freq, v_node, at, i_branch=None):
    """Capacitance of a node from an ac run that drives 1 A into it, read at one frequency.

    i_branch is the current that a probed branch returns to the node; that branch
    is then left out of the reading.
    """
    freq = _check_frequencies(freq)
    v_node = np.asarray(v_node, dtype=complex)
    if v_node.shape != freq.shape:
        raise MeasureError("node voltage and frequency differ in length")
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"{at:.3g} Hz lies outside the ac record")
    if np.any(v_node == 0):
        raise MeasureError("node voltage reads zero: no ac current into the node")
    current = np.ones_like(v_node)
    if i_branch is not None:
        i_branch = np.asarray(i_branch, dtype=complex)
        if i_branch.shape != freq.shape:
            raise MeasureError("branch current and frequency differ in length")
        current = current + i_branch
    capacitance = np.imag(current / v_node) / (2 * np.pi * freq)
    value = float(np.interp(math.log(at), np.log(freq), capacitance))
    if not value > 0:
        raise MeasureError(f"node capacitance reads {value:.3g} F")
    return value


def ds_transfer(freq, period):
    """Magnitude of the double-sampling transfer, |2 sin(pi f T)|."""
    if period <= 0:
        raise MeasureError("double-sampling period must be positive")
    return np.abs(2 * np.sin(np.pi * np.asarray(freq, dtype=float) * period))


def pole_frequency(freq, response):
    """Frequency where a low-pass response falls to 1/sqrt(2) of its peak, above the peak."""
    freq = _check_frequencies(freq)
    magnitude = np.abs(np.asarray(response, dtype=complex))
    if magnitude.shape != freq.shape:
        raise MeasureError("response and frequency differ in length")
    if not np.all(np.isfinite(magnitude)) or np.max(magnitude) <= 0:
        raise MeasureError("response is empty or not finite")
    peak = int(np.argmax(magnitude))
    level = magnitude[peak] / math.sqrt(2)
    below = np.nonzero(magnitude[peak:] < level)[0]
    if len(below) == 0:
        raise MeasureError("response never falls 3 dB below its peak")
    index = peak + below[0]

    # interpolated in log frequency and log magnitude
    log_mag = np.log(magnitude[index - 1:index + 1])
    share = (log_mag[0] - math.log(level)) / (log_mag[0] - log_mag[1])
    log_freq = np.log(freq[index - 1:index + 1])
    return math.exp(log_freq[0] + share * (log_freq[1] - log_freq[0]))


def localparams(path, names):
    """Integer localparams of a SystemVerilog file, by name."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    values = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\s*localparam\s+(?:int\s+unsigned\s+|int\s+)?(\w+)\s*=\s*(\d+)\s*;", line)
            if match:
                values[match.group(1)] = int(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path}: no localparam {', '.join(missing)}")
    return {name: values[name] for name in names}


def ktc_rms(capacitance, temp_c):
    return math.sqrt(BOLTZMANN * (temp_c + 273.15) / capacitance)


def loop_gain_double_injection(v_driver, v_load, i_probe):
    """Return ratio from Middlebrook's double injection.

    Voltage run: the probe source (driver side +, load side -) carries 1 V ac.
    Current run: 1 A ac is injected into the load side and the probe source
    reads i_probe, the current from the driver side to the load side.
    """
    v_driver = np.asarray(v_driver, dtype=complex)
    v_load = np.asarray(v_load, dtype=complex)
    i_probe = np.asarray(i_probe, dtype=complex)
    if not (v_driver.shape == v_load.shape == i_probe.shape):
        raise MeasureError("injection runs differ in length")
    if np.any(v_load == 0) or np.any(1 + i_probe == 0):
        raise MeasureError("probe reads zero: loop not broken at the probe")
    voltage_ratio = -v_driver / v_load
    current_ratio = -i_probe / (1 + i_probe)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(freq, loop_gain):
    """Phase margin in degrees and unity-gain frequency of a return ratio."""
    freq = _check_frequencies(freq)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if loop_gain.shape != freq.shape:
        raise MeasureError("loop gain and frequency differ in length")
    if np.real(loop_gain[0]) <= 0:
        raise MeasureError("loop gain is not positive at the lowest frequency: positive feedback or open loop")
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain below one at the lowest frequency")
    crossings = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if len(crossings) == 0:
        raise MeasureError("loop gain never falls through one")

    # first crossing, interpolated in log frequency and log magnitude
    index = crossings[0]
    log_mag = np.log(magnitude[index:index + 2])
    share = log_mag[0] / (log_mag[0] - log_mag[1])
    log_freq = np.log(freq[index:index + 2])
    crossover = math.exp(log_freq[0] + share * (log_freq[1] - log_freq[0]))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase_at = phase[index] + share * (phase[index + 1] - phase[index])
    return 180.0 + phase_at, crossover


def best_fit_inl_pct(x, y, span):
    """Largest deviation from the least-squares line, in percent of span."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or len(x) < 3:
        raise MeasureError("need at least three points of equal count")
    if span <= 0:
        raise MeasureError("span must be positive")
    slope, intercept = np.polyfit(x, y, 1)
    return 100.0 * float(np.max(np.abs(y - (slope * x + intercept)))) / span


def average_power_uw(time, power_w):
    """Time average of a sampled power over its record, in uW."""
    time = np.asarray(time, dtype=float)
    power_w = np.asarray(power_w, dtype=float)
    if time.shape != power_w.shape or len(time) < 2:
        raise MeasureError("need at least two samples of equal count")
    duration = time[-1] - time[0]
    if duration <= 0 or np.any(np.diff(time) < 0):
        raise MeasureError("time must rise")
    return 1e6 * np.trapezoid(power_w, time) / duration


def worst(values, lower_is_worse=True):
    """The worst of several figures."""
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no values to pick from")
    if any(math.isnan(value) for value in values):
        raise MeasureError("nan among the values")
    return min(values) if lower_is_worse else max(values)


def sample_at(time, values, at):
    """Linear interpolation of a waveform at the given times."""
    time = np.asarray(time, dtype=float)
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if np.any(at < time[0]) or np.any(at > time[-1]):
        raise MeasureError("sample time outside the record")
    return np.interp(at, time, np.asarray(values, dtype=float))


def held_read(time, values, start, stop, drift_limit=0.2e-3):
    """Average of a held level over a window; a level that drifts by more than drift_limit fails."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or len(time) < 2:
        raise MeasureError("need at least two samples of equal count")
    if not stop > start:
        raise MeasureError("window must end after it starts")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("window outside the record")

    # the window's own samples with both ends interpolated
    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window = np.interp(window_time, time, values)
    drift = float(np.max(window) - np.min(window))
    if drift > drift_limit:
        raise MeasureError(f"held level drifts by {1e3 * drift:.3g} mV from {start:.4g} s to {stop:.4g} s, "
                           f"more than {1e3 * drift_limit:.3g} mV")
    return float(np.trapezoid(window, window_time) / (stop - start))


def crossings(time, values, rising=True, after=None):
    """Times where a waveform crosses half its swing in one direction, later than after."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or len(time) < 2:
        raise MeasureError("need at least two samples of equal count")
    level = 0.5 * (np.max(values) + np.min(values))
    high = values > level
    index = np.nonzero(high[1:] != high[:-1])[0]
    index = index[high[index + 1] == rising]
    share = (level - values[index]) / (values[index + 1] - values[index])
    found = time[index] + share * (time[index + 1] - time[index])
    return found if after is None else found[found > after]


def pixel_swing(time, pd, hold_ref, hold_sig, row_start):
    """Fall of pd from the last hold_sig opening before a row to that row's hold_ref opening, and those two times.

    The pixel is selected at both times, so the steps that its deselect and select put on pd cancel.
    """
    before = crossings(time, hold_sig, rising=False)
    before = before[before < row_start]
    after = crossings(time, hold_ref, rising=False, after=row_start)
    if len(before) == 0 or len(after) == 0:
        raise MeasureError("no hold_sig opening before the row or no hold_ref opening after its start")
    fall = sample_at(time, pd, before[-1])[0] - sample_at(time, pd, after[0])[0]
    return float(fall), (float(before[-1]), float(after[0]))


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return folder


def figure(name, value):
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name}: no finite value")
    print(f"{name} = {value:.6g}")
