"""Plots and result tables of the datasheet, from the folders of one sign-off run."""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
BLOCKS = ["vco4488_core", "vco4488_bank", "vco_tail", "vco_buffer", "vco_cmloop"]
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
SIZE = (5.6, 3.4)

# rows judged at tt alone whose minimum and maximum are read from their bench at every corner
CORNER_SPREAD = {"power": ("trim", "power_mw")}

# rows of the results table: (row, label, unit, decimals)
MACRO_ROWS = [
    ("tuning_margin_below", "tuning margin below 4488 MHz", "%", 2),
    ("tuning_margin_above", "tuning margin above 4488 MHz", "%", 2),
    ("pushing", "pushing at the trimmed codes, 0.6 V, read 20 to 30 ns after enable", "MHz/V", 2),
    ("spur", "spur, 5 mV at 25 MHz on VDD", "dBc", 1),
    ("phase_noise", "phase noise at 1 MHz, an estimate", "dBc/Hz", 2),
    ("bleed_current", "bleed current error, 12 samples", "%", 2),
    ("startup", "start-up to 0.6 Vppd from 1 mV", "ns", 2),
    ("power", "power at the trimmed codes", "mW", 2),
    ("device_stress", "largest voltage across an lv device", "V", 3),
    ("model_agreement", "model against transistors, eight codes", "%", 3),
    ("function_typical", "frequency at CAP 4, TAIL 8, 0.6 V", "MHz", 1),
    ("function_corners", "LO at the quad's gates", "Vppd", 3),
    ("cmloop_phase_margin", "common-mode loop phase margin", "deg", 1),
    ("cmloop_gain", "common-mode loop gain", "dB", 1),
    ("ripple_sensitivity", "varactor ripple sensitivity, 100 Ohm VTUNE", "MHz/V", 1),
    ("ripple_sensitivity_vtune_short", "varactor ripple sensitivity, 0 Ohm VTUNE", "MHz/V", 1),
    ("ripple_sensitivity_loop_filter", "varactor ripple sensitivity, VTUNE from the loop filter", "MHz/V", 1),
    ("pair_startup_ratio", "pair start-up ratio", "", 2),
    ("inductor_q", "inductor Q at 4.5 GHz", "", 2),
]


# what the pushing rows read, below the results table
PUSHING_NOTE = ("Pushing is the larger secant over 1.08 to 1.2 V and 1.2 to 1.32 V, with the frequency read 20 to 30 ns "
                "after enable, before it settles. The settled slope and the slope over a narrower supply step were not "
                "measured and can be larger.")


# inputs


def figures(log):
    """Every 'name = number' line of a bench's log, later lines over earlier ones."""
    found = {}
    if not log.is_file():
        raise FileNotFoundError(f"no bench log {log}")
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1]] = float(match[2])
    if not found:
        raise ValueError(f"{log} holds no 'name = number' line")
    return found


def values(folder):
    """{row: [(where, value, netlist)]} from a run's spec/values.csv."""
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise FileNotFoundError(f"no {path}")
    rows = {}
    with open(path, newline="") as stream:
        for entry in csv.DictReader(stream):
            rows.setdefault(entry["row"], []).append((entry["where"], float(entry["value"]), entry["netlist"]))
    return rows


def bench_log(folder, bench, corner):
    base = folder / "spec" / bench / corner
    for name in ("command.log", "run.log"):
        if (base / name).is_file():
            return base / name
    raise FileNotFoundError(f"no log of bench {bench} at {corner} under {base}")


def basis(netlist, row=""):
    if row == "inductor_q":
        return "inductor model"
    # every block of both configurations has its extracted netlist configured
    if netlist.lower() in ("layout", "configured"):
        return "extracted"
    raise ValueError(f"row {row} ran on {netlist!r}, not on the extracted blocks")


# tables


def cell(value, decimals):
    return f"{value:.{decimals}f}"


def table_head(*headings):
    """The opening lines of an RST list-table with one header row."""
    return [".. list-table::", "   :header-rows: 1", "", f"   * - {headings[0]}", *(f"     - {text}" for text in headings[1:])]


def limits():
    """{row: (min, max)} of the locked and the project's own rows."""
    bounds = {}
    for name in ("vco4488.limits.toml", "vco4488.toml"):
        with open(ROOT / "signoff" / name, "rb") as stream:
            for row in tomllib.load(stream).get("spec", []):
                bounds[row["name"]] = (row.get("min"), row.get("max"))
    return bounds


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def results_table(rows, runs, label):
    bounds = limits()
    lines = [
        f"Figures from {label}. Typical is tt, and minimum and maximum are taken over the four corners",
        "and over the 12 mismatch samples where the row has them.",
        "",
        *table_head("Figure", "Limit", "Minimum", "Typical", "Maximum", "Unit", "Basis"),
    ]
    missed = []
    for row, text, unit, decimals in MACRO_ROWS:
        if row not in rows or row not in bounds:
            raise KeyError(f"row {row} is missing from the run or the configuration")
        entries = rows[row]
        if row in CORNER_SPREAD:
            # a row judged at tt alone still has its figure at every corner in its bench's log
            bench, figure = CORNER_SPREAD[row]
            entries = entries + [(corner, figures(bench_log(runs, bench, corner))[figure], entries[0][2])
                                 for corner in CORNERS if corner != "tt"]
        numbers = [value for _, value, _ in entries]
        typical = [value for where, value, _ in entries if where.split()[0] == "tt"]
        if len(typical) == 1:
            typical_text = cell(typical[0], decimals)
        elif typical:
            typical_text = f"{cell(min(typical), decimals)} to {cell(max(typical), decimals)}"
        else:
            typical_text = "not run"
        low, high = bounds[row]
        if (low is not None and min(numbers) < low) or (high is not None and max(numbers) > high):
            missed.append(text)
        kind = "model" if row in ("spur", "model_agreement") else basis(entries[0][2], row)
        lines += [f"   * - {text}", f"     - {limit_text(low, high)}", f"     - {cell(min(numbers), decimals)}",
                  f"     - {typical_text}", f"     - {cell(max(numbers), decimals)}", f"     - {unit}", f"     - {kind}"]
    lines += ["", "Missed in this run: " + (", ".join(missed) if missed else "none") + "."]
    lines += ["", PUSHING_NOTE]
    return lines


def crossing_table(rows, label, config="vco4488_crossings", where="the five crossings of the crossing configuration"):
    with open(ROOT / "signoff" / f"{config}.toml", "rb") as stream:
        bounds = {row["name"]: (row.get("min"), row.get("max")) for row in tomllib.load(stream).get("spec", [])}
    lines = [
        f"Figures at {where}, from {label}.",
        "",
        *table_head("Row", "Limit", "Minimum", "Maximum", "Basis"),
    ]
    for row in sorted(rows):
        if row not in bounds:
            raise KeyError(f"crossing row {row} is not in the crossing configuration")
        numbers = [value for _, value, _ in rows[row]]
        lines += [f"   * - {row}", f"     - {limit_text(*bounds[row])}", f"     - {min(numbers):.4g}",
                  f"     - {max(numbers):.4g}", f"     - {basis(rows[row][0][2], row)}"]
    return lines


def trim_table(runs, label):
    lines = [
        f"Trim bench at each corner, from {label}, extracted. The tail code is chosen from readings taken before "
        "the supply current settles (see Trim); a tester that reads settled currents can choose a tail code one lower.",
        "",
        *table_head("Corner", "CAP, TAIL", "f at CAP 4, 0.6 V (MHz)", "span of the chosen code (%)", "supply current (mA)",
                    "power (mW)"),
    ]
    for corner in CORNERS:
        found = figures(bench_log(runs / "vco4488", "trim", corner))
        cap, tail = int(found["cap_code"]), int(found["tail_code"])
        lines += [f"   * - {corner}", f"     - {cap}, {tail}", f"     - {found['f06_cap4_mhz']:.1f}",
                  f"     - {found[f'span_cap{cap}_pct']:.1f}", f"     - {found['supply_ma']:.2f}",
                  f"     - {found['power_mw']:.2f}"]
    return lines


def kvco_table(runs, label):
    """Tuning slope at 0.6 V of every code and corner, from the model's tuning curve, which falls with VTUNE."""
    lines = [
        f"Kvco at VTUNE 0.6 V in MHz/V, the secant over 0.55 to 0.65 V of the model's tuning curve fitted at each corner, from {label}.",
        "These are the model's slopes, which have not been checked against the transistors.",
        "Frequency falls as VTUNE rises, so every slope is negative.",
        "",
        *table_head("CAP", *CORNERS),
    ]
    slopes = {}
    for corner in CORNERS:
        curve = {}
        with open(runs / "vco4488" / "spec" / "model" / corner / "tuning.csv", newline="") as stream:
            for entry in csv.DictReader(stream):
                curve[int(entry["code"]), round(float(entry["vtune_v"]), 3)] = float(entry["model_mhz"])
        for code in range(8):
            try:
                slopes[code, corner] = (curve[code, 0.65] - curve[code, 0.55]) / 0.1
            except KeyError:
                raise KeyError(f"the model's tuning curve at {corner} lacks 0.55 or 0.65 V for CAP {code}") from None
    for code in range(8):
        lines += [f"   * - {code}", *(f"     - {slopes[code, corner]:.0f}" for corner in CORNERS)]
    return lines


def spread_table(spread):
    lines = [
        "Untrimmed frequency at CAP 4, TAIL 8 and 0.6 V, extracted (``make spread``, 12 fixed-seed mismatch samples a corner).",
        "",
        *table_head("Corner", "Nominal (MHz)", "Samples, lowest (MHz)", "Samples, highest (MHz)", "Sample sigma (MHz)"),
    ]
    for corner in CORNERS:
        rows = values(spread / f"spread_{corner}")
        nominal = [value for _, value, _ in rows.get("function_typical", [])]
        samples = [value for _, value, _ in rows.get("untrimmed_spread", [])]
        if len(nominal) != 1 or len(samples) < 2:
            raise ValueError(f"spread at {corner} has {len(nominal)} nominal runs and {len(samples)} samples")
        mean = sum(samples) / len(samples)
        sigma = math.sqrt(sum((value - mean) ** 2 for value in samples) / (len(samples) - 1))
        lines += [f"   * - {corner}", f"     - {nominal[0]:.1f}", f"     - {min(samples):.1f}",
                  f"     - {max(samples):.1f}", f"     - {sigma:.1f}"]
    return lines


def area_table(runs):
    lines = [
        *table_head("Block", "Area (um2)"),
    ]
    total = 0.0
    for block in BLOCKS:
        report = runs / block / "report.json"
        if not report.is_file():
            raise FileNotFoundError(f"no {report}")
        area = json.loads(report.read_text())["figures"][f"{block}.area_um2"]
        total += area
        lines += [f"   * - {block}", f"     - {area:.0f}"]
    lines += ["   * - sum of the drawn blocks", f"     - {total:.0f}"]
    return lines


# plots


def tuning_plot(runs, path):
    folder = runs / "vco4488" / "spec" / "model" / "tt"
    model = {}
    with open(folder / "tuning.csv", newline="") as stream:
        for entry in csv.DictReader(stream):
            model.setdefault(int(entry["code"]), []).append((float(entry["vtune_v"]), float(entry["model_mhz"])))
    trim = figures(bench_log(runs / "vco4488", "trim", "tt"))
    figure, axes = plt.subplots(figsize=SIZE)
    for code in range(8):
        points = sorted(model[code])
        line, = axes.plot([v for v, _ in points], [f for _, f in points], lw=1.2, label=f"CAP {code}")
        marks = [(0.2, trim[f"f02_cap{code}_mhz"]), (0.6, trim[f"f06_cap{code}_mhz"]), (1.0, trim[f"f10_cap{code}_mhz"])]
        axes.plot(*zip(*marks), "o", ms=3.5, color=line.get_color())
    axes.axhline(4488, color="0.4", lw=0.8, ls="--")
    axes.set_xlabel("VTUNE (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title("tt: model (lines), extracted transistors (dots)", fontsize=9)
    axes.legend(fontsize=6, ncol=2, loc="upper right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def pn_plot(runs, path):
    terms = ["pn_tank_dbc_hz", "pn_rg_dbc_hz", "pn_rt_dbc_hz", "pn_vtune_source_dbc_hz", "pn_vbvar_source_dbc_hz",
             "pn_vbsw_source_dbc_hz", "pn_tail_dbc_hz", "pn_tail_filter_dbc_hz", "pn_1mhz_dbc_hz"]
    names = [term[3:-7].replace("_", " ") if term != "pn_1mhz_dbc_hz" else "total" for term in terms]
    figure, axes = plt.subplots(figsize=SIZE)
    width = 0.2
    for index, corner in enumerate(CORNERS):
        found = figures(bench_log(runs / "vco4488", "pn", corner))
        # the terms of the worse tuning point, which the bench reports as the row's figure
        label = next(label for label in ("steep", "mid")
                     if abs(found.get(f"{label}_pn_1mhz_dbc_hz", math.inf) - found["pn_1mhz_dbc_hz"]) < 1e-6)
        values = [found[f"{label}_{term}"] if term != "pn_1mhz_dbc_hz" else found[term] for term in terms]
        axes.bar([slot + (index - 1.5) * width for slot in range(len(terms))], [value + 160 for value in values],
                 width, bottom=-160, label=f"{corner}, {found['pn_vtune_v']:g} V")
    axes.axhline(-102, color="0.3", lw=0.8, ls="--")
    axes.set_xticks(range(len(terms)))
    axes.set_xticklabels(names, rotation=35, ha="right", fontsize=7)
    axes.set_ylabel("dBc/Hz at 1 MHz")
    axes.set_ylim(-160, -95)
    axes.set_title("phase-noise terms at the worse tuning point, estimate (extracted)", fontsize=9)
    axes.legend(fontsize=7, ncol=4)
    axes.grid(alpha=0.3, axis="y")
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def startup_plot(runs, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        base = runs / "vco4488" / "spec" / "trim" / corner
        supplies = sorted(base.glob("supply_*"), key=lambda folder: abs(float(folder.name[7:]) - nominal_supply(corner)))
        if not supplies:
            raise FileNotFoundError(f"no supply run of the trim bench under {base}")
        wave = supplies[0] / "wave.txt"
        columns = len(wave.read_text().split("\n", 1)[0].split())
        t, lo, *_ = measure.read_wrdata(wave, columns // 2)
        keep = t <= 8e-9
        axes.plot(t[keep] * 1e9, lo[keep], lw=0.5, label=corner)
    axes.axhline(0.3, color="0.3", lw=0.8, ls="--")
    axes.axhline(-0.3, color="0.3", lw=0.8, ls="--")
    axes.set_xlabel("time from EN (ns)")
    axes.set_ylabel("LOP - LON (V)")
    axes.set_title("start-up from a 1 mV tank imbalance, trimmed codes (extracted)", fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def nominal_supply(corner):
    return {"tt": 1.2, "ss_cold": 1.08, "ss_hot": 1.08, "ff_cold": 1.32}[corner]


def bleed_plot(runs, path):
    log = bench_log(runs / "vco4488", "bleed_idle", "tt")
    cases, errors, swings = ["EN low"], [figures(log)["bleed_idle_error_pct"]], [0.0]
    for code in (0, 8, 15):
        found = figures(bench_log(runs / "vco4488", "bleed", f"tt_tail_{code}"))
        cases.append(f"TAIL {code}")
        errors.append(found["bleed_error_pct"])
        swings.append(found["lo_vppd"])
    figure, axes = plt.subplots(figsize=SIZE)
    axes.bar(cases, errors, color="tab:blue", width=0.5)
    for index, swing in enumerate(swings):
        axes.annotate(f"{swing:.2f} Vppd", (index, errors[index]), ha="center", va="bottom", fontsize=7)
    axes.axhline(10, color="0.3", lw=0.8, ls="--")
    axes.set_ylabel("bleed current error (%)")
    axes.set_ylim(0, 11)
    axes.set_title("bleed current against tail code, tt (extracted)", fontsize=9)
    axes.grid(alpha=0.3, axis="y")
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", type=Path)
    parser.add_argument("--label", required=True)
    parser.add_argument("--spread", type=Path)
    args = parser.parse_args()

    doc = ROOT / "doc"
    tuning_plot(args.runs, doc / "datasheet_tuning.png")
    pn_plot(args.runs, doc / "datasheet_pn.png")
    startup_plot(args.runs, doc / "datasheet_startup.png")
    bleed_plot(args.runs, doc / "datasheet_bleed.png")

    text = [".. generated by doc/datasheet_plots.py (make datasheet); edit the script, not this file", ""]
    text += ["Corners", "-------", ""] + results_table(values(args.runs / "vco4488"), args.runs / "vco4488", args.label) + [""]
    text += ["Crossings", "---------", ""] + crossing_table(values(args.runs / "vco4488_crossings"), args.label) + [""]
    text += crossing_table(values(args.runs / "vco4488_crossings_high"), args.label, "vco4488_crossings_high",
                           "ss transistors, bcs passives, -40 C and 1.32 V") + [""]
    text += ["Trim", "----", ""] + trim_table(args.runs, args.label) + [""]
    text += ["Tuning slope", "------------", ""] + kvco_table(args.runs, args.label) + [""]
    if args.spread:
        text += ["Untrimmed spread", "----------------", ""] + spread_table(args.spread) + [""]
    text += ["Area", "----", "", f"Bounding boxes of the drawn blocks, from {args.label}.", ""] + area_table(args.runs) + [""]
    (doc / "datasheet_results.rst").write_text("\n".join(text))


if __name__ == "__main__":
    main()
