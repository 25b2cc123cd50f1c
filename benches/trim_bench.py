import math

import numpy as np

import harness
from harness import report
import measure
import trim

TARGET_MHZ = 4488.0
# the macro's supply current at tail code 8 at tt, schematic
TARGET_MA = 7.4
SUPPLIES = (1.08, 1.2, 1.32)
TUNE_MID = 0.6
TUNE_ENDS = (0.2, 1.0)
TAIL_NOMINAL = 8

FIRST = 15e-9
CAP_STEP = 10e-9
CAP_SETTLE = 4e-9
TAIL_STEP = 6e-9
TAIL_SETTLE = 3e-9
STEADY = (20e-9, 30e-9)
GROWTH = (5e-3, 0.15)
# each run stops just past its last window, and the 0.1 mV start-up needs only its rise
RUN_OUT = 0.2e-9
STARTUP_STOP = STEADY[1] + RUN_OUT
SMALL_SEED_STOP = 20e-9
# the tail readings are currents and take the decks' 4 ps step, while every frequency
# keeps 2 ps because 4 ps reads about 0.3 % lower
FREQUENCY_STEP = 2e-12
CURRENT_STEP = 4e-12
VECTORS = ["v(lop,lon)", "v(xdut.tp,xdut.tn)", "i(vdd)", "v(iref)"]
REFERENCES = ["i(vtune)", "i(vbvar)", "i(vbsw)", "i(vbbuf)"]
# power items, by vectors that keep their names when blocks are extracted
# The tail's current is read from the inductor halves, because the inductor model is no
# listed cell. Every extracted block renames its devices, so the loop, the buffer and the
# bias branches are taken together as the rest.
ITEMS = {
    "tail": ["i(l.xdut.xind.lhalfp)", "i(l.xdut.xind.lhalfn)"],
}
COLUMNS = len(VECTORS) + len(REFERENCES) + sum(map(len, ITEMS.values()))


def schedule(codes, first, step):
    return [(0.0 if index == 0 else first + (index - 1) * step, code) for index, code in enumerate(codes)]


def stepped(name, env, vtune, cap, tail, vsup, steps):
    edges = [time for time, _ in steps]
    stop = edges[-1] + (CAP_STEP if cap is None else TAIL_STEP)
    body = harness.rig(vtune, steps if cap is None else cap, steps if tail is None else tail, vsup)
    step = CURRENT_STEP if tail is None else FREQUENCY_STEP
    body += harness.transient(stop + RUN_OUT, VECTORS[:3], step=step)
    return harness.deck(f"vco4488 trim {name}", body, env), edges, stop


def steady(name, env, vtune, cap, tail, vsup, imbalance=1e-3, stop=STARTUP_STOP):
    body = harness.rig(vtune, cap, tail, vsup, imbalance)
    items = [vector for vectors in ITEMS.values() for vector in vectors]
    body += [".save " + " ".join(VECTORS + REFERENCES + items)]
    body += harness.transient(stop, VECTORS + REFERENCES + items, step=FREQUENCY_STEP)
    return harness.deck(f"vco4488 trim {name}", body, env)


def cap_frequencies(folder, edges, stop):
    t, lo, _, _ = measure.read_wrdata(folder / "wave.txt", 3)
    spans = measure.windows(edges, CAP_SETTLE, stop)
    spans[0] = (FIRST - (CAP_STEP - CAP_SETTLE), FIRST)
    return [measure.frequency(t, lo, start, end) / 1e6 for start, end in spans]


def tail_currents(folder, edges, stop):
    t, lo, _, supply = measure.read_wrdata(folder / "wave.txt", 3)
    spans = measure.windows(edges, TAIL_SETTLE, stop)
    spans[0] = (FIRST - (TAIL_STEP - TAIL_SETTLE), FIRST)
    return [-average(t, supply, *cycles(t, lo, start, end)) * 1e3 for start, end in spans]


def cycles(t, lo, start, end):
    """The span of whole lo cycles inside a window, because the centre-tap current carries a large 2f ripple."""
    crossings = measure.rising_crossings(t, lo)
    crossings = crossings[(crossings >= start) & (crossings <= end)]
    if crossings.size < 2:
        raise ValueError(f"no whole lo cycle between {start:g} and {end:g}")
    return crossings[0], crossings[-1]


def growth_window(t, tank):
    """From five times the 1 mV seed to 0.15 V, where the envelope still grows exponentially."""
    above = [np.flatnonzero(np.abs(tank) >= level) for level in GROWTH]
    if not all(index.size for index in above):
        raise ValueError(f"the tank never grows from {GROWTH[0]} V to {GROWTH[1]} V")
    return t[above[0][0]], t[above[1][0]]


def average(t, v, start, end):
    inside = (t >= start) & (t <= end)
    return np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0])


def main():
    env = harness.environment()
    vdd = env["vdd"]

    # readings at mid-tune, each taken CAP_SETTLE or TAIL_SETTLE after its code's step, so the tail
    # currents are read before the supply current settles
    cap_steps = schedule(range(8), FIRST, CAP_STEP)
    text, edges, stop = stepped("cap_readings", env, TUNE_MID, None, TAIL_NOMINAL, vdd, cap_steps)
    folder = harness.simulate_all({"cap_readings": text}, env)["cap_readings"]
    cap_mhz = cap_frequencies(folder, edges, stop)
    cap_code = trim.pick_cap_code(dict(enumerate(cap_mhz)), TARGET_MHZ)

    tail_steps = schedule(range(16), FIRST, TAIL_STEP)
    text, tail_edges, tail_stop = stepped("tail_readings", env, TUNE_MID, cap_code, None, vdd, tail_steps)
    folder = harness.simulate_all({"tail_readings": text}, env)["tail_readings"]
    tail_ma = tail_currents(folder, tail_edges, tail_stop)

    readings = [("cap", code, mhz) for code, mhz in enumerate(cap_mhz)]
    readings += [("tail", code, ma) for code, ma in enumerate(tail_ma)]
    chosen = trim.choose_codes(readings, TARGET_MA, TARGET_MHZ)
    cap_code, tail_code = chosen.cap_code, chosen.tail_code

    # rows at the trimmed codes
    jobs = {}
    ends = {}
    for vtune in TUNE_ENDS:
        name = f"cap_tune_{vtune:g}"
        jobs[name], ends[name], _ = stepped(name, env, vtune, None, tail_code, vdd, cap_steps)
    for vsup in SUPPLIES:
        jobs[f"supply_{vsup:g}"] = steady(f"supply_{vsup:g}", env, TUNE_MID, cap_code, tail_code, vsup)
    jobs["startup_0.1mv"] = steady("startup_0.1mv", env, TUNE_MID, cap_code, tail_code, vdd, 1e-4, SMALL_SEED_STOP)
    folders = harness.simulate_all(jobs, env)

    tuning = {vtune: cap_frequencies(folders[f"cap_tune_{vtune:g}"], ends[f"cap_tune_{vtune:g}"], stop) for vtune in TUNE_ENDS}
    pushing = {}
    for vsup in SUPPLIES:
        t, lo, *_ = measure.read_wrdata(folders[f"supply_{vsup:g}"] / "wave.txt", COLUMNS)
        pushing[vsup] = measure.frequency(t, lo, *STEADY) / 1e6

    nearest = min(SUPPLIES, key=lambda vsup: abs(vsup - vdd))
    if abs(nearest - vdd) > 1e-9:
        raise harness.SimulationError(f"corner supply {vdd} V is not one of the pushing supplies")
    t, lo, tank, supply, iref, *rest = measure.read_wrdata(folders[f"supply_{nearest:g}"] / "wave.txt", COLUMNS)
    references, devices = rest[:len(REFERENCES)], rest[len(REFERENCES):]
    startup = measure.startup_time(t, lo, 0.0, 0.6)
    tau = measure.growth_time_constant(t, tank, *growth_window(t, tank))
    t_small, lo_small, *_ = measure.read_wrdata(folders["startup_0.1mv"] / "wave.txt", COLUMNS)
    startup_small = measure.startup_time(t_small, lo_small, 0.0, 0.6)

    steady_span = cycles(t, lo, *STEADY)
    pin = -average(t, supply, *steady_span)
    reference = 50e-6 - average(t, iref, *steady_span) / 1e6
    sources = sum(abs(average(t, current, *steady_span)) for current in references)
    power = vdd * (pin + reference + sources)
    items, column = {}, 0
    for item, names in ITEMS.items():
        items[item] = sum(abs(average(t, devices[column + index], *steady_span)) for index in range(len(names)))
        column += len(names)

    # results
    for code, mhz in enumerate(cap_mhz):
        report(f"reading_cap{code}_mhz", mhz)
    for code, ma in enumerate(tail_ma):
        report(f"reading_tail{code}_ma", ma)
    report("cap_code", cap_code)
    report("tail_code", tail_code)
    for code in range(8):
        report(f"f02_cap{code}_mhz", tuning[0.2][code])
        report(f"f06_cap{code}_mhz", cap_mhz[code])
        report(f"f10_cap{code}_mhz", tuning[1.0][code])
        report(f"span_cap{code}_pct", 100 * abs(tuning[1.0][code] - tuning[0.2][code]) / cap_mhz[code])
    below, above = measure.margins(tuning[0.2][cap_code], tuning[1.0][cap_code], TARGET_MHZ)
    report("margin_below_pct", below)
    report("margin_above_pct", above)
    for vsup in SUPPLIES:
        report(f"freq_{int(round(vsup * 100))}_mhz", pushing[vsup])
    report("pushing_mhz_per_v", measure.secant_pushing(pushing))
    report("startup_ns", startup * 1e9)
    report("startup_01mv_ns", startup_small * 1e9)
    report("growth_tau_ns", tau * 1e9)
    report("seed_delay_ratio", (startup_small - startup) / (tau * math.log(10)))
    report("supply_ma", pin * 1e3)
    for item, current in items.items():
        report(f"power_{item}_mw", vdd * current * 1e3)
    report("power_buffer_bias_mw", vdd * (pin - sum(items.values()) + reference + sources) * 1e3)
    report("power_mw", power * 1e3)


if __name__ == "__main__":
    harness.run("trim", main)
