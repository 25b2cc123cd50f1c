"""Extract a drawn block that holds an isolbox, for the cell's 'extracted' key.

Magic extracts the devices and wiring capacitance of the flattened GDS, but it
has no isolbox device, so the p-well inside the NBuLay is only a net of its
own. The netlist written here is Magic's, with the isolbox added from the
schematic's line, sized from the drawn NBuLay and checked against the nets
that Magic found.

Usage: $PYTHON_EXE layout/extract_isolbox.py CELL [SCHEMATIC]
writes build/isolbox/CELL.spice
"""

import os
import re
import subprocess
import sys

import klayout.db as db

NBULAY = (32, 0)
MAGICRC = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc")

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
    sys.exit(f"extract_isolbox: {message}")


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
    if not boxes:
        fail(f"{cell} holds no isolbox")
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


def main():
    cell = sys.argv[1]
    schematic = sys.argv[2] if len(sys.argv) > 2 else f"cells/{cell}.sp"
    gds = f"build/gds/{cell}.gds"
    work = f"build/isolbox/{cell}"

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

    body = []
    bulks = set()
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower() in (".subckt", ".ends", ".end"):
            continue
        if len(words) > 5 and words[5] == "sg13_lv_nmos":
            bulks.add(words[4])
        body.append(line)

    # the p-well inside the NBuLay is the bulk of every nfet in these cells
    lines = []
    for (name, isosub, nwell, substrate), bbox in zip(boxes, drawn):
        if bulks != {isosub}:
            fail(f"nfet bulk nets {sorted(bulks)} are not the isolbox p-well {isosub}")
        for net in (nwell, substrate):
            if net not in found:
                fail(f"isolbox terminal {net} is not a labelled port")
        width = bbox.width() * dbu
        length = bbox.height() * dbu
        lines.append(f"{name} {isosub} {nwell} {substrate} isolbox w={width:.3f}u l={length:.3f}u")

    out = f"build/isolbox/{cell}.spice"
    with open(out, "w") as handle:
        handle.write(f"* {cell}, extracted by Magic, isolbox added by layout/extract_isolbox.py\n")
        handle.write(f".subckt {cell} {' '.join(ports)}\n")
        handle.write("\n".join(lines + body) + "\n")
        handle.write(f".ends {cell}\n")
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
