import math

import numpy as np
import pytest

from ivex.measure import (
    MeasureError,
    charge,
    delay,
    dip_overshoot,
    feedthrough_glitch,
    first_crossing,
    fraction_times,
    input_capacitance,
    slew,
)

VDD = 1.8
NS = 1e-9


def same(value):
    return pytest.approx(value, rel=1e-12, abs=0.0)


def pwl(t, corners_ns, volts):
    return np.interp(t, np.asarray(corners_ns) * NS, volts)


def edge(t, corners_ns, travel, rising):
    """Waveform and swing of a rise from 0 V or a fall from VDD, corners given as travel in V."""
    v = pwl(t, corners_ns, travel)
    return (v, 0.0, VDD) if rising else (VDD - v, VDD, 0.0)


# 0.1 ns grid over 10 ns, every corner below lies on a sample
@pytest.fixture
def t():
    return np.linspace(0.0, 10.0 * NS, 101)


# STRAIGHT RAMP

# Rise from 0 V at 2 ns to 1.8 V at 7 ns, so 0.36 V/ns:
#   0.9 V at 2 + 0.9/0.36 = 4.5 ns
#   20 % (0.36 V) at 3 ns, 80 % (1.44 V) at 6 ns, slew 3 ns
#   10 % (0.18 V) at 2.5 ns, 90 % (1.62 V) at 6.5 ns, slew 4 ns

def test_ramp_crossing_and_slew(t):
    v = pwl(t, [0, 2, 7, 10], [0, 0, VDD, VDD])
    assert first_crossing(t, v, 0.9, rising=True) == same(4.5 * NS)
    assert slew(t, v, VDD, rising=True) == same(3.0 * NS)
    assert slew(t, v, VDD, rising=True, lower_pct=10, upper_pct=90) == same(4.0 * NS)


def test_ramp_between_samples():
    # Two samples only: 0 V at 1 ns, 1.8 V at 3 ns, 0.9 V/ns, 0.45 V at 1.5 ns
    t = np.array([1.0, 3.0]) * NS
    v = np.array([0.0, VDD])
    assert first_crossing(t, v, 0.45, rising=True) == same(1.5 * NS)


def test_no_crossing_names_level_and_direction(t):
    v = pwl(t, [0, 2, 7, 10], [0, 0, VDD, VDD])
    with pytest.raises(MeasureError, match=r"no falling crossing of 0\.9 V"):
        first_crossing(t, v, 0.9, rising=False)
    with pytest.raises(MeasureError, match=r"no rising crossing of 2 V"):
        first_crossing(t, v, 2.0, rising=True)


# Input falls 1.8 V to 0 V over 1..3 ns (50 % at 2 ns); output rises over
# 2.5..6.5 ns (50 % at 4.5 ns, 20 % at 3.3 ns), delay 2.5 ns at 50 %.
# The reverse pair has the same corners with the senses swapped.

def test_delay_input_falling_output_rising(t):
    vin = pwl(t, [0, 1, 3, 10], [VDD, VDD, 0, 0])
    vout = pwl(t, [0, 2.5, 6.5, 10], [0, 0, VDD, VDD])
    assert delay(t, vin, vout, VDD, in_rising=False, out_rising=True) == same(2.5 * NS)
    assert delay(t, vin, vout, VDD, False, True, out_pct=20.0) == same(1.3 * NS)


def test_delay_input_rising_output_falling(t):
    vin = pwl(t, [0, 1, 3, 10], [0, 0, VDD, VDD])
    vout = pwl(t, [0, 2.5, 6.5, 10], [VDD, VDD, 0, 0])
    assert delay(t, vin, vout, VDD, in_rising=True, out_rising=False) == same(2.5 * NS)
    # falling output passes 20 % (0.36 V) at 2.5 + 0.8 * 4 = 5.7 ns
    assert delay(t, vin, vout, VDD, True, False, out_pct=20.0) == same(3.7 * NS)


def test_delay_below_half_skips_the_glitch(t):
    # the output jumps to 25 % at 1.5 ns and falls back to -5 % at 2 ns before its main rise
    # over 2.5..6.5 ns, so 20 % is passed on the main edge at 2.5 + 0.2 * 4 = 3.3 ns
    vin = pwl(t, [0, 1, 3, 10], [VDD, VDD, 0, 0])
    vout = pwl(t, [0, 1, 1.5, 2, 2.5, 6.5, 10], [0, 0, 0.25 * VDD, -0.05 * VDD, 0, VDD, VDD])
    assert delay(t, vin, vout, VDD, False, True, out_pct=20.0) == same(1.3 * NS)
    assert delay(t, vin, vout, VDD, False, True) == same(2.5 * NS)


def test_delay_wrong_sense_fails(t):
    vin = pwl(t, [0, 1, 3, 10], [0, 0, VDD, VDD])
    vout = pwl(t, [0, 2.5, 6.5, 10], [VDD, VDD, 0, 0])
    with pytest.raises(MeasureError, match="input: no falling crossing"):
        delay(t, vin, vout, VDD, in_rising=False, out_rising=False)
    with pytest.raises(MeasureError, match="output: 50 %: no rising crossing"):
        delay(t, vin, vout, VDD, in_rising=True, out_rising=True)


def test_delay_percent_limits(t):
    vin = pwl(t, [0, 1, 3, 10], [0, 0, VDD, VDD])
    vout = pwl(t, [0, 2.5, 6.5, 10], [VDD, VDD, 0, 0])
    for bad in (0.0, 100.0, -5.0, float("nan")):
        with pytest.raises(MeasureError, match="in_pct"):
            delay(t, vin, vout, VDD, True, False, in_pct=bad)


# RC EXPONENTIAL

# v = VDD (1 - exp(-t/RC)) reaches fraction f at -RC ln(1 - f), so the
# 20-80 % slew is RC (ln 5 - ln 1.25) = RC ln 4. A 1 ps step keeps the
# chord error near 1e-16 s per crossing.

def test_rc_rise_slew():
    rc = 1.0 * NS
    t = np.linspace(0.0, 10.0 * NS, 10001)
    v = VDD * (1.0 - np.exp(-t / rc))
    assert slew(t, v, VDD, rising=True) == pytest.approx(rc * math.log(4.0), rel=1e-6, abs=0)


def test_rc_fall_slew():
    rc = 1.0 * NS
    t = np.linspace(0.0, 10.0 * NS, 10001)
    v = VDD * np.exp(-t / rc)
    assert slew(t, v, VDD, rising=False) == pytest.approx(rc * math.log(4.0), rel=1e-6, abs=0)


# FALLING EDGE

# 1.8 V at 1 ns down to 0 V at 6 ns, 0.36 V/ns:
#   80 % (1.44 V) at 2 ns, 20 % (0.36 V) at 5 ns, slew 3 ns
#   share 0.2 of the fall is 1.44 V (2 ns), share 0.8 is 0.36 V (5 ns)

def test_fall_slew_runs_from_80_to_20(t):
    v = pwl(t, [0, 1, 6, 10], [VDD, VDD, 0, 0])
    assert slew(t, v, VDD, rising=False) == same(3.0 * NS)
    times = fraction_times(t, v, VDD, 0.0, [0.2, 0.8])
    assert times[0] == same(2.0 * NS)
    assert times[1] == same(5.0 * NS)


def test_fall_slew_with_rise_sense_fails(t):
    v = pwl(t, [0, 1, 6, 10], [VDD, VDD, 0, 0])
    with pytest.raises(MeasureError, match="no rising crossing"):
        slew(t, v, VDD, rising=True)


def test_slew_percent_order(t):
    v = pwl(t, [0, 2, 7, 10], [0, 0, VDD, VDD])
    with pytest.raises(MeasureError, match="lower_pct"):
        slew(t, v, VDD, True, lower_pct=80.0, upper_pct=20.0)
    with pytest.raises(MeasureError, match="lower_pct"):
        slew(t, v, VDD, True, lower_pct=50.0, upper_pct=50.0)


# DIP AND OVERSHOOT

# Rise preceded by a -78 mV dip at 1.5 ns, then 0 V at 2 ns to 1.8 V at 7 ns:
#   10 % at 2.5 ns, 50 % at 4.5 ns, 90 % at 6.5 ns

def test_rise_after_dip(t):
    v = pwl(t, [0, 1, 1.5, 2, 7, 10], [0, 0, -0.078, 0, VDD, VDD])
    times = fraction_times(t, v, 0.0, VDD, [0.1, 0.5, 0.9])
    assert times == pytest.approx(np.array([2.5, 4.5, 6.5]) * NS, rel=1e-12, abs=0.0)
    dip, overshoot = dip_overshoot(t, v, 0.0, VDD)
    assert dip == pytest.approx(0.078, abs=1e-15)
    assert overshoot == 0.0


def test_rise_with_overshoot(t):
    v = pwl(t, [0, 2, 6, 7, 10], [0, 0, 1.9, VDD, VDD])
    dip, overshoot = dip_overshoot(t, v, 0.0, VDD)
    assert dip == 0.0
    assert overshoot == pytest.approx(0.1, abs=1e-12)


def test_fall_with_bump_and_undershoot(t):
    # fall from 1.8 V: +50 mV bump before it, -120 mV undershoot after it
    v = pwl(t, [0, 1, 2, 6, 7, 10], [VDD, 1.85, VDD, -0.12, 0, 0])
    dip, overshoot = dip_overshoot(t, v, VDD, 0.0)
    assert dip == pytest.approx(0.05, abs=1e-12)
    assert overshoot == pytest.approx(0.12, abs=1e-12)


@pytest.mark.parametrize("first, second", [(-0.030, -0.078), (-0.078, -0.030)])
def test_largest_dip_wins_in_either_order(t, first, second):
    v = pwl(t, [0, 1, 1.5, 2, 2.5, 3, 7, 10], [0, first, 0, second, 0, 0, VDD, VDD])
    dip, _ = dip_overshoot(t, v, 0.0, VDD)
    assert dip == pytest.approx(0.078, abs=1e-15)


@pytest.mark.parametrize("first, second", [(1.83, 1.91), (1.91, 1.83)])
def test_largest_overshoot_wins_in_either_order(t, first, second):
    v = pwl(t, [0, 2, 6, 7, 8, 9, 10], [0, 0, first, VDD, second, VDD, VDD])
    _, overshoot = dip_overshoot(t, v, 0.0, VDD)
    assert overshoot == pytest.approx(0.11, abs=1e-12)


def test_dip_overshoot_needs_a_swing(t):
    v = pwl(t, [0, 10], [VDD, VDD])
    with pytest.raises(MeasureError, match="no swing"):
        dip_overshoot(t, v, VDD, VDD)


# FRACTION LIMITS

def test_stalls_at_0_985_misses_0_99(t):
    v = pwl(t, [0, 2, 7, 10], [0, 0, 0.985 * VDD, 0.985 * VDD])
    with pytest.raises(MeasureError, match="fraction 0.99"):
        fraction_times(t, v, 0.0, VDD, [0.1, 0.5, 0.9, 0.99])


def test_reaches_0_991_passes(t):
    top = 0.991 * VDD
    v = pwl(t, [0, 2, 7, 10], [0, 0, top, top])
    times = fraction_times(t, v, 0.0, VDD, [0.1, 0.5, 0.9, 0.99])
    assert np.all(np.diff(times) > 0.0)
    # 0.99 of the swing is 0.99/0.991 of the ramp: 2 + 5 * 0.99/0.991 ns
    assert times[-1] == pytest.approx((2.0 + 5.0 * 0.99 / 0.991) * NS, rel=1e-12, abs=0.0)


def test_fall_stalls_short_of_0_99(t):
    bottom = VDD - 0.985 * VDD
    v = pwl(t, [0, 2, 7, 10], [VDD, VDD, bottom, bottom])
    with pytest.raises(MeasureError, match="fraction 0.99"):
        fraction_times(t, v, VDD, 0.0, [0.5, 0.99])


@pytest.mark.parametrize(
    "fractions, message",
    [
        ([0.5, 0.2], "not strictly increasing"),
        ([0.2, 0.2], "not strictly increasing"),
        ([0.0, 0.5], r"inside \(0, 1\)"),
        ([0.5, 1.0], r"inside \(0, 1\)"),
        ([], "non-empty"),
        ([0.2, float("nan")], "NaN"),
    ],
)
def test_bad_fractions_fail(t, fractions, message):
    v = pwl(t, [0, 2, 7, 10], [0, 0, VDD, VDD])
    with pytest.raises(MeasureError, match=message):
        fraction_times(t, v, 0.0, VDD, fractions)


def test_start_past_the_level_fails():
    # Starts at 0.81 V (45 %), rises through 0.9 V (50 %) at 1/3 ns, falls to
    # 0.54 V, and only then rises through 0.72 V (40 %) at 2 + 0.18/0.54 ns.
    # 40 % has no crossing before t50, so it fails rather than time the later one.
    t = np.array([0.0, 1.0, 2.0, 3.0, 6.0]) * NS
    v = np.array([0.81, 1.08, 0.54, 1.08, VDD])
    with pytest.raises(MeasureError, match=r"fraction 0\.4: no rising crossing of 0\.72 V before the 50 %"):
        fraction_times(t, v, 0.0, VDD, [0.4, 0.5])


def test_times_tied_by_rounding_fail():
    # One ulp from 1 ns to the next sample: 20 % and 30 % both round to 1 ns.
    t = np.array([0.0, NS, np.nextafter(NS, 1.0)])
    v = np.array([0.0, 0.0, VDD])
    with pytest.raises(MeasureError, match=r"out of order: 0\.2 at 1e-09 s vs 0\.3 at 1e-09 s"):
        fraction_times(t, v, 0.0, VDD, [0.2, 0.3, 0.5])
    with pytest.raises(MeasureError, match="rise crosses 30 % and 20 % out of order"):
        slew(t, v, VDD, True, lower_pct=20.0, upper_pct=30.0)


def test_fraction_times_need_a_swing(t):
    v = pwl(t, [0, 10], [0, 0])
    with pytest.raises(MeasureError, match="no swing"):
        fraction_times(t, v, 0.0, 0.0, [0.5])


# FEEDTHROUGH GLITCH

FRACTIONS = [0.01, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.99]

# Travel from the start level: 0 V until 0.5 ns, +0.108 V (6 %) at 1 ns,
# -0.072 V at 1.5 ns, back to 0 V at 2 ns, then the main edge of 0.36 V/ns
# to the full swing at 7 ns.
#   main edge passes fraction f at 2 + 5 f ns: 1 % at 2.05 ns, 5 % at 2.25 ns
#   glitch passes 1 % at 0.5 + 0.018/0.216 = 0.58333 ns, 5 % at 0.5 + 0.09/0.216 = 0.91667 ns
#   glitch 0.108 V

GLITCH_CORNERS = [0, 0.5, 1.0, 1.5, 2.0, 7.0, 10]


@pytest.mark.parametrize("rising", [True, False])
def test_glitch_before_the_dip_is_skipped(t, rising):
    v, start, end = edge(t, GLITCH_CORNERS, [0, 0, 0.108, -0.072, 0, VDD, VDD], rising)
    times = fraction_times(t, v, start, end, FRACTIONS)
    assert times == pytest.approx((2.0 + 5.0 * np.array(FRACTIONS)) * NS, rel=1e-12, abs=0.0)
    assert feedthrough_glitch(t, v, start, end) == pytest.approx(0.108, abs=1e-12)

    first = [first_crossing(t, v, start + f * (end - start), rising) for f in (0.01, 0.05)]
    assert first == pytest.approx(np.array([0.5 + 0.018 / 0.216, 0.5 + 0.09 / 0.216]) * NS, rel=1e-12, abs=0)


# Glitch peak just above and just below the 1 % level (18 mV), same dip and
# main edge as above: 1 % is at 2.05 ns either way. Only the higher peak
# makes the first crossing differ, at 0.5 + 0.018/0.0362 = 0.99724 ns.

@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("peak", [0.0181, 0.0179])
def test_glitch_just_past_the_level(t, rising, peak):
    v, start, end = edge(t, GLITCH_CORNERS, [0, 0, peak, -0.072, 0, VDD, VDD], rising)
    level = start + 0.01 * (end - start)
    assert fraction_times(t, v, start, end, [0.01])[0] == same(2.05 * NS)
    assert feedthrough_glitch(t, v, start, end) == pytest.approx(peak, abs=1e-12)
    if peak > 0.018:
        assert first_crossing(t, v, level, rising) == same((0.5 + 0.018 / 0.0362) * NS)
    else:
        assert first_crossing(t, v, level, rising) == same(2.05 * NS)


# Main edge 0.36 V/ns from 2 ns reaches the swing at 7 ns, rings back to
# 0.3 V short of it at 8 ns and returns at 9 ns. 90 % (0.18 V short) is
# passed at 6.5 ns, again backwards at 7.6 ns and forwards at 8.4 ns.

@pytest.mark.parametrize("rising", [True, False])
def test_ringing_after_t50_keeps_first_crossing(t, rising):
    v, start, end = edge(t, [0, 2, 7, 8, 9, 10], [0, 0, VDD, 1.5, VDD, VDD], rising)
    times = fraction_times(t, v, start, end, [0.5, 0.9, 0.95])
    assert times == pytest.approx(np.array([4.5, 6.5, 6.75]) * NS, rel=1e-12, abs=0.0)


@pytest.mark.parametrize("rising", [True, False])
def test_start_past_1_percent_fails(t, rising):
    # Starts 36 mV (2 %) along and moves 1.764 V over 2..7 ns at 0.3528 V/ns:
    # 50 % at 2 + 0.864/0.3528 = 4.44898 ns, 5 % at 2 + 0.054/0.3528 ns, no 1 %.
    v, start, end = edge(t, [0, 2, 7, 10], [0.036, 0.036, VDD, VDD], rising)
    message = r"fraction 0\.01: no \w+ crossing of \S+ V before the 50 % crossing at 4\.44898e-09 s"
    with pytest.raises(MeasureError, match=message):
        fraction_times(t, v, start, end, [0.01, 0.5])
    assert fraction_times(t, v, start, end, [0.05])[0] == same((2.0 + 0.054 / 0.3528) * NS)


# Two bumps before one dip to -0.072 V at 2.5 ns: 0.108 V and 0.054 V in
# either order, main edge 0.36 V/ns from 0 V at 3 ns. The larger bump is
# the glitch. 1 % at 3.05 ns, 5 % at 3.25 ns.

@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("first, second", [(0.108, 0.054), (0.054, 0.108)])
def test_largest_bump_is_the_glitch(t, rising, first, second):
    corners = [0, 0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 8.0, 10]
    v, start, end = edge(t, corners, [0, 0, first, 0, second, -0.072, 0, VDD, VDD], rising)
    assert feedthrough_glitch(t, v, start, end) == pytest.approx(0.108, abs=1e-12)
    times = fraction_times(t, v, start, end, [0.01, 0.05])
    assert times == pytest.approx(np.array([3.05, 3.25]) * NS, rel=1e-12, abs=0.0)


# Bump 0.054 V at 1 ns, dip at 1.5 ns, bump 0.108 V at 2 ns, dip at 2.5 ns,
# the dips -0.072 V and -0.036 V in either order. Only travel ahead of the
# deeper dip counts: 0.054 V when it comes first, 0.108 V when it comes second.

@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("first, second, glitch", [(-0.072, -0.036, 0.054), (-0.036, -0.072, 0.108)])
def test_glitch_ends_at_the_deepest_dip(t, rising, first, second, glitch):
    corners = [0, 0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 8.0, 10]
    v, start, end = edge(t, corners, [0, 0, 0.054, first, 0.108, second, 0, VDD, VDD], rising)
    assert feedthrough_glitch(t, v, start, end) == pytest.approx(glitch, abs=1e-12)
    times = fraction_times(t, v, start, end, [0.01, 0.05])
    assert times == pytest.approx(np.array([3.05, 3.25]) * NS, rel=1e-12, abs=0.0)


@pytest.mark.parametrize("rising", [True, False])
def test_no_glitch_without_both_moves(t, rising):
    ramp, start, end = edge(t, [0, 2, 7, 10], [0, 0, VDD, VDD], rising)
    assert feedthrough_glitch(t, ramp, start, end) == 0.0
    dip_only, start, end = edge(t, [0, 1, 1.5, 2, 7, 10], [0, 0, -0.078, 0, VDD, VDD], rising)
    assert feedthrough_glitch(t, dip_only, start, end) == 0.0
    bump_only, start, end = edge(t, [0, 1, 1.5, 2, 7, 10], [0, 0, 0.108, 0, VDD, VDD], rising)
    assert feedthrough_glitch(t, bump_only, start, end) == 0.0


# Glitch to 0.45 V (25 %) before the dip, then the main edge of 0.36 V/ns
# from 2 ns: 20 % at 3 ns, 80 % at 6 ns, slew 3 ns. The first crossing of
# 20 % would be the glitch at 0.5 + 0.36/0.9 = 0.9 ns.

@pytest.mark.parametrize("rising", [True, False])
def test_slew_matches_fraction_times_on_a_glitch(t, rising):
    v, start, end = edge(t, GLITCH_CORNERS, [0, 0, 0.45, -0.072, 0, VDD, VDD], rising)
    times = fraction_times(t, v, start, end, [0.2, 0.8])
    assert times == pytest.approx(np.array([3.0, 6.0]) * NS, rel=1e-12, abs=0.0)
    assert slew(t, v, VDD, rising) == same(times[1] - times[0])
    assert slew(t, v, VDD, rising) == same(3.0 * NS)


# Swing 0 to 1 V, samples 1 ns apart: 0, 0.25, 0.1, 0.25, 0.25, 1, 1 V.
# 25 % is reached on the samples at 1 ns and 3 ns, and held at 4 ns, which
# is no new crossing. t50 is 4 + 0.25/0.75 ns, so 25 % is at 3 ns. The output
# never goes behind its start, so there is no glitch.

@pytest.mark.parametrize("rising", [True, False])
def test_last_crossing_on_a_sample(rising):
    t = np.arange(7) * NS
    travel = np.array([0.0, 0.25, 0.1, 0.25, 0.25, 1.0, 1.0])
    v, start, end = (travel, 0.0, 1.0) if rising else (1.0 - travel, 1.0, 0.0)
    times = fraction_times(t, v, start, end, [0.25, 0.5])
    assert times[0] == t[3]
    assert times[1] == same((4.0 + 1.0 / 3.0) * NS)
    assert feedthrough_glitch(t, v, start, end) == 0.0


# MISSING 50 % CROSSING

@pytest.mark.parametrize("rising", [True, False])
def test_no_half_crossing_fails(t, rising):
    # glitch and dip, then the output stalls at 40 %
    v, start, end = edge(t, GLITCH_CORNERS, [0, 0, 0.108, -0.072, 0, 0.72, 0.72], rising)
    direction = "rising" if rising else "falling"
    with pytest.raises(MeasureError, match=rf"fraction 0\.5: no {direction} crossing of 0\.9 V"):
        fraction_times(t, v, start, end, [0.01, 0.2])
    with pytest.raises(MeasureError, match=rf"fraction 0\.5: no {direction} crossing of 0\.9 V"):
        feedthrough_glitch(t, v, start, end)
    with pytest.raises(MeasureError, match=rf"50 %: no {direction} crossing of 0\.9 V"):
        slew(t, v, VDD, rising)


def test_garbled_input_to_glitch_fails(t):
    v, start, end = edge(t, GLITCH_CORNERS, [0, 0, 0.108, -0.072, 0, VDD, VDD], True)
    with pytest.raises(MeasureError, match="v has 100 samples but t has 101"):
        feedthrough_glitch(t, v[:-1], start, end)
    with pytest.raises(MeasureError, match="no swing"):
        feedthrough_glitch(t, v, VDD, VDD)
    with pytest.raises(MeasureError, match="v_end is not finite"):
        feedthrough_glitch(t, v, start, float("nan"))
    v[12] = np.nan
    with pytest.raises(MeasureError, match="v holds NaN or inf at sample 12"):
        feedthrough_glitch(t, v, start, end)
    with pytest.raises(MeasureError, match="v holds NaN or inf at sample 12"):
        fraction_times(t, v, start, end, [0.01])
    with pytest.raises(MeasureError, match="v holds NaN or inf at sample 12"):
        slew(t, v, VDD, True)


# SAMPLE ON THE LEVEL

def test_level_on_a_sample_rising():
    t = np.array([0.0, 1.0, 2.0]) * NS
    assert first_crossing(t, [0.0, 0.5, 1.0], 0.5, rising=True) == t[1]


def test_level_on_a_sample_falling():
    t = np.array([0.0, 1.0, 2.0]) * NS
    assert first_crossing(t, [1.0, 0.5, 0.0], 0.5, rising=False) == t[1]


def test_level_held_for_several_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0]) * NS
    assert first_crossing(t, [0.0, 0.5, 0.5, 1.0], 0.5, rising=True) == t[1]


def test_start_on_the_level_is_no_crossing():
    t = np.array([0.0, 1.0]) * NS
    with pytest.raises(MeasureError, match="no rising crossing"):
        first_crossing(t, [0.5, 1.0], 0.5, rising=True)


# GARBLED INPUT

@pytest.mark.parametrize(
    "times, volts, message",
    [
        ([], [], "t is empty"),
        ([0.0, 1e-9], [], "v is empty"),
        ([0.0, 1e-9, 2e-9], [0.0, 1.0], "v has 2 samples but t has 3"),
        ([0.0, 1e-9], [0.0, 1.0, 2.0], "v has 3 samples but t has 2"),
        ([0.0, 1e-9, 2e-9], [0.0, float("nan"), 1.0], "v holds NaN or inf at sample 1"),
        ([0.0, float("nan"), 2e-9], [0.0, 0.5, 1.0], "t holds NaN or inf at sample 1"),
        ([0.0, 1e-9, 1e-9], [0.0, 0.5, 1.0], "t is not strictly increasing at sample 2"),
        ([0.0, 2e-9, 1e-9], [0.0, 0.5, 1.0], "t is not strictly increasing at sample 2"),
        ([0.0], [0.0], "at least two samples"),
    ],
)
def test_garbled_waveform_fails(times, volts, message):
    with pytest.raises(MeasureError, match=message):
        first_crossing(times, volts, 0.5, rising=True)


def test_garbled_input_in_delay_named(t):
    vin = pwl(t, [0, 1, 3, 10], [0, 0, VDD, VDD])
    vout = pwl(t, [0, 2.5, 6.5, 10], [VDD, VDD, 0, 0])
    with pytest.raises(MeasureError, match="vin has 100 samples"):
        delay(t, vin[:-1], vout, VDD, True, False)
    vout[40] = np.nan
    with pytest.raises(MeasureError, match="vout holds NaN"):
        delay(t, vin, vout, VDD, True, False)


@pytest.mark.parametrize("vdd", [0.0, -1.8, float("nan")])
def test_bad_vdd_fails(t, vdd):
    v = pwl(t, [0, 2, 7, 10], [0, 0, VDD, VDD])
    i = np.full(t.size, 1e-3)
    with pytest.raises(MeasureError, match="vdd"):
        slew(t, v, vdd, rising=True)
    with pytest.raises(MeasureError, match="vdd"):
        delay(t, v, v, vdd, True, True)
    with pytest.raises(MeasureError, match="vdd"):
        input_capacitance(t, i, vdd)


def test_nan_level_fails(t):
    v = pwl(t, [0, 2, 7, 10], [0, 0, VDD, VDD])
    with pytest.raises(MeasureError, match="level"):
        first_crossing(t, v, float("nan"), rising=True)


# CHARGE

def test_charge_of_constant_current(t):
    # 2 mA for 10 ns is 20 pC, 2 mA over 1..3 ns is 4 pC
    i = np.full(t.size, 2e-3)
    assert charge(t, i) == pytest.approx(2e-11, rel=1e-12, abs=0)
    assert charge(t, i, 1.0 * NS, 3.0 * NS) == pytest.approx(4e-12, rel=1e-12, abs=0)


def test_charge_of_triangle():
    # 0 at 1 ns, 4 mA at 2 ns, 0 at 3 ns: area 0.5 * 2 ns * 4 mA = 4 pC.
    # From 1.5 ns (2 mA) to 2 ns: 0.5 * (2 + 4) mA * 0.5 ns = 1.5 pC.
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * NS
    i = np.array([0.0, 0.0, 4e-3, 0.0, 0.0])
    assert charge(t, i) == pytest.approx(4e-12, rel=1e-12, abs=0)
    assert charge(t, i, t1=2.0 * NS) == pytest.approx(2e-12, rel=1e-12, abs=0)
    assert charge(t, i, 1.5 * NS, 2.0 * NS) == pytest.approx(1.5e-12, rel=1e-12, abs=0)


def test_charge_window_limits():
    t = np.array([0.0, 1.0, 2.0]) * NS
    i = np.array([1e-3, 1e-3, 1e-3])
    assert charge(t, i, 0.0, 2.0 * NS) == pytest.approx(2e-12, rel=1e-12, abs=0)
    with pytest.raises(MeasureError, match="outside the record"):
        charge(t, i, -1e-12, 2.0 * NS)
    with pytest.raises(MeasureError, match="outside the record"):
        charge(t, i, 0.0, 2.0 * NS + 1e-12)
    with pytest.raises(MeasureError, match="not after its start"):
        charge(t, i, 1.0 * NS, 1.0 * NS)
    with pytest.raises(MeasureError, match="not after its start"):
        charge(t, i, 1.5 * NS, 0.5 * NS)


def test_charge_garbled_current():
    t = np.array([0.0, 1.0, 2.0]) * NS
    with pytest.raises(MeasureError, match="i holds NaN"):
        charge(t, [0.0, float("nan"), 0.0])
    with pytest.raises(MeasureError, match="i has 2 samples"):
        charge(t, [0.0, 1.0])
    with pytest.raises(MeasureError, match="t is empty"):
        charge([], [])


# INPUT CAPACITANCE

@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_input_capacitance_of_known_charge(sign):
    # triangle 2 ns wide with a 3.6 uA peak carries 3.6 fC, 3.6 fC / 1.8 V = 2 fF
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * NS
    i = sign * np.array([0.0, 0.0, 3.6e-6, 0.0, 0.0])
    assert input_capacitance(t, i, VDD) == pytest.approx(2e-15, rel=1e-12, abs=0)
