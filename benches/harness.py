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
# tank imbalance as charge in a 90 ps pulse across the nominal 1.257 pF, since an .ic on the
# tank nodes would also start a dc current in the inductor
SEED_CHARGE = 1.257e-12 / 90e-12
WORKERS = 3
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


def rig(vsup, vtune, cap, tail, imbalance=1e-3, quad=True):
    """The whole circuit in its bench: references behind 100 Ohm, codes, enable at t = 0 and the quad load."""
    cap = cap if isinstance(cap, list) else [(0.0, cap)]
    tail = tail if isinstance(tail, list) else [(0.0, tail)]
    lines = [
        f".include {ROOT}/cells/vco4488_ind.sp",
        f".include {ROOT}/cells/vco4488.sp",
        f".include {ROOT}/benches/mixer_quad.sp",
        f".param vsup={vsup}",
        "vdd vdd 0 {vsup}",
        "vddq vddq 0 {vsup}",
        f"vtune vtune_s 0 {vtune}",
        "rtune vtune_s vtune 100",
        "vbvar vbvar_s 0 0.25",
        "rbvar vbvar_s vbvar 100",
        "vbsw vbsw_s 0 0.9",
        "rbsw vbsw_s vbsw 100",
        "vbbuf vbbuf_s 0 0.8",
        "rbbuf vbbuf_s vbbuf 100",
        "iref 0 iref 50u",
        "rref iref 0 1meg",
        f"ven en_s 0 pwl(0 0 {EDGE:g} {{vsup}})",
        "ren en_s en 100",
        *code_sources("cap", 3, cap, vsup),
        *code_sources("tail", 4, tail, vsup),
        "xdut vdd 0 vtune en cap2 cap1 cap0 tail3 tail2 tail1 tail0 iref vbvar vbsw vbbuf lop lon vco4488",
    ]
    if quad:
        lines.append("xload lop lon vddq 0 mixer_quad")
    lines.append(f"iseed xdut.tn xdut.tp pulse(0 {imbalance * SEED_CHARGE:g} 0 10p 10p 80p 1 1)")
    return lines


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
    """Run {name: deck text} with at most three ngspice processes at once."""
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = {name: pool.submit(simulate, name, text, env) for name, text in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


def report(name, value, digits=6):
    print(f"{name} = {value:.{digits}g}", flush=True)
