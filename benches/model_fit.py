import math
import numbers
import re

import numpy as np

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Number):
        raise ValueError(f"{name} {value!r} is not a number")
    if not np.isfinite(value):
        raise ValueError(f"{name} {value!r} is not finite")
    return value


def positive(name, value):
    value = float(_number(name, value))
    if value <= 0:
        raise ValueError(f"{name} {value!r} is not positive")
    return value


def printed(text, names):
    """Return {name: value} of the lines 'name = value' that ngspice printed, for every name asked."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise ValueError(f"{match[1]} is printed twice")
        try:
            value = float(match[2])
        except ValueError:
            raise ValueError(f"{match[1]} is not numeric: {match[2]!r}") from None
        found[match[1]] = _number(match[1], value)
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"not printed: {', '.join(missing[:5])}")
    return found


def capacitance(admittance, frequency):
    return _number("admittance", admittance).imag / (2 * math.pi * positive("frequency", frequency))


def inductor(frequencies, admittances):
    """Return (inductance, parallel capacitance) that give Im(y) = wC - 1/(wL) at the points, by least squares."""
    frequencies = np.asarray(frequencies, dtype=float)
    admittances = np.asarray(admittances, dtype=complex)
    if frequencies.ndim != 1 or frequencies.shape != admittances.shape or frequencies.size < 2:
        raise ValueError("the inductor needs two frequencies at least, each with one admittance")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(admittances))) or np.any(frequencies <= 0):
        raise ValueError("inductor data holds a non-finite value or a frequency that is not positive")
    omega = 2 * math.pi * frequencies
    middle = float(np.mean(omega))
    basis = np.column_stack([-middle / omega, omega / middle])
    (inverse, parallel), *_ = np.linalg.lstsq(basis, admittances.imag, rcond=None)
    if inverse <= 0:
        raise ValueError(f"the inductor's susceptance does not fall as 1/w ({inverse!r} S at {middle!r} rad/s)")
    return 1 / (inverse * middle), parallel / middle


def highpass(response, frequency):
    """Return (gain, tau) of gain * s tau / (1 + s tau) through one complex response."""
    response = complex(_number("response", response))
    omega = 2 * math.pi * positive("frequency", frequency)
    if response == 0:
        raise ValueError("the response is zero")
    inverse = 1 / response
    if inverse.real <= 0 or inverse.imag >= 0:
        raise ValueError(f"response {response!r} is not that of a first-order high pass")
    gain = 1 / inverse.real
    return gain, -inverse.real / (omega * inverse.imag)


def well(responses, sources, frequency):
    """Return (resistance, capacitance, gain) of the well's feed and return from its response at two source impedances.

    The time constant is (resistance + source) * capacitance."""
    if len(responses) != 2 or len(sources) != 2:
        raise ValueError("the well needs exactly two responses and two source impedances")
    low, high = (_number("source impedance", source) for source in sources)
    if low == high:
        raise ValueError(f"source impedances {sources!r} are equal")
    (gain_low, tau_low), (gain_high, tau_high) = (highpass(response, frequency) for response in responses)
    capacitance = (tau_high - tau_low) / (high - low)
    if capacitance <= 0:
        raise ValueError(f"the well's time constant does not grow with the source impedance ({tau_low!r}, {tau_high!r})")
    resistance = tau_low / capacitance - low
    if resistance <= 0:
        raise ValueError(f"the well's resistance {resistance!r} is not positive")
    return resistance, capacitance, 0.5 * (gain_low + gain_high)


def series_rc(admittance, frequency):
    """Return (capacitance, tau) of an admittance s C / (1 + s tau) from one complex value."""
    admittance = complex(_number("admittance", admittance))
    omega = 2 * math.pi * positive("frequency", frequency)
    if admittance == 0:
        raise ValueError("the admittance is zero")
    inverse = 1 / admittance
    if inverse.imag >= 0 or inverse.real < 0:
        raise ValueError(f"admittance {admittance!r} is not that of a capacitor behind a resistor")
    capacitance = -1 / (omega * inverse.imag)
    return capacitance, inverse.real * capacitance


def crossing(frequencies, susceptances):
    """Return the one frequency at which the susceptance rises through zero, from the parabola through the nearest points."""
    frequencies = np.asarray(frequencies, dtype=float)
    susceptances = np.asarray(susceptances, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != susceptances.shape or frequencies.size < 3:
        raise ValueError("a resonance needs three points at least, each with one susceptance")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(susceptances))):
        raise ValueError("the sweep holds a non-finite value")
    if np.any(np.diff(frequencies) <= 0):
        raise ValueError("the sweep's frequencies do not increase")
    signs = np.flatnonzero(np.diff(np.sign(susceptances)) != 0)
    if signs.size != 1 or susceptances[signs[0]] >= 0:
        raise ValueError(f"the susceptance crosses zero {signs.size} times in the sweep, once upward is needed")
    index = min(max(signs[0], 1), frequencies.size - 2)
    points = slice(index - 1, index + 2)
    scale = frequencies[index]
    roots = np.roots(np.polyfit(frequencies[points] / scale - 1, susceptances[points], 2)) + 1
    roots = [root.real * scale for root in roots if abs(root.imag) < 1e-12
             and frequencies[signs[0]] <= root.real * scale <= frequencies[signs[0] + 1]]
    if len(roots) != 1:
        raise ValueError("the parabola through the crossing has no single root between its points")
    return roots[0]


def step(v, threshold, width):
    return 0.5 * (1 + np.tanh((np.asarray(v, dtype=float) - threshold) / width))


def swept(v, threshold, width, peak, points=16):
    """A step under a swing of the given peak, weighted as the fundamental current weighs it, as the model takes it."""
    angles = np.arange(1, points + 1) * math.pi / (points + 1)
    v = np.asarray(v, dtype=float)[..., np.newaxis]
    return 2 / (points + 1) * np.sum(np.sin(angles) ** 2 * step(v + peak * np.cos(angles), threshold, width), axis=-1)


def sections(vtune, fit, peaks=None):
    """The varactor sections' capacitance at a static tuning voltage, without the fit's constant,
    small-signal or under the given peak swing of each section."""
    peaks = peaks or [0.0] * len(fit["swings"])
    total = np.zeros(np.shape(vtune))
    for swing, reference, peak in zip(fit["swings"], fit["references"], peaks):
        total = total + swing * swept(np.asarray(vtune) - reference, fit["threshold"], fit["width"], peak)
    return total


def _linear(vtune, capacitance, references, threshold, width):
    basis = np.column_stack([np.ones_like(vtune)] + [step(vtune - reference, threshold, width) for reference in references])
    coefficients, *_ = np.linalg.lstsq(basis, capacitance, rcond=None)
    residual = capacitance - basis @ coefficients
    return coefficients, float(np.sqrt(np.mean(residual**2)))


def varactor(vtune, capacitance, references):
    """Fit a constant plus one tanh step a section, each at the same threshold above its own gate reference.

    The steps are linear in their swings, so only threshold and width are searched."""
    vtune = np.asarray(vtune, dtype=float)
    capacitance = np.asarray(capacitance, dtype=float)
    references = [float(_number("gate reference", reference)) for reference in references]
    if vtune.ndim != 1 or vtune.shape != capacitance.shape or vtune.size < 2 * (len(references) + 3):
        raise ValueError(f"{vtune.size} points of the C-V curve are too few for {len(references)} sections")
    if not (np.all(np.isfinite(vtune)) and np.all(np.isfinite(capacitance))):
        raise ValueError("the C-V curve holds a non-finite value")
    if np.any(np.diff(vtune) <= 0):
        raise ValueError("the C-V curve's tuning voltages do not increase")

    best = None
    thresholds, widths = np.arange(-0.2, 1.0, 0.01), np.arange(0.02, 0.4, 0.005)
    for _ in range(3):
        for threshold in thresholds:
            for width in widths:
                coefficients, rms = _linear(vtune, capacitance, references, threshold, width)
                if best is None or rms < best[0]:
                    best = (rms, threshold, width, coefficients)
        _, threshold, width, _ = best
        thresholds = threshold + np.linspace(-1, 1, 41) * (thresholds[1] - thresholds[0])
        widths = np.clip(width + np.linspace(-1, 1, 41) * (widths[1] - widths[0]), 1e-3, None)
    rms, threshold, width, coefficients = best
    if np.any(coefficients[1:] < 0):
        raise ValueError(f"a varactor section's swing is negative ({coefficients[1:]!r})")
    return {
        "constant": float(coefficients[0]),
        "swings": [float(value) for value in coefficients[1:]],
        "references": references,
        "threshold": float(threshold),
        "width": float(width),
        "rms": rms,
    }


def tail(currents):
    """Return (base, [bit weights]) of the tail current over its sixteen codes, by least squares."""
    if sorted(currents) != list(range(16)):
        raise ValueError(f"tail currents for codes {sorted(currents)!r}, all sixteen are needed")
    values = np.array([_number(f"tail current at code {code}", currents[code]) for code in range(16)], dtype=float)
    basis = np.array([[1] + [(code >> bit) & 1 for bit in range(4)] for code in range(16)], dtype=float)
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    if coefficients[0] <= 0 or np.any(coefficients[1:] <= 0):
        raise ValueError(f"tail current does not rise with every bit ({coefficients!r})")
    return float(coefficients[0]), [float(value) for value in coefficients[1:]]


def resonance(inductance, capacitance):
    return 1 / (2 * math.pi * math.sqrt(positive("inductance", inductance) * positive("capacitance", capacitance)))


def tank_capacitance(inductance, frequency):
    return 1 / ((2 * math.pi * positive("frequency", frequency)) ** 2 * positive("inductance", inductance))


def worst_error_pct(model, transistor):
    """Return (code, error) of the largest |model - transistor| / transistor in percent."""
    if not transistor or set(model) != set(transistor):
        raise ValueError(f"codes differ: model {sorted(model)!r}, transistor {sorted(transistor)!r}")
    errors = {}
    for code in transistor:
        reference = positive(f"transistor frequency at code {code}", transistor[code])
        errors[code] = 100 * abs(_number(f"model frequency at code {code}", model[code]) - reference) / reference
    code = max(errors, key=errors.get)
    return code, errors[code]
