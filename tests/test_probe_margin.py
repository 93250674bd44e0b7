import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "probe_margin.py"
spec = importlib.util.spec_from_file_location("probe_margin", SCRIPT)
probe_margin = importlib.util.module_from_spec(spec)
spec.loader.exec_module(probe_margin)


@pytest.mark.parametrize("cells, index", [([(10.0, 15.0), (8.0, 16.0)], 1), ([(8.0, 16.0), (10.0, 15.0)], 0)])
def test_margin_ratio_takes_the_largest_in_either_order(cells, index):
    assert probe_margin.margin_ratio(cells) == (2.0, index)


def test_margin_ratio_floor_is_inclusive():
    assert probe_margin.margin_ratio([(1.0, 9.99), (5.0, 10.0)]) == (2.0, 1)


def test_margin_ratio_of_a_zero_probe_is_infinite():
    assert probe_margin.margin_ratio([(0.0, 12.0)])[0] == float("inf")


@pytest.mark.parametrize("cells", [[], [(5.0, 9.99)], [(5.0, float("nan"))]])
def test_margin_ratio_without_a_cell_over_the_floor_fails(cells):
    with pytest.raises(probe_margin.StudyError, match="no ratio is measured"):
        probe_margin.margin_ratio(cells)


def test_study_spots_of_a_cell():
    spots = probe_margin.study_spots([0.1, 1.6], [0.01, 0.16], 0, 0, [0.25, 0.75])
    assert spots == [(0.2, 0.02), (0.2, 0.08), (0.8, 0.02), (0.8, 0.08)]
