
import harness
from harness import report
import measure
import sideband

RIPPLE_HZ = 25e6
RIPPLE_V = 5e-3
TUNE = 0.6
CAP = 4
TAIL = 8
SETTLE = 100e-9
PERIODS = 4
STOP = SETTLE + PERIODS / RIPPLE_HZ + 2e-9
# a fixed maximum step, the same in every run, so that the step does not follow the ripple
STEP = 2e-12
VECTORS = ["v(lop,lon)", "v(vdd)"]

# VTUNE source impedance and ripple amplitude of each run
RUNS = {
    "ripple_100ohm": (100.0, RIPPLE_V),
    "ripple_0ohm": (1e-3, RIPPLE_V),
    "floor": (100.0, 0.0),
}


def spur_deck(name, env, source_ohm, ripple_v):
    """The whole circuit from an operating point with EN high, with the ripple on the macro's VDD only."""
    vdd = env["vdd"]
    body = harness.rig(TUNE, CAP, TAIL, vdd, idle=1)
    body += [
        ".save v(lop) v(lon) v(vdd)",
        f".tran {STEP / 2:g} {STOP:g} 0 {STEP:g}",
        ".control",
        # the rig holds the supply and the VTUNE source resistor, so both are altered here
        f"alter @vdd[sin] = [ {vdd:g} {ripple_v:g} {RIPPLE_HZ:g} 0 0 0 ]",
        f"alter rtune = {source_ohm:g}",
        "run",
        f"wrdata wave.txt {' '.join(VECTORS)}",
        ".endc",
    ]
    return harness.deck(f"vco4488 supply ripple spur {name}", body, env)


def modulation(path, ripple_v):
    """(upper, lower, phase, am) of the LO after SETTLE, once the supply is seen to carry ripple_v."""
    t, lo, supply = measure.read_wrdata(path, len(VECTORS))
    steady = t >= SETTLE
    found = abs(sideband.tone(t[steady], supply[steady], RIPPLE_HZ))
    if abs(found - ripple_v) > 0.02 * RIPPLE_V:
        raise ValueError(f"{path}: supply ripple of {found:.4g} V where {ripple_v:g} V was set")
    return sideband.waveform_sidebands(t, lo, RIPPLE_HZ, SETTLE)


def figures(results):
    """Printed figures from {run: (upper, lower, phase, am)} of the 100 Ohm, 0 Ohm and floor runs."""
    missing = set(RUNS) - set(results)
    if missing:
        raise ValueError(f"no result for {', '.join(sorted(missing))}")

    lines, spurs = [], {}
    for name in RUNS:
        upper, lower, phase, am = results[name]
        label = name.removeprefix("ripple_")
        spurs[label] = max(upper, lower)
        lines += [
            (f"spur_dbc_{label}", spurs[label]),
            (f"upper_dbc_{label}", upper),
            (f"lower_dbc_{label}", lower),
            (f"phase_mrad_{label}", abs(phase) * 1e3),
            (f"am_ppm_{label}", abs(am) * 1e6),
        ]
        if RUNS[name][1] > 0:
            lines.append((f"fm_mhz_per_v_{label}", abs(phase) * RIPPLE_HZ / RUNS[name][1] / 1e6))

    # the worse source end is the figure, and the better one must still clear the floor
    lines.append(("spur_dbc", max(spurs["100ohm"], spurs["0ohm"])))
    lines.append(("floor_margin_db", min(spurs["100ohm"], spurs["0ohm"]) - spurs["floor"]))
    return lines


def main():
    env = harness.environment()

    # the two ripple runs first, then the floor, so that at most two simulations share the machine
    jobs = {name: spur_deck(name, env, *RUNS[name]) for name in RUNS}
    folders = harness.simulate_all({name: jobs[name] for name in ("ripple_100ohm", "ripple_0ohm")}, env)
    folders.update(harness.simulate_all({"floor": jobs["floor"]}, env))

    results = {name: modulation(folders[name] / "wave.txt", RUNS[name][1]) for name in RUNS}
    for name, value in figures(results):
        report(name, value)


if __name__ == "__main__":
    harness.run("spur", main)
