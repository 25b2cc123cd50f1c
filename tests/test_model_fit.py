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


def test_resonance_round_trip():
    assert model_fit.resonance(1e-9, 1.257e-12) == pytest.approx(4.489e9, rel=1e-3)
    assert model_fit.tank_capacitance(1e-9, model_fit.resonance(1e-9, 1.257e-12)) == pytest.approx(1.257e-12, rel=1e-12)
    with pytest.raises(ValueError, match="not positive"):
        model_fit.resonance(0, 1e-12)


def test_crossing_known_answer():
    frequencies = np.linspace(3.8e9, 5.4e9, 81)
    omega = 2 * math.pi * frequencies
    susceptances = omega * 1.1e-12 - 1 / (omega * 1.02e-9)
    assert model_fit.crossing(frequencies, susceptances) == pytest.approx(model_fit.resonance(1.02e-9, 1.1e-12), rel=1e-6)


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


def test_highpass_known_answer():
    gain, tau = model_fit.highpass(highpass_response(0.97, 14e-9), RIPPLE)
    assert gain == pytest.approx(0.97, rel=1e-12)
    assert tau == pytest.approx(14e-9, rel=1e-12)


def test_highpass_rejects_lowpass():
    s = 2j * math.pi * RIPPLE
    with pytest.raises(ValueError, match="first-order high pass"):
        model_fit.highpass(1 / (1 + s * 14e-9), RIPPLE)
    with pytest.raises(ValueError, match="zero"):
        model_fit.highpass(0j, RIPPLE)


def test_well_known_answer():
    sources = (1e-3, 100.0)
    responses = [highpass_response(0.99, (1600 + source) * 8.4e-12) for source in sources]
    resistance, capacitance, gain = model_fit.well(responses, sources, RIPPLE)
    assert resistance == pytest.approx(1600, rel=1e-9)
    assert capacitance == pytest.approx(8.4e-12, rel=1e-9)
    assert gain == pytest.approx(0.99, rel=1e-12)


def test_well_fails():
    response = highpass_response(1, 14e-9)
    with pytest.raises(ValueError, match="equal"):
        model_fit.well([response, response], (100, 100), RIPPLE)
    with pytest.raises(ValueError, match="does not grow"):
        model_fit.well([highpass_response(1, 15e-9), highpass_response(1, 14e-9)], (0, 100), RIPPLE)
    with pytest.raises(ValueError, match="exactly two"):
        model_fit.well([response], (0,), RIPPLE)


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


def test_varactor_known_answer():
    truth = {"constant": 0.88e-12, "swings": [0.16e-12, 0.05e-12, 0.18e-12], "references": [0.0, 0.26, 0.55],
             "threshold": 0.36, "width": 0.086}
    vtune = np.round(np.arange(0.1, 1.1001, 0.05), 3)
    curve = truth["constant"] + model_fit.sections(vtune, truth)
    found = model_fit.varactor(vtune, curve, truth["references"])
    assert found["threshold"] == pytest.approx(0.36, abs=2e-3)
    assert found["width"] == pytest.approx(0.086, abs=2e-3)
    assert found["swings"] == pytest.approx(truth["swings"], rel=0.03)
    assert found["constant"] == pytest.approx(0.88e-12, rel=0.01)


def test_varactor_fails():
    vtune = np.round(np.arange(0.1, 1.1001, 0.05), 3)
    with pytest.raises(ValueError, match="too few"):
        model_fit.varactor(vtune[:5], np.ones(5) * 1e-12, [0, 0.26, 0.55])
    with pytest.raises(ValueError, match="do not increase"):
        model_fit.varactor(vtune[::-1], np.linspace(1, 2, vtune.size) * 1e-12, [0, 0.26, 0.55])
    with pytest.raises(ValueError, match="non-finite"):
        model_fit.varactor(vtune, np.full(vtune.size, np.nan), [0, 0.26, 0.55])
    with pytest.raises(ValueError, match="negative"):
        model_fit.varactor(vtune, np.linspace(2, 1, vtune.size) * 1e-12, [0, 0.26, 0.55])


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
