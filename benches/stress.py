import itertools
import math
from pathlib import Path

import numpy as np

MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}
# kit devices that carry no lv terminal voltage of their own
OTHER_DEVICES = {
    "cap_cmim", "cap_rfcmim", "rppd", "rsil", "rhigh", "isolbox", "cparasitic",
    "sg13_hv_nmos", "sg13_hv_pmos", "dantenna", "dpantenna", "ntap1", "ptap1",
}
TERMINALS = ("drain", "gate", "source", "bulk")
GROUND = {"0", "gnd"}


class NetlistError(ValueError):
    pass


def logical_lines(text, origin="netlist"):
    """SPICE lines with continuations joined and comments dropped, as (line number, text)."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("$")[0].split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"{origin} line {number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
            continue
        lines.append((number, stripped))
    return lines


def parse(text, origin="netlist"):
    """Subcircuits {name: (ports, [(instance, nets, model)])} and the top-level instances."""
    subckts, top, current = {}, [], None
    for number, line in logical_lines(text, origin):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{origin} line {number}: .subckt inside {current}")
            if len(fields) < 2:
                raise NetlistError(f"{origin} line {number}: .subckt with no name")
            current = fields[1].lower()
            ports = [field.lower() for field in fields[2:] if "=" not in field]
            subckts[current] = (ports, [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{origin} line {number}: .ends outside a subcircuit")
            current = None
        elif keyword.startswith("x"):
            nodes = [field.lower() for field in fields[1:] if "=" not in field]
            if len(nodes) < 2:
                raise NetlistError(f"{origin} line {number}: instance without nets or model: {line!r}")
            instance = (keyword, nodes[:-1], nodes[-1])
            (top if current is None else subckts[current][1]).append(instance)
    if current is not None:
        raise NetlistError(f"{origin}: subcircuit {current} has no .ends")
    return subckts, top


def devices(subckts, top, roots):
    """Every lv MOS under the named top-level instances, as (path, {terminal: node})."""
    found = []

    def walk(path, nets, model, connections, stack):
        if model in MOS:
            if len(nets) != 4:
                raise NetlistError(f"{path} has {len(nets)} nets, a MOS needs drain, gate, source and bulk")
            found.append((path, dict(zip(TERMINALS, (connections(net) for net in nets)))))
            return
        if model in OTHER_DEVICES:
            return
        if model not in subckts:
            raise NetlistError(f"{path} uses {model}, which is neither a subcircuit here nor a known kit device")
        if model in stack:
            raise NetlistError(f"{path}: {model} instantiates itself")
        ports, body = subckts[model]
        if len(ports) != len(nets):
            raise NetlistError(f"{path} connects {len(nets)} nets to {model}, which has {len(ports)} ports")
        outer = {port: connections(net) for port, net in zip(ports, nets)}

        def inner(net):
            if net in GROUND:
                return "0"
            return outer.get(net, f"{path}.{net}")

        for name, child_nets, child_model in body:
            walk(f"{path}.{name}", child_nets, child_model, inner, stack + (model,))

    def top_node(net):
        return "0" if net in GROUND else net

    names = {name for name, _, _ in top}
    for root in roots:
        if root not in names:
            raise NetlistError(f"no top-level instance {root}")
    for name, nets, model in top:
        if name in roots:
            walk(name, nets, model, top_node, ())
    return found


def node_pairs(found):
    """The distinct pairs of nodes that some device's terminals sit on."""
    pairs = set()
    for _, terminals in found:
        for first, second in itertools.combinations(TERMINALS, 2):
            a, b = terminals[first], terminals[second]
            if a != b:
                pairs.add(tuple(sorted((a, b))))
    return sorted(pairs)


def nodes(found):
    return sorted({node for _, terminals in found for node in terminals.values() if node != "0"})


def vector(node):
    return f"v({node})"


def read_table(path, names):
    """A wrdata file written with wr_vecnames and wr_singlescale, as {vector: samples}."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path} is empty")
    header = [name.lower() for name in lines[0]]
    if not header or header[0] != "time":
        raise ValueError(f"{path}: the first column is {header[:1]}, not time")
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    if len(set(header)) != len(header):
        raise ValueError(f"{path} names a column twice")
    rows = lines[1:]
    if len(rows) < 2:
        raise ValueError(f"{path} holds {len(rows)} samples, at least 2 are needed")
    try:
        data = np.array([[float(field) for field in row] for row in rows if len(row) == len(header)])
    except ValueError as error:
        raise ValueError(f"{path}: not numeric: {error}") from None
    if data.shape[0] != len(rows):
        raise ValueError(f"{path}: a line has a number of fields other than the {len(header)} columns")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds a non-finite sample")
    if np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path}: time decreases")
    return {name: data[:, index] for index, name in enumerate(header)}


def pair_maxima(table, pairs):
    """Largest |V(a) - V(b)| over the table for each pair of nodes, ground being 0."""

    def samples(node):
        if node == "0":
            return 0.0
        key = vector(node)
        if key not in table:
            raise ValueError(f"no samples of {key}")
        return table[key]

    return {pair: float(np.max(np.abs(samples(pair[0]) - samples(pair[1])))) for pair in pairs}


def worst(found, maxima_by_case):
    """The largest terminal voltage over every device, pair and case, as (volts, device, pair, case).

    maxima_by_case is {case: {(node, node): volts}}. A case that ties the worst keeps the first
    device in netlist order and the first case given."""
    if not found:
        raise ValueError("no lv device to judge")
    if not maxima_by_case:
        raise ValueError("no simulated case to judge")
    best = None
    for case, maxima in maxima_by_case.items():
        for path, terminals in found:
            for first, second in itertools.combinations(TERMINALS, 2):
                a, b = terminals[first], terminals[second]
                if a == b:
                    volts = 0.0
                else:
                    key = tuple(sorted((a, b)))
                    if key not in maxima:
                        raise ValueError(f"{path}: no maximum for {first} {a} to {second} {b} at {case}")
                    volts = maxima[key]
                if not math.isfinite(volts) or volts < 0:
                    raise ValueError(f"{path}: {first} to {second} at {case} reads {volts!r}")
                if best is None or volts > best[0]:
                    best = (volts, path, (first, second), case)
    return best
