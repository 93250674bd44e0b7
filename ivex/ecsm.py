import math
import re
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import PchipInterpolator

FRACTIONS = (0.01, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.99)
BOUND_MV = 20.0

# A check point lies a third of the way through its current cell at every depth of refinement, where
# an error from a poor PCHIP end slope peaks (4/27 of the slope error times the interval). The quarter
# point of a probe sees 9/64 of it, so probes are held to the bound times 243/256.
PROBE_MV = BOUND_MV * 243.0 / 256.0
INDEX_LIMIT = 15  # most points an index may hold after refinement
CHECK_SHARE = 1.0 / 3.0  # position of a check point inside its interval, in log
CLEARANCE = 0.01  # least relative distance of a check point from every grid point


class EcsmError(ValueError):
    pass


class NotIncreasing(EcsmError):
    """Interpolated times that do not rise from one fraction to the next."""


# INTERPOLATION

def _axis(name, values):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 2:
        raise EcsmError(f"the {name} index needs at least two points")
    if not np.all(np.isfinite(array)) or np.any(array <= 0.0):
        raise EcsmError(f"the {name} index must be positive and finite: {array.tolist()}")
    if np.any(np.diff(array) <= 0.0):
        raise EcsmError(f"the {name} index is not strictly increasing: {array.tolist()}")
    return array


def _inside(name, index, value, unit):
    if not index[0] * (1 - 1e-9) <= value <= index[-1] * (1 + 1e-9):
        raise EcsmError(f"{name} {value:g} {unit} lies outside the grid, {index[0]:g} to {index[-1]:g} {unit}")
    return min(max(value, index[0]), index[-1])


def _along(log_index, values):
    """Interpolator along the first axis of values: PCHIP, or a straight line for two points."""
    if log_index.size == 2:
        def line(log_value):
            share = (log_value - log_index[0]) / (log_index[1] - log_index[0])
            return values[0] + share * (values[1] - values[0])
        return line
    return PchipInterpolator(log_index, values, axis=0)


class Table:
    """A waveform table of shape (slews, loads, fractions), interpolated by PCHIP in log slew, then in
    log load. The slew stage is kept for each slew asked, because the probes of a refinement round
    share their slews."""

    def __init__(self, slews, loads, times):
        self.slews = _axis("slew", slews)
        self.loads = _axis("load", loads)
        table = np.asarray(times, dtype=float)
        if table.ndim != 3 or table.shape[:2] != (self.slews.size, self.loads.size):
            raise EcsmError(f"waveform table of shape {table.shape} does not fit a {self.slews.size} x "
                            f"{self.loads.size} grid")
        if not np.all(np.isfinite(table)):
            raise EcsmError("waveform table holds NaN or inf")
        self.log_loads = np.log(self.loads)
        self.by_slew = _along(np.log(self.slews), table)
        self.by_load = {}

    def at(self, slew, load):
        slew = _inside("slew", self.slews, float(slew), "ns")
        load = _inside("load", self.loads, float(load), "pF")
        if slew not in self.by_load:
            self.by_load[slew] = _along(self.log_loads, np.asarray(self.by_slew(math.log(slew)), dtype=float))
        result = np.asarray(self.by_load[slew](math.log(load)), dtype=float)
        steps = np.diff(result)
        if np.any(steps <= 0.0):
            k = int(np.flatnonzero(steps <= 0.0)[0])
            raise NotIncreasing(f"interpolated waveform at {slew:g} ns and {load:g} pF is not increasing in time at "
                            f"point {k + 2} ({result[k]:.6g} then {result[k + 1]:.6g} ns)")
        return result


def interpolate(slews, loads, times, slew, load):
    """Times of every fraction at (slew, load) by PCHIP in log slew, then in log load.

    times has the shape (slews, loads, fractions)."""
    return Table(slews, loads, times).at(slew, load)


def voltages(fractions, vdd, edge):
    share = np.asarray(fractions, dtype=float)
    return vdd * share if edge == "rise" else vdd * (1.0 - share)


# CHECK POINTS AND PROBES

def _log_share(low, high, share):
    return math.exp(math.log(low) + share * (math.log(high) - math.log(low)))


@dataclass(frozen=True)
class CheckPoint:
    slew_ns: float
    load_pf: float
    slew_interval: int  # interval of the first grid that holds it
    load_interval: int


def check_cells(slew_count, load_count):
    """Every cell (slew interval, load interval) of a grid, each of which holds one check point."""
    return [(a, b) for a in range(slew_count - 1) for b in range(load_count - 1)]


def check_points(slews, loads):
    slews = _axis("slew", slews)
    loads = _axis("load", loads)
    return [CheckPoint(float(f"{_log_share(slews[a], slews[a + 1], CHECK_SHARE):.6g}"),
                       float(f"{_log_share(loads[b], loads[b + 1], CHECK_SHARE):.6g}"), a, b)
            for a, b in check_cells(slews.size, loads.size)]


def too_close(value, index):
    """Grid values within CLEARANCE (relative) of value."""
    return [point for point in index if abs(value / point - 1.0) < CLEARANCE]


def placement_faults(points, slews, loads):
    faults = []
    for point in points:
        for name, value, index, unit in (("slew", point.slew_ns, slews, "ns"), ("load", point.load_pf, loads, "pF")):
            for grid in too_close(value, index):
                faults.append(f"check point at {point.slew_ns:g} ns, {point.load_pf:g} pF lies within "
                              f"{CLEARANCE:.0%} of the grid {name} {grid:g} {unit}")
    return faults


def enclosing(index, value):
    k = int(np.searchsorted(index, value)) - 1
    return min(max(k, 0), len(index) - 2)


def coverage_faults(points, slews, loads):
    """Cells of the grid that hold no check point or more than one, and points outside the grid."""
    slews = _axis("slew", slews)
    loads = _axis("load", loads)
    count = {}
    faults = []
    for point in points:
        if not (slews[0] < point.slew_ns < slews[-1] and loads[0] < point.load_pf < loads[-1]):
            faults.append(f"check point at {point.slew_ns:g} ns, {point.load_pf:g} pF lies outside the first grid")
            continue
        cell = (enclosing(slews, point.slew_ns), enclosing(loads, point.load_pf))
        count[cell] = count.get(cell, 0) + 1
    for a, b in check_cells(slews.size, loads.size):
        held = count.get((a, b), 0)
        if held != 1:
            faults.append(f"the cell {slews[a]:g} to {slews[a + 1]:g} ns, {loads[b]:g} to {loads[b + 1]:g} pF "
                          f"holds {held} check points, not one")
    return faults


# PROBES

PROBE_SHARES = ((0.5, 0.5), (0.25, 0.25), (0.25, 0.75), (0.75, 0.25), (0.75, 0.75))  # in log, midpoint first


def probe_spot(slews, loads, a, b):
    """Midpoint in log of the cell (a, b), which names the cell in a sweep's record."""
    return probe_spots(slews, loads, a, b)[0]


def probe_spots(slews, loads, a, b):
    """The midpoint and the four quarter points of the cell (a, b), in log.

    An error that comes from a poor PCHIP slope at one end of an interval peaks a third of the way
    from that end, where the midpoint sees about 0.84 of it; the quarter points see 0.95."""
    return [(float(f"{_log_share(slews[a], slews[a + 1], x):.6g}"), float(f"{_log_share(loads[b], loads[b + 1], y):.6g}"))
            for x, y in PROBE_SHARES]


def side_spots(slews, loads, a, b):
    """Midpoints of the sides of the cell (a, b), where one axis alone interpolates.

    The slew axis is judged on the cell's two load lines, the load axis on its two slew lines."""
    slew, load = probe_spot(slews, loads, a, b)
    return {"slew": [(slew, float(loads[b])), (slew, float(loads[b + 1]))],
            "load": [(float(slews[a]), load), (float(slews[a + 1]), load)]}


def fault_axis(slew_error, load_error):
    """The axis whose own interpolation error is larger; a tie goes to load."""
    return "slew" if slew_error > load_error else "load"


def unprobed_cells(slews, loads, probed, spots_of=None):
    """Cells of the grid with a probe spot that was not judged on the current tables; probed holds
    (slew, load) spots, and spots_of gives a cell's spots (default: its midpoint alone)."""
    spots_of = spots_of or (lambda a, b: [probe_spot(slews, loads, a, b)])
    judged = set(probed)
    return [(a, b) for a, b in check_cells(len(slews), len(loads))
            if any(spot not in judged for spot in spots_of(a, b))]


# PLAYBACK ERROR

def waveform_error(time, vout, model_times, model_volts):
    """Transistor output minus the model voltage at each model time, in V.

    A model time after the end of the run sees the run's last sample, because every run stops well
    after its output has settled. One before its start is an error."""
    time = np.asarray(time, dtype=float)
    if model_times[0] < time[0]:
        raise EcsmError(f"model times start at {model_times[0]:.4g} s, before the simulated {time[0]:.4g} s")
    return np.interp(model_times, time, vout) - np.asarray(model_volts, dtype=float)


# READING THE LIBERTY

@dataclass
class Waveforms:
    """The ecsm_waveform groups of one output pin and edge."""
    slews_ns: np.ndarray
    loads_pf: np.ndarray
    fractions: tuple
    times_ns: np.ndarray  # (slews, loads, fractions)

    def at(self, slew, load):
        return Table(self.slews_ns, self.loads_pf, self.times_ns).at(slew, load)


def _numbers(attribute, where):
    text = " ".join(str(part) for part in (attribute if isinstance(attribute, list) else [attribute]))
    try:
        return [float(word) for word in text.replace('"', " ").replace(",", " ").split()]
    except ValueError:
        raise EcsmError(f"{where}: {text!r} is not a list of numbers") from None


def _waveforms(table, where):
    for key in ("index_1", "index_2", "values"):
        if table.get(key) is None:
            raise EcsmError(f"{where}: no {key}")
    slews = _numbers(table["index_1"], f"{where} index_1")
    loads = _numbers(table["index_2"], f"{where} index_2")
    groups = table.get_groups("ecsm_waveform")
    count = len(slews) * len(loads)
    if len(groups) != count:
        raise EcsmError(f"{where}: {len(groups)} ecsm_waveform groups for a {len(slews)} x {len(loads)} grid")
    times = np.zeros((len(slews), len(loads), len(FRACTIONS)))
    seen = set()
    for group in groups:
        try:
            number = int(str(group.args[0]).strip('"'))
        except (IndexError, ValueError):
            raise EcsmError(f"{where}: ecsm_waveform group without a number") from None
        label = f"{where} ecsm_waveform ({number})"
        if not 0 <= number < count or number in seen:
            raise EcsmError(f"{label}: number out of range 0 to {count - 1} or repeated")
        seen.add(number)
        if group.get("index_1") is None or group.get("values") is None:
            raise EcsmError(f"{label}: no index_1 or values")
        fractions = _numbers(group["index_1"], f"{label} index_1")
        if len(fractions) != len(FRACTIONS) or not np.allclose(fractions, FRACTIONS, rtol=0, atol=1e-9):
            raise EcsmError(f"{label}: index_1 {fractions} is not the swing fractions {list(FRACTIONS)}")
        values = _numbers(group["values"], f"{label} values")
        if len(values) != len(FRACTIONS):
            raise EcsmError(f"{label}: {len(values)} times for {len(FRACTIONS)} fractions")
        if np.any(np.diff(values) <= 0.0):
            raise EcsmError(f"{label}: times are not increasing")
        times[number // len(loads), number % len(loads)] = values
    return Waveforms(_axis("slew", slews), _axis("load", loads), FRACTIONS, times)


def read_liberty(path):
    """{pin: {edge: Waveforms}} from the ecsm_waveform groups in rise_transition and fall_transition."""
    from liberty.parser import parse_liberty

    try:
        library = parse_liberty(open(path).read())
    except OSError as error:
        raise EcsmError(f"{path}: cannot read ({error.strerror})") from None
    except Exception as error:
        raise EcsmError(f"{path}: liberty-parser can't read it ({getattr(error, 'e', error)!r})") from None
    result = {}
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            name = str(pin.args[0]).strip('"')
            for timing in pin.get_groups("timing"):
                for edge in ("rise", "fall"):
                    for table in timing.get_groups(f"{edge}_transition"):
                        if table.get_groups("ecsm_waveform"):
                            where = f"{path}: pin {name} {edge}_transition"
                            result.setdefault(name, {})[edge] = _waveforms(table, where)
    if not result:
        raise EcsmError(f"{path}: no ecsm_waveform groups")
    return result


# COMMAND LINE VALUES

UNITS = {"slew": {"ns": 1.0, "ps": 1e-3}, "load": {"pf": 1.0, "ff": 1e-3}}


def _grid_text(name, index, unit):
    return f"the {name} grid has {len(index)} points, 1 to {len(index)}: " + \
        ", ".join(f"{value:g}" for value in index) + f" {unit}"


def grid_value(text, name, index):
    """A 1-based grid position or a value with its unit, as the value in ns or pF."""
    unit = "ns" if name == "slew" else "pF"
    word = text.strip().lower()
    if re.fullmatch(r"[0-9]+", word):
        position = int(word)
        if not 1 <= position <= len(index):
            raise EcsmError(f"{name} position {position} is outside the grid; {_grid_text(name, index, unit)}")
        return float(index[position - 1])
    for suffix, scale in UNITS[name].items():
        if word.endswith(suffix):
            try:
                value = float(word[:-len(suffix)]) * scale
            except ValueError:
                break
            if not index[0] * (1 - 1e-9) <= value <= index[-1] * (1 + 1e-9):
                raise EcsmError(f"{name} {text} lies outside the grid; {_grid_text(name, index, unit)}")
            return value
    raise EcsmError(f"{name} {text!r} is neither a grid position nor a value in "
                    f"{' or '.join(UNITS[name])}; {_grid_text(name, index, unit)}")
