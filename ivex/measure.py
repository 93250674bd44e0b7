import numpy as np


class MeasureError(ValueError):
    pass


# INPUT CHECKS

def _finite_scalar(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(number):
        raise MeasureError(f"{name} is not finite: {value!r}")
    return number


def _positive_vdd(vdd):
    vdd = _finite_scalar("vdd", vdd)
    if vdd <= 0.0:
        raise MeasureError(f"vdd must be positive, got {vdd} V")
    return vdd


def _percent(name, value):
    value = _finite_scalar(name, value)
    if not 0.0 < value < 100.0:
        raise MeasureError(f"{name} must lie inside (0, 100), got {value}")
    return value


def _waveforms(t, **signals):
    arrays = {"t": t, **signals}
    checked = {}
    for name, data in arrays.items():
        try:
            array = np.asarray(data, dtype=float)
        except (TypeError, ValueError):
            raise MeasureError(f"{name} is not a numeric array") from None
        if array.ndim != 1:
            raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
        if array.size == 0:
            raise MeasureError(f"{name} is empty")
        if not np.all(np.isfinite(array)):
            bad = int(np.flatnonzero(~np.isfinite(array))[0])
            raise MeasureError(f"{name} holds NaN or inf at sample {bad}")
        checked[name] = array

    length = checked["t"].size
    for name, array in checked.items():
        if array.size != length:
            raise MeasureError(f"{name} has {array.size} samples but t has {length}")
    if length < 2:
        raise MeasureError("waveform needs at least two samples")

    steps = np.diff(checked["t"])
    if np.any(steps <= 0.0):
        bad = int(np.flatnonzero(steps <= 0.0)[0])
        raise MeasureError(
            f"t is not strictly increasing at sample {bad + 1} "
            f"({checked['t'][bad]:.6g} s then {checked['t'][bad + 1]:.6g} s)"
        )
    return [checked[name] for name in arrays]


# CROSSINGS

def _hits(v, level, rising):
    # A sample sitting on the level is the crossing only when the previous
    # sample lies on the other side, so a record that starts on the level
    # does not cross there.
    before, after = v[:-1], v[1:]
    if rising:
        return np.flatnonzero((before < level) & (after >= level))
    return np.flatnonzero((before > level) & (after <= level))


def _segment_time(t, v, level, k):
    if v[k + 1] == level:
        return float(t[k + 1])
    share = (level - v[k]) / (v[k + 1] - v[k])
    return float(t[k] + share * (t[k + 1] - t[k]))


def _no_crossing(level, rising):
    direction = "rising" if rising else "falling"
    return f"no {direction} crossing of {level:.6g} V"


def _crossing(t, v, level, rising):
    hits = _hits(v, level, rising)
    if hits.size == 0:
        raise MeasureError(_no_crossing(level, rising))
    return _segment_time(t, v, level, int(hits[0]))


def first_crossing(t, v, level, rising):
    """Time of the first pass through level in the given direction, interpolated."""
    t, v = _waveforms(t, v=v)
    level = _finite_scalar("level", level)
    return _crossing(t, v, level, bool(rising))


# EDGE TIMES

def _swing(v_start, v_end):
    v_start = _finite_scalar("v_start", v_start)
    v_end = _finite_scalar("v_end", v_end)
    if v_start == v_end:
        raise MeasureError(f"v_start and v_end are both {v_start} V, so there is no swing")
    return v_start, v_end


def _half_crossing(t, v, level, rising, label):
    """Segment and time of the first 50 % crossing (t50)."""
    hits = _hits(v, level, rising)
    if hits.size == 0:
        raise MeasureError(f"{label}: {_no_crossing(level, rising)}")
    k = int(hits[0])
    return k, _segment_time(t, v, level, k)


def _edge_time(t, v, level, side, rising, half, label):
    """Crossing of a level short of 50 % (side < 0), at it (0) or beyond it (side > 0)."""
    # Feedthrough can carry the output past the low levels before the Miller
    # dip pulls it back, so a level short of 50 % takes its last crossing
    # before t50. Crossings before t50 lie on the segments up to the one that
    # holds t50, and crossings after it on that segment and the ones following.
    k50, t50 = half
    if side == 0:
        return t50
    hits = _hits(v, level, rising)
    hits = hits[hits <= k50] if side < 0 else hits[hits >= k50]
    if hits.size == 0:
        where = "before" if side < 0 else "after"
        raise MeasureError(f"{label}: {_no_crossing(level, rising)} {where} the 50 % crossing at {t50:.6g} s")
    k = int(hits[-1]) if side < 0 else int(hits[0])
    return _segment_time(t, v, level, k)


def fraction_times(t, v, v_start, v_end, fractions):
    """Times at which v has travelled each fraction of the way from v_start to v_end.

    A fraction below one half is timed at its last crossing before the first
    50 % crossing (t50), one half at t50, and a larger one at its first crossing after t50.
    """
    t, v = _waveforms(t, v=v)
    v_start, v_end = _swing(v_start, v_end)

    fractions = np.atleast_1d(np.asarray(fractions, dtype=float))
    if fractions.ndim != 1 or fractions.size == 0:
        raise MeasureError("fractions must be a non-empty list")
    if not np.all(np.isfinite(fractions)):
        raise MeasureError(f"fractions hold NaN or inf: {fractions.tolist()}")
    outside = fractions[(fractions <= 0.0) | (fractions >= 1.0)]
    if outside.size:
        raise MeasureError(f"fractions must lie inside (0, 1), got {outside.tolist()}")
    if np.any(np.diff(fractions) <= 0.0):
        raise MeasureError(f"fractions are not strictly increasing: {fractions.tolist()}")

    rising = v_end > v_start
    half = _half_crossing(t, v, v_start + 0.5 * (v_end - v_start), rising, "fraction 0.5")
    times = np.empty(fractions.size)
    for n, fraction in enumerate(fractions):
        level = v_start + fraction * (v_end - v_start)
        side = int(np.sign(fraction - 0.5))
        times[n] = _edge_time(t, v, level, side, rising, half, f"fraction {fraction:g}")

    # The rule orders the times. Only rounding can tie two of them, on a step near the resolution of t.
    late = np.flatnonzero(np.diff(times) <= 0.0)
    if late.size:
        pairs = ", ".join(
            f"{fractions[k]:g} at {times[k]:.6g} s vs {fractions[k + 1]:g} at {times[k + 1]:.6g} s"
            for k in late
        )
        raise MeasureError(f"fraction times out of order: {pairs}")
    return times


def feedthrough_glitch(t, v, v_start, v_end):
    """Largest travel (V) toward v_end ahead of the deepest wrong-way dip before t50, >= 0."""
    t, v = _waveforms(t, v=v)
    v_start, v_end = _swing(v_start, v_end)

    rising = v_end > v_start
    k50, _ = _half_crossing(t, v, v_start + 0.5 * (v_end - v_start), rising, "fraction 0.5")
    early = v[:k50 + 1]  # every sample before t50
    travel = early - v_start if rising else v_start - early

    deepest = int(np.argmin(travel))
    if travel[deepest] >= 0.0 or deepest == 0:
        return 0.0
    return max(float(travel[:deepest].max()), 0.0)


# DELAY AND SLEW

def delay(t, vin, vout, vdd, in_rising, out_rising, in_pct=50.0, out_pct=50.0):
    """Output crossing time minus input crossing time, levels in percent of vdd."""
    t, vin, vout = _waveforms(t, vin=vin, vout=vout)
    vdd = _positive_vdd(vdd)
    in_level = vdd * _percent("in_pct", in_pct) / 100.0
    out_level = vdd * _percent("out_pct", out_pct) / 100.0

    try:
        t_in = _crossing(t, vin, in_level, bool(in_rising))
    except MeasureError as error:
        raise MeasureError(f"input: {error}") from None
    # the output threshold is timed by the rule of fraction_times, which is its first crossing at 50 %
    rising = bool(out_rising)
    side = int(np.sign(out_pct - 50.0)) if rising else int(np.sign(50.0 - out_pct))
    try:
        half = _half_crossing(t, vout, 0.5 * vdd, rising, "50 %")
        t_out = _edge_time(t, vout, out_level, side, rising, half, f"{out_pct:g} %")
    except MeasureError as error:
        raise MeasureError(f"output: {error}") from None
    return t_out - t_in


def slew(t, v, vdd, rising, lower_pct=20.0, upper_pct=80.0):
    """Time between the lower and upper threshold crossings, always positive.

    Both thresholds are timed by the rule of fraction_times around the first crossing of vdd / 2.
    """
    t, v = _waveforms(t, v=v)
    vdd = _positive_vdd(vdd)
    lower_pct = _percent("lower_pct", lower_pct)
    upper_pct = _percent("upper_pct", upper_pct)
    if lower_pct >= upper_pct:
        raise MeasureError(f"lower_pct {lower_pct} must be below upper_pct {upper_pct}")

    rising = bool(rising)
    half = _half_crossing(t, v, 0.5 * vdd, rising, "50 %")
    crossings = []
    for pct in (lower_pct, upper_pct):
        side = int(np.sign(pct - 50.0)) if rising else int(np.sign(50.0 - pct))
        crossings.append(_edge_time(t, v, vdd * pct / 100.0, side, rising, half, f"{pct:g} %"))
    t_lower, t_upper = crossings

    if rising:
        first, second = t_lower, t_upper
    else:
        first, second = t_upper, t_lower
    if second <= first:
        direction = "rise" if rising else "fall"
        raise MeasureError(
            f"{direction} crosses {upper_pct:g} % and {lower_pct:g} % out of order "
            f"({t_lower:.6g} s at {lower_pct:g} %, {t_upper:.6g} s at {upper_pct:g} %)"
        )
    return second - first


# EXCURSIONS

def dip_overshoot(t, v, v_start, v_end):
    """Largest excursion (V) behind v_start and beyond v_end, both >= 0."""
    t, v = _waveforms(t, v=v)
    v_start, v_end = _swing(v_start, v_end)

    if v_end > v_start:
        dip = v_start - v.min()
        overshoot = v.max() - v_end
    else:
        dip = v.max() - v_start
        overshoot = v_end - v.min()
    return max(float(dip), 0.0), max(float(overshoot), 0.0)


# CHARGE

def charge(t, i, t0=None, t1=None):
    """Trapezoidal integral of i over [t0, t1], whole record by default."""
    t, i = _waveforms(t, i=i)
    start = t[0] if t0 is None else _finite_scalar("t0", t0)
    stop = t[-1] if t1 is None else _finite_scalar("t1", t1)
    if start < t[0] or stop > t[-1]:
        raise MeasureError(
            f"window [{start:.6g}, {stop:.6g}] s lies outside the record "
            f"[{t[0]:.6g}, {t[-1]:.6g}] s"
        )
    if stop <= start:
        raise MeasureError(f"window end {stop:.6g} s is not after its start {start:.6g} s")

    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    currents = np.concatenate(([np.interp(start, t, i)], i[inside], [np.interp(stop, t, i)]))
    return float(np.sum(0.5 * (currents[1:] + currents[:-1]) * np.diff(times)))


def input_capacitance(t, i, vdd):
    """Magnitude of the charge over the whole record divided by vdd."""
    vdd = _positive_vdd(vdd)
    return abs(charge(t, i)) / vdd
