import harness
from harness import report
import measure
import model_bench
import sideband

RIPPLE_HZ = model_bench.RIPPLE_HZ
RIPPLE_V = model_bench.RIPPLE_V
SOURCE_OHM = 100.0
CAP = 0
TAIL = 8
SETTLE = 100e-9
PERIODS = 4
STOP = SETTLE + PERIODS / RIPPLE_HZ + 2e-9
# a fixed maximum step, the same in every run, so that the step does not follow the ripple
STEP = 2e-12
VECTORS = ["v(lop,lon)", "v(vdd)"]

# tuning voltage and ripple amplitude of each run, all with VTUNE behind 100 Ohm
RUNS = {
    "ripple_0p2v": (0.2, RIPPLE_V),
    "ripple_0p6v": (0.6, RIPPLE_V),
    "ripple_1p0v": (1.0, RIPPLE_V),
    "floor": (0.6, 0.0),
}


def spur_deck(name, env, tune, ripple_v):
    """The whole circuit from an operating point with EN high, with the ripple on the macro's VDD only."""
    vdd = env["vdd"]
    body = harness.rig(tune, CAP, TAIL, vdd, idle=1)
    body += [
        ".save v(lop) v(lon) v(vdd)",
        f".tran {STEP / 2:g} {STOP:g} 0 {STEP:g}",
        ".control",
        # the rig holds the supply and the VTUNE source resistor, so both are altered here
        f"alter @vdd[sin] = [ {vdd:g} {ripple_v:g} {RIPPLE_HZ:g} 0 0 0 ]",
        f"alter rtune = {SOURCE_OHM:g}",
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
    """Printed figures from {run: (upper, lower, phase, am)} of the ripple runs and the floor."""
    missing = set(RUNS) - set(results)
    if missing:
        raise ValueError(f"no result for {', '.join(sorted(missing))}")

    lines, spurs = [], {}
    for name, (_, ripple_v) in RUNS.items():
        upper, lower, phase, am = results[name]
        label = name.removeprefix("ripple_")
        spurs[name] = max(upper, lower)
        lines += [
            (f"spur_dbc_{label}", spurs[name]),
            (f"phase_mrad_{label}", abs(phase) * 1e3),
            (f"am_ppm_{label}", abs(am) * 1e6),
        ]
        if ripple_v > 0:
            lines.append((f"fm_mhz_per_v_{label}", abs(phase) * RIPPLE_HZ / ripple_v / 1e6))

    # the worst ripple run is the figure, and the best one must still clear the floor
    ripple = [name for name in RUNS if RUNS[name][1] > 0]
    lines.append(("spur_dbc", max(spurs[name] for name in ripple)))
    lines.append(("floor_margin_db", min(spurs[name] for name in ripple) - spurs["floor"]))
    return lines


def comparison(results, model):
    """The model's sideband at each ripple run's point and its error against the run, from
    {(code, vtune, source): (dbc, deviation)}; the largest error in either direction comes last."""
    lines, errors = [], []
    for name, (tune, ripple_v) in RUNS.items():
        if ripple_v == 0:
            continue
        if name not in results:
            raise ValueError(f"no result for {name}")
        case = (CAP, tune, SOURCE_OHM)
        if case not in model:
            raise ValueError(f"the model has no spur at CAP {CAP}, {tune:g} V and {SOURCE_OHM:g} Ohm")
        label = name.removeprefix("ripple_")
        error = model[case][0] - max(results[name][:2])
        lines += [(f"model_spur_dbc_{label}", model[case][0]), (f"model_error_db_{label}", error)]
        errors.append(error)
    lines.append(("model_error_db", max(errors, key=abs)))
    return lines


def main():
    env = harness.environment()

    # the transistor runs, then the model fitted at the same corner
    jobs = {name: spur_deck(name, env, *RUNS[name]) for name in RUNS}
    folders = harness.simulate_all(jobs, env)
    results = {name: modulation(folders[name] / "wave.txt", RUNS[name][1]) for name in RUNS}
    for name, value in figures(results):
        report(name, value)
    model = model_bench.evaluate(env)["spurs"]
    for name, value in comparison(results, model):
        report(name, value)


if __name__ == "__main__":
    harness.run("spur", main)
