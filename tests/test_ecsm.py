from pathlib import Path

import numpy as np
import pytest

from ivex import ecsm

CASES = Path(__file__).resolve().parent / "cases" / "ecsm"


# INTERPOLATION

# Slews 0.1, 0.2, 0.8 ns sit at 0, 1, 3 and loads 0.005, 0.02, 0.04 pF at 0, 2, 3
# in units of ln 2. Every log spacing h is then a whole number and ln 2 cancels
# from the Hermite terms h * d, so the working below needs no logarithms.
SLEWS = [0.1, 0.2, 0.8]
LOADS = [0.005, 0.02, 0.04]
TIMES = [  # [slew][load] = times of two fractions, ns
    [[0.10, 0.70], [0.14, 0.62], [0.20, 0.66]],
    [[0.12, 0.60], [0.18, 0.72], [0.23, 0.81]],
    [[0.30, 0.64], [0.40, 0.90], [0.46, 0.97]],
]

# Every target below lies a quarter of the way through its interval in log, where
# the Hermite basis is h00 = 27/32, h10 = 9/64, h01 = 5/32 and h11 = -3/64.
#
# Interior derivative (Fritsch-Butland), with w1 = 2 h_k + h_k-1 and w2 = h_k + 2 h_k-1:
#   d = (w1 + w2) / (w1 / m_k-1 + w2 / m_k), or 0 when the slopes differ in sign
#   slew axis (h 1, 2): w1 = 5, w2 = 4    load axis (h 2, 1): w1 = 4, w2 = 5
# End derivative, h0 next to the end and h1 beyond it:
#   d = ((2 h0 + h1) m0 - h0 m1) / (h0 + h1)
#   set to 0 when its sign differs from m0, and to 3 m0 when m0 and m1 differ
#   in sign and |d| > 3 |m0|


def test_interpolate_first_interval_of_both_axes():
    # slew 0.1 * 2^(1/4): a quarter through [0, 1], h = 1
    # load 0.005 * 2^(1/2): a quarter through [0, 2], h = 2
    #
    # along slew, for each load column
    #   fraction 0, load 0.005: 0.10, 0.12, 0.30, m 0.02, 0.09
    #     d0 = (4 * 0.02 - 0.09) / 3 = -0.003333333333, sign flips -> 0
    #     d1 = 9 / (5 / 0.02 + 4 / 0.09) = 0.03056603774
    #     27/32 * 0.10 + 5/32 * 0.12 + (9/64 * 0 - 3/64 * 0.03056603774) = 0.1016922170
    #   fraction 0, load 0.02: 0.14, 0.18, 0.40, m 0.04, 0.11
    #     d0 = (4 * 0.04 - 0.11) / 3 = 0.01666666667
    #     d1 = 9 / (5 / 0.04 + 4 / 0.11) = 0.05577464789
    #     27/32 * 0.14 + 5/32 * 0.18 + (9/64 * 0.01666666667 - 3/64 * 0.05577464789) = 0.1459793134
    #   fraction 0, load 0.04: 0.20, 0.23, 0.46, m 0.03, 0.115
    #     d0 = (4 * 0.03 - 0.115) / 3 = 0.001666666667
    #     d1 = 9 / (5 / 0.03 + 4 / 0.115) = 0.04467625899
    #     27/32 * 0.20 + 5/32 * 0.23 + (9/64 * 0.001666666667 - 3/64 * 0.04467625899) = 0.2028276754
    #   fraction 1, load 0.005: 0.70, 0.60, 0.64, m -0.1, 0.02
    #     d0 = (4 * -0.1 - 0.02) / 3 = -0.14
    #     d1 = 0, slopes differ in sign
    #     27/32 * 0.70 + 5/32 * 0.60 + (9/64 * -0.14 - 3/64 * 0) = 0.6646875
    #   fraction 1, load 0.02: 0.62, 0.72, 0.90, m 0.1, 0.09
    #     d0 = (4 * 0.1 - 0.09) / 3 = 0.1033333333
    #     d1 = 9 / (5 / 0.1 + 4 / 0.09) = 0.09529411765
    #     27/32 * 0.62 + 5/32 * 0.72 + (9/64 * 0.1033333333 - 3/64 * 0.09529411765) = 0.6456893382
    #   fraction 1, load 0.04: 0.66, 0.81, 0.97, m 0.15, 0.08
    #     d0 = (4 * 0.15 - 0.08) / 3 = 0.1733333333
    #     d1 = 9 / (5 / 0.15 + 4 / 0.08) = 0.108
    #     27/32 * 0.66 + 5/32 * 0.81 + (9/64 * 0.1733333333 - 3/64 * 0.108) = 0.70275
    #
    # along load
    #   fraction 0: 0.1016922170, 0.1459793134, 0.2028276754, m 0.0221435482, 0.05684836198
    #     d0 = (5 * 0.0221435482 - 2 * 0.05684836198) / 3 = -0.0009929943203, sign flips -> 0
    #     d1 = 9 / (4 / 0.0221435482 + 5 / 0.05684836198) = 0.03350797123
    #     27/32 * 0.1016922170 + 5/32 * 0.1459793134 + 2 * (9/64 * 0 - 3/64 * 0.03350797123) = 0.1054707035
    #   fraction 1: 0.6646875, 0.6456893382, 0.70275, m -0.009499080882, 0.05706066176
    #     d0 = (5 * -0.009499080882 - 2 * 0.05706066176) / 3 = -0.05387224265 -> 3 m0 = -0.02849724265
    #     d1 = 0, slopes differ in sign
    #     27/32 * 0.6646875 + 5/32 * 0.6456893382 + 2 * (9/64 * -0.02849724265 - 3/64 * 0) = 0.6537041877
    result = ecsm.interpolate(SLEWS, LOADS, TIMES, 0.1 * 2 ** 0.25, 0.005 * 2 ** 0.5)
    assert result == pytest.approx([0.105470703490326, 0.653704187729779], rel=1e-9)


def test_interpolate_last_interval_of_both_axes():
    # slew 0.2 * 2^(1/2): a quarter through [1, 3], h = 2
    # load 0.02 * 2^(1/4): a quarter through [2, 3], h = 1
    #
    # along slew, for each load column
    #   fraction 0, load 0.005: 0.10, 0.12, 0.30, m 0.02, 0.09
    #     d1 = 9 / (5 / 0.02 + 4 / 0.09) = 0.03056603774
    #     d2 = (5 * 0.09 - 2 * 0.02) / 3 = 0.1366666667
    #     27/32 * 0.12 + 5/32 * 0.30 + 2 * (9/64 * 0.03056603774 - 3/64 * 0.1366666667) = 0.1439091981
    #   fraction 0, load 0.02: 0.14, 0.18, 0.40, m 0.04, 0.11
    #     d1 = 9 / (5 / 0.04 + 4 / 0.11) = 0.05577464789
    #     d2 = (5 * 0.11 - 2 * 0.04) / 3 = 0.1566666667
    #     27/32 * 0.18 + 5/32 * 0.40 + 2 * (9/64 * 0.05577464789 - 3/64 * 0.1566666667) = 0.2153741197
    #   fraction 0, load 0.04: 0.20, 0.23, 0.46, m 0.03, 0.115
    #     d1 = 9 / (5 / 0.03 + 4 / 0.115) = 0.04467625899
    #     d2 = (5 * 0.115 - 2 * 0.03) / 3 = 0.1716666667
    #     27/32 * 0.23 + 5/32 * 0.46 + 2 * (9/64 * 0.04467625899 - 3/64 * 0.1716666667) = 0.2624089478
    #   fraction 1, load 0.005: 0.70, 0.60, 0.64, m -0.1, 0.02
    #     d1 = 0, slopes differ in sign
    #     d2 = (5 * 0.02 - 2 * -0.1) / 3 = 0.1 -> 3 m0 = 0.06
    #     27/32 * 0.60 + 5/32 * 0.64 + 2 * (9/64 * 0 - 3/64 * 0.06) = 0.600625
    #   fraction 1, load 0.02: 0.62, 0.72, 0.90, m 0.1, 0.09
    #     d1 = 9 / (5 / 0.1 + 4 / 0.09) = 0.09529411765
    #     d2 = (5 * 0.09 - 2 * 0.1) / 3 = 0.08333333333
    #     27/32 * 0.72 + 5/32 * 0.90 + 2 * (9/64 * 0.09529411765 - 3/64 * 0.08333333333) = 0.7671139706
    #   fraction 1, load 0.04: 0.66, 0.81, 0.97, m 0.15, 0.08
    #     d1 = 9 / (5 / 0.15 + 4 / 0.08) = 0.108
    #     d2 = (5 * 0.08 - 2 * 0.15) / 3 = 0.03333333333
    #     27/32 * 0.81 + 5/32 * 0.97 + 2 * (9/64 * 0.108 - 3/64 * 0.03333333333) = 0.86225
    #
    # along load
    #   fraction 0: 0.1439091981, 0.2153741197, 0.2624089478, m 0.0357324608, 0.04703482812
    #     d1 = 9 / (4 / 0.0357324608 + 5 / 0.04703482812) = 0.04123763552
    #     d2 = (4 * 0.04703482812 - 0.0357324608) / 3 = 0.0508022839
    #     27/32 * 0.2153741197 + 5/32 * 0.2624089478 + (9/64 * 0.04123763552 - 3/64 * 0.0508022839) = 0.2261409971
    #   fraction 1: 0.600625, 0.7671139706, 0.86225, m 0.08324448529, 0.09513602941
    #     d1 = 9 / (4 / 0.08324448529 + 5 / 0.09513602941) = 0.08945650233
    #     d2 = (4 * 0.09513602941 - 0.08324448529) / 3 = 0.09909987745
    #     27/32 * 0.7671139706 + 5/32 * 0.86225 + (9/64 * 0.08945650233 - 3/64 * 0.09909987745) = 0.7899134891
    result = ecsm.interpolate(SLEWS, LOADS, TIMES, 0.2 * 2 ** 0.5, 0.02 * 2 ** 0.25)
    assert result == pytest.approx([0.22614099705024, 0.789913489068721], rel=1e-9)


def test_interpolate_on_every_grid_point():
    for row, slew in enumerate(SLEWS):
        for column, load in enumerate(LOADS):
            result = ecsm.interpolate(SLEWS, LOADS, TIMES, slew, load)
            assert result == pytest.approx(TIMES[row][column], rel=1e-12)


def test_two_point_axes_are_linear_in_log():
    # slew 0.2 is half way through 0.1 to 0.4 in log, load 0.01 * 4^(1/4) a quarter
    #   fraction 0: load 0.01 (1.0 + 3.0) / 2 = 2.0, load 0.04 (2.0 + 5.0) / 2 = 3.5
    #               2.0 + 0.25 * (3.5 - 2.0) = 2.375
    #   fraction 1: load 0.01 (4.0 + 7.0) / 2 = 5.5, load 0.04 (6.0 + 9.0) / 2 = 7.5
    #               5.5 + 0.25 * (7.5 - 5.5) = 6.0
    times = [[[1.0, 4.0], [2.0, 6.0]],
             [[3.0, 7.0], [5.0, 9.0]]]
    result = ecsm.interpolate([0.1, 0.4], [0.01, 0.04], times, 0.2, 0.01 * 4 ** 0.25)
    assert result == pytest.approx([2.375, 6.0], rel=1e-12)


def test_target_a_hair_outside_is_pulled_onto_the_edge():
    result = ecsm.interpolate(SLEWS, LOADS, TIMES, 0.8 * (1 + 1e-10), 0.005 * (1 - 1e-10))
    assert result == pytest.approx(TIMES[2][0], rel=1e-12)


@pytest.mark.parametrize("slew, load, message", [
    (0.9, 0.01, "slew 0.9 ns lies outside the grid, 0.1 to 0.8 ns"),
    (0.09, 0.01, "slew 0.09 ns lies outside the grid, 0.1 to 0.8 ns"),
    (0.4, 0.05, "load 0.05 pF lies outside the grid, 0.005 to 0.04 pF"),
    (0.4, 0.004, "load 0.004 pF lies outside the grid, 0.005 to 0.04 pF"),
])
def test_target_outside_the_grid(slew, load, message):
    with pytest.raises(ecsm.EcsmError, match=message):
        ecsm.interpolate(SLEWS, LOADS, TIMES, slew, load)


def test_table_that_does_not_fit_the_axes():
    transposed = np.transpose(np.asarray(TIMES)[:, :2], (1, 0, 2))
    with pytest.raises(ecsm.EcsmError, match=r"shape \(2, 3, 2\) does not fit a 3 x 2 grid"):
        ecsm.interpolate(SLEWS, LOADS[:2], transposed, 0.4, 0.01)
    with pytest.raises(ecsm.EcsmError, match="does not fit"):
        ecsm.interpolate(SLEWS, LOADS, np.asarray(TIMES)[:, :, 0], 0.4, 0.01)


def test_table_holding_nan():
    times = np.array(TIMES)
    times[1, 2, 0] = np.nan
    with pytest.raises(ecsm.EcsmError, match="NaN"):
        ecsm.interpolate(SLEWS, LOADS, times, 0.4, 0.01)


@pytest.mark.parametrize("slews", [[0.1, 0.2, 0.2], [0.1, 0.8, 0.2]])
def test_axis_not_increasing(slews):
    with pytest.raises(ecsm.EcsmError, match="slew index is not strictly increasing"):
        ecsm.interpolate(slews, LOADS, TIMES, 0.15, 0.01)
    with pytest.raises(ecsm.EcsmError, match="load index is not strictly increasing"):
        ecsm.interpolate(LOADS, slews, TIMES, 0.01, 0.15)


def test_interpolated_times_that_cross():
    # Both fractions increase at every grid point, but fraction 0 rises early and
    # fraction 1 late along slew, so their curves cross inside the first interval.
    by_slew = [[0.10, 0.11], [0.50, 0.51], [0.51, 0.90]]
    times = [[row, row] for row in by_slew]
    with pytest.raises(ecsm.EcsmError, match="not increasing in time at point 2"):
        ecsm.interpolate(SLEWS, [0.01, 0.02], times, 0.1 * 2 ** 0.5, 0.01)


# CHECK POINTS

def test_check_cells_of_a_seven_by_seven_grid():
    assert ecsm.check_cells(7, 7) == [(a, b) for a in range(6) for b in range(6)]


def test_check_cells_of_small_grids():
    assert ecsm.check_cells(3, 3) == [(0, 0), (0, 1), (1, 0), (1, 1)]
    assert ecsm.check_cells(2, 2) == [(0, 0)]
    assert ecsm.check_cells(3, 2) == [(0, 0), (1, 0)]


def test_check_points_sit_one_third_through_their_cells():
    slews = [0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.0]
    loads = [0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1]
    points = ecsm.check_points(slews, loads)

    assert [(point.slew_interval, point.load_interval) for point in points] == ecsm.check_cells(7, 7)
    for point in points:
        a, b = point.slew_interval, point.load_interval
        assert point.slew_ns == pytest.approx(slews[a] * (slews[a + 1] / slews[a]) ** (1 / 3), rel=1e-5)
        assert point.load_pf == pytest.approx(loads[b] * (loads[b + 1] / loads[b]) ** (1 / 3), rel=1e-5)

    # 0.01 * 2^(1/3) = 0.01259921, 0.5 * 2^(1/3) = 0.6299605
    assert (points[0].slew_ns, points[0].load_pf) == (0.0125992, 0.00125992)
    assert (points[-1].slew_ns, points[-1].load_pf) == (0.629961, 0.0629961)


def test_check_points_of_a_three_by_three_grid():
    points = ecsm.check_points([0.1, 0.8, 6.4], [0.01, 0.08, 0.64])
    assert [(point.slew_ns, point.load_pf) for point in points] == [
        (0.2, 0.02), (0.2, 0.16), (1.6, 0.02), (1.6, 0.16)]


# PLACEMENT

GRID_SLEWS = [0.1, 0.2, 0.4]
GRID_LOADS = [0.01, 0.02, 0.04]


@pytest.mark.parametrize("ratio, faults", [(1.0099, 1), (1.0101, 0), (0.9901, 1), (0.9899, 0)])
def test_slew_clearance(ratio, faults):
    point = ecsm.CheckPoint(0.2 * ratio, 0.014, 1, 0)
    found = ecsm.placement_faults([point], GRID_SLEWS, GRID_LOADS)
    assert len(found) == faults
    assert all("grid slew 0.2 ns" in fault for fault in found)
    assert ecsm.too_close(0.2 * ratio, GRID_SLEWS) == [0.2] * faults


@pytest.mark.parametrize("ratio, faults", [(1.0099, 1), (1.0101, 0), (0.9901, 1), (0.9899, 0)])
def test_load_clearance(ratio, faults):
    point = ecsm.CheckPoint(0.14, 0.02 * ratio, 0, 1)
    found = ecsm.placement_faults([point], GRID_SLEWS, GRID_LOADS)
    assert len(found) == faults
    assert all("grid load 0.02 pF" in fault for fault in found)
    assert ecsm.too_close(0.02 * ratio, GRID_LOADS) == [0.02] * faults


# PROBES

def test_probes_never_fall_on_a_check_point():
    slews = [0.1, 0.4, 1.6]
    loads = [0.01, 0.04, 0.16]
    point = ecsm.check_points(slews, loads)[0]
    assert (point.slew_ns, point.load_pf) == (0.15874, 0.015874)  # 0.1 * 4^(1/3)
    assert ecsm.probe_spot(slews, loads, 0, 0) == (0.2, 0.02)

    # midpoints of midpoints are dyadic positions, which never reach one third
    for _ in range(8):
        a, b = ecsm.enclosing(slews, point.slew_ns), ecsm.enclosing(loads, point.load_pf)
        slew, load = ecsm.probe_spot(slews, loads, a, b)
        assert slew != point.slew_ns and load != point.load_pf
        assert slews[a] < slew < slews[a + 1] and loads[b] < load < loads[b + 1]
        slews, loads = sorted(slews + [slew]), sorted(loads + [load])


# PLAYBACK ERROR

TIME = [0.0, 1e-9, 2e-9]
VOUT = [0.0, 0.9, 1.8]


def test_waveform_error_is_transistor_minus_model():
    # vout at 0.5 ns and 1.5 ns is 0.45 V and 1.35 V
    error = ecsm.waveform_error(TIME, VOUT, [0.5e-9, 1.5e-9], [0.40, 1.40])
    assert error == pytest.approx([0.05, -0.05], rel=1e-9)


def test_model_times_before_the_simulation():
    with pytest.raises(ecsm.EcsmError, match="before the simulated 0 s"):
        ecsm.waveform_error(TIME, VOUT, [-1e-12, 1e-9], [0.5, 1.0])


def test_model_times_after_the_simulation_see_the_last_sample():
    error = ecsm.waveform_error(TIME, VOUT, [1e-9, 3e-9], [0.5, 1.0])
    assert error == pytest.approx([0.4, 0.8], rel=1e-9)


def test_voltages_of_each_edge():
    assert ecsm.voltages([0.01, 0.5, 0.99], 1.8, "rise") == pytest.approx([0.018, 0.9, 1.782], rel=1e-12)
    assert ecsm.voltages([0.01, 0.5, 0.99], 1.8, "fall") == pytest.approx([1.782, 0.9, 0.018], rel=1e-12)


# READING THE LIBERTY

def test_read_liberty_returns_the_numbers_in_the_text():
    pins = ecsm.read_liberty(CASES / "good.lib")
    assert list(pins) == ["Y"]
    assert sorted(pins["Y"]) == ["fall", "rise"]

    # group n holds first + n + k * step at fraction k
    for edge, first, step in (("rise", 1.0, 1 / 16), ("fall", 0.5, 1 / 32)):
        waveforms = pins["Y"][edge]
        assert waveforms.slews_ns.tolist() == [0.01, 0.05, 0.2]
        assert waveforms.loads_pf.tolist() == [0.002, 0.01]
        assert waveforms.fractions == ecsm.FRACTIONS
        assert waveforms.times_ns.shape == (3, 2, 13)
        for number in range(6):
            expected = [first + number + k * step for k in range(13)]
            assert waveforms.times_ns[number // 2, number % 2].tolist() == expected


def test_read_liberty_numbers_groups_row_major():
    rise = ecsm.read_liberty(CASES / "good.lib")["Y"]["rise"]
    assert rise.times_ns[:, :, 0].tolist() == [[1.0, 2.0], [3.0, 4.0], [5.0, 6.0]]
    assert rise.at(0.05, 0.01)[0] == pytest.approx(4.0, rel=1e-12)


@pytest.mark.parametrize("name, message", [
    ("missing_group.lib", "3 ecsm_waveform groups for a 2 x 2 grid"),
    ("repeated_number.lib", r"ecsm_waveform \(1\): number out of range 0 to 3 or repeated"),
    ("number_out_of_range.lib", r"ecsm_waveform \(4\): number out of range 0 to 3"),
    ("wrong_fractions.lib", r"ecsm_waveform \(2\): index_1 .* is not the swing fractions"),
    ("times_not_increasing.lib", r"ecsm_waveform \(2\): times are not increasing"),
    ("values_wrong_length.lib", r"ecsm_waveform \(2\): 12 times for 13 fractions"),
    ("unparsable.lib", "liberty-parser can't read it"),
    ("absent.lib", "cannot read"),
    ("no_waveforms.lib", "no ecsm_waveform groups"),
])
def test_read_liberty_refuses_garbled_input(name, message):
    with pytest.raises(ecsm.EcsmError, match=message):
        ecsm.read_liberty(CASES / name)
