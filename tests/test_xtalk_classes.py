import pytest

from ivex.xtalk import study
from ivex.xtalk.reference import Case

SAMPLE = [("out0", "out1"), ("out2", "out0")]


def row(ngspice, model, pair=("out0", "out1"), edge="rise", length=200.0):
    return study.RampRow(pair=pair, case=Case(length, 0.1, edge), ngspice=ngspice, measured_tr_s=1e-10, parts=None,
                         model=model, known=model)


def full(*rows):
    """The given rows and one passing row of every other aggressor port and edge of SAMPLE."""
    filler = [row(0.3, 0.3, pair, edge) for pair in SAMPLE for edge in ("rise", "fall")]
    return list(rows) + filler


# CLASS BOUNDARY

def test_finding_39_point_is_judged_in_points_of_vdd():
    # 0.15 x 0.1331 = 0.019965, below 0.02, so the point is judged on 2 points of VDD and just holds
    point = row(0.1331, 0.1531)
    assert not point.relative_class
    assert point.passes
    figures = study.class_figures(full(point), SAMPLE)
    assert figures.abs_worst is point and point not in figures.misses


def test_point_just_above_the_boundary_is_judged_by_15_pct():
    # 0.15 x 0.13334 = 0.020001
    inside, outside = row(0.13334, 0.1533), row(0.13334, 0.1534)
    assert inside.relative_class and outside.relative_class
    assert inside.passes and not outside.passes
    figures = study.class_figures(full(inside, outside), SAMPLE)
    assert figures.rel_worst is outside and list(figures.misses) == [outside]


@pytest.mark.parametrize("model, passes", [(0.23, True), (0.23001, False), (0.17, True), (0.16999, False)])
def test_relative_bound_on_both_sides(model, passes):
    assert row(0.2, model).passes is passes


@pytest.mark.parametrize("model, passes", [(0.12, True), (0.12001, False), (0.08, True), (0.07999, False)])
def test_absolute_bound_on_both_sides(model, passes):
    assert row(0.1, model).passes is passes


# WORST OF EACH CLASS

@pytest.mark.parametrize("order", [1, -1])
def test_worst_relative_error_whatever_the_order(order):
    small, large, negative = row(0.3, 0.33), row(0.3, 0.36), row(0.3, 0.23)
    rows = [small, large, negative][::order]
    assert study.class_figures(full(*rows), SAMPLE).rel_worst is negative


@pytest.mark.parametrize("order", [1, -1])
def test_worst_absolute_error_whatever_the_order(order):
    small, large, negative = row(0.05, 0.06), row(0.05, 0.065), row(0.1, 0.083)
    rows = [small, large, negative][::order]
    assert study.class_figures(full(*rows), SAMPLE).abs_worst is negative


def test_misses_are_every_point_outside_its_bound():
    outside = [row(0.3, 0.36), row(0.05, 0.08, edge="fall")]
    inside = [row(0.3, 0.32), row(0.05, 0.06)]
    figures = study.class_figures(full(*outside, *inside), SAMPLE)
    assert list(figures.misses) == outside


# JUDGED POINTS

def test_aggressor_edge_with_no_judged_point_fails():
    rows = [point for point in full() if not (point.pair[1] == "out0" and point.case.edge == "fall")]
    with pytest.raises(study.StudyError, match="no judged point: out0 fall"):
        study.class_figures(rows, SAMPLE)


def test_every_aggressor_edge_judged_passes():
    figures = study.class_figures(full(), SAMPLE)
    assert figures.judged == {("out1", "rise"): 1, ("out1", "fall"): 1, ("out0", "rise"): 1, ("out0", "fall"): 1}


def test_no_points_fail():
    with pytest.raises(study.StudyError, match="no points"):
        study.class_figures([], SAMPLE)


@pytest.mark.parametrize("ngspice, model", [(float("nan"), 0.2), (-0.1, 0.2), (0.2, float("inf"))])
def test_garbled_vmax_fails(ngspice, model):
    with pytest.raises(study.StudyError):
        study.class_figures(full(row(ngspice, model)), SAMPLE)
