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

def _crossing(t, v, level, rising):
    # A sample sitting on the level is the crossing only when the previous
    # sample lies on the other side, so a record that starts on the level
    # does not cross there.
    before, after = v[:-1], v[1:]
    if rising:
        hits = np.flatnonzero((before < level) & (after >= level))
    else:
        hits = np.flatnonzero((before > level) & (after <= level))
    if hits.size == 0:
        direction = "rising" if rising else "falling"
        raise MeasureError(f"no {direction} crossing of {level:.6g} V")

    k = int(hits[0])
    if v[k + 1] == level:
        return float(t[k + 1])
    share = (level - v[k]) / (v[k + 1] - v[k])
    return float(t[k] + share * (t[k + 1] - t[k]))


def first_crossing(t, v, level, rising):
    """Time of the first pass through level in the given direction, interpolated."""
    t, v = _waveforms(t, v=v)
    level = _finite_scalar("level", level)
    return _crossing(t, v, level, bool(rising))


def fraction_times(t, v, v_start, v_end, fractions):
    """First crossing times of v_start + f (v_end - v_start) for each fraction f."""
    t, v = _waveforms(t, v=v)
    v_start = _finite_scalar("v_start", v_start)
    v_end = _finite_scalar("v_end", v_end)
    if v_start == v_end:
        raise MeasureError(f"v_start and v_end are both {v_start} V, so there is no swing")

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
    times = np.empty(fractions.size)
    for n, fraction in enumerate(fractions):
        level = v_start + fraction * (v_end - v_start)
        try:
            times[n] = _crossing(t, v, level, rising)
        except MeasureError as error:
            raise MeasureError(f"fraction {fraction:g}: {error}") from None

    late = np.flatnonzero(np.diff(times) <= 0.0)
    if late.size:
        pairs = ", ".join(
            f"{fractions[k]:g} at {times[k]:.6g} s vs {fractions[k + 1]:g} at {times[k + 1]:.6g} s"
            for k in late
        )
        raise MeasureError(f"fraction times out of order: {pairs}")
    return times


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
    try:
        t_out = _crossing(t, vout, out_level, bool(out_rising))
    except MeasureError as error:
        raise MeasureError(f"output: {error}") from None
    return t_out - t_in


def slew(t, v, vdd, rising, lower_pct=20.0, upper_pct=80.0):
    """Time between the lower and upper threshold crossings, always positive."""
    t, v = _waveforms(t, v=v)
    vdd = _positive_vdd(vdd)
    lower_pct = _percent("lower_pct", lower_pct)
    upper_pct = _percent("upper_pct", upper_pct)
    if lower_pct >= upper_pct:
        raise MeasureError(f"lower_pct {lower_pct} must be below upper_pct {upper_pct}")

    rising = bool(rising)
    t_lower = _crossing(t, v, vdd * lower_pct / 100.0, rising)
    t_upper = _crossing(t, v, vdd * upper_pct / 100.0, rising)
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
    v_start = _finite_scalar("v_start", v_start)
    v_end = _finite_scalar("v_end", v_end)
    if v_start == v_end:
        raise MeasureError(f"v_start and v_end are both {v_start} V, so there is no swing")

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
