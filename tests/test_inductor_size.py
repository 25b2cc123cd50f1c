import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

from inductor_size import current_sheet_h, geometry, wheeler_h  # noqa: E402


def test_geometry_by_hand():
    average, fill = geometry(150, 2, 8, 2)
    assert average == pytest.approx(132e-6)
    assert fill == pytest.approx(36 / 264)


def test_two_turns_of_150_um_give_one_nanohenry():
    # 2.25 u0 4 (132 um) / (1 + 3.55 x 0.1364) = 1.006 nH
    assert wheeler_h(150, 2, 8, 2) == pytest.approx(1.006e-9, rel=2e-3)
    assert current_sheet_h(150, 2, 8, 2) == pytest.approx(1.004e-9, rel=2e-3)


def test_two_turns_of_250_um_give_two_nanohenry():
    assert wheeler_h(250, 2, 8, 2) == pytest.approx(2.057e-9, rel=2e-3)


def test_inductance_grows_with_diameter_and_turns():
    assert wheeler_h(200, 2, 8, 2) > wheeler_h(150, 2, 8, 2)
    assert wheeler_h(150, 3, 8, 2) > wheeler_h(150, 2, 8, 2)


@pytest.mark.parametrize("size", [(30, 2, 8, 2), (150, 0, 8, 2), (150, 2, -8, 2), (150, 2, 8, float("nan")), (150, 2, "8", 2)])
def test_impossible_spiral_fails(size):
    with pytest.raises(ValueError):
        wheeler_h(*size)
