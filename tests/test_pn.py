import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import measure  # noqa: E402
import pn_bench  # noqa: E402

KT = measure.BOLTZMANN * 300.0


def write_raw(path, names, rows):
    listing = "".join(f"\t{index}\t{name}\tvoltage-density\n" for index, name in enumerate(names))
    values = "".join(f" {point}" + "".join(f"\t{value:.15e}\n" for value in row) for point, row in enumerate(rows))
    path.write_text(
        "Title: test\nPlotname: Noise Spectral Density Curves\nFlags: real\n"
        f"No. Variables: {len(names)}\nNo. Points: {len(rows)}\nVariables:\n{listing}Values:\n{values}"
    )
    return path


def plot(parts):
    """A one-point noise plot from {device: {part: density}} with its spectrum."""
    vectors = [("frequency", np.array([1e6])), ("inoise_spectrum", np.array([1e-9]))]
    total = 0.0
    for device, pieces in parts.items():
        value = math.sqrt(sum(piece**2 for piece in pieces.values()))
        total += value**2
        vectors.append((f"onoise_{device}", np.array([value])))
        vectors += [(f"onoise_{device}_{part}", np.array([piece])) for part, piece in pieces.items()]
    vectors.append(("onoise_spectrum", np.array([math.sqrt(total)])))
    return vectors


NOISE = {
    "n.xdut.xcore.xgatep.nr1": {"body thermal noise": 3e-9, "end 1 resistance thermal noise": 4e-9},
    "n.xdut.xcore.xgaten.nr1": {"body thermal noise": 3e-9, "end 1 resistance thermal noise": 4e-9},
    "n.xdut.xcore.xpairp.nsg13_lv_nmos": {"flicker": 1e-10, "idid": 2e-10},
    "rtune": {"thermal": 1.3e-9},
}


# rawfile


def test_read_noise_raw(tmp_path):
    names = ["frequency", "onoise_rtune", "onoise_n.x1.nr1_body 1/f noise", "onoise_n.x1.nr1_body 1/f noise"]
    path = write_raw(tmp_path / "noise.raw", names, [[1e6, 2e-9, 0.0, 3e-12], [2e6, 1e-9, 0.0, 4e-12]])
    vectors = pn_bench.read_noise_raw(path)
    assert [name for name, _ in vectors] == names
    assert vectors[1][1] == pytest.approx([2e-9, 1e-9])
    assert vectors[3][1] == pytest.approx([3e-12, 4e-12])


@pytest.mark.parametrize(
    "text",
    [
        "Title: x\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\tfrequency\tfrequency\n\t1\tonoise_r1\tvoltage-density\n",
        "Title: x\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\tfrequency\tfrequency\n"
        "\t1\tonoise_r1\tvoltage-density\nValues:\n 0\t1e6\n",
        "Title: x\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\tfrequency\tfrequency\n"
        "\t1\tonoise_r1\tvoltage-density\nValues:\n 0\t1e6\n\tnan\n",
        "Title: x\nNo. Variables: 3\nNo. Points: 1\nVariables:\n\t0\tfrequency\tfrequency\n"
        "\t1\tonoise_r1\tvoltage-density\nValues:\n 0\t1e6\n\t1e-9\n",
        "Title: x\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\tfrequency\tfrequency\n"
        "\t1\tonoise_r1\tvoltage-density\nValues:\n 0\t1e6\n\tgarbage\n",
    ],
)
def test_read_noise_raw_garbled(tmp_path, text):
    path = tmp_path / "noise.raw"
    path.write_text(text)
    with pytest.raises(ValueError):
        pn_bench.read_noise_raw(path)


def test_read_noise_raw_missing(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        pn_bench.read_noise_raw(tmp_path / "none.raw")


# grouping


def test_device_densities_keeps_totals():
    densities = pn_bench.device_densities(plot(NOISE))
    assert set(densities) == set(NOISE)
    assert densities["n.xdut.xcore.xgatep.nr1"] == pytest.approx(5e-9)


def test_device_densities_spectrum_disagrees():
    vectors = [(name, 2 * value if name == "onoise_spectrum" else value) for name, value in plot(NOISE)]
    with pytest.raises(ValueError, match="add up"):
        pn_bench.device_densities(vectors)


def test_device_densities_no_spectrum():
    vectors = [item for item in plot(NOISE) if item[0] != "onoise_spectrum"]
    with pytest.raises(ValueError, match="onoise_spectrum"):
        pn_bench.device_densities(vectors)


def test_device_densities_two_points():
    vectors = [(name, np.repeat(value, 2)) for name, value in plot(NOISE)]
    with pytest.raises(ValueError, match="points"):
        pn_bench.device_densities(vectors)


def test_group_density():
    densities = pn_bench.device_densities(plot(NOISE))
    gates = pn_bench.group_density(densities, ["xdut.xcore.xgatep", "xdut.xcore.xgaten"])
    assert gates == pytest.approx(5e-9 * math.sqrt(2))
    assert pn_bench.group_density(densities, ["rtune"]) == pytest.approx(1.3e-9)


def test_group_density_whole_components_only():
    densities = {"n.xdut.xcore.xgatepx.nr1": 1e-9}
    with pytest.raises(ValueError, match="xdut.xcore.xgatep"):
        pn_bench.group_density(densities, ["xdut.xcore.xgatep"])


def test_group_density_missing_device_fails():
    densities = pn_bench.device_densities(plot(NOISE))
    with pytest.raises(ValueError, match="xdut.xcore.xtunea"):
        pn_bench.group_density(densities, ["xdut.xcore.xgatep", "xdut.xcore.xtunea"])


@pytest.mark.parametrize("instances", [[], "rtune", None])
def test_group_density_bad_list(instances):
    with pytest.raises(ValueError):
        pn_bench.group_density({"rtune": 1e-9}, instances)


# tank


def parallel_tank(r_ohm, l_h, c_f, freq):
    omega = 2 * np.pi * freq
    return np.abs(1 / (1 / r_ohm + 1j * omega * c_f + 1 / (1j * omega * l_h)))


def test_resonance_parallel_rlc():
    r_ohm, l_h, c_f = 250.0, 1e-9, 1.26e-12
    freq = np.logspace(np.log10(2e9), np.log10(10e9), 8000)
    f_res, r_peak, q_loaded = pn_bench.resonance(freq, parallel_tank(r_ohm, l_h, c_f, freq))
    assert f_res == pytest.approx(1 / (2 * np.pi * math.sqrt(l_h * c_f)), rel=1e-5)
    assert r_peak == pytest.approx(r_ohm, rel=1e-5)
    assert q_loaded == pytest.approx(r_ohm * math.sqrt(c_f / l_h), rel=1e-3)


def test_resonance_peak_at_sweep_end():
    freq = np.linspace(2e9, 3e9, 500)
    with pytest.raises(ValueError, match="end"):
        pn_bench.resonance(freq, parallel_tank(250.0, 1e-9, 1.26e-12, freq))


def test_resonance_narrow_sweep():
    freq = np.linspace(4.4e9, 4.6e9, 500)
    with pytest.raises(ValueError, match="-3 dB"):
        pn_bench.resonance(freq, parallel_tank(250.0, 1e-9, 1.26e-12, freq))


def test_resonance_garbled():
    freq = np.linspace(2e9, 10e9, 100)
    z_mag = parallel_tank(250.0, 1e-9, 1.26e-12, freq)
    z_mag[40] = np.nan
    with pytest.raises(ValueError):
        pn_bench.resonance(freq, z_mag)


# noise factor


def test_noise_factor_hand_computed():
    assert pn_bench.noise_factor(2 * 4 * KT / 200.0, 200.0, 300.0) == pytest.approx(3.0)
    assert pn_bench.noise_factor(0.0, 200.0, 300.0) == 1.0


@pytest.mark.parametrize("args", [(-1e-23, 200.0, 300.0), (1e-23, 0.0, 300.0), (1e-23, 200.0, -1.0), ("x", 200.0, 300.0)])
def test_noise_factor_fails(args):
    with pytest.raises(ValueError):
        pn_bench.noise_factor(*args)


# transient figures


def sine(freq, peaks, stop=30e-9):
    t = np.linspace(0, stop, 30001)
    return t, np.interp(t, [0, stop], peaks) * np.sin(2 * np.pi * freq * t)


def test_steady_peak():
    t, v = sine(4.45e9, [0.64, 0.64])
    assert pn_bench.steady_peak(t, v, 15e-9, 30e-9) == pytest.approx(0.64, rel=1e-3)


@pytest.mark.parametrize("peaks", [[0.5, 0.7], [0.7, 0.5]])
def test_steady_peak_drifting(peaks):
    t, v = sine(4.45e9, peaks)
    with pytest.raises(ValueError, match="moves"):
        pn_bench.steady_peak(t, v, 15e-9, 30e-9)


def test_secant():
    assert pn_bench.secant(0.55, 4520e6, 0.65, 4377e6) == pytest.approx(-1.43e9)
    assert pn_bench.secant(0.65, 4377e6, 0.55, 4520e6) == pytest.approx(-1.43e9)


@pytest.mark.parametrize("args", [(0.6, 1.0, 0.6, 2.0), (0.5, "x", 0.6, 1.0), (0.5, math.inf, 0.6, 1.0)])
def test_secant_fails(args):
    with pytest.raises(ValueError):
        pn_bench.secant(*args)


def test_group_density_excluding():
    densities = pn_bench.device_densities(plot(NOISE))
    both = pn_bench.group_density(densities, ["xdut.xcore"])
    left = pn_bench.group_density(densities, ["xdut.xcore"], excluding=["xdut.xcore.xgaten"])
    gate = math.sqrt(3e-9**2 + 4e-9**2)
    assert left == pytest.approx(math.sqrt(both**2 - gate**2))
    assert left == pytest.approx(math.sqrt(gate**2 + 1e-10**2 + 2e-10**2))


@pytest.mark.parametrize("excluding", [["xdut.xcore"], ["xdut.xcore.xtunea"], "xdut.xcore.xgaten"])
def test_group_density_bad_exclusion(excluding):
    densities = pn_bench.device_densities(plot(NOISE))
    with pytest.raises(ValueError):
        pn_bench.group_density(densities, ["xdut.xcore"], excluding=excluding)


# roles found by nets

ROLES_NETLIST = """
.subckt vco4488_core TP TN TAIL VTUNE VBVAR VBSW VDD VSS
XM0 TP TN TAIL TAIL sg13_lv_nmos w=90u l=0.13u
XM1 TN TP TAIL TAIL sg13_lv_nmos w=90u l=0.13u
XM2 well gatelp well well sg13_lv_pmos w=120u l=0.5u
X7 VSS gatelp VSS rppd l=25u w=2u
X8 VBVAR fold_R1 VSS rppd l=36u w=2u
X9 fold_R1 fold_R2 VSS
+ rppd l=36u w=2u
X10 fold_R2 gatemp VSS rppd l=36u w=2u
X11 VTUNE well VSS rppd l=36u w=2u
X12 VBSW VBVAR VSS rppd l=5u w=1u
.ends vco4488_core
.subckt vco_tail TAIL EN TAIL3 TAIL2 TAIL1 TAIL0 IREF NB NC VDD VSS
X1 IREF NB VSS rppd l=12u w=1u
X2 NB seg_R1 VSS rppd l=64u w=0.5u
X3 seg_R1 mir_G VSS rppd l=64u w=0.5u
X4 IREF NC VSS rppd l=40u w=1u
.ends vco_tail
"""


def test_roles_follow_nets_through_folded_resistors():
    roles = pn_bench.noise_roles(ROLES_NETLIST)
    assert roles["pair"] == ["xm0", "xm1"]
    assert sorted(roles["gate"]) == ["x10", "x7", "x8", "x9"]
    assert roles["well"] == ["x11"]
    assert sorted(roles["filter"]) == ["x2", "x3"]


def test_roles_need_both_cells():
    text = ROLES_NETLIST.split(".subckt vco_tail")[0]
    with pytest.raises(ValueError, match="vco_tail"):
        pn_bench.noise_roles(text)


def test_roles_refuse_a_garbled_instance():
    with pytest.raises(ValueError, match="bad instance"):
        pn_bench.noise_roles(ROLES_NETLIST.replace("X11 VTUNE well VSS rppd", "X11"))


def test_roles_refuse_a_core_without_its_pair():
    with pytest.raises(ValueError, match="no pair"):
        pn_bench.noise_roles(ROLES_NETLIST.replace("sg13_lv_nmos", "sg13_lv_pmos"))


# tuning curve and the points it picks


def test_steepest_known_point():
    tunes = np.round(np.arange(0.2, 1.0001, 0.05), 6)
    freqs = 4.5e9 - 4e8 * np.tanh((tunes - 0.4) / 0.15)
    vtune, slope = pn_bench.steepest(tunes, freqs)
    assert vtune == pytest.approx(0.4)
    assert slope == pytest.approx(-4e8 / 0.15 * (np.tanh(0.05 / 0.15) / (0.05 / 0.15)), rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_steepest_larger_of_two(order):
    tunes = np.round(np.arange(0.2, 1.0001, 0.05), 6)
    freqs = 4.5e9 - 2e8 * np.tanh((tunes - 0.35) / 0.1) - 1e8 * np.tanh((tunes - 0.8) / 0.1)
    if order < 0:
        freqs = 4.5e9 - 1e8 * np.tanh((tunes - 0.35) / 0.1) - 2e8 * np.tanh((tunes - 0.8) / 0.1)
    vtune, _ = pn_bench.steepest(tunes, freqs)
    assert vtune == pytest.approx(0.35 if order > 0 else 0.8)


def test_steepest_garbled():
    with pytest.raises(ValueError):
        pn_bench.steepest([0.2, 0.25], [4.5e9, 4.4e9])
    with pytest.raises(ValueError):
        pn_bench.steepest([0.2, 0.3, 0.25], [4.5e9, 4.4e9, 4.3e9])


# trimmed codes from shortened readings


def test_pick_cap_nearest():
    assert pn_bench.pick_cap([4760.0, 4660.0, 4560.0, 4470.0], 4488.0, False) == 3
    assert pn_bench.pick_cap([4760.0, 4660.0, 4530.0, 4440.0], 4488.0, False) == 2


def test_pick_cap_tie_to_lower_code():
    assert pn_bench.pick_cap([4660.0, 4538.0, 4438.0], 4488.0, False) == 1


def test_pick_cap_needs_more_codes():
    assert pn_bench.pick_cap([4760.0, 4660.0, 4560.0, 4494.0], 4488.0, False) is None
    assert pn_bench.pick_cap([4760.0, 4660.0, 4560.0, 4494.0], 4488.0, True) == 3


@pytest.mark.parametrize("readings", [[4660.0, 4700.0, 4400.0], [4660.0, 4660.0, 4400.0], [], [4660.0, math.nan]])
def test_pick_cap_refuses(readings):
    with pytest.raises(ValueError):
        pn_bench.pick_cap(readings, 4488.0, False)


def test_pick_tail_lowest_reaching():
    assert pn_bench.pick_tail([6.4, 6.6, 7.39, 7.41, 7.6], 7.4, False) == 3
    assert pn_bench.pick_tail([6.4, 6.6, 7.0, 7.2], 7.4, False) is None


def test_pick_tail_none_reaching_fails():
    with pytest.raises(ValueError, match="no tail code"):
        pn_bench.pick_tail([6.4, 6.6, 7.0, 7.2], 7.4, True)


def test_pick_tail_garbled():
    with pytest.raises(ValueError):
        pn_bench.pick_tail([6.4, "7.5"], 7.4, False)


@pytest.mark.parametrize("totals", [{0.6: -109.3, 0.4: -105.3}, {0.4: -105.3, 0.6: -109.3}])
def test_worse_point(totals):
    assert pn_bench.worse(totals) == 0.4


@pytest.mark.parametrize("totals", [{}, {0.6: math.nan}, {0.6: "x"}])
def test_worse_point_garbled(totals):
    with pytest.raises(ValueError):
        pn_bench.worse(totals)
