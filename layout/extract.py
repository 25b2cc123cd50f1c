"""Extract a drawn block for the cell's 'extracted' key.

Magic extracts the devices and wiring capacitance of the flattened GDS and
writes every finger of a transistor as a device of its own. The netlist
written here merges the fingers that share all four nets and the length into
one device with the summed w, as, ad, ps and pd, and ng set to the number of
fingers, so that a bench runs one device where the schematic has one. Every
wiring capacitor is kept.

Magic has no isolbox device, so the p-well inside an NBuLay is only a net of
its own. For a cell whose schematic holds an isolbox, the schematic's line is
added, sized from the drawn NBuLay and checked against the nets that Magic
found. Every nfet's bulk must then be the isolbox's p-well or the substrate,
and the p-well must hold at least one.

Usage: $PYTHON_EXE layout/extract.py CELL [SCHEMATIC]
writes build/pex/CELL.spice
"""

import os
import re
import subprocess
import sys
from collections import defaultdict

import klayout.db as db

NBULAY = (32, 0)
MAGICRC = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc")
MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SUMMED = ("w", "as", "ad", "ps", "pd")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

MAGIC_SCRIPT = """crashbackups stop
drc off
gds read {gds}
load {cell}
select top cell
expand
flatten flat
load flat
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o flat.spice
quit -noprompt
"""


def fail(message):
    sys.exit(f"extract: {message}")


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[tgkmunpfa])?", text.lower())
    if not match:
        fail(f"cannot read the value {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def net_name(net):
    return re.sub(r"[^\w!]", "_", net)


def schematic_cell(path, cell):
    """Port order and isolbox lines of CELL in its schematic."""
    text = open(path).read().replace("\n+", " ")
    match = re.search(rf"^\.subckt\s+{cell}\s+([^\n]*)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        fail(f"no subcircuit {cell} in {path}")
    ports = match.group(1).split()
    boxes = []
    for line in match.group(2).splitlines():
        words = line.split("$")[0].split()
        if len(words) >= 5 and words[4].lower() == "isolbox":
            boxes.append(words[:4])
    return ports, boxes


def nbulay_boxes(gds):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    region = db.Region(top.begin_shapes_rec(layout.layer(*NBULAY))).merged()
    return [polygon.bbox() for polygon in region.each()], layout.dbu


def magic_extract(gds, cell, work):
    os.makedirs(work, exist_ok=True)
    script = os.path.join(work, "extract.tcl")
    with open(script, "w") as handle:
        handle.write(MAGIC_SCRIPT.format(gds=os.path.abspath(gds), cell=cell))
    with open(os.path.join(work, "magic.log"), "w") as log:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, "extract.tcl"],
                              cwd=work, stdout=log, stderr=subprocess.STDOUT)
    netlist = os.path.join(work, "flat.spice")
    if done.returncode != 0 or not os.path.exists(netlist):
        fail(f"Magic failed, see {work}/magic.log")
    return open(netlist).read().replace("\n+", " ")


def merge_fingers(devices):
    """One device for each set of fingers on the same nets and length."""
    groups = defaultdict(list)
    kept = []
    for words in devices:
        d, g, s, b, model = words[1:6]
        values = dict(word.split("=", 1) for word in words[6:])
        if model not in MOS or number(values.get("m", "1")) != 1 or "ng" in values:
            kept.append(" ".join(words))
            continue
        # drain and source swap freely, and so do their areas and perimeters
        if d > s:
            d, s = s, d
            values["as"], values["ad"] = values.get("ad", "0"), values.get("as", "0")
            values["ps"], values["pd"] = values.get("pd", "0"), values.get("ps", "0")
        others = tuple(sorted((key, value) for key, value in values.items() if key not in SUMMED))
        groups[(model, d, g, s, b, others)].append(values)

    merged = []
    for n, ((model, d, g, s, b, others), fingers) in enumerate(sorted(groups.items())):
        sums = {key: sum(number(one.get(key, "0")) for one in fingers) for key in SUMMED}
        words = [f"XM{n}", d, g, s, b, model, f"w={sums['w']:.6g}", f"ng={len(fingers)}"]
        words += [f"{key}={value}" for key, value in others]
        words += [f"{key}={sums[key]:.6g}" for key in SUMMED[1:]]
        # the wiring is extracted, so the model's own estimate of it is turned off
        words.append("pre_layout=0")
        merged.append(" ".join(words))
    return merged + kept


def decouple(wires, ground, smallest=1e-15):
    kept = []
    for line in wires:
        words = line.split()
        if words[0][0] not in "Cc" or ground in words[1:3] or number(words[3]) >= smallest:
            kept.append(line)
            continue
        kept += [f"{words[0]}_{end} {net} {ground} {words[3]}" for end, net in enumerate(words[1:3])]
    return kept


def main():
    cell = sys.argv[1]
    schematic = sys.argv[2] if len(sys.argv) > 2 else f"cells/{cell}.sp"
    gds = f"build/gds/{cell}.gds"
    work = f"build/pex/{cell}"

    ports, boxes = schematic_cell(schematic, cell)
    drawn, dbu = nbulay_boxes(gds)
    if len(drawn) != len(boxes):
        fail(f"{len(boxes)} isolbox in the schematic, {len(drawn)} NBuLay regions drawn")

    text = magic_extract(gds, cell, work)
    header = re.search(r"^\.subckt\s+flat\s+([^\n]*)$", text, re.M)
    if not header:
        fail("Magic wrote no top subcircuit")
    found = set(header.group(1).split())
    missing = [port for port in ports if port not in found]
    if missing:
        fail(f"ports not labelled in the layout: {' '.join(missing)}")

    devices, wires, held = [], [], set(ports)
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower() in (".subckt", ".ends", ".end"):
            continue
        # Magic names inner nets by instance path (unit_3/capn.C2)
        if words[0][0] in "Xx":
            model = next((n for n, word in enumerate(words) if "=" in word), len(words)) - 1
            words[1:model] = [net_name(net) for net in words[1:model]]
            held.update(words[1:model])
            devices.append(words)
        else:
            words[1:3] = [net_name(net) for net in words[1:3]]
            wires.append(" ".join(words))
    nfet_bulks = {words[4] for words in devices if len(words) > 5 and words[5].endswith("_nmos")}

    # an nfet sits either in the isolbox's p-well or on the substrate
    boxed = []
    for (name, isosub, nwell, substrate), bbox in zip(boxes, drawn):
        if isosub not in nfet_bulks or not nfet_bulks <= {isosub, substrate}:
            fail(f"nfet bulk nets {sorted(nfet_bulks)} are not the isolbox p-well {isosub} and {substrate}")
        for net in (nwell, substrate):
            if net not in found:
                fail(f"isolbox terminal {net} is not a labelled port")
        width = bbox.width() * dbu
        length = bbox.height() * dbu
        boxed.append(f"{name} {isosub} {nwell} {substrate} isolbox w={width:.3f}u l={length:.3f}u")

    # coupling capacitors under 1 fF go to VSS at both ends: the thousands of them
    # on resistor folds and straps slowed the whole-circuit transients about five
    # times for under 0.1 % of frequency
    wires = decouple(wires, "VSS")

    # ngspice needs a dc path from metal that only capacitors reach
    loose = sorted({net for line in wires for net in line.split()[1:3]} - held)
    floats = [f"Rfloat{n} {net} 0 1e15" for n, net in enumerate(loose)]

    lines = boxed + merge_fingers(devices) + wires + floats
    out = f"build/pex/{cell}.spice"
    with open(out, "w") as handle:
        handle.write(f"* {cell}, extracted by Magic, fingers merged and small coupling grounded by layout/extract.py\n")
        handle.write(f".subckt {cell} {' '.join(ports)}\n")
        handle.write("\n".join(lines) + "\n")
        handle.write(f".ends {cell}\n")
    print(f"wrote {out}: {len(devices)} devices from Magic, {len(lines) - len(wires) - len(floats)} after merging")


if __name__ == "__main__":
    main()
