import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import spur_bench  # noqa: E402

F0 = 4.4876e9
RIPPLE = spur_bench.RIPPLE_HZ


def write_wave(path, stop, beta=0.0, depth=0.0, ripple_v=spur_bench.RIPPLE_V):
    steps = np.random.default_rng(25).uniform(0.5, 1.5, int(1.2 * stop / 3e-12)) * 3e-12
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < stop]
    omega = 2 * math.pi * RIPPLE
    lo = 0.4 * (1 + depth * np.cos(omega * t)) * np.cos(2 * math.pi * F0 * t + beta * np.sin(omega * t))
    supply = 1.2 + ripple_v * np.sin(omega * t)
    rows = np.column_stack([t, lo, t, supply])
    np.savetxt(path, rows, fmt="%.15e")
    return path


def dbc(magnitude):
    return 20 * math.log10(magnitude)


# measurement of one run


def test_modulation_known_fm_and_am(tmp_path):
    path = write_wave(tmp_path / "wave.txt", spur_bench.STOP, beta=2e-3, depth=1e-3)
    upper, lower, phase, am = spur_bench.modulation(path, spur_bench.RIPPLE_V)
    assert abs(phase) == pytest.approx(2e-3, rel=0.02)
    assert abs(am) == pytest.approx(1e-3, rel=0.02)
    # am in phase with a sine phase deviation adds on one side only
    assert max(upper, lower) == pytest.approx(dbc(1.5e-3), abs=0.2)
    assert min(upper, lower) == pytest.approx(dbc(0.5e-3), abs=0.5)


def test_modulation_floor_run_without_ripple(tmp_path):
    path = write_wave(tmp_path / "wave.txt", spur_bench.STOP, beta=1e-5, ripple_v=0.0)
    upper, lower, phase, _ = spur_bench.modulation(path, 0.0)
    assert abs(phase) == pytest.approx(1e-5, rel=0.05)
    assert upper == pytest.approx(dbc(5e-6), abs=0.5)


def test_modulation_rejects_supply_without_ripple(tmp_path):
    path = write_wave(tmp_path / "wave.txt", spur_bench.STOP, beta=2e-3, ripple_v=0.0)
    with pytest.raises(ValueError, match="supply ripple"):
        spur_bench.modulation(path, spur_bench.RIPPLE_V)


def test_modulation_rejects_ripple_in_floor_run(tmp_path):
    path = write_wave(tmp_path / "wave.txt", spur_bench.STOP, beta=2e-3)
    with pytest.raises(ValueError, match="supply ripple"):
        spur_bench.modulation(path, 0.0)


def test_modulation_rejects_short_record(tmp_path):
    path = write_wave(tmp_path / "wave.txt", spur_bench.SETTLE + 1.5 / RIPPLE, beta=2e-3)
    with pytest.raises(ValueError, match="fewer than 2 periods"):
        spur_bench.modulation(path, spur_bench.RIPPLE_V)


def test_modulation_rejects_missing_and_garbled_record(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        spur_bench.modulation(tmp_path / "none.txt", spur_bench.RIPPLE_V)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.1 0 1.2\n1e-12 nan 1e-12 1.2\n2e-12 0.1 2e-12\n")
    with pytest.raises(ValueError):
        spur_bench.modulation(garbled, spur_bench.RIPPLE_V)


# figures


def result(upper, lower, phase=2e-3, am=1e-4):
    return upper, lower, complex(phase), complex(am)


def results(values):
    return {name: result(*value) for name, value in zip(spur_bench.RUNS, values)}


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_figures_take_the_worst_tuning_voltage(order):
    sidebands = [(-47.0, -48.0), (-52.0, -50.0), (-49.0, -49.5)]
    values = [sidebands[index] for index in order] + [(-80.0, -81.0)]
    printed = dict(spur_bench.figures(results(values)))
    assert printed["spur_dbc"] == -47.0
    assert printed["floor_margin_db"] == pytest.approx(30.0)
    assert printed["spur_dbc_floor"] == -80.0
    labels = [name.removeprefix("ripple_") for name in spur_bench.RUNS]
    assert printed[f"spur_dbc_{labels[order.index(1)]}"] == -50.0


def test_figures_scale_phase_and_am():
    values = {name: result(-60.0, -60.0, phase=-2e-3j, am=3e-4) for name in spur_bench.RUNS}
    printed = dict(spur_bench.figures(values))
    assert printed["phase_mrad_0p2v"] == pytest.approx(2.0)
    assert printed["am_ppm_1p0v"] == pytest.approx(300.0)
    # 2 mrad at 25 MHz is 50 kHz of deviation from 5 mV
    assert printed["fm_mhz_per_v_0p6v"] == pytest.approx(10.0)
    assert "fm_mhz_per_v_floor" not in printed


def test_figures_reject_missing_run():
    values = results([(-47.0, -48.0), (-50.0, -50.0), (-49.0, -49.5), (-80.0, -81.0)])
    del values["ripple_0p6v"]
    with pytest.raises(ValueError, match="ripple_0p6v"):
        spur_bench.figures(values)


def model_spurs(dbc):
    return {(spur_bench.CAP, tune, spur_bench.SOURCE_OHM): (value, 1e5) for tune, value in zip((0.2, 0.6, 1.0), dbc)}


@pytest.mark.parametrize("model, largest", [((-46.0, -50.5, -48.5), 1.0), ((-48.0, -50.5, -51.5), -2.5)],
                         ids=["model high", "model low"])
def test_comparison_keeps_the_sign_of_the_largest_error(model, largest):
    values = results([(-47.0, -48.0), (-50.0, -50.0), (-49.0, -49.5), (-80.0, -81.0)])
    printed = dict(spur_bench.comparison(values, model_spurs(model)))
    assert printed["model_spur_dbc_0p2v"] == model[0]
    assert printed["model_error_db_0p2v"] == pytest.approx(model[0] + 47.0)
    assert printed["model_error_db_1p0v"] == pytest.approx(model[2] + 49.0)
    assert printed["model_error_db"] == pytest.approx(largest)
    assert "model_error_db_floor" not in printed


def test_comparison_rejects_missing_point():
    values = results([(-47.0, -48.0), (-50.0, -50.0), (-49.0, -49.5), (-80.0, -81.0)])
    model = model_spurs((-46.0, -52.0, -50.0))
    del model[spur_bench.CAP, 0.6, spur_bench.SOURCE_OHM]
    with pytest.raises(ValueError, match="no spur at CAP 0, 0.6 V"):
        spur_bench.comparison(values, model)
    del values["ripple_1p0v"]
    with pytest.raises(ValueError, match="ripple_1p0v"):
        spur_bench.comparison(values, model_spurs((-46.0, -52.0, -50.0)))
