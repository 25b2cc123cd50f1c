import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import sideband  # noqa: E402

F0 = 4.4876e9
RIPPLE = 25e6


def uneven_time(stop, mean_step, seed=4488):
    steps = np.random.default_rng(seed).uniform(0.4, 1.6, int(1.3 * stop / mean_step)) * mean_step
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def modulated(beta=0.0, depth=0.0, beta_phase=0.0, depth_phase=0.0, stop=200e-9):
    t = uneven_time(stop, 3e-12)
    omega = 2 * math.pi * RIPPLE
    phase = beta * np.cos(omega * t + beta_phase)
    envelope = 0.4 * (1 + depth * np.cos(omega * t + depth_phase))
    return t, envelope * np.cos(2 * math.pi * F0 * t + phase)


def magnitude(dbc):
    return 10 ** (dbc / 20)


# tone fit


def test_tone_known_amplitude_and_phase():
    t = uneven_time(400e-9, 0.5e-9)
    c = 0.3 * np.exp(1j * 0.7)
    x = 0.05 + 2e5 * t + np.real(c * np.exp(2j * math.pi * RIPPLE * t))
    assert abs(sideband.tone(t, x, RIPPLE) - c) < 1e-6


def test_tone_rejects_short_record():
    t = np.linspace(0, 1.5 / RIPPLE, 400)
    with pytest.raises(ValueError, match="fewer than 2 periods"):
        sideband.tone(t, np.cos(2 * math.pi * RIPPLE * t), RIPPLE)


def test_tone_rejects_sparse_record():
    t = np.linspace(0, 4 / RIPPLE, 20)
    with pytest.raises(ValueError, match="a period"):
        sideband.tone(t, np.cos(2 * math.pi * RIPPLE * t), RIPPLE)


def test_tone_rejects_garbled_input():
    t = np.linspace(0, 4 / RIPPLE, 400)
    x = np.cos(2 * math.pi * RIPPLE * t)
    x[7] = np.nan
    with pytest.raises(ValueError):
        sideband.tone(t, x, RIPPLE)
    with pytest.raises(ValueError):
        sideband.tone([], [], RIPPLE)


# sideband arithmetic


def test_sidebands_pure_fm_and_pure_am():
    upper, lower = sideband.sidebands_dbc(2e-3, 0)
    assert upper == pytest.approx(-60.0, abs=0.01) and lower == pytest.approx(-60.0, abs=0.01)
    upper, lower = sideband.sidebands_dbc(0, 4e-3)
    assert upper == pytest.approx(-53.98, abs=0.01) and lower == pytest.approx(-53.98, abs=0.01)


def test_sidebands_unequal_in_both_orders():
    # am in quadrature with the phase adds on one side and cancels on the other
    upper, lower = sideband.sidebands_dbc(2e-3, 1j * 1e-3)
    assert magnitude(upper) == pytest.approx(1.5e-3, rel=1e-6)
    assert magnitude(lower) == pytest.approx(0.5e-3, rel=1e-6)
    upper, lower = sideband.sidebands_dbc(2e-3, -1j * 1e-3)
    assert magnitude(upper) == pytest.approx(0.5e-3, rel=1e-6)
    assert magnitude(lower) == pytest.approx(1.5e-3, rel=1e-6)


def test_sidebands_reject_no_modulation_and_garbage():
    with pytest.raises(ValueError, match="no modulation"):
        sideband.sidebands_dbc(0, 0)
    with pytest.raises(ValueError):
        sideband.sidebands_dbc(float("nan"), 0)
    with pytest.raises(ValueError, match="too large"):
        sideband.sidebands_dbc(0.8, 0)


# waveforms


def test_known_phase_modulation_recovered():
    t, v = modulated(beta=2e-3)
    upper, lower, phase, am = sideband.waveform_sidebands(t, v, RIPPLE, 20e-9)
    assert abs(phase) == pytest.approx(2e-3, rel=0.1)
    assert magnitude(max(upper, lower)) == pytest.approx(1e-3, rel=0.1)
    assert abs(am) < 2e-4


def test_known_amplitude_modulation_recovered():
    t, v = modulated(depth=4e-3)
    upper, lower, phase, am = sideband.waveform_sidebands(t, v, RIPPLE, 20e-9)
    assert abs(am) == pytest.approx(4e-3, rel=0.1)
    assert abs(phase) < 4e-4
    assert magnitude(upper) == pytest.approx(2e-3, rel=0.1)


def test_phase_sign_sets_the_worse_sideband():
    # equal FM and AM in quadrature add on one side only, which an FFT of the same signal confirms
    t, v = modulated(beta=2e-3, depth=2e-3, beta_phase=0.0, depth_phase=math.pi / 2)
    upper, lower, _, _ = sideband.waveform_sidebands(t, v, RIPPLE, 20e-9)
    t, v = modulated(beta=2e-3, depth=2e-3, beta_phase=0.0, depth_phase=-math.pi / 2)
    upper_swapped, lower_swapped, _, _ = sideband.waveform_sidebands(t, v, RIPPLE, 20e-9)
    assert abs(upper - lower) > 20 and abs(upper_swapped - lower_swapped) > 20
    assert upper > lower and lower_swapped > upper_swapped
    assert magnitude(max(upper, lower)) == pytest.approx(2e-3, rel=0.1)
    assert sideband.waveform_spur_dbc(t, v, RIPPLE, 20e-9) == pytest.approx(max(upper_swapped, lower_swapped))


def test_short_record_fails():
    t, v = modulated(beta=2e-3, stop=60e-9)
    with pytest.raises(ValueError, match="fewer than 2 periods"):
        sideband.waveform_spur_dbc(t, v, RIPPLE, 20e-9)


def test_missing_record_fails():
    with pytest.raises(ValueError):
        sideband.waveform_spur_dbc([], [], RIPPLE, 0.0)
    t = uneven_time(200e-9, 3e-12)
    with pytest.raises(ValueError, match="rising crossings"):
        sideband.waveform_spur_dbc(t, np.full_like(t, 0.3), RIPPLE, 20e-9)
    with pytest.raises(ValueError, match="outside"):
        sideband.waveform_spur_dbc(t, np.sin(2 * math.pi * F0 * t), RIPPLE, 300e-9)
