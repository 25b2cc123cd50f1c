import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import stress  # noqa: E402

CELLS = """\
* two blocks
.subckt amp IN OUT BIAS VDD VSS
XM1 OUT IN tail VSS sg13_lv_nmos w=1u
+ l=0.13u ng=1
XM2 tail BIAS 0 VSS sg13_lv_nmos w=1u l=0.5u $ sink
xr VDD OUT VSS rppd w=1u l=2u b=0
.ends amp
.subckt pair A B VDD VSS
x1 A nb amp1_out VDD VSS amp
XP1 VDD B A VDD sg13_lv_pmos w=2u l=0.13u
.ends pair
"""
TOP = """\
xdut in out vdd 0 pair
xquiet in vdd vdd 0 pair
"""


def listing(text=CELLS + TOP, roots=("xdut",)):
    subckts, top = stress.parse(text)
    return stress.devices(subckts, top, roots)


def write_table(path, names, rows):
    text = " ".join(["time", *names]) + "\n"
    text += "".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in rows)
    path.write_text(text)
    return path


# listing


def test_devices_are_flattened_with_their_nets():
    found = dict(listing())
    assert sorted(found) == ["xdut.x1.xm1", "xdut.x1.xm2", "xdut.xp1"]
    assert found["xdut.x1.xm1"] == {"drain": "xdut.nb", "gate": "in", "source": "xdut.x1.tail", "bulk": "0"}
    assert found["xdut.x1.xm2"] == {"drain": "xdut.x1.tail", "gate": "xdut.amp1_out", "source": "0", "bulk": "0"}
    assert found["xdut.xp1"] == {"drain": "vdd", "gate": "out", "source": "in", "bulk": "vdd"}


def test_pairs_skip_shorted_terminals_and_ground_is_not_saved():
    found = listing()
    pairs = stress.node_pairs(found)
    assert ("in", "vdd") in pairs
    assert ("0", "xdut.x1.tail") in pairs
    assert all(a != b for a, b in pairs)
    assert "0" not in stress.nodes(found)
    assert len(pairs) == len(set(pairs))


@pytest.mark.parametrize(
    "text, pattern",
    [
        (CELLS + "xdut in out vdd 0 nosuch\n", "neither a subcircuit"),
        (CELLS + "xdut in out vdd pair\n", "connects 3 nets"),
        (".subckt bad A\nXM1 A A A sg13_lv_nmos w=1u\n.ends\nxdut a bad\n", "drain, gate, source and bulk"),
        (".subckt open A\nxr A A rppd\n", "no .ends"),
        (CELLS + "xother in out vdd 0 pair\n", "no top-level instance xdut"),
        ("+ w=1u\n", "continuation"),
    ],
    ids=["unknown model", "port count", "three-terminal mos", "no ends", "no root", "stray continuation"],
)
def test_listing_fails(text, pattern):
    with pytest.raises(stress.NetlistError, match=pattern):
        listing(text)


# reading


def test_read_table(tmp_path):
    path = write_table(tmp_path / "wave.txt", ["v(a)", "v(b)"], [[0, 1.0, 2.0], [1e-12, 1.5, 2.5]])
    table = stress.read_table(path, ["v(a)", "v(b)"])
    assert table["v(a)"].tolist() == [1.0, 1.5]
    assert table["v(b)"].tolist() == [2.0, 2.5]
    assert table["time"].tolist() == [0.0, 1e-12]


@pytest.mark.parametrize(
    "text, pattern",
    [
        ("time v(a)\n0 1\n1e-12 2\n", "lacks v\\(b\\)"),
        ("time v(a) v(b)\n0 1 2\n1e-12 2\n", "number of fields"),
        ("time v(a) v(b)\n0 1 2\n1e-12 2 x\n", "not numeric"),
        ("time v(a) v(b)\n0 1 2\n1e-12 2 nan\n", "non-finite"),
        ("time v(a) v(b)\n0 1 2\n", "at least 2"),
        ("v(a) v(b)\n1 2\n2 3\n", "not time"),
        ("time v(a) v(b)\n2e-12 1 2\n1e-12 2 3\n", "decreases"),
        ("", "empty"),
    ],
    ids=["missing net", "short line", "garbled", "nan", "one sample", "no time", "time backwards", "empty"],
)
def test_read_table_fails(tmp_path, text, pattern):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=pattern):
        stress.read_table(path, ["v(a)", "v(b)"])


def test_read_table_missing_file(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        stress.read_table(tmp_path / "absent.txt", ["v(a)"])


# maxima


def test_pair_maxima_of_known_sines():
    t = np.linspace(0, 1e-9, 2001)
    phase = 2 * np.pi * 4.488e9 * t
    table = {"time": t, "v(g)": 1.0 + 0.4 * np.sin(phase), "v(d)": 0.75 - 0.6 * np.sin(phase)}
    maxima = stress.pair_maxima(table, [("d", "g"), ("0", "g"), ("0", "d")])
    # gate and drain swing in opposite phase, so their difference peaks at 0.25 + 1.0
    assert maxima[("d", "g")] == pytest.approx(1.25, abs=1e-4)
    assert maxima[("0", "g")] == pytest.approx(1.4, abs=1e-4)
    assert maxima[("0", "d")] == pytest.approx(1.35, abs=1e-4)


def test_pair_maxima_takes_the_sign_into_account():
    t = np.array([0.0, 1e-12, 2e-12])
    table = {"time": t, "v(a)": np.array([0.2, 0.1, 0.2]), "v(b)": np.array([0.5, 1.6, 0.5])}
    assert stress.pair_maxima(table, [("a", "b")])[("a", "b")] == pytest.approx(1.5)


def test_pair_maxima_fails_on_an_unread_net():
    table = {"time": np.array([0.0, 1.0]), "v(a)": np.array([0.0, 1.0])}
    with pytest.raises(ValueError, match="no samples of v\\(b\\)"):
        stress.pair_maxima(table, [("a", "b")])


# worst


def two_devices():
    return [
        ("x.m1", {"drain": "d1", "gate": "g1", "source": "s", "bulk": "0"}),
        ("x.m2", {"drain": "d2", "gate": "g2", "source": "s", "bulk": "0"}),
    ]


def maxima(high_pair, high, low=0.5):
    pairs = stress.node_pairs(two_devices())
    values = {pair: low for pair in pairs}
    values[high_pair] = high
    return values


@pytest.mark.parametrize("order", ["first", "second"])
def test_worst_device_in_both_orders(order):
    found = two_devices() if order == "first" else two_devices()[::-1]
    case = {0.2: maxima(("0", "g2"), 1.52)}
    volts, path, pair, vtune = stress.worst(found, case)
    assert (volts, path, pair, vtune) == (1.52, "x.m2", ("gate", "bulk"), 0.2)


@pytest.mark.parametrize("order", ["low end first", "high end first"])
def test_worst_case_in_both_orders(order):
    cases = {0.2: maxima(("d1", "g1"), 1.31), 1.0: maxima(("0", "d2"), 1.44)}
    if order == "high end first":
        cases = dict(reversed(list(cases.items())))
    volts, path, pair, vtune = stress.worst(two_devices(), cases)
    assert (volts, path, pair, vtune) == (1.44, "x.m2", ("drain", "bulk"), 1.0)


def test_worst_names_the_terminals_in_order():
    volts, path, pair, _ = stress.worst(two_devices(), {0.2: maxima(("d1", "s"), 1.1)})
    assert (path, pair) == ("x.m1", ("drain", "source"))


@pytest.mark.parametrize(
    "found, cases, pattern",
    [
        ([], {0.2: {}}, "no lv device"),
        (two_devices(), {}, "no simulated case"),
        (two_devices(), {0.2: {("d1", "g1"): 1.0}}, "no maximum"),
        (two_devices(), {0.2: maxima(("d1", "g1"), float("nan"))}, "reads nan"),
    ],
    ids=["no devices", "no cases", "pair missing", "nan"],
)
def test_worst_fails(found, cases, pattern):
    with pytest.raises(ValueError, match=pattern):
        stress.worst(found, cases)
