import re

import harness
from harness import ROOT, report
import stress

CAP = 0
TAIL = 15
TUNE_ENDS = (0.2, 1.0)
# the macro and the quad that it drives, both instantiated in the rig
ROOTS = ("xdut", "xload")
STEP = 4e-12
STOP = 30e-9
# the envelope settles within 10 ns, and the same 10 ns window serves frequency in trim
STEADY = 20e-9
INCLUDE = re.compile(r"(?im)^\s*\.include\s+(\S+)")


def gather(path):
    """A file's text with every .include inlined, relative paths taken from the project's root."""
    path = ROOT / path
    try:
        text = path.read_text()
    except OSError as error:
        raise stress.NetlistError(f"cannot read {path}: {error}") from None
    return INCLUDE.sub(lambda match: gather(match[1].strip("'\"")), text)


def listing(env):
    cells = env["netlist"].read_text()
    subckts, _ = stress.parse(cells, str(env["netlist"]))
    bench_subckts, top = stress.parse(gather("benches/rig.sp"), "benches/rig.sp")
    # the netlist's own cells stand in for the schematics that rig.sp brings in
    subckts = {**bench_subckts, **subckts}
    return stress.devices(subckts, top, ROOTS)


def deck(env, vtune, nodes):
    body = harness.rig(vtune, CAP, TAIL, env["vdd"])
    body += [
        ".save " + " ".join(stress.vector(node) for node in nodes),
        f".tran {STEP / 2:g} {STOP:g} {STEADY:g} {STEP:g}",
        ".control",
        "run",
        "set wr_vecnames",
        "set wr_singlescale",
        "wrdata wave.txt " + " ".join(stress.vector(node) for node in nodes),
        ".endc",
    ]
    return harness.deck(f"vco4488 stress at VTUNE {vtune:g} V", body, env)


def describe(path, terminals):
    return f"{path} ({' '.join(terminals[name] for name in stress.TERMINALS)})"


def main():
    env = harness.environment()
    found = listing(env)
    nodes = stress.nodes(found)
    pairs = stress.node_pairs(found)
    print(f"{len(found)} lv devices, {len(nodes)} nets, {len(pairs)} terminal pairs")

    jobs = {f"tune{int(round(vtune * 10)):02d}": deck(env, vtune, nodes) for vtune in TUNE_ENDS}
    folders = harness.simulate_all(jobs, env)
    vectors = [stress.vector(node) for node in nodes]
    maxima = {}
    for vtune, name in zip(TUNE_ENDS, jobs):
        table = stress.read_table(folders[name] / "wave.txt", vectors)
        maxima[vtune] = stress.pair_maxima(table, pairs)

    terminals = dict(found)
    for vtune in TUNE_ENDS:
        volts, path, pair, _ = stress.worst(found, {vtune: maxima[vtune]})
        print(f"VTUNE {vtune:g} V: {volts:.4f} V, {describe(path, terminals[path])} {pair[0]} to {pair[1]}")
    for root in ROOTS:
        for block in sorted({path.rsplit(".", 1)[0] for path, _ in found if path.startswith(root + ".")}):
            members = [device for device in found if device[0].rsplit(".", 1)[0] == block]
            volts, path, pair, vtune = stress.worst(members, maxima)
            print(f"{block}: {volts:.4f} V, {describe(path, terminals[path])} {pair[0]} to {pair[1]} at VTUNE {vtune:g} V")

    volts, path, pair, vtune = stress.worst(found, maxima)
    print(f"worst: {describe(path, terminals[path])} {pair[0]} to {pair[1]} at VTUNE {vtune:g} V")
    report("max_terminal_v", volts)


if __name__ == "__main__":
    harness.run("stress", main)
