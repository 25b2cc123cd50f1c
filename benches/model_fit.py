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


def couplers(vtune, capacitance, ratios):
    """Return (constant, [coupler of each section]) of a differential C-V curve whose sections add
    coupler (1 - ratio) / 2 each, ratio being the share of the tank's swing on that section's varactor."""
    vtune = np.asarray(vtune, dtype=float)
    capacitance = np.asarray(capacitance, dtype=float)
    ratios = np.asarray(ratios, dtype=float)
    if ratios.ndim != 2 or ratios.shape[1] != vtune.size or capacitance.shape != vtune.shape:
        raise ValueError("each section needs one ratio at every point of the C-V curve")
    if vtune.size < ratios.shape[0] + 3:
        raise ValueError(f"{vtune.size} points are too few for {ratios.shape[0]} couplers")
    if not (np.all(np.isfinite(capacitance)) and np.all(np.isfinite(ratios))):
        raise ValueError("the C-V curve or a ratio is not finite")
    if np.any(ratios <= 0) or np.any(ratios >= 1):
        raise ValueError("a ratio lies outside 0 to 1")
    basis = np.column_stack([np.ones_like(vtune)] + [(1 - ratio) / 2 for ratio in ratios])
    coefficients, *_ = np.linalg.lstsq(basis, capacitance, rcond=None)
    if np.any(coefficients[1:] <= 0):
        raise ValueError(f"a coupler is not positive ({coefficients[1:]!r})")
    return float(coefficients[0]), [float(value) for value in coefficients[1:]]


def section_curves(vtune, curves, references):
    """Fit each section's own C-V curve as a constant plus a tanh step at the same threshold above
    its gate reference and of the same width; return (constants, swings, threshold, width, rms)."""
    vtune = np.asarray(vtune, dtype=float)
    curves = [np.asarray(curve, dtype=float) for curve in curves]
    if len(curves) != len(references) or any(curve.shape != vtune.shape for curve in curves):
        raise ValueError("each section needs one reference and one value at every tuning voltage")
    if vtune.size < 6 or np.any(np.diff(vtune) <= 0):
        raise ValueError("the section curves need six increasing tuning voltages at least")
    if not all(np.all(np.isfinite(curve)) for curve in curves):
        raise ValueError("a section curve is not finite")

    def residual(threshold, width):
        found, total = [], 0.0
        for curve, reference in zip(curves, references):
            basis = np.column_stack([np.ones_like(vtune), step(vtune - reference, threshold, width)])
            coefficients, *_ = np.linalg.lstsq(basis, curve, rcond=None)
            total += float(np.sum((curve - basis @ coefficients) ** 2))
            found.append(coefficients)
        return total, found

    best = None
    thresholds, widths = np.arange(-0.2, 1.0, 0.01), np.arange(0.02, 0.4, 0.005)
    for _ in range(3):
        for threshold in thresholds:
            for width in widths:
                total, found = residual(threshold, width)
                if best is None or total < best[0]:
                    best = (total, threshold, width, found)
        _, threshold, width, _ = best
        thresholds = threshold + np.linspace(-1, 1, 41) * (thresholds[1] - thresholds[0])
        widths = np.clip(width + np.linspace(-1, 1, 41) * (widths[1] - widths[0]), 1e-3, None)
    total, threshold, width, found = best
    constants = [float(coefficients[0]) for coefficients in found]
    swings = [float(coefficients[1]) for coefficients in found]
    if any(swing <= 0 for swing in swings) or any(constant <= 0 for constant in constants):
        raise ValueError(f"a section's constant or swing is not positive ({constants!r}, {swings!r})")
    rms = math.sqrt(total / (len(curves) * vtune.size))
    return constants, swings, float(threshold), float(width), rms


def gate(response, tank, well, coupler, load, frequency):
    """Return (bias resistance, capacitance to ground) of a varactor gate from its ripple response.

    The gate takes the tank's ripple through the coupler and the well's through the varactor, whose
    capacitance is the load less the capacitance to ground, and holds its reference through the
    resistor."""
    response, tank, well = (complex(_number(name, value)) for name, value in
                            (("response", response), ("tank ripple", tank), ("well ripple", well)))
    s = 2j * math.pi * positive("frequency", frequency)
    coupler = positive("coupler", coupler)
    load = positive("gate load", load)
    right = s * coupler * tank + s * load * well - s * response * (coupler + load)
    matrix = np.array([[response.real, (s * well).real], [response.imag, (s * well).imag]])
    try:
        conductance, ground = np.linalg.solve(matrix, [right.real, right.imag])
    except np.linalg.LinAlgError:
        raise ValueError("the gate's response does not resolve its resistor and load") from None
    if conductance <= 0 or not 0 <= ground <= load:
        raise ValueError(f"gate resistance {1 / conductance if conductance else math.inf!r} or capacitance "
                         f"to ground {ground!r} is outside its range (load {load!r})")
    return 1 / conductance, float(ground)


def core_well(netlist):
    """Return the parameters of each rppd from VTUNE to the well and of each cap_cmim from the well
    to VDD in the core's subcircuit, as two lists of strings."""
    lines = netlist.splitlines()
    starts = [index for index, line in enumerate(lines) if re.match(r"(?i)^\s*\.subckt\s+vco4488_core\s", line)]
    if len(starts) != 1:
        raise ValueError(f"the netlist holds {len(starts)} subcircuits vco4488_core, one is needed")
    feed, back = [], []
    for line in lines[starts[0] + 1:]:
        if re.match(r"(?i)^\s*\.ends\b", line):
            break
        if line.lstrip().startswith("+"):
            raise ValueError(f"a continued line in the core is not read: {line.strip()!r}")
        words = line.split("$")[0].split()
        if len(words) < 4 or words[0][0] not in "xX":
            continue
        names = [word.lower() for word in words]
        if names[4:5] == ["rppd"] and {names[1], names[2]} == {"vtune", "well"}:
            feed.append(" ".join(words[5:]))
        elif names[3] == "cap_cmim" and {names[1], names[2]} == {"well", "vdd"}:
            back.append(" ".join(words[4:]))
        elif "well" in names[1:3] and ("rppd" in names[3:5] or "cap_cmim" in names[3:5]):
            raise ValueError(f"a passive on the well is neither its feed nor its return: {line.strip()!r}")
    else:
        raise ValueError("the core's subcircuit has no .ends")
    if not feed or not back:
        raise ValueError(f"the core holds {len(feed)} rppd from VTUNE to the well and {len(back)} cap_cmim "
                         "from the well to VDD, at least one of each is needed")
    return feed, back


def well_response(resistance, capacitance, source, varactors, gates, frequency):
    """The well's complex ripple per volt of VDD, fed from a quiet VTUNE through the resistance and the
    source impedance, returned to VDD through the capacitance, and tied to each section's gates
    (ripple given) by its varactors, both sides of a section in parallel."""
    s = 2j * math.pi * positive("frequency", frequency)
    feed = 1 / (positive("well resistance", resistance) + _number("source impedance", source))
    back = s * positive("well capacitance", capacitance)
    if len(varactors) != len(gates):
        raise ValueError("each varactor needs one gate ripple")
    ties = [2 * s * _number("varactor", varactor) for varactor in varactors]
    gates = [complex(_number("gate ripple", gate)) for gate in gates]
    return (back + sum(tie * gate for tie, gate in zip(ties, gates))) / (feed + back + sum(ties))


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
