import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model_bench  # noqa: E402
import model_fit  # noqa: E402

RIPPLE = 25e6


def highpass_response(gain, tau, frequency=RIPPLE):
    s = 2j * math.pi * frequency
    return gain * s * tau / (1 + s * tau)


# printed figures


def test_printed():
    text = "\nreference_low = 1.5e-06\n  code0_re = -4.36e-03\nother = 7\n"
    assert model_fit.printed(text, ["reference_low", "code0_re"]) == {"reference_low": 1.5e-06, "code0_re": -4.36e-03}


@pytest.mark.parametrize(
    "text, pattern",
    [
        ("a = 1\n", "not printed: b"),
        ("a = 1\nb = 2\nb = 3\n", "printed twice"),
        ("a = 1\nb = 2x\n", "not numeric"),
        ("a = 1\nb = nan\n", "not finite"),
        ("", "not printed"),
    ],
    ids=["missing", "repeated", "garbled", "nan", "empty"],
)
def test_printed_fails(text, pattern):
    with pytest.raises(ValueError, match=pattern):
        model_fit.printed(text, ["a", "b"])


# tank


def test_inductor_known_answer():
    frequencies = np.array([3.6e9, 4.0e9, 4.488e9, 5.0e9, 5.4e9])
    omega = 2 * math.pi * frequencies
    admittances = 3e-3 + 1j * (omega * 24e-15 - 1 / (omega * 1.02e-9))
    inductance, parallel = model_fit.inductor(frequencies, admittances)
    assert inductance == pytest.approx(1.02e-9, rel=1e-9)
    assert parallel == pytest.approx(24e-15, rel=1e-6)


def test_inductor_fails():
    with pytest.raises(ValueError, match="two frequencies"):
        model_fit.inductor([4e9], [-0.03j])
    with pytest.raises(ValueError, match="non-finite"):
        model_fit.inductor([4e9, 5e9], [-0.03j, complex("nan")])
    with pytest.raises(ValueError, match="does not fall"):
        model_fit.inductor([4e9, 5e9], [0.04j, 0.02j])


def resonance(inductance, capacitance):
    return 1 / (2 * math.pi * math.sqrt(inductance * capacitance))


def test_tank_capacitance():
    assert model_fit.tank_capacitance(1e-9, resonance(1e-9, 1.257e-12)) == pytest.approx(1.257e-12, rel=1e-12)
    assert resonance(1e-9, 1.257e-12) == pytest.approx(4.489e9, rel=1e-3)
    with pytest.raises(ValueError, match="not positive"):
        model_fit.tank_capacitance(0, 4.4e9)


def test_crossing_known_answer():
    frequencies = np.linspace(3.8e9, 5.4e9, 81)
    omega = 2 * math.pi * frequencies
    susceptances = omega * 1.1e-12 - 1 / (omega * 1.02e-9)
    assert model_fit.crossing(frequencies, susceptances) == pytest.approx(resonance(1.02e-9, 1.1e-12), rel=1e-6)


@pytest.mark.parametrize(
    "susceptances, pattern",
    [
        ([-3.0, -2.0, -1.0, -0.5], "0 times"),
        ([1.0, 0.5, -0.5, -1.0], "once upward"),
        ([-1.0, 1.0, -1.0, 1.0], "3 times"),
        ([-1.0, float("nan"), 1.0, 2.0], "non-finite"),
        ([-1.0, 1.0], "three points"),
    ],
    ids=["none", "downward", "three", "nan", "short"],
)
def test_crossing_fails(susceptances, pattern):
    frequencies = np.linspace(4e9, 5e9, len(susceptances))
    with pytest.raises(ValueError, match=pattern):
        model_fit.crossing(frequencies, susceptances)


def test_capacitance_sign():
    assert model_fit.capacitance(1e-3 + 2j * math.pi * 4.488e9 * 1e-12, 4.488e9) == pytest.approx(1e-12)
    assert model_fit.capacitance(-0.01j, 4.488e9) < 0


# supply paths


def gate_ripple(resistance, coupler, ground, varactor, tank, well):
    s = 2j * math.pi * RIPPLE
    return (s * coupler * tank + s * varactor * well) / (1 / resistance + s * (coupler + ground + varactor))


def test_gate_known_answer():
    tank, well = 0.999 - 0.0006j, 0.83 + 0.36j
    response = gate_ripple(3.36e3, 4.15e-12, 0.064e-12, 0.35e-12, tank, well)
    resistance, ground = model_fit.gate(response, tank, well, 4.15e-12, 0.414e-12, RIPPLE)
    assert resistance == pytest.approx(3.36e3, rel=1e-9)
    assert ground == pytest.approx(0.064e-12, rel=1e-9)


def test_gate_fails():
    tank, well = 0.999 - 0.0006j, 0.83 + 0.36j
    response = gate_ripple(3.36e3, 4.15e-12, 0.064e-12, 0.35e-12, tank, well)
    with pytest.raises(ValueError, match="outside its range"):
        model_fit.gate(response, tank, well, 4.15e-12, 0.03e-12, RIPPLE)
    with pytest.raises(ValueError, match="outside its range"):
        model_fit.gate(-response, tank, well, 4.15e-12, 0.414e-12, RIPPLE)
    with pytest.raises(ValueError, match="not finite"):
        model_fit.gate(complex("nan"), tank, well, 4.15e-12, 0.414e-12, RIPPLE)


def well_ripple(resistance, capacitance, varactors, gates):
    s = 2j * math.pi * RIPPLE
    total = sum(varactors)
    return (s * capacitance + 2 * s * sum(v * g for v, g in zip(varactors, gates))) / (
        1 / resistance + s * (capacitance + 2 * total))


def test_well_response_known_answer():
    # a plain RC high-pass from VDD: 1.6 kOhm and 8.4 pF give wt = 2.111 at 25 MHz
    x = 2 * math.pi * RIPPLE * 1600 * 8.4e-12
    response = model_fit.well_response(1600, 8.4e-12, 0.0, [], [], RIPPLE)
    assert response == pytest.approx(1j * x / (1 + 1j * x), rel=1e-12)
    assert response == pytest.approx(0.8168 + 0.3869j, abs=1e-4)
    # the source adds to the feed, and half the capacitance misses by far
    assert model_fit.well_response(1500, 8.4e-12, 100.0, [], [], RIPPLE) == pytest.approx(response, rel=1e-12)
    assert abs(model_fit.well_response(1600, 4.2e-12, 0.0, [], [], RIPPLE) - response) > 0.1


def test_well_response_with_varactors():
    varactors = [0.35e-12, 0.05e-12, 0.1e-12]
    gates = [0.82 + 0.37j, 0.81 + 0.36j, 0.82 + 0.36j]
    expected = well_ripple(1700, 8.4e-12, varactors, gates)
    assert model_fit.well_response(1600, 8.4e-12, 100.0, varactors, gates, RIPPLE) == pytest.approx(expected, rel=1e-12)
    # gates that carry the full ripple pull the well toward it
    tied = model_fit.well_response(1600, 8.4e-12, 100.0, [1e-9], [1.0], RIPPLE)
    assert abs(tied - 1) < 0.01


def test_well_response_fails():
    with pytest.raises(ValueError, match="not positive"):
        model_fit.well_response(0.0, 8.4e-12, 100.0, [], [], RIPPLE)
    with pytest.raises(ValueError, match="not positive"):
        model_fit.well_response(1600, -8.4e-12, 100.0, [], [], RIPPLE)
    with pytest.raises(ValueError, match="one gate ripple"):
        model_fit.well_response(1600, 8.4e-12, 100.0, [0.35e-12], [], RIPPLE)
    with pytest.raises(ValueError, match="not finite"):
        model_fit.well_response(1600, 8.4e-12, 100.0, [0.35e-12], [complex("nan")], RIPPLE)


CORE = """* core
.subckt vco4488_core TP TN TAIL VTUNE VBVAR VBSW VDD VSS
XM3 well gateln well well sg13_lv_pmos w=0.00012 ng=24 l=0.5u
X46 VTUNE well VSS rppd l=36.7u w=2u
X74 well VDD cap_cmim l=43.4u w=43.4u
xtuneb well vtune VSS rppd w=2u l=36.7u b=0 $ third of rt
X98 gateln VSS VSS rppd l=25.7u w=2u
X94 VDD well cap_cmim l=43.4u w=43.4u
C7 well VSS 1.5f
.ends vco4488_core
.subckt vco4488_bank TP TN CAP2 CAP1 CAP0 VBSW VSS
X1 VTUNE well VSS rppd l=1u w=2u
.ends vco4488_bank
"""


def test_core_well_reads_both_node_orders():
    feed, back = model_fit.core_well(CORE)
    assert feed == ["l=36.7u w=2u", "w=2u l=36.7u b=0"]
    assert back == ["l=43.4u w=43.4u", "l=43.4u w=43.4u"]


@pytest.mark.parametrize(
    "text, pattern",
    [
        (CORE.replace("vco4488_core", "vco4488_other"), "0 subcircuits"),
        (CORE + CORE, "2 subcircuits"),
        (CORE.replace("X74 well VDD", "X74 well VSS"), "neither its feed nor its return"),
        (CORE.replace("X46 VTUNE well", "X46 VTUNE mid").replace("xtuneb well vtune", "xtuneb well mid"),
         "neither its feed nor its return"),
        (CORE.replace("X74 well VDD cap_cmim l=43.4u w=43.4u", "X74 well VDD cap_cmim\n+ l=43.4u w=43.4u"),
         "continued line"),
        (CORE.split(".ends vco4488_core")[0], "no .ends"),
        ("", "0 subcircuits"),
    ],
    ids=["absent", "twice", "return to ground", "split feed", "continued", "unended", "empty"],
)
def test_core_well_fails(text, pattern):
    with pytest.raises(ValueError, match=pattern):
        model_fit.core_well(text)


def test_core_well_needs_feed_and_return():
    text = "\n".join(line for line in CORE.splitlines() if "cap_cmim" not in line)
    with pytest.raises(ValueError, match="0 cap_cmim"):
        model_fit.core_well(text)


def test_series_rc_known_answer():
    s = 2j * math.pi * RIPPLE
    capacitance, tau = model_fit.series_rc(s * 2.6e-12 / (1 + s * 21e-9), RIPPLE)
    assert capacitance == pytest.approx(2.6e-12, rel=1e-12)
    assert tau == pytest.approx(21e-9, rel=1e-12)
    with pytest.raises(ValueError, match="capacitor behind a resistor"):
        model_fit.series_rc(-s * 2.6e-12 / (1 + s * 21e-9), RIPPLE)


# varactor and tail


def test_swept_step():
    assert model_fit.swept(0.3, 0.36, 0.086, 0.0) == pytest.approx(float(model_fit.step(0.3, 0.36, 0.086)), rel=1e-12)
    assert model_fit.swept(0.36, 0.36, 0.086, 0.15) == pytest.approx(0.5, abs=1e-12)
    angles = np.linspace(0, 2 * math.pi, 200001)
    fundamental = np.trapezoid(model_fit.step(0.25 + 0.15 * np.cos(angles), 0.36, 0.086) * np.sin(angles) ** 2, angles) / math.pi
    assert model_fit.swept(0.25, 0.36, 0.086, 0.15) == pytest.approx(fundamental, abs=1e-3)
    assert model_fit.swept(0.25, 0.36, 0.086, 0.15) > model_fit.step(0.25, 0.36, 0.086)


VTUNE = np.round(np.arange(0.1, 1.1001, 0.05), 3)
REFERENCES = [0.0, 0.26, 0.55]


def section_loads(constants=(0.12e-12, 0.03e-12, 0.13e-12), swings=(0.3e-12, 0.05e-12, 0.3e-12)):
    return [constant + swing * model_fit.step(VTUNE - reference, 0.36, 0.086)
            for constant, swing, reference in zip(constants, swings, REFERENCES)]


def test_couplers_known_answer():
    couplers = [4.15e-12, 0.94e-12, 4.15e-12]
    ratios = [coupler / (coupler + load) for coupler, load in zip(couplers, section_loads())]
    curve = 0.9e-12 + sum(coupler * (1 - ratio) / 2 for coupler, ratio in zip(couplers, ratios))
    constant, found = model_fit.couplers(VTUNE, curve, ratios)
    assert constant == pytest.approx(0.9e-12, rel=1e-9)
    assert found == pytest.approx(couplers, rel=1e-9)


def test_couplers_fails():
    ratios = [np.full(VTUNE.size, 0.9)]
    with pytest.raises(ValueError, match="outside 0 to 1"):
        model_fit.couplers(VTUNE, np.ones(VTUNE.size) * 1e-12, [np.full(VTUNE.size, 1.2)])
    with pytest.raises(ValueError, match="one ratio at every point"):
        model_fit.couplers(VTUNE, np.ones(VTUNE.size) * 1e-12, [np.full(3, 0.9)])
    with pytest.raises(ValueError, match="not finite"):
        model_fit.couplers(VTUNE, np.full(VTUNE.size, np.nan), ratios)


def test_section_curves_known_answer():
    constants, swings, threshold, width, rms = model_fit.section_curves(VTUNE, section_loads(), REFERENCES)
    assert threshold == pytest.approx(0.36, abs=2e-3)
    assert width == pytest.approx(0.086, abs=2e-3)
    assert swings == pytest.approx([0.3e-12, 0.05e-12, 0.3e-12], rel=0.03)
    assert constants == pytest.approx([0.12e-12, 0.03e-12, 0.13e-12], rel=0.05)
    assert rms < 1e-15


def test_section_curves_fails():
    with pytest.raises(ValueError, match="six increasing"):
        model_fit.section_curves(VTUNE[::-1], section_loads(), REFERENCES)
    with pytest.raises(ValueError, match="one reference"):
        model_fit.section_curves(VTUNE, section_loads(), REFERENCES[:2])
    with pytest.raises(ValueError, match="not positive"):
        model_fit.section_curves(VTUNE, [-load for load in section_loads()], REFERENCES)


def test_tail_known_answer():
    currents = {code: 2.4e-3 + 0.15e-3 * code for code in range(16)}
    base, bits = model_fit.tail(currents)
    assert base == pytest.approx(2.4e-3, rel=1e-9)
    assert bits == pytest.approx([0.15e-3, 0.3e-3, 0.6e-3, 1.2e-3], rel=1e-9)


def test_tail_fails():
    currents = {code: 2.4e-3 + 0.15e-3 * code for code in range(15)}
    with pytest.raises(ValueError, match="all sixteen"):
        model_fit.tail(currents)
    with pytest.raises(ValueError, match="does not rise"):
        model_fit.tail({code: 3e-3 - 0.1e-3 * code for code in range(16)})
    with pytest.raises(ValueError, match="not a number"):
        model_fit.tail({**{code: 1e-3 for code in range(15)}, 15: "x"})


# worst error


def test_worst_error_both_orders():
    transistor = {0: 4800.0, 1: 4700.0}
    assert model_fit.worst_error_pct({0: 4824.0, 1: 4702.35}, transistor) == (0, pytest.approx(0.5))
    assert model_fit.worst_error_pct({0: 4802.4, 1: 4676.5}, transistor) == (1, pytest.approx(0.5))


def test_worst_error_fails():
    with pytest.raises(ValueError, match="codes differ"):
        model_fit.worst_error_pct({0: 4800.0}, {0: 4800.0, 1: 4700.0})
    with pytest.raises(ValueError, match="not positive"):
        model_fit.worst_error_pct({0: 4800.0}, {0: 0.0})
    with pytest.raises(ValueError, match="not finite"):
        model_fit.worst_error_pct({0: math.nan}, {0: 4800.0})


# spur from the model's phase and amplitude


def spur_record(deviation, modulation, modulation_phase=0.0):
    t = np.arange(0, model_bench.SPUR_STOP, model_bench.SPUR_STEP)
    phase = 0.3 + 2e5 * t + deviation * np.sin(2 * math.pi * RIPPLE * t)
    amplitude = 0.42 * (1 + modulation * np.sin(2 * math.pi * RIPPLE * t + modulation_phase))
    return t, phase, amplitude


def test_spur_fm_known_answer():
    dbc, deviation = model_bench.spur(*spur_record(2e-3, 0.0))
    assert dbc == pytest.approx(-60.0, abs=0.01)
    assert deviation == pytest.approx(2e-3 * RIPPLE, rel=1e-3)


def test_spur_am_in_quadrature_with_fm():
    dbc, _ = model_bench.spur(*spur_record(2e-3, 2e-3))
    assert dbc == pytest.approx(-60.0 + 10 * math.log10(2), abs=0.01)


@pytest.mark.parametrize("modulation_phase", [math.pi / 2, -math.pi / 2], ids=["upper", "lower"])
def test_spur_takes_the_worse_sideband(modulation_phase):
    dbc, _ = model_bench.spur(*spur_record(2e-3, 2e-3, modulation_phase))
    assert dbc == pytest.approx(-60.0 + 20 * math.log10(2), abs=0.01)


def test_spur_short_record_fails():
    t, phase, amplitude = spur_record(2e-3, 0.0)
    keep = t < model_bench.SPUR_START + 50e-9
    with pytest.raises(ValueError, match="fewer than 2 periods"):
        model_bench.spur(t[keep], phase[keep], amplitude[keep])


# supply step


def test_step_response_known_answer(tmp_path):
    t = np.arange(0, model_bench.STEP_AT + 10e-9, 20e-12)
    tau = 14e-9
    after = np.clip(t - model_bench.STEP_AT, 0, None)
    frequency = 4.2 + np.where(t >= model_bench.STEP_AT, 1e-3 * np.exp(-after / tau), 0.0)
    (tmp_path / "wave.txt").write_text("".join(f" {a:.12e} {b:.12e}\n" for a, b in zip(t, frequency)))
    window = np.linspace(4e-9, 10e-9, 100001)
    expected = 1e6 * np.trapezoid(np.exp(-window / tau), window) / 6e-9
    assert model_bench.step_response(tmp_path) == pytest.approx(expected, rel=1e-3)


def test_step_response_fails(tmp_path):
    (tmp_path / "wave.txt").write_text(" 0 4.2\n 1e-9 x\n")
    with pytest.raises(ValueError, match="not numeric"):
        model_bench.step_response(tmp_path)
    with pytest.raises(ValueError, match="cannot read"):
        model_bench.step_response(tmp_path / "absent")


def test_swing_capacitance_known_answer():
    parameters = {"inductance": 1.03e-9, "isupply": 0.048, "exponent": 0.9, "asupply": 0.12, "tauswing": 14e-9}
    frequency = 4.2e9
    capacitance = model_fit.tank_capacitance(parameters["inductance"], frequency)
    jump = (1 + 0.048 * 0.02) ** 0.9 * (1 + 0.12 * 0.02) - 1
    window = np.linspace(4e-9, 10e-9, 100001)
    held = np.trapezoid(np.exp(-window / 14e-9), window) / 6e-9
    shift = -frequency / (2 * capacitance) * 3e-14 * jump * held
    transistor = {"mhz": {7: frequency / 1e6}, "supply_mhz": (frequency + shift - 2e4) / 1e6}
    assert model_bench.swing_capacitance(parameters, transistor, -2e4) == pytest.approx(3e-14, rel=1e-4)
    transistor = {"mhz": {7: frequency / 1e6}, "supply_mhz": (frequency - shift - 2e4) / 1e6}
    assert model_bench.swing_capacitance(parameters, transistor, -2e4) == pytest.approx(-3e-14, rel=1e-4)


# spur sweep


@pytest.mark.parametrize("first, second", [(-47.0, -45.5), (-45.5, -47.0)])
def test_worst_spur_both_orders(first, second):
    spurs = {(0, 0.2, 100.0): (first, 1e5), (7, 1.0, 1e-3): (second, 2e5)}
    worst = model_bench.worst_spur(spurs)
    assert spurs[worst][0] == -45.5
    assert worst == ((0, 0.2, 100.0) if first > second else (7, 1.0, 1e-3))


def test_worst_spur_fails_empty():
    with pytest.raises(ValueError, match="no spur"):
        model_bench.worst_spur({})


def test_spur_deck_covers_the_range():
    env = {"header": Path("header.spice")}
    carriers = {(code, tune): 4e9 + 1e8 * code + 1e9 * tune for code in model_bench.CODES
                for tune in model_bench.SPUR_TUNES}
    text, cases = model_bench.spur_deck(env, {"inductance": 1e-9}, 1.2, carriers)
    assert len(cases) == 8 * 5 * 2 == len(set(cases))
    assert {tune for _, tune, _ in cases} == {0.2, 0.4, 0.6, 0.8, 1.0}
    lines = text.splitlines()
    # every instance has its own source resistor and the carrier at its own tuning voltage
    for code, tune, source in [(0, 0.2, 100.0), (7, 1.0, 1e-3), (3, 0.6, 100.0)]:
        index = model_bench.SPUR_TUNES.index(tune)
        end = model_bench.SOURCES.index(source)
        name = f"{code}t{index}s{end}"
        assert f"r{name} vtune{index} tune{name} {source:g}" in lines
        card = lines.index(f".model tank{name} vco4488")
        assert f"+ fcarrier={carriers[code, tune]:.12g}" in lines[card:card + 3]
        instance = next(line for line in lines if line.startswith(f"n{name} "))
        assert instance.split()[3] == f"tune{name}"
    assert f"vtune0 vtune0 0 0.2" in lines and f"vtune4 vtune4 0 1" in lines
