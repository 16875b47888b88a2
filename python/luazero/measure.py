"""Measurements on ngspice waveforms of the Luazero modulator benches.

Every function raises MeasureError when its input is missing, garbled or out of
range, or when the answer cannot be decided. No check falls back to a default.
"""

from pathlib import Path

import numpy as np

FULL_SCALE = 0.6
LEVEL_SPAN = 0.66
CODE_MAX = 15


class MeasureError(ValueError):
    pass


# input checks

def _vector(values, name, min_length=1):
    try:
        raw = np.asarray(values)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not a numeric vector ({error})") from None
    if raw.dtype.kind not in "iuf":
        raise MeasureError(f"{name} is not a real numeric vector (dtype {raw.dtype})")
    if raw.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {raw.shape}")
    if raw.size < min_length:
        raise MeasureError(f"{name} has {raw.size} values, at least {min_length} are needed")
    array = raw.astype(float)
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise MeasureError(f"{name}[{bad[0]}] is not finite")
    return array


def _scalar(value, name):
    if isinstance(value, (bool, np.bool_, str, bytes)) or np.ndim(value) != 0:
        raise MeasureError(f"{name} must be a real number, got {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} must be a real number, got {value!r}") from None
    if not np.isfinite(number):
        raise MeasureError(f"{name} is not finite")
    return number


def _positive(value, name):
    number = _scalar(value, name)
    if number <= 0:
        raise MeasureError(f"{name} must be positive, got {number}")
    return number


def _integer(value, name, minimum):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)):
        raise MeasureError(f"{name} must be an integer, got {value!r}")
    if value < minimum:
        raise MeasureError(f"{name} must be at least {minimum}, got {value}")
    return int(value)


def _increasing(values, name):
    steps = np.diff(values)
    if np.any(steps <= 0):
        index = int(np.flatnonzero(steps <= 0)[0]) + 1
        raise MeasureError(f"{name} is not strictly increasing at index {index}")


def _waveform(t, v, name="v"):
    t = _vector(t, "t", min_length=2)
    v = _vector(v, name, min_length=2)
    if t.size != v.size:
        raise MeasureError(f"t has {t.size} points but {name} has {v.size}")
    _increasing(t, "t")
    return t, v


def _levels(values, name):
    levels = _vector(values, name)
    if np.any(np.abs(levels) > LEVEL_SPAN * (1 + 1e-9)):
        raise MeasureError(f"{name} has values beyond the +-{LEVEL_SPAN} V code levels")
    return levels


def _bits(values, name):
    array = _vector(values, name)
    if not np.all((array == 0) | (array == 1)):
        raise MeasureError(f"{name} must hold only 0 and 1")
    return array.astype(int)


# ngspice files

def read_wrdata(path, complex_names=False):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict from column name to array, the scale first. With
    complex_names=True two adjacent columns of the same name are joined into one
    complex array (real part first), which is how ngspice writes AC vectors.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasureError(f"{path} is empty")

    names = lines[0][1]
    if all(_is_number(field) for field in names):
        raise MeasureError(f"{path} has no header line (write it with set wr_vecnames)")
    if len(names) < 2:
        raise MeasureError(f"{path} has a scale but no data column")

    # rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number} has {len(fields)} fields, the header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number} holds a non-numeric field") from None
        if not all(np.isfinite(row)):
            raise MeasureError(f"{path}:{number} holds a value that is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path} has {len(rows)} data rows, at least 2 are needed")
    data = np.array(rows)

    scale = data[:, 0]
    steps = np.diff(scale)
    if np.any(steps <= 0):
        number = lines[int(np.flatnonzero(steps <= 0)[0]) + 2][0]
        raise MeasureError(f"{path}:{number} scale {names[0]} does not increase")

    # columns
    result = {names[0]: scale}
    column = 1
    while column < len(names):
        name = names[column]
        paired = complex_names and column + 1 < len(names) and names[column + 1] == name
        if name == names[0]:
            raise MeasureError(f"{path}: scale {name} written more than once (set wr_singlescale)")
        if name in result or (not paired and name in names[column + 1:]):
            hint = "" if complex_names else " (complex AC data needs complex_names=True)"
            raise MeasureError(f"{path}: column {name} appears more than once{hint}")
        if paired:
            result[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            result[name] = data[:, column]
            column += 1
    return result


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


# sampling and logic

def sample(t, v, times):
    """Linear interpolation of v at times, which must lie inside t."""
    t, v = _waveform(t, v)
    scalar = np.ndim(times) == 0
    times = _vector(np.atleast_1d(times), "times")
    outside = np.flatnonzero((times < t[0]) | (times > t[-1]))
    if outside.size:
        raise MeasureError(
            f"time {times[outside[0]]:.6g} s lies outside the record [{t[0]:.6g}, {t[-1]:.6g}] s"
        )
    values = np.interp(times, t, v)
    return float(values[0]) if scalar else values


def logic_level(values, vdig):
    """1 above 0.7 vdig, 0 below 0.3 vdig; anything in between is unknown and raises."""
    vdig = _positive(vdig, "vdig")
    scalar = np.ndim(values) == 0
    values = _vector(np.atleast_1d(values), "values")

    # a sample half a supply beyond the rails points to a unit mix-up, not a logic level
    wild = np.flatnonzero((values < -0.5 * vdig) | (values > 1.5 * vdig))
    if wild.size:
        raise MeasureError(f"value {values[wild[0]]:.6g} V at index {wild[0]} is far outside 0..{vdig} V")

    unknown = np.flatnonzero((values >= 0.3 * vdig) & (values <= 0.7 * vdig))
    if unknown.size:
        raise MeasureError(f"unknown logic level {values[unknown[0]]:.6g} V at index {unknown[0]}")

    levels = (values > 0.7 * vdig).astype(int)
    return int(levels[0]) if scalar else levels


def codes(bits_msb_first, vdig):
    """Integer codes from sampled bit voltages, most significant bit first."""
    if isinstance(bits_msb_first, (str, bytes)) or not hasattr(bits_msb_first, "__len__"):
        raise MeasureError("bits_msb_first must be a list of bit arrays")
    if len(bits_msb_first) == 0:
        raise MeasureError("bits_msb_first is empty")
    bits = [logic_level(_vector(bit, f"bit {index}"), vdig) for index, bit in enumerate(bits_msb_first)]
    lengths = {bit.size for bit in bits}
    if len(lengths) != 1:
        raise MeasureError(f"bit arrays differ in length: {sorted(lengths)}")

    code = np.zeros(bits[0].size, dtype=int)
    for bit in bits:
        code = 2 * code + bit
    return code


def code_level(code):
    """Output level (2 code - 15) / 15 * 0.66 V of a 4-bit code."""
    scalar = np.ndim(code) == 0
    try:
        raw = np.atleast_1d(np.asarray(code))
    except (TypeError, ValueError):
        raise MeasureError(f"code is not an integer array: {code!r}") from None
    if raw.dtype.kind not in "iu" or raw.ndim != 1 or raw.size == 0:
        raise MeasureError(f"code must be a non-empty integer array, got {code!r}")
    bad = np.flatnonzero((raw < 0) | (raw > CODE_MAX))
    if bad.size:
        raise MeasureError(f"code {raw[bad[0]]} at index {bad[0]} is outside 0..{CODE_MAX}")
    level = (2 * raw - CODE_MAX) / CODE_MAX * LEVEL_SPAN
    return float(level[0]) if scalar else level


# modulator accuracy


def sinc3(x, decimation):
    """Third-order sinc (CIC) decimator with unity DC gain.

    The kernel is three cascaded D-point averages, 3D - 2 taps long. Output j is
    the filter value after input j D + 3 D - 3 (0-based), so the first output
    needs 3 D - 2 inputs and the filter delay is (3 D - 3) / 2 inputs.
    """
    decimation = _integer(decimation, "decimation", minimum=1)
    box = np.ones(decimation) / decimation
    kernel = np.convolve(np.convolve(box, box), box)
    x = _vector(x, "x", min_length=kernel.size)
    return np.convolve(x, kernel, mode="valid")[::decimation]


def tracking_error_pct_fs(output_levels, ideal_input, decimation, delay=1, fs=FULL_SCALE):
    """Rms of sinc3(output[n]) - sinc3(input[n - delay]) in percent of fs."""
    output_levels = _levels(output_levels, "output_levels")
    ideal_input = _vector(ideal_input, "ideal_input")
    fs = _positive(fs, "fs")
    if output_levels.size != ideal_input.size:
        raise MeasureError(f"output has {output_levels.size} clocks but input has {ideal_input.size}")
    if np.any(np.abs(ideal_input) > fs):
        raise MeasureError(f"ideal_input goes beyond full scale {fs} V")
    delay = _integer(delay, "delay", minimum=0)
    if delay >= output_levels.size:
        raise MeasureError(f"delay {delay} is not shorter than the record")

    aligned_output = output_levels[delay:]
    aligned_input = ideal_input[:ideal_input.size - delay]
    difference = sinc3(aligned_output, decimation) - sinc3(aligned_input, decimation)
    return np.sqrt(np.mean(difference ** 2)) / fs * 100


# timing

def edge_times(t, v, threshold, rising=True):
    """Times where v crosses threshold, by linear interpolation between samples.

    A sample exactly at the threshold counts as above it.
    """
    t, v = _waveform(t, v)
    threshold = _scalar(threshold, "threshold")
    if not isinstance(rising, (bool, np.bool_)):
        raise MeasureError(f"rising must be True or False, got {rising!r}")

    above = v >= threshold
    if rising:
        starts = np.flatnonzero(~above[:-1] & above[1:])
    else:
        starts = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (threshold - v[starts]) / (v[starts + 1] - v[starts])
    return t[starts] + fraction * (t[starts + 1] - t[starts])


# loop and settling

def phase_margin(freq, loop_gain):
    """Phase margin in degrees and crossover frequency of the return ratio T(jw).

    PM = 180 + angle(T) at the first frequency where |T| falls to 1. Both log|T|
    and the unwrapped phase are interpolated linearly in log frequency.
    """
    freq = _vector(freq, "freq", min_length=2)
    _increasing(freq, "freq")
    if freq[0] <= 0:
        raise MeasureError("freq must be positive")
    gain = np.asarray(loop_gain)
    if gain.dtype.kind != "c":
        raise MeasureError("loop_gain must be complex (read AC files with complex_names=True)")
    if gain.shape != freq.shape:
        raise MeasureError(f"loop_gain has shape {gain.shape}, freq has {freq.shape}")
    if not np.all(np.isfinite(gain)):
        raise MeasureError("loop_gain holds a value that is not finite")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise MeasureError("loop_gain is zero at some frequency")
    if magnitude[0] <= 1:
        raise MeasureError(f"|T| is {magnitude[0]:.4g} at {freq[0]:.4g} Hz, the sweep must start below crossover")

    below = np.flatnonzero(magnitude < 1)
    if below.size == 0:
        raise MeasureError("|T| never falls to 1 inside the sweep")
    i = int(below[0]) - 1

    log_freq = np.log10(freq)
    log_magnitude = np.log10(magnitude)
    fraction = -log_magnitude[i] / (log_magnitude[i + 1] - log_magnitude[i])
    crossover = 10 ** (log_freq[i] + fraction * (log_freq[i + 1] - log_freq[i]))

    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase_at_crossover = phase[i] + fraction * (phase[i + 1] - phase[i])
    # A margin is an angle in (-180, 180]. A loop with positive feedback at low frequency, or
    # a phase that leads past 0 at crossover (a pole in the right half plane), reads negative.
    margin = 180 - (180 - (180 + phase_at_crossover)) % 360
    return margin, crossover


def middlebrook(voltage_ratio, current_ratio):
    """Return ratio from Middlebrook's two injections at one break point.

    voltage_ratio is -v(driver side)/v(load side) with a series voltage injected;
    current_ratio is -i(from the driver)/i(into the load) with a current injected
    at the junction. T = (Tv Ti - 1) / (Tv + Ti + 2).
    """
    tv = np.asarray(voltage_ratio)
    ti = np.asarray(current_ratio)
    for name, value in (("voltage_ratio", tv), ("current_ratio", ti)):
        if value.dtype.kind != "c" or value.ndim != 1 or value.size == 0:
            raise MeasureError(f"{name} must be a non-empty complex vector")
        if not np.all(np.isfinite(value)):
            raise MeasureError(f"{name} holds a value that is not finite")
    if tv.shape != ti.shape:
        raise MeasureError(f"voltage_ratio has shape {tv.shape}, current_ratio has {ti.shape}")
    denominator = tv + ti + 2
    if np.any(np.abs(denominator) < 1e-12 * (np.abs(tv) + np.abs(ti) + 2)):
        raise MeasureError("the two injections cancel: Tv + Ti + 2 is zero")
    return (tv * ti - 1) / denominator


def check_operating_points(log_text):
    """Raise MeasureError when an ngspice log shows an operating point from a transient op.

    ngspice falls back silently to a transient operating point when gmin and source stepping
    fail ('Transient op started'); with the loop-break inductors of the stability bench open,
    that point is wrong. An empty log, or one that shows an aborted analysis, fails too.
    """
    if not isinstance(log_text, str) or not log_text.strip():
        raise MeasureError("the run log is missing or empty")
    fallbacks = log_text.count("Transient op started")
    if fallbacks:
        raise MeasureError(f"{fallbacks} operating point(s) fell back to a transient op")
    for failure in ("Timestep too small", "simulation(s) aborted", "Simulation interrupted"):
        if failure in log_text:
            raise MeasureError(f"the run log shows a failed analysis: {failure}")


def gain_db(value):
    """20 log10 |value|."""
    magnitude = abs(complex(value)) if np.ndim(value) == 0 else None
    if magnitude is None:
        raise MeasureError("gain_db takes one value")
    if not np.isfinite(magnitude) or magnitude == 0:
        raise MeasureError(f"gain {value!r} has no finite level in dB")
    return 20 * np.log10(magnitude)


def settling_time(t, v, t_start, tolerance=1e-3, final=None):
    """Time after t_start from which |v - final| stays within tolerance * |final - v(t_start)|.

    final defaults to the last sample. Because that sample lies in the band by
    construction, at least one other sample must follow the last excursion.
    """
    t, v = _waveform(t, v)
    t_start = _scalar(t_start, "t_start")
    if not t[0] <= t_start < t[-1]:
        raise MeasureError(f"t_start {t_start:.6g} s is outside the record")
    tolerance = _positive(tolerance, "tolerance")
    if tolerance >= 1:
        raise MeasureError(f"tolerance {tolerance} must be below 1")

    after = t > t_start
    times = np.concatenate(([t_start], t[after]))
    values = np.concatenate(([np.interp(t_start, t, v)], v[after]))
    reference_is_last = final is None
    final = values[-1] if reference_is_last else _scalar(final, "final")

    step = final - values[0]
    if step == 0:
        raise MeasureError("the step is zero")
    band = tolerance * abs(step)
    deviation = values - final

    # the sample at t_start is always outside the band, so there is a last excursion
    last = int(np.flatnonzero(np.abs(deviation) > band)[-1])
    inside_after = values.size - 1 - last
    if reference_is_last:
        inside_after -= 1
    if inside_after < 1:
        raise MeasureError("v does not settle inside the record")

    edge = np.sign(deviation[last]) * band
    fraction = (edge - deviation[last]) / (deviation[last + 1] - deviation[last])
    settled_at = times[last] + fraction * (times[last + 1] - times[last])
    return settled_at - t_start
