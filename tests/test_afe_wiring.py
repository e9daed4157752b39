"""Known answers of the route length estimate between the AFE blocks."""
from pathlib import Path

import pytest
from modules import load

pytest.importorskip("klayout.db")

ROOT = Path(__file__).resolve().parents[1]

afe = load("afe_wiring", ROOT / "layout" / "afe_wiring.py")


def test_two_points_are_their_manhattan_distance():
    assert afe.spanning_length([(0.0, 0.0), (3.0, 4.0)]) == pytest.approx(7.0)
    assert afe.spanning_length([(-109.2, 702.0), (50.0, 702.0)]) == pytest.approx(159.2)


def test_collinear_points_span_their_ends():
    # the middle point is listed last and still splits the run
    assert afe.spanning_length([(0.0, 0.0), (10.0, 0.0), (4.0, 0.0)]) == pytest.approx(10.0)


@pytest.mark.parametrize("points", [
    [(0.0, 0.0), (10.0, 10.0), (10.0, 0.0)],
    [(10.0, 10.0), (0.0, 0.0), (10.0, 0.0)],
    [(10.0, 0.0), (0.0, 0.0), (10.0, 10.0)],
])
def test_l_shape_joins_at_its_corner(points):
    assert afe.spanning_length(points) == pytest.approx(20.0)


def test_one_point_has_no_route():
    assert afe.spanning_length([(5.0, 5.0)]) == 0.0
