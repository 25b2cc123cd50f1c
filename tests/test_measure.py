import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import measure  # noqa: E402

F0 = 4.4876e9
RNG_SEED = 4488


def uneven_time(stop, mean_step, seed=RNG_SEED):
    steps = np.random.default_rng(seed).uniform(0.4, 1.6, int(1.3 * stop / mean_step)) * mean_step
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def growing_sine(start_v, tau, stop=12e-9, t_enable=0.0):
    t = uneven_time(stop, 4.1e-12)
    running = np.clip(t - t_enable, 0.0, None)
    return t, start_v * np.exp(running / tau) * np.sin(2 * np.pi * F0 * running)


def write_wrdata(path, rows):
    path.write_text("".join(" " + "  ".join(f"{value:.9e}" for value in row) + "\n" for row in rows))
    return path


# waveforms


def test_read_wrdata(tmp_path):
    path = write_wrdata(
        tmp_path / "wave.txt",
        [[0.0, 0.1, 0.0, -0.1], [1e-12, 0.2, 1e-12, -0.2], [1e-12, 0.25, 1e-12, -0.25], [3e-12, 0.3, 3e-12, -0.3]],
    )
    time, first, second = measure.read_wrdata(path, 2)
    assert time.tolist() == [0.0, 1e-12, 3e-12]
    assert first.tolist() == [0.1, 0.2, 0.3]
    assert second.tolist() == [-0.1, -0.2, -0.3]


@pytest.mark.parametrize(
    "text, pattern",
    [
        (" 0 1\n 1e-12 2 3\n", "3 fields"),
        (" 0 1\n 1e-12 2x\n", "not numeric"),
        (" 0 1\n 1e-12 nan\n", "non-finite"),
        (" 0 1\n 1e-12 inf\n", "non-finite"),
        (" 0 1\n 2e-12 2\n 1e-12 3\n", "decreases"),
        (" 0 1\n", "at least 2"),
        ("", "at least 2"),
    ],
    ids=["short line", "garbled", "nan", "inf", "decreasing time", "one line", "empty"],
)
def test_read_wrdata_fails(tmp_path, text, pattern):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=pattern):
        measure.read_wrdata(path, 1)


def test_read_wrdata_scales_disagree(tmp_path):
    path = write_wrdata(tmp_path / "wave.txt", [[0, 1, 0, 1], [1e-12, 2, 2e-12, 2]])
    with pytest.raises(ValueError, match="scales disagree"):
        measure.read_wrdata(path, 2)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        measure.read_wrdata(tmp_path / "absent.txt", 1)


def test_rising_crossings():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    v = np.array([-1.0, 1.0, 3.0, -1.0, -3.0, 1.0])
    assert measure.rising_crossings(t, v).tolist() == [0.5, 4.75]
    assert measure.rising_crossings(t, v, level=2.0).tolist() == [1.5]


def test_frequency_uneven_steps():
    t = uneven_time(20e-9, 3.7e-12)
    v = 0.3 * np.sin(2 * np.pi * F0 * t + 0.4)
    assert measure.frequency(t, v, 2e-9, 20e-9) == pytest.approx(F0, rel=1e-6)


def test_frequency_ignores_offset_of_window():
    t = uneven_time(20e-9, 3.7e-12)
    v = 0.3 * np.sin(2 * np.pi * F0 * t) + 0.2 * (t < 1e-9)
    assert measure.frequency(t, v, 1.5e-9, 19e-9) == pytest.approx(F0, rel=1e-6)


def test_frequency_too_few_cycles():
    t = uneven_time(20e-9, 3.7e-12)
    v = np.sin(2 * np.pi * F0 * t)
    with pytest.raises(ValueError, match="at least 20"):
        measure.frequency(t, v, 10e-9, 14e-9)


def test_peak_to_peak():
    t = uneven_time(10e-9, 3.7e-12)
    v = 0.8 + 0.35 * np.sin(2 * np.pi * F0 * t)
    assert measure.peak_to_peak(t, v, 1e-9, 10e-9) == pytest.approx(0.7, rel=2e-3)


def test_peak_to_peak_lone_spike():
    t = uneven_time(10e-9, 3.7e-12)
    v = 0.35 * np.sin(2 * np.pi * F0 * t)
    v[np.argmin(np.abs(t - 5e-9))] += 1.0
    assert measure.peak_to_peak(t, v, 1e-9, 10e-9) == pytest.approx(0.7, rel=0.05)


def test_growth_time_constant():
    t, v = growing_sine(1e-3, 0.6e-9)
    assert measure.growth_time_constant(t, v, 1e-9, 6e-9) == pytest.approx(0.6e-9, rel=5e-3)


def test_growth_time_constant_decaying_fails():
    t, v = growing_sine(1.0, -0.6e-9)
    with pytest.raises(ValueError, match="does not grow"):
        measure.growth_time_constant(t, v, 1e-9, 6e-9)


def test_startup_time():
    tau = 0.6e-9
    t_enable = 2e-9
    t, v = growing_sine(1e-3, tau, t_enable=t_enable)
    t_small, v_small = growing_sine(1e-4, tau, t_enable=t_enable)
    large = measure.startup_time(t, v, t_enable, 0.6)
    small = measure.startup_time(t_small, v_small, t_enable, 0.6)

    # envelope of 1 mV reaches 0.3 V peak after tau ln(300)
    assert large == pytest.approx(tau * math.log(300), abs=0.5 / F0)
    assert small - large == pytest.approx(tau * math.log(10), rel=0.01)


def test_startup_never_reached():
    t, v = growing_sine(1e-3, 0.6e-9, stop=3e-9)
    with pytest.raises(ValueError, match="never reaches"):
        measure.startup_time(t, v, 0.0, 0.6)


# figures


@pytest.mark.parametrize(
    "freqs, expected",
    [
        ({1.08: 4480.0, 1.2: 4482.0, 1.32: 4486.0}, 100 / 3),
        ({1.32: 4486.0, 1.2: 4482.0, 1.08: 4480.0}, 100 / 3),
        ({1.08: 4480.0, 1.2: 4486.0, 1.32: 4487.0}, 50.0),
        ({1.32: 4487.0, 1.08: 4480.0, 1.2: 4486.0}, 50.0),
        ({1.08: 4490.0, 1.2: 4486.0, 1.32: 4485.0}, 100 / 3),
        ({1.08: 4480.0, 1.2: 4486.0, 1.32: 4485.0}, 50.0),
    ],
    ids=["upper steeper", "upper steeper reversed", "lower steeper", "lower steeper shuffled", "negative", "mixed sign"],
)
def test_secant_pushing(freqs, expected):
    assert measure.secant_pushing(freqs) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize(
    "freqs",
    [
        {1.08: 4480.0, 1.2: 4482.0},
        {1.08: 4480.0, 1.2: 4482.0, 1.32: 4486.0, 1.26: 4484.0},
        {1.08: 4480.0, 1.2: float("nan"), 1.32: 4486.0},
        {1.08: 4480.0, float("inf"): 4482.0, 1.32: 4486.0},
        {1.08: 4480.0, 1.2: "4482", 1.32: 4486.0},
    ],
    ids=["two", "four", "nan", "inf supply", "text"],
)
def test_secant_pushing_fails(freqs):
    with pytest.raises(ValueError):
        measure.secant_pushing(freqs)


def test_secant_pushing_equal_supplies():
    class Pairs(dict):
        def items(self):
            return [(1.2, 4480.0), (1.2, 4482.0), (1.32, 4486.0)]

    with pytest.raises(ValueError, match="not distinct"):
        measure.secant_pushing(Pairs())


@pytest.mark.parametrize("f_a, f_b", [(4300.0, 4700.0), (4700.0, 4300.0)])
def test_margins(f_a, f_b):
    below, above = measure.margins(f_a, f_b, 4488.0)
    assert below == pytest.approx(100 * 188 / 4488, rel=1e-12)
    assert above == pytest.approx(100 * 212 / 4488, rel=1e-12)


def test_margins_target_outside():
    below, above = measure.margins(4700.0, 4500.0, 4488.0)
    assert below == pytest.approx(-100 * 12 / 4488, rel=1e-12)
    assert above > 0


def test_leeson_hand_computed():
    # 2 x 3 x k x 300 K / 1 mW x (4.5 GHz / (2 x 6 x 1 MHz))^2 = 3.4948e-12
    value = measure.leeson_dbc_hz(4.5e9, 1e6, 6.0, 1e-3, 3.0, 300.0)
    assert value == pytest.approx(-114.566, abs=0.01)


def test_fm_hand_computed():
    # 1 kOhm at 358 K is 4.446 nV/rtHz, at 840 MHz/V a 3.735 Hz/rtHz deviation
    noise = measure.resistor_noise_v_rthz(1e3, 358.0)
    assert noise == pytest.approx(4.4464e-9, rel=1e-4)
    assert measure.fm_dbc_hz(840e6, noise, 1e6) == pytest.approx(-111.56, abs=0.01)
    assert measure.fm_dbc_hz(-840e6, noise, 1e6) == pytest.approx(-111.56, abs=0.01)


def test_noisy_resistor_across_tank():
    # 158 Ohm across a 0.2 V peak tank of Q 5.6 at 4.488 GHz and 358 K:
    # Ps = 0.04 / 316 = 126.6 uW, 2 k T / Ps = 7.810e-17,
    # (4488 / 11.2)^2 = 160573, so L = 10 log10(1.2541e-11) = -109.0 dBc/Hz
    power = measure.tank_signal_power_w(0.2, 158.0)
    assert power == pytest.approx(126.58e-6, rel=1e-4)
    leeson = measure.leeson_dbc_hz(4.488e9, 1e6, 5.6, power, 1.0, 358.0)
    assert leeson == pytest.approx(-109.0, abs=0.1)

    # the same from the resistor's noise shaped by the tank, half of it as phase
    impedance = 158.0 * 4.488e9 / (2 * 5.6 * 1e6)
    density = measure.resistor_noise_v_rthz(158.0, 358.0) / 158.0 * impedance
    shaped = 10 * math.log10(density**2 / 158.0 / 2 / power)
    assert leeson == pytest.approx(shaped, abs=1e-9)


def test_power_sum():
    assert measure.power_sum_dbc([-110.0, -110.0]) == pytest.approx(-110 + 10 * math.log10(2), abs=1e-9)
    # 1e-11 + 5.012e-12 + 1e-12 = 1.6012e-11
    assert measure.power_sum_dbc([-110.0, -113.0, -120.0]) == pytest.approx(-107.955, abs=0.001)


@pytest.mark.parametrize(
    "call",
    [
        lambda: measure.power_sum_dbc([]),
        lambda: measure.power_sum_dbc([-100.0, float("nan")]),
        lambda: measure.leeson_dbc_hz(4.5e9, 0.0, 6.0, 1e-3, 1.0, 300.0),
        lambda: measure.leeson_dbc_hz(4.5e9, 1e6, 6.0, 1e-3, 0.5, 300.0),
        lambda: measure.tank_signal_power_w(0.2, float("inf")),
        lambda: measure.fm_dbc_hz(840e6, 0.0, 1e6),
        lambda: measure.resistor_noise_v_rthz(-1.0, 300.0),
        lambda: measure.margins(4300.0, None, 4488.0),
    ],
    ids=["empty sum", "nan term", "zero offset", "noise factor below 1", "inf resistance", "no noise", "negative resistor", "missing frequency"],
)
def test_figure_inputs_fail(call):
    with pytest.raises(ValueError):
        call()


# windows


def test_windows():
    assert measure.windows([0.0, 10e-9, 20e-9], 4e-9, 28e-9) == [(4e-9, 10e-9), (14e-9, 20e-9), (24e-9, 28e-9)]


@pytest.mark.parametrize(
    "edges, settle, stop",
    [
        ([0.0, 10e-9], 4e-9, 13e-9),
        ([0.0, 3e-9, 10e-9], 4e-9, 20e-9),
        ([0.0, 10e-9, 5e-9], 1e-9, 20e-9),
        ([], 1e-9, 20e-9),
        ([0.0, 10e-9], -1e-9, 20e-9),
        ([0.0, float("nan")], 1e-9, 20e-9),
    ],
    ids=["last empty", "middle empty", "edges out of order", "no edges", "negative settle", "nan edge"],
)
def test_windows_fail(edges, settle, stop):
    with pytest.raises(ValueError):
        measure.windows(edges, settle, stop)


# garbled waveforms


@pytest.mark.parametrize(
    "t, v, pattern",
    [
        ([0.0, 1.0, 1.0, 2.0], [0.0, 1.0, 0.0, -1.0], "does not increase"),
        ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], "does not increase"),
        ([0.0, 1.0, 2.0], [0.0, float("nan"), 0.0], "non-finite"),
        ([0.0, 1.0, 2.0], [0.0, 1.0], "shape"),
        ([0.0], [0.0], "at least 2"),
    ],
)
def test_garbled_waveform_fails(t, v, pattern):
    with pytest.raises(ValueError, match=pattern):
        measure.rising_crossings(t, v)


def test_window_outside_data_fails():
    t = uneven_time(10e-9, 3.7e-12)
    v = np.sin(2 * np.pi * F0 * t)
    with pytest.raises(ValueError, match="outside the data"):
        measure.peak_to_peak(t, v, 5e-9, 11e-9)
    with pytest.raises(ValueError, match="empty"):
        measure.frequency(t, v, 5e-9, 5e-9)
