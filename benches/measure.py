import math
import numbers
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23


# input checks


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} {value!r} is not a number")
    number = float(value)
    if not math.isfinite(number):
        raise ValueError(f"{name} {value!r} is not finite")
    return number


def _positive(name, value):
    number = _number(name, value)
    if number <= 0:
        raise ValueError(f"{name} {value!r} is not positive")
    return number


def _series(t, v):
    try:
        t = np.asarray(t, dtype=float)
        v = np.asarray(v, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"waveform is not numeric: {error}") from None
    if t.ndim != 1 or v.ndim != 1 or t.shape != v.shape:
        raise ValueError(f"time and value differ in shape ({t.shape} and {v.shape})")
    if t.size < 2:
        raise ValueError(f"waveform has {t.size} samples, at least 2 are needed")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds a non-finite sample")
    if np.any(np.diff(t) <= 0):
        index = int(np.argmax(np.diff(t) <= 0))
        raise ValueError(f"time does not increase after sample {index} ({t[index]!r})")
    return t, v


def _window(t, start, stop):
    start = _number("window start", start)
    stop = _number("window stop", stop)
    if not start < stop:
        raise ValueError(f"window {start!r} to {stop!r} is empty")
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"window {start!r} to {stop!r} is outside the data ({t[0]!r} to {t[-1]!r})")
    return start, stop


def _cycles(min_cycles):
    if isinstance(min_cycles, bool) or not isinstance(min_cycles, numbers.Integral) or min_cycles < 1:
        raise ValueError(f"min_cycles {min_cycles!r} is not a positive integer")
    return int(min_cycles)


# crossings and extremes


def _crossings(t, v, level, rising=True, falling=False):
    below = v[:-1] < level
    above = v[1:] >= level
    edges = np.zeros(t.size - 1, dtype=bool)
    if rising:
        edges |= below & above
    if falling:
        edges |= (v[:-1] >= level) & (v[1:] < level)
    index = np.nonzero(edges)[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def _extreme(t, v, index):
    """Refine a sampled extreme by the parabola through it and its neighbours."""
    if index == 0 or index == t.size - 1:
        return t[index], v[index]
    t0, t1, t2 = t[index - 1 : index + 2]
    v0, v1, v2 = v[index - 1 : index + 2]
    slope = (v1 - v0) / (t1 - t0)
    curvature = ((v2 - v1) / (t2 - t1) - slope) / (t2 - t0)
    if curvature == 0:
        return t1, v1
    vertex = 0.5 * (t0 + t1) - slope / (2 * curvature)
    if not t0 <= vertex <= t2:
        return t1, v1
    return vertex, v0 + slope * (vertex - t0) + curvature * (vertex - t0) * (vertex - t1)


def _half_cycle_peaks(t, v, start, stop):
    """Return times and magnitudes of the peak of every whole half cycle in the window."""
    crossings = _crossings(t, v, 0.0, rising=True, falling=True)
    crossings = crossings[(crossings >= start) & (crossings <= stop)]
    times = []
    peaks = []
    for begin, end in zip(crossings[:-1], crossings[1:]):
        inside = np.nonzero((t > begin) & (t < end))[0]
        if inside.size == 0:
            continue
        index = inside[np.argmax(np.abs(v[inside]))]
        time, value = _extreme(t, v, index)
        times.append(time)
        peaks.append(abs(value))
    return np.array(times), np.array(peaks)


# waveforms


def read_wrdata(path, columns):
    """Read ngspice wrdata output of `columns` vectors into (time, vector, ...) arrays."""
    if isinstance(columns, bool) or not isinstance(columns, numbers.Integral) or columns < 1:
        raise ValueError(f"columns {columns!r} is not a positive integer")
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * columns:
            raise ValueError(f"{path} line {number}: {len(fields)} fields, expected {2 * columns}: {line!r}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path} line {number}: not numeric: {line!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise ValueError(f"{path} line {number}: non-finite value: {line!r}")
        if any(scale != row[0] for scale in row[2::2]):
            raise ValueError(f"{path} line {number}: scales disagree: {line!r}")
        rows.append(row)
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} data lines, at least 2 are needed")

    data = np.array(rows)
    time = data[:, 0]
    step = np.diff(time)
    if np.any(step < 0):
        index = int(np.argmax(step < 0))
        raise ValueError(f"{path}: time decreases after {time[index]!r}")

    # ngspice repeats a time point at breakpoints, so keep its first sample
    keep = np.concatenate(([True], step > 0))
    data = data[keep]
    return (data[:, 0], *(data[:, 2 * vector + 1] for vector in range(columns)))


def rising_crossings(t, v, level=0.0):
    """Return the interpolated times at which v rises through level."""
    t, v = _series(t, v)
    return _crossings(t, v, _number("level", level))


def frequency(t, v, start, stop, min_cycles=20):
    """Return the frequency in Hz from rising zero crossings between start and stop."""
    t, v = _series(t, v)
    start, stop = _window(t, start, stop)
    min_cycles = _cycles(min_cycles)
    crossings = _crossings(t, v, 0.0)
    crossings = crossings[(crossings >= start) & (crossings <= stop)]
    cycles = crossings.size - 1
    if cycles < min_cycles:
        raise ValueError(f"{max(cycles, 0)} cycles between {start!r} and {stop!r}, at least {min_cycles} are needed")
    return cycles / (crossings[-1] - crossings[0])


def peak_to_peak(t, v, start, stop, min_cycles=2):
    """Return the mean over whole cycles in the window of each cycle's max minus min."""
    t, v = _series(t, v)
    start, stop = _window(t, start, stop)
    min_cycles = _cycles(min_cycles)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 3:
        raise ValueError(f"window {start!r} to {stop!r} holds fewer than 3 samples")

    # cycles are cut at the window's mean, so a common-mode level is allowed
    span_t, span_v = t[inside], v[inside]
    area = np.sum(0.5 * (span_v[1:] + span_v[:-1]) * np.diff(span_t))
    level = area / (span_t[-1] - span_t[0])
    crossings = _crossings(t, v, level)
    crossings = crossings[(crossings >= start) & (crossings <= stop)]
    if crossings.size - 1 < min_cycles:
        raise ValueError(f"{max(crossings.size - 1, 0)} cycles between {start!r} and {stop!r}, at least {min_cycles} are needed")

    swings = []
    for begin, end in zip(crossings[:-1], crossings[1:]):
        cycle = np.nonzero((t > begin) & (t < end))[0]
        if cycle.size < 2:
            raise ValueError(f"cycle from {begin!r} to {end!r} holds fewer than 2 samples")
        _, high = _extreme(t, v, cycle[np.argmax(v[cycle])])
        _, low = _extreme(t, v, cycle[np.argmin(v[cycle])])
        swings.append(high - low)
    return float(np.mean(swings))


def startup_time(t, v, t_enable, threshold):
    """Return the time from t_enable until the cycle's peak-to-peak of v reaches threshold."""
    t, v = _series(t, v)
    t_enable = _number("enable time", t_enable)
    threshold = _positive("threshold", threshold)
    if not t[0] <= t_enable < t[-1]:
        raise ValueError(f"enable time {t_enable!r} is outside the data ({t[0]!r} to {t[-1]!r})")

    # each peak-to-peak is a half-cycle peak plus the one before it, and the
    # crossing is interpolated on the log of that envelope because it grows
    # exponentially, so the result does not snap to the carrier's peaks
    times, peaks = _half_cycle_peaks(t, v, t_enable, t[-1])
    swings = peaks[1:] + peaks[:-1]
    times = times[1:]
    reached = np.nonzero(swings >= threshold)[0]
    if reached.size == 0:
        largest = swings.max() if swings.size else 0.0
        raise ValueError(f"peak-to-peak never reaches {threshold!r} after {t_enable!r} (largest {largest!r})")
    index = reached[0]
    if index == 0:
        raise ValueError(f"peak-to-peak is {swings[0]!r} at the first cycle after {t_enable!r}, already at {threshold!r}")
    before, after = swings[index - 1], swings[index]
    if before <= 0:
        return times[index] - t_enable
    fraction = math.log(threshold / before) / math.log(after / before)
    return times[index - 1] + fraction * (times[index] - times[index - 1]) - t_enable


def growth_time_constant(t, v, start, stop):
    """Return the envelope time constant of a growing sine from a fit of log peak against time."""
    t, v = _series(t, v)
    start, stop = _window(t, start, stop)
    times, peaks = _half_cycle_peaks(t, v, start, stop)
    if times.size < 3:
        raise ValueError(f"{times.size} half cycles between {start!r} and {stop!r}, at least 3 are needed")
    if np.any(peaks <= 0):
        raise ValueError("a half cycle has a zero peak")
    slope, _ = np.polyfit(times, np.log(peaks), 1)
    if slope <= 0:
        raise ValueError(f"envelope does not grow between {start!r} and {stop!r}")
    return 1.0 / slope


# figures


def secant_pushing(freqs_by_vdd):
    """Return the larger magnitude of the two secant slopes in MHz/V over three supplies."""
    try:
        items = list(freqs_by_vdd.items())
    except AttributeError:
        raise ValueError(f"{freqs_by_vdd!r} is not a mapping of supply to frequency") from None
    if len(items) != 3:
        raise ValueError(f"{len(items)} supplies given, exactly 3 are needed")
    points = sorted((_number("supply", vdd), _number(f"frequency at {vdd!r} V", mhz)) for vdd, mhz in items)
    supplies = [vdd for vdd, _ in points]
    if len(set(supplies)) != 3:
        raise ValueError(f"supplies {supplies!r} are not distinct")
    slopes = [
        (high[1] - low[1]) / (high[0] - low[0]) for low, high in zip(points[:-1], points[1:])
    ]
    return max(abs(slope) for slope in slopes)


def margins(f_a, f_b, target):
    """Return the percent of target by which target lies above the lower and below the higher frequency."""
    f_a = _number("frequency", f_a)
    f_b = _number("frequency", f_b)
    target = _positive("target", target)
    low, high = min(f_a, f_b), max(f_a, f_b)
    return 100.0 * (target - low) / target, 100.0 * (high - target) / target


def leeson_dbc_hz(f0, offset, q_loaded, p_signal_w, noise_factor, temp_k):
    """Return Leeson's phase noise in dBc/Hz, without a flicker corner."""
    f0 = _positive("carrier frequency", f0)
    offset = _positive("offset", offset)
    q_loaded = _positive("loaded Q", q_loaded)
    p_signal_w = _positive("signal power", p_signal_w)
    noise_factor = _number("noise factor", noise_factor)
    if noise_factor < 1:
        raise ValueError(f"noise factor {noise_factor!r} is below 1")
    temp_k = _positive("temperature", temp_k)
    ratio = 2 * noise_factor * BOLTZMANN * temp_k / p_signal_w * (f0 / (2 * q_loaded * offset)) ** 2
    return 10 * math.log10(ratio)


def tank_signal_power_w(v_peak_diff, r_parallel_diff):
    """Return the rms power of a sine of differential peak v_peak_diff in r_parallel_diff."""
    v_peak_diff = _positive("differential peak", v_peak_diff)
    r_parallel_diff = _positive("parallel resistance", r_parallel_diff)
    return v_peak_diff**2 / (2 * r_parallel_diff)


def fm_dbc_hz(k_hz_per_v, v_noise_v_rthz, offset):
    """Return narrow-band FM phase noise in dBc/Hz from a white noise density at a tuning node."""
    k_hz_per_v = _number("tuning gain", k_hz_per_v)
    v_noise_v_rthz = _positive("noise density", v_noise_v_rthz)
    offset = _positive("offset", offset)
    if k_hz_per_v == 0:
        raise ValueError("tuning gain is zero")
    return 10 * math.log10((k_hz_per_v * v_noise_v_rthz) ** 2 / (2 * offset**2))


def power_sum_dbc(terms):
    """Return the power sum of terms in dBc/Hz."""
    try:
        values = [_number("term", term) for term in terms]
    except TypeError:
        raise ValueError(f"{terms!r} is not a list of terms") from None
    if not values:
        raise ValueError("no terms to sum")
    return 10 * math.log10(sum(10 ** (value / 10) for value in values))


def resistor_noise_v_rthz(r_ohm, temp_k):
    """Return the thermal noise density sqrt(4 k T R) in V/sqrt(Hz)."""
    r_ohm = _positive("resistance", r_ohm)
    temp_k = _positive("temperature", temp_k)
    return math.sqrt(4 * BOLTZMANN * temp_k * r_ohm)


def windows(edges, settle, stop):
    """Return (start, stop) measurement windows of a stepped-code schedule."""
    try:
        edges = [_number("edge", edge) for edge in edges]
    except TypeError:
        raise ValueError(f"{edges!r} is not a list of edges") from None
    if not edges:
        raise ValueError("no code edges given")
    settle = _number("settle time", settle)
    if settle < 0:
        raise ValueError(f"settle time {settle!r} is negative")
    stop = _number("stop time", stop)

    result = []
    for begin, end in zip(edges, edges[1:] + [stop]):
        if not begin + settle < end:
            raise ValueError(f"window after the edge at {begin!r} is empty ({begin + settle!r} to {end!r})")
        result.append((begin + settle, end))
    return result
