import math

import numpy as np
import pytest

from ivex.measure import (
    MeasureError,
    charge,
    delay,
    dip_overshoot,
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


def test_delay_wrong_sense_fails(t):
    vin = pwl(t, [0, 1, 3, 10], [0, 0, VDD, VDD])
    vout = pwl(t, [0, 2.5, 6.5, 10], [VDD, VDD, 0, 0])
    with pytest.raises(MeasureError, match="input: no falling crossing"):
        delay(t, vin, vout, VDD, in_rising=False, out_rising=False)
    with pytest.raises(MeasureError, match="output: no rising crossing"):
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
    assert slew(t, v, VDD, rising=True) == pytest.approx(rc * math.log(4.0), rel=1e-6)


def test_rc_fall_slew():
    rc = 1.0 * NS
    t = np.linspace(0.0, 10.0 * NS, 10001)
    v = VDD * np.exp(-t / rc)
    assert slew(t, v, VDD, rising=False) == pytest.approx(rc * math.log(4.0), rel=1e-6)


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


def test_times_out_of_order_fail():
    # Starts at 0.81 V (45 %), rises through 0.9 V (50 %) at 1/3 ns, falls to
    # 0.54 V, and only then rises through 0.72 V (40 %) at 2 + 0.18/0.54 ns.
    t = np.array([0.0, 1.0, 2.0, 3.0, 6.0]) * NS
    v = np.array([0.81, 1.08, 0.54, 1.08, VDD])
    with pytest.raises(MeasureError, match=r"out of order: 0\.4 at .* vs 0\.5 at"):
        fraction_times(t, v, 0.0, VDD, [0.4, 0.5])


def test_fraction_times_need_a_swing(t):
    v = pwl(t, [0, 10], [0, 0])
    with pytest.raises(MeasureError, match="no swing"):
        fraction_times(t, v, 0.0, 0.0, [0.5])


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
    assert charge(t, i) == pytest.approx(2e-11, rel=1e-12)
    assert charge(t, i, 1.0 * NS, 3.0 * NS) == pytest.approx(4e-12, rel=1e-12)


def test_charge_of_triangle():
    # 0 at 1 ns, 4 mA at 2 ns, 0 at 3 ns: area 0.5 * 2 ns * 4 mA = 4 pC.
    # From 1.5 ns (2 mA) to 2 ns: 0.5 * (2 + 4) mA * 0.5 ns = 1.5 pC.
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * NS
    i = np.array([0.0, 0.0, 4e-3, 0.0, 0.0])
    assert charge(t, i) == pytest.approx(4e-12, rel=1e-12)
    assert charge(t, i, t1=2.0 * NS) == pytest.approx(2e-12, rel=1e-12)
    assert charge(t, i, 1.5 * NS, 2.0 * NS) == pytest.approx(1.5e-12, rel=1e-12)


def test_charge_window_limits():
    t = np.array([0.0, 1.0, 2.0]) * NS
    i = np.array([1e-3, 1e-3, 1e-3])
    assert charge(t, i, 0.0, 2.0 * NS) == pytest.approx(2e-12, rel=1e-12)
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
    assert input_capacitance(t, i, VDD) == pytest.approx(2e-15, rel=1e-12)
