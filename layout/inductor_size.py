"""Inductance of a planar octagonal spiral from its outer diameter, turns, width and spacing.

Modified Wheeler and current-sheet expressions with the octagon's coefficients, from Mohan et al.,
Simple accurate expressions for planar spiral inductances, IEEE JSSC 1999, sections II-A and II-B.
"""

import argparse
import math

MU0 = 4e-7 * math.pi

# octagon coefficients
WHEELER = (2.25, 3.55)
CURRENT_SHEET = (1.07, 2.29, 0.0, 0.19)


def geometry(outer_um, turns, width_um, space_um):
    """Return (average diameter in m, fill ratio) of the spiral."""
    for name, value in (("outer diameter", outer_um), ("turns", turns), ("width", width_um)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} {value!r} must be a positive number")
    if not isinstance(space_um, (int, float)) or not math.isfinite(space_um) or space_um < 0:
        raise ValueError(f"spacing {space_um!r} must be a number of at least 0")
    inner_um = outer_um - 2 * (turns * width_um + (turns - 1) * space_um)
    if inner_um <= 0:
        raise ValueError(f"{turns} turns of {width_um} um at {space_um} um leave no opening in {outer_um} um")
    average = 0.5 * (outer_um + inner_um) * 1e-6
    fill = (outer_um - inner_um) / (outer_um + inner_um)
    return average, fill


def wheeler_h(outer_um, turns, width_um, space_um):
    average, fill = geometry(outer_um, turns, width_um, space_um)
    k1, k2 = WHEELER
    return k1 * MU0 * turns**2 * average / (1 + k2 * fill)


def current_sheet_h(outer_um, turns, width_um, space_um):
    average, fill = geometry(outer_um, turns, width_um, space_um)
    c1, c2, c3, c4 = CURRENT_SHEET
    return MU0 * turns**2 * average * c1 / 2 * (math.log(c2 / fill) + c3 * fill + c4 * fill**2)


def main(argv=None):
    parser = argparse.ArgumentParser(description="inductance of an octagonal spiral")
    parser.add_argument("outer_um", type=float)
    parser.add_argument("turns", type=int)
    parser.add_argument("width_um", type=float)
    parser.add_argument("space_um", type=float)
    arguments = parser.parse_args(argv)
    size = (arguments.outer_um, arguments.turns, arguments.width_um, arguments.space_um)
    print(f"wheeler_nh = {wheeler_h(*size) * 1e9:.4f}")
    print(f"current_sheet_nh = {current_sheet_h(*size) * 1e9:.4f}")


if __name__ == "__main__":
    main()
