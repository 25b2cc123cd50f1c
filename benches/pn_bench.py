import math
import os
import re
from pathlib import Path

import numpy as np

import harness
from harness import report
import measure
import trim
import trim_bench

# ngspice has no periodic noise analysis and its devices make no noise in a
# transient, so every figure here is an estimate built from small-signal
# densities, a tank AC run and the transient amplitude

OFFSET = 1e6
TUNE = 0.6
TUNE_STEP = 0.05
TUNE_RANGE = (0.2, 1.0)
# a 30 mV kick settles the swing by 8 ns, so the window starts there
SEED = 30e-3
STOP = 14e-9
STEADY = (8e-9, 14e-9)
DRIFT = 0.02
SWEEP = "dec 4000 2e9 10e9"

# the oscillating tank's tuning curve on a 0.1 V grid only locates the steepest point, so it
# takes the 4 ps step and a shorter window; the small-signal curve cannot stand in, because the
# swing averages the varactor's C-V step and at ss_cold its steepest point (0.45 V) was flatter
# than 0.6 V in the oscillating tank
CURVE_STEP = 0.1
CURVE_TIME_STEP = 4e-12
# the window holds at least 20 cycles down to 3.4 GHz, below the lowest code at 1.0 V
CURVE_STOP = 13.5e-9
CURVE_WINDOW = (7e-9, 13.5e-9)
# a locating slope further than this from the point's own slope is an error
CURVE_AGREEMENT = 0.25

# the trim bench's own readings, stepped only as far as the picks need, because a reading
# depends on the codes before it; a pick that the shorter run cannot settle takes every code
CAP_LAST = 5
TAIL_LAST = 9

# core nets, as named in the core cell and labelled in its layout
DUT_CORE = "xdut.xcore"
SECTIONS = {"low": ("gatelp", "gateln"), "mid": ("gatemp", "gatemn"), "up": ("gateup", "gateun")}
VARACTOR_WELL = "well"

# a dc current into both gates of a section moves them by about 50 mV through
# their bias resistance; the mean gate voltage is read from the run itself
INJECTION = {"mid": 3.5e-6, "up": 15e-6}
VECTORS = ["v(xdut.tp,xdut.tn)", "i(vdd)"] + [f"v({DUT_CORE}.{SECTIONS[name][0]})" for name in INJECTION]


# pure helpers


def read_noise_raw(path):
    """Read an ASCII rawfile of a noise plot into [(vector, array over the points), ...].

    Names can repeat, because a device model may give two of its noise parts one name."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    head, marker, values = text.partition("Values:\n")
    if not marker:
        raise ValueError(f"{path}: no Values section")
    fields = {}
    for line in head.splitlines():
        key, colon, value = line.partition(":")
        if colon and key in ("No. Variables", "No. Points"):
            fields[key] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: variable or point count missing") from None
    listing = head.partition("Variables:\n")[2].splitlines()
    if len(listing) != count:
        raise ValueError(f"{path}: {len(listing)} variables listed, header says {count}")
    # a part's name can hold spaces (nr1_body thermal noise), so the name is
    # whatever lies between the index and the type
    names = []
    for number, line in enumerate(listing):
        parts = line.split()
        if len(parts) < 3 or parts[0] != str(number):
            raise ValueError(f"{path}: bad variable line {line!r}")
        names.append(" ".join(parts[1:-1]))
    tokens = values.split()
    if points < 1 or len(tokens) != points * (count + 1):
        raise ValueError(f"{path}: {len(tokens)} values for {points} points of {count} variables")
    try:
        table = np.array([float(token) for token in tokens]).reshape(points, count + 1)
    except ValueError:
        raise ValueError(f"{path}: non-numeric value") from None
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite value")
    if np.any(table[:, 0] != np.arange(points)):
        raise ValueError(f"{path}: point indices out of order")
    return [(name, table[:, column + 1]) for column, name in enumerate(names)]


def device_densities(vectors):
    """Return {device: density} from the onoise_ vectors of a noise plot, one point.

    ngspice lists each device's total and then its parts under the total's
    name with a suffix, so a name that extends another name by _ is a part."""
    contributions = []
    spectrum = []
    for name, value in vectors:
        if np.size(value) != 1:
            raise ValueError(f"{name} holds {np.size(value)} points, exactly 1 is needed")
        if name == "onoise_spectrum":
            spectrum.append(float(np.ravel(value)[0]))
        elif name.startswith("onoise_"):
            contributions.append((name[len("onoise_"):], float(np.ravel(value)[0])))
    if len(spectrum) != 1:
        raise ValueError(f"{len(spectrum)} onoise_spectrum vectors in the plot, exactly 1 is needed")
    if not contributions:
        raise ValueError("no per-device noise in the plot")
    names = {name for name, _ in contributions}
    totals = {}
    for name, value in contributions:
        if any(name.startswith(other + "_") for other in names):
            continue
        if name in totals:
            raise ValueError(f"device {name} is listed twice")
        totals[name] = value
    spectrum = spectrum[0]
    rss = math.sqrt(sum(value**2 for value in totals.values()))
    if not math.isclose(rss, spectrum, rel_tol=1e-3, abs_tol=1e-30):
        raise ValueError(f"device totals add up to {rss!r}, onoise_spectrum is {spectrum!r}")
    return totals


def instance_path(device):
    """Return the hierarchy of a flattened device name (n.xdut.xcore.xgatep.nr1 gives xdut, xcore, xgatep, nr1)."""
    parts = device.split(".")
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    return tuple(part.lower() for part in parts)


def group_density(densities, instances, excluding=()):
    """Return the rss density of every device under the given instance paths, less those under
    the excluded paths; each path of either list must hold one device at least."""
    if isinstance(instances, str) or not instances:
        raise ValueError(f"{instances!r} is not a list of instances")
    if isinstance(excluding, str):
        raise ValueError(f"{excluding!r} is not a list of instances")

    def under(instance):
        prefix = tuple(part.lower() for part in instance.split("."))
        found = {device for device in densities if instance_path(device)[: len(prefix)] == prefix}
        if not found:
            raise ValueError(f"no noise from {instance} among {len(densities)} devices")
        return found

    left_out = set().union(*(under(instance) for instance in excluding))
    total = 0.0
    for instance in instances:
        kept = under(instance) - left_out
        if not kept:
            raise ValueError(f"every device under {instance} is excluded")
        total += sum(densities[device] ** 2 for device in kept)
    return math.sqrt(total)


def subcircuits(text):
    """Return {name: (ports, [(instance, nets, model), ...])} of a SPICE netlist, names in lower case."""
    text = re.sub(r"\n\+", " ", text)
    found, inside = {}, None
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise ValueError(f"bad subcircuit line {line!r}")
            inside = words[1].lower()
            found[inside] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            inside = None
        elif inside and keyword[0] == "x":
            bare = [word.lower() for word in words if "=" not in word]
            if len(bare) < 3:
                raise ValueError(f"bad instance line {line!r}")
            found[inside][1].append((bare[0], bare[1:-1], bare[-1]))
    return found


def resistor_chains(ports, instances, terminals=lambda net: False):
    """Return [(instances, end nets)] of the rppd in a cell, series segments joined through
    nets that are neither ports nor terminals, so a folded resistor is one chain."""
    resistors = [(name, nets[:2]) for name, nets, model in instances if model == "rppd"]
    parent = {name: name for name, _ in resistors}

    def root(name):
        while parent[name] != name:
            parent[name] = parent[parent[name]]
            name = parent[name]
        return name

    owners = {}
    for name, nets in resistors:
        for net in nets:
            if net in ports or terminals(net):
                continue
            if net in owners:
                parent[root(name)] = root(owners[net])
            owners[net] = name
    chains = {}
    for name, nets in resistors:
        members, ends = chains.setdefault(root(name), ([], set()))
        members.append(name)
        ends.update(net for net in nets if net in ports or terminals(net))
    return list(chains.values())


def noise_roles(text):
    """Instances of the pair, the gate and well resistors of the core, and the tail's gate
    filter, found by their nets, so that an extracted netlist serves as well as a schematic."""
    cells = subcircuits(text)
    for cell in ("vco4488_core", "vco_tail"):
        if cell not in cells:
            raise ValueError(f"no subcircuit {cell} in the netlist")
    ports, instances = cells["vco4488_core"]
    gate = lambda net: net.startswith("gate") or net == VARACTOR_WELL
    chains = resistor_chains(ports, instances, gate)
    roles = {
        "pair": [name for name, _, model in instances if model == "sg13_lv_nmos"],
        "gate": [name for members, ends in chains if any(net.startswith("gate") for net in ends) for name in members],
        "well": [name for members, ends in chains if VARACTOR_WELL in ends for name in members],
    }
    ports, instances = cells["vco_tail"]
    roles["filter"] = [name for members, ends in resistor_chains(ports, instances)
                       if "nb" in ends and "iref" not in ends for name in members]
    for role, names in roles.items():
        if not names:
            raise ValueError(f"no {role} devices found in the netlist")
    return roles


def resonance(freq, z_mag):
    """Return (resonance, peak impedance, loaded Q) of a parallel tank from its impedance magnitude."""
    freq, z_mag = measure._series(freq, z_mag)
    peak = int(np.argmax(z_mag))
    if peak == 0 or peak == freq.size - 1:
        raise ValueError(f"impedance peak at the sweep's end ({freq[peak]!r} Hz)")
    f_res, r_peak = measure._extreme(freq, z_mag, peak)
    level = r_peak / math.sqrt(2)
    below = np.nonzero(z_mag[:peak] < level)[0]
    above = np.nonzero(z_mag[peak:] < level)[0]
    if below.size == 0 or above.size == 0:
        raise ValueError("the sweep does not hold both -3 dB points")
    low, high = below[-1], peak + above[0]
    f_low = np.interp(level, z_mag[low : low + 2], freq[low : low + 2])
    f_high = np.interp(level, z_mag[high - 1 : high + 1][::-1], freq[high - 1 : high + 1][::-1])
    return float(f_res), float(r_peak), float(f_res / (f_high - f_low))


def noise_factor(s_active_a2_hz, r_parallel_diff, temp_k):
    """Return 1 plus the active noise over the tank's own 4 k T / Rp, both as differential currents."""
    s_active_a2_hz = measure._number("active noise", s_active_a2_hz)
    if s_active_a2_hz < 0:
        raise ValueError(f"active noise {s_active_a2_hz!r} is negative")
    r_parallel_diff = measure._positive("parallel resistance", r_parallel_diff)
    temp_k = measure._positive("temperature", temp_k)
    return 1 + s_active_a2_hz / (4 * measure.BOLTZMANN * temp_k / r_parallel_diff)


def steady_peak(t, v, start, stop, drift=DRIFT):
    """Return the differential peak over the window, after checking that its two halves agree within drift."""
    middle = 0.5 * (start + stop)
    first = measure.peak_to_peak(t, v, start, middle)
    second = measure.peak_to_peak(t, v, middle, stop)
    if abs(second - first) > drift * max(first, second):
        raise ValueError(f"amplitude moves from {first / 2!r} to {second / 2!r} V within the window")
    return measure.peak_to_peak(t, v, start, stop) / 2


def secant(x_low, y_low, x_high, y_high):
    """Return the slope between two points, which must differ in x."""
    values = [measure._number("point", value) for value in (x_low, y_low, x_high, y_high)]
    if values[2] == values[0]:
        raise ValueError(f"both points sit at {values[0]!r}")
    return (values[3] - values[1]) / (values[2] - values[0])


def steepest(tunes, freqs):
    """Return (vtune, slope) where the tuning curve is steepest, centred differences inside the grid, one-sided at its ends."""
    tunes, freqs = measure._series(tunes, freqs)
    if tunes.size < 3:
        raise ValueError(f"{tunes.size} tuning points, at least 3 are needed")
    slopes = np.gradient(freqs, tunes)
    index = int(np.argmax(np.abs(slopes)))
    return float(tunes[index]), float(slopes[index])


def pick_cap(readings, target_mhz, complete):
    """The trim's capacitor code from readings of codes 0 to k, or None while a later code could lie nearer.

    The readings must fall with the code, so once one lies below the target every later one is farther."""
    readings = [measure._number("cap reading", value) for value in readings]
    if not readings:
        raise ValueError("no cap readings")
    if any(later >= earlier for earlier, later in zip(readings, readings[1:])):
        raise ValueError(f"cap readings do not fall with the code: {readings}")
    if not complete and readings[-1] >= target_mhz:
        return None
    return trim.pick_cap_code(dict(enumerate(readings)), target_mhz)


def pick_tail(readings, target_ma, complete):
    """The trim's tail code from readings of codes 0 to k, or None while no code reaches the target."""
    readings = [measure._number("tail reading", value) for value in readings]
    code = trim.pick_tail_code(dict(enumerate(readings)), target_ma)
    if code is None and complete:
        raise ValueError(f"no tail code reaches {target_ma:g} mA, the highest reads {max(readings):g} mA")
    return code


def worse(totals):
    """Return the tuning voltage of the highest phase noise among {vtune: dBc/Hz}."""
    if not totals:
        raise ValueError("no tuning points")
    values = {measure._number("tuning point", vtune): measure._number("phase noise", total)
              for vtune, total in totals.items()}
    return max(values, key=values.get)


# decks


def small_signal_rig(vdd, enable, vtune, cap, tail):
    """The rig for an operating point, with EN held at its level and no imbalance."""
    return harness.rig(vtune, cap, tail, vdd, imbalance=0, idle=int(enable))


def transient_deck(env, vdd, vtune, cap, tail, section=None, current=0.0):
    sources = []
    if section:
        sources = [f"iinject{gate} 0 {DUT_CORE}.{gate} dc {current:g}" for gate in SECTIONS[section]]
    body = harness.rig(vtune, cap, tail, vdd, imbalance=SEED) + sources + harness.transient(STOP, VECTORS)
    title = f"vco4488 pn transient at {vtune:g} V, cap {cap}, tail {tail}"
    if section:
        title += f", {current:g} A into the {section} gates"
    return harness.deck(title, body, env)


def tank_deck(env, vdd, vtune, cap, tail):
    # the pair is off, so its own conductance is left out of Rp
    body = small_signal_rig(vdd, False, vtune, cap, tail) + [
        "itest xdut.tn xdut.tp dc 0 ac 1",
        ".control",
        f"ac {SWEEP}",
        "let zdiff = mag(v(xdut.tp) - v(xdut.tn))",
        "wrdata tank.txt zdiff",
        ".endc",
    ]
    return harness.deck(f"vco4488 pn tank impedance at {vtune:g} V, pair off", body, env)


def curve_tunes():
    count = int(round((TUNE_RANGE[1] - TUNE_RANGE[0]) / CURVE_STEP))
    return [round(TUNE_RANGE[0] + index * CURVE_STEP, 6) for index in range(count + 1)]


def curve_deck(env, vdd, vtune, cap, tail):
    body = harness.rig(vtune, cap, tail, vdd, imbalance=SEED)
    body += harness.transient(CURVE_STOP, VECTORS[:1], step=CURVE_TIME_STEP)
    return harness.deck(f"vco4488 pn tuning curve at {vtune:g} V, cap {cap}, tail {tail}", body, env)


def fm_deck(env, vdd, slopes, vtune, cap, tail):
    """Noise of the frequency itself, each section's gate-to-well voltage weighted by that
    section's own slope {section: Hz/V}, so that a resistor reaching several sections is counted once."""
    well = f"v({DUT_CORE}.{VARACTOR_WELL})"
    terms = []
    for name, gates in SECTIONS.items():
        mean = " + ".join(f"v({DUT_CORE}.{gate})" for gate in gates)
        terms.append(f"{slopes[name]:.6e} * ({well} - ({mean}) / {len(gates)})")
    # noise needs an input source with an ac value, and the references have none, so a
    # separate source serves as the input; its resistor is off the output's path
    # sparse solver, because .noise reads wrong under KLU
    body = small_signal_rig(vdd, True, vtune, cap, tail) + [
        "vnoisein noisein 0 dc 0 ac 1",
        "rnoisein noisein 0 1k",
        ".option sparse",
        f"bfm vfm 0 v={' + '.join(terms)}",
        ".control",
        f"noise v(vfm) vnoisein lin 1 {OFFSET:g} {OFFSET:g} 1",
        "setplot noise1",
        "set filetype=ascii",
        "write noise.raw all",
        ".endc",
    ]
    return harness.deck(f"vco4488 pn frequency noise through the varactor sections at {vtune:g} V", body, env)


def balance_deck(env, vdd, output, source, frequency, vtune, tail):
    """Pair and tail at balance; the outputs are diff, half the difference of the two
    tank-node currents, and sum, their sum, with itest and itail as input sources."""
    # tank nodes held at the supply, each source the current probe of its side,
    # and the sparse solver, because .noise reads wrong under KLU
    body = [
        f".param vsup={vdd}",
        ".option sparse",
        "vdd vdd 0 {vsup}",
        "vtp tp 0 {vsup}",
        "vtn tn 0 {vsup}",
        f"vtune vtune_s 0 {vtune:g}",
        "rtune vtune_s vtune 100",
        "vbvar vbvar_s 0 0.25",
        "rbvar vbvar_s vbvar 100",
        "vbsw vbsw_s 0 0.9",
        "rbsw vbsw_s vbsw 100",
        "iref 0 iref 50u",
        "rref iref 0 1meg",
        "ven en_s 0 {vsup}",
        "ren en_s en 100",
        *harness.code_sources("tail", 4, [(0.0, tail)], vdd),
        "xcore tp tn tailn vtune vbvar vbsw vdd 0 vco4488_core",
        "xtail tailn en tail3 tail2 tail1 tail0 iref nb nc vdd 0 vco_tail",
        "itest tn tp dc 0 ac 1",
        "itail 0 tailn dc 0 ac 1",
        "hdiff diff 0 poly(2) vtp vtn 0 0.5 -0.5",
        "hsum sum 0 poly(2) vtp vtn 0 1 1",
        ".control",
        f"noise v({output}) {source} lin 1 {frequency:.9g} {frequency:.9g} 1",
        "setplot noise1",
        "set filetype=ascii",
        "write noise.raw all",
        ".endc",
    ]
    return harness.deck(f"vco4488 pn pair and tail at balance at {vtune:g} V, {output} current", body, env)


# runs


def oscillation(folder):
    """Return frequency, differential peak, supply current and the mean of each injected section's gate."""
    t, tank, supply, *gates = measure.read_wrdata(folder / "wave.txt", len(VECTORS))
    start, stop = STEADY
    inside = (t >= start) & (t <= stop)
    span = t[inside][-1] - t[inside][0]
    current = -np.trapezoid(supply[inside], t[inside]) / span
    means = {name: np.trapezoid(gate[inside], t[inside]) / span for name, gate in zip(INJECTION, gates)}
    return measure.frequency(t, tank, start, stop), steady_peak(t, tank, start, stop), current, means


def corner_temperature():
    text = os.environ.get("SIGNOFF_TEMP")
    if not text:
        raise harness.SimulationError("SIGNOFF_TEMP unset")
    try:
        return float(text) + 273.15
    except ValueError:
        raise harness.SimulationError(f"SIGNOFF_TEMP {text!r} is not a number") from None


def cap_readings(env, vdd, last):
    steps = trim_bench.schedule(range(last + 1), trim_bench.FIRST, trim_bench.CAP_STEP)
    text, edges, stop = trim_bench.stepped("cap_readings", env, trim_bench.TUNE_MID, None,
                                           trim_bench.TAIL_NOMINAL, vdd, steps)
    return text, lambda folder: trim_bench.cap_frequencies(folder, edges, stop)


def tail_readings(env, vdd, cap, last):
    steps = trim_bench.schedule(range(last + 1), trim_bench.FIRST, trim_bench.TAIL_STEP)
    text, edges, stop = trim_bench.stepped("tail_readings", env, trim_bench.TUNE_MID, cap, None, vdd, steps)
    return text, lambda folder: trim_bench.tail_currents(folder, edges, stop)


def trimmed_cap(env, vdd):
    """The capacitor code that the trim bench picks, from its own stepped readings."""
    for last in (CAP_LAST, max(trim.CAP_CODES)):
        text, read = cap_readings(env, vdd, last)
        readings = read(harness.simulate_all({f"cap_readings_{last}": text}, env)[f"cap_readings_{last}"])
        code = pick_cap(readings, trim_bench.TARGET_MHZ, last == max(trim.CAP_CODES))
        if code is not None:
            return code, readings


def trimmed_tail(env, vdd, cap):
    """The tail code that the trim bench picks at the capacitor code."""
    for last in (TAIL_LAST, max(trim.TAIL_CODES)):
        text, read = tail_readings(env, vdd, cap, last)
        readings = read(harness.simulate_all({f"tail_readings_{last}": text}, env)[f"tail_readings_{last}"])
        code = pick_tail(readings, trim_bench.TARGET_MA, last == max(trim.TAIL_CODES))
        if code is not None:
            return code, readings


def point_transients(env, vdd, label, vtune, cap, tail):
    """Transients of one tuning point: the point, a VTUNE step either side, the next tail code
    and a current either way into each injected section's gates."""
    neighbour = tail + 1 if tail < max(trim.TAIL_CODES) else tail - 1
    settings = {"point": (vtune, cap, tail), "tail": (vtune, cap, neighbour),
                "low": (vtune - TUNE_STEP, cap, tail), "high": (vtune + TUNE_STEP, cap, tail)}
    for name, current in INJECTION.items():
        settings[f"{name}_low"] = (vtune, cap, tail, name, -current)
        settings[f"{name}_high"] = (vtune, cap, tail, name, current)
    return {f"{label}_{name}": transient_deck(env, vdd, *setting) for name, setting in settings.items()}


def point_slopes(folders, label, vtune):
    """Oscillation figures and slopes of one tuning point from its transients.

    VTUNE moves the well under every section and a current into one section's gates moves only
    those gates, so the low section's slope is what VTUNE leaves over."""
    names = ["point", "tail", "low", "high"] + [f"{name}_{end}" for name in INJECTION for end in ("low", "high")]
    runs = {name: oscillation(folders[f"{label}_{name}"]) for name in names}
    f0, v_peak, current, means = runs["point"]
    kvco = secant(vtune - TUNE_STEP, runs["low"][0], vtune + TUNE_STEP, runs["high"][0])
    dfdi = secant(current, f0, runs["tail"][2], runs["tail"][0])
    slopes = {}
    for name in INJECTION:
        low, high = runs[f"{name}_low"], runs[f"{name}_high"]
        slopes[name] = -secant(low[3][name], low[0], high[3][name], high[0])
    slopes["low"] = kvco - sum(slopes.values())
    return {"f0": f0, "v_peak": v_peak, "current": current, "kvco": kvco, "dfdi": dfdi, "slopes": slopes}


def point_terms(env, folders, label, figures, roles, temp_k):
    freq, z_mag = measure.read_wrdata(folders[f"{label}_tank"] / "tank.txt", 1)
    _, rp_diff, q_loaded = resonance(freq, z_mag)
    fm = device_densities(read_noise_raw(folders[f"{label}_fm_noise"] / "noise.raw"))
    tail = device_densities(read_noise_raw(folders[f"{label}_tail_noise"] / "noise.raw"))
    active = device_densities(read_noise_raw(folders[f"{label}_active_noise"] / "noise.raw"))

    # tank term
    # the pair's noise is taken at its balanced operating point, which ignores the
    # cyclostationary reduction over the cycle, so F comes out high
    s_active = group_density(active, [f"xcore.{name}" for name in roles["pair"]] + ["xtail"]) ** 2
    factor = noise_factor(s_active, rp_diff, temp_k)
    power = measure.tank_signal_power_w(figures["v_peak"], rp_diff)
    f0 = figures["f0"]
    terms = {"pn_tank_dbc_hz": measure.leeson_dbc_hz(f0, OFFSET, q_loaded, power, factor, temp_k)}

    # fm terms, already in Hz per root Hz
    sources = {
        "pn_rg_dbc_hz": [f"{DUT_CORE}.{name}" for name in roles["gate"]],
        "pn_rt_dbc_hz": [f"{DUT_CORE}.{name}" for name in roles["well"]],
        "pn_vtune_source_dbc_hz": ["rtune"],
        "pn_vbvar_source_dbc_hz": ["rbvar"],
        "pn_vbsw_source_dbc_hz": ["rbsw"],
    }
    for name, instances in sources.items():
        terms[name] = measure.fm_dbc_hz(1.0, group_density(fm, instances), OFFSET)

    # tail terms, the tail's output current read through the pair into the held
    # tank nodes, with the reference's 1 MOhm that it mirrors; the gate filter's
    # own resistor is a term of its own
    filters = [f"xtail.{name}" for name in roles["filter"]]
    i_tail = group_density(tail, ["xtail", "rref"], excluding=filters)
    terms["pn_tail_dbc_hz"] = measure.fm_dbc_hz(figures["dfdi"], i_tail, OFFSET)
    terms["pn_tail_filter_dbc_hz"] = measure.fm_dbc_hz(figures["dfdi"], group_density(tail, filters), OFFSET)
    figures.update(rp_diff=rp_diff, q_loaded=q_loaded, factor=factor)
    return terms


def main():
    env = harness.environment()
    vdd = env["vdd"]
    temp_k = corner_temperature()
    roles = noise_roles(env["netlist"].read_text())

    # trimmed codes, from the trim bench's readings
    cap, cap_mhz = trimmed_cap(env, vdd)
    tail, tail_ma = trimmed_tail(env, vdd, cap)

    # tuning curve, beside the transients and tank of mid-tune
    tunes = curve_tunes()
    jobs = {f"curve_{vtune:g}": curve_deck(env, vdd, vtune, cap, tail) for vtune in tunes}
    jobs.update(point_transients(env, vdd, "mid", TUNE, cap, tail))
    jobs["mid_tank"] = tank_deck(env, vdd, TUNE, cap, tail)
    folders = harness.simulate_all(jobs, env)
    curve = []
    for vtune in tunes:
        t, tank = measure.read_wrdata(folders[f"curve_{vtune:g}"] / "wave.txt", 1)
        curve.append(measure.frequency(t, tank, *CURVE_WINDOW))
    steep, _ = steepest(tunes, curve)
    curve_slopes = dict(zip(tunes, np.gradient(curve, tunes)))
    points = {"mid": TUNE, "steep": steep}

    # transients and tank of the steepest point, unless it is mid-tune itself
    runs = {"mid": "mid", "steep": "mid" if steep == TUNE else "steep"}
    if runs["steep"] == "steep":
        jobs = point_transients(env, vdd, "steep", steep, cap, tail)
        jobs["steep_tank"] = tank_deck(env, vdd, steep, cap, tail)
        folders.update(harness.simulate_all(jobs, env))
    figures = {label: point_slopes(folders, runs[label], vtune) for label, vtune in points.items()}
    kvco = figures["steep"]["kvco"]
    if abs(kvco - curve_slopes[steep]) > CURVE_AGREEMENT * abs(kvco):
        raise ValueError(f"the tuning curve's slope at {steep:g} V ({curve_slopes[steep] / 1e6:.1f} MHz/V) "
                         f"disagrees with the point's own ({kvco / 1e6:.1f} MHz/V)")

    # small-signal noise of both points
    jobs = {}
    for label in set(runs.values()):
        vtune = points[label]
        jobs[f"{label}_fm_noise"] = fm_deck(env, vdd, figures[label]["slopes"], vtune, cap, tail)
        jobs[f"{label}_tail_noise"] = balance_deck(env, vdd, "sum", "itail", OFFSET, vtune, tail)
        jobs[f"{label}_active_noise"] = balance_deck(env, vdd, "diff", "itest", figures[label]["f0"], vtune, tail)
    folders.update(harness.simulate_all(jobs, env))
    terms = {label: point_terms(env, folders, runs[label], figures[label], roles, temp_k) for label in points}
    totals = {label: measure.power_sum_dbc(list(terms[label].values())) for label in points}
    worst = worse({points[label]: totals[label] for label in points})

    # results
    report("pn_1mhz_dbc_hz", max(totals.values()))
    report("pn_vtune_v", worst)
    report("cap_code", cap)
    report("tail_code", tail)
    for code, mhz in enumerate(cap_mhz):
        report(f"reading_cap{code}_mhz", mhz)
    for code, ma in enumerate(tail_ma):
        report(f"reading_tail{code}_ma", ma)
    report("steep_vtune_v", steep)
    for vtune, mhz in zip(tunes, curve):
        report(f"curve_{int(round(vtune * 10)):02d}_mhz", mhz / 1e6)
    for label, vtune in points.items():
        values = figures[label]
        report(f"{label}_pn_1mhz_dbc_hz", totals[label])
        for name, value in terms[label].items():
            report(f"{label}_{name}", value)
        report(f"{label}_f0_mhz", values["f0"] / 1e6)
        report(f"{label}_tank_vpeak_diff_v", values["v_peak"])
        report(f"{label}_rp_diff_ohm", values["rp_diff"])
        report(f"{label}_q_loaded", values["q_loaded"])
        report(f"{label}_noise_factor", values["factor"])
        report(f"{label}_kvco_mhz_per_v", values["kvco"] / 1e6)
        report(f"{label}_curve_mhz_per_v", curve_slopes[vtune] / 1e6)
        for name in SECTIONS:
            report(f"{label}_k_{name}_mhz_per_v", values["slopes"][name] / 1e6)
        report(f"{label}_dfdi_mhz_per_ma", values["dfdi"] / 1e9)


if __name__ == "__main__":
    harness.run("pn", main)
