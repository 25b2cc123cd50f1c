import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

EDGE = 100e-12
# BENCH_WORKERS lowers the count on a shared machine
WORKERS = int(os.environ.get("BENCH_WORKERS", "3"))
FAILURES = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                      r"transient op finished|unable to open|undefined parameter|no such command|doAnalyses")


class SimulationError(RuntimeError):
    pass


def environment():
    """The corner that the sign-off tool hands to a command bench."""
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by the sign-off tool: {', '.join(missing)} unset")
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "corner": os.environ["SIGNOFF_CORNER"],
    }


def bits(code, width):
    return [(code >> bit) & 1 for bit in range(width)]


def code_sources(name, width, schedule, vsup):
    """PWL sources behind 100 Ohm for one code bus; schedule is [(time, code), ...] from t = 0."""
    lines = []
    for bit in range(width):
        points, level = [], None
        for time, code in schedule:
            value = vsup * bits(code, width)[bit]
            if level is None:
                points.append((0.0, value))
            elif value != level:
                points += [(time, level), (time + EDGE, value)]
            level = value
        pwl = " ".join(f"{time:.12g} {value:.6g}" for time, value in points)
        lines.append(f"v{name}{bit} {name}{bit}_s 0 pwl({pwl})")
        lines.append(f"r{name}{bit} {name}{bit}_s {name}{bit} 100")
    return lines


def rig(vtune, cap, tail, vsup, imbalance=1e-3, idle=0):
    """The bench rig of the plain decks with codes as PWL sources; cap and tail are codes or schedules.

    vsup is written over the corner's vdd, which the header sets first, so the supply runs of
    pushing share every other line with the corner's own run."""
    cap = cap if isinstance(cap, list) else [(0.0, cap)]
    tail = tail if isinstance(tail, list) else [(0.0, tail)]
    return [
        f".param vdd={vsup:g}",
        f".param tune={vtune:g} idle={idle} enable=1 seed={imbalance:g}",
        f".include {ROOT}/benches/rig.sp",
        *code_sources("cap", 3, cap, vsup),
        *code_sources("tail", 4, tail, vsup),
    ]


def deck(title, body, env):
    return "\n".join([title, f".include {env['header']}", f".include {env['netlist']}", *body, ".end", ""])


def transient(stop, vectors, data="wave.txt", step=2e-12):
    """A transient from the enable edge that writes the named vectors with wrdata."""
    return [
        f".tran {step / 2:g} {stop:g} 0 {step:g}",
        ".control",
        "run",
        f"wrdata {data} {' '.join(vectors)}",
        ".endc",
    ]


def simulate(name, text, env):
    """Run one deck in its own folder; return the folder, or raise with the log's first failure."""
    folder = env["folder"] / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    with open(folder / "ngspice.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    found = FAILURES.search((folder / "ngspice.log").read_text(errors="replace"))
    if done.returncode != 0 or found:
        reason = found[0] if found else f"exit code {done.returncode}"
        raise SimulationError(f"simulation {name} failed ({reason}); see {folder}/ngspice.log")
    return folder


def simulate_all(jobs, env):
    """Run {name: deck text} with at most WORKERS ngspice processes at once."""
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = {name: pool.submit(simulate, name, text, env) for name, text in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


def report(name, value, digits=6):
    print(f"{name} = {value:.{digits}g}", flush=True)


def run(name, main):
    """Run a command bench's main, and exit 1 with the reason when a simulation or a measurement fails."""
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
