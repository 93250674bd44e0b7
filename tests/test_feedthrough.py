from pathlib import Path

import numpy as np
import pytest

from ivex.measure import feedthrough_glitch, first_crossing, fraction_times

RECORDS = Path(__file__).parent / "cases" / "feedthrough"
VDD = 1.8  # corner tt
FRACTIONS = [0.01, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.99]


def record(name):
    path = RECORDS / f"{name}.txt"
    assert path.read_text().startswith("# written by generate.py from macro/ivex_drv4.sp")
    time, vin, vout = np.loadtxt(path, unpack=True)
    return time, vin, vout


def swing(edge):
    return (0.0, VDD) if edge == "rise" else (VDD, 0.0)


def last_crossing_before(time, v, level, rising, limit):
    # plain walk over the samples, falls mirrored into rises
    sign = 1.0 if rising else -1.0
    found = None
    for k in range(len(time) - 1):
        before, after, target = sign * v[k], sign * v[k + 1], sign * level
        if before < target <= after:
            crossing = time[k] + (target - before) / (after - before) * (time[k + 1] - time[k])
            if crossing >= limit:
                break
            found = crossing
    return found


# PORT 3

# Thick-oxide port: the output moves 2.0 % (rise) and 3.2 % (fall) of the
# swing while the input ramps, is pulled back behind its start level and
# starts its main edge about 260 ps (rise) and 350 ps (fall) after the input's 50 % point.

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_port3_glitch_is_skipped(edge):
    time, _, vout = record(f"port3_{edge}")
    rising = edge == "rise"
    start, end = swing(edge)

    glitch = feedthrough_glitch(time, vout, start, end)
    assert glitch > 0.01 * VDD

    t50 = first_crossing(time, vout, 0.5 * VDD, rising)
    early = time < t50
    travel = (vout - start) * (1.0 if rising else -1.0)
    t_dip = time[early][np.argmin(travel[early])]
    assert travel[early].min() < 0.0

    times = fraction_times(time, vout, start, end, FRACTIONS)
    assert np.all(np.diff(times) > 0.0)
    level = start + 0.01 * (end - start)
    first = first_crossing(time, vout, level, rising)
    assert first < t_dip < times[0]
    assert times[0] == pytest.approx(last_crossing_before(time, vout, level, rising, t50), rel=1e-12,
                                    abs=0)


# PORT 2

# On the current netlist the falling glitch of port 2 stays just under 1 %
# (0.90 %), so the 1 % time is the same as the first crossing.

def test_port2_fall_glitch_stays_under_1_percent():
    time, _, vout = record("port2_fall")
    start, end = swing("fall")
    glitch = feedthrough_glitch(time, vout, start, end)
    assert 0.0 < glitch < 0.01 * VDD

    times = fraction_times(time, vout, start, end, FRACTIONS)
    assert np.all(np.diff(times) > 0.0)
    assert times[0] == first_crossing(time, vout, start + 0.01 * (end - start), False)
