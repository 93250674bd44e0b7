import dataclasses
import hashlib
import json
import math
import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ivex import ecsm, kit, measure
from ivex import refine as refine_module
from ivex.spice.cache import Cache
from ivex.spice.deck import Point, Run, ngspice_version, template
from ivex.spice.runner import Stats, execute

FRACTIONS = ecsm.FRACTIONS
EDGES = ("rise", "fall")
T_START = 20e-12  # quiet time before the input ramp
COARSE_LOADS_PF = (0.0005, 0.005, 0.05, 0.5, 5.0)
COARSE_TAIL = 40e-9  # settling time after the ramp in a coarse run
STEPS_PER_SLEW = 50
MAXCAP_TOLERANCE = 0.002
MAXCAP_ITERATIONS = 5

# Healthy tt runs take 1.000 to 1.037 times tstop / tmax time points, so four times that
# count only stops a transient whose step has collapsed.
LIMIT_FACTOR = 4


class SweepError(RuntimeError):
    pass


@dataclass
class Setting:
    """What every deck of one corner shares."""
    macro: object
    corner: object
    library: object  # the kit's Liberty header for the corner
    header_path: Path
    header_digest: str
    init: str  # the kit's ngspice init lines
    modes: str  # the compatibility modes they select
    cache_root: Path
    work: Path
    jobs: int

    @property
    def vdd(self):
        return self.corner.vdd

    def ramp_s(self, slew_ns, edge):
        """Full 0 to 100 % time of the straight input ramp whose threshold-to-threshold time is slew_ns."""
        lower, upper = slew_thresholds(self.library, edge)
        return slew_ns * 1e-9 / ((upper - lower) / 100.0)


def slew_thresholds(library, edge):
    return (getattr(library, f"slew_lower_threshold_pct_{edge}"), getattr(library, f"slew_upper_threshold_pct_{edge}"))


def delay_thresholds(library, edge):
    return getattr(library, f"input_threshold_pct_{edge}"), getattr(library, f"output_threshold_pct_{edge}")


def _sig(value, digits=5):
    return float(f"{value:.{digits}g}")


def geometric(first, last, count):
    return [_sig(value) for value in np.geomspace(first, last, count)]


# POINTS

def arc_point(setting, name, edge, slew_ns, load_pf, tmax, tstop):
    ramp = setting.ramp_s(slew_ns, edge)
    low, high = (0.0, setting.vdd) if edge == "rise" else (setting.vdd, 0.0)
    pwl = f"0 {low} {T_START:.6g} {low} {T_START + ramp:.6g} {high}"
    tmax = float(f"{tmax:.3g}")
    tstop = float(f"{tstop:.4g}")
    params = {
        "edge": edge, "slew_ns": slew_ns, "load_pf": load_pf, "pwl": pwl, "load_f": f"{load_pf * 1e-12:.6g}",
        "tstep": f"{tmax:.3g}", "tmax": f"{tmax:.3g}", "tstop": f"{tstop:.4g}", "tstop_s": tstop,
        "tstop_least": f"{tstop * (1.0 - 1e-6):.8g}", "limit": math.ceil(round(LIMIT_FACTOR * tstop / tmax, 6)),
    }
    return Point(name, tuple(sorted(params.items())))


# The output stage's input (the pre-driver's output) is timed from 20 to 80 % of VDD and the time is
# divided by 0.6, the full ramp of that slope: t_in of the Tr macromodel (ivex.xtalk.macromodel).
STAGE_LOWER_PCT, STAGE_UPPER_PCT = 20.0, 80.0


def stage_node(macro, port):
    """The output stage's input inside the port instance Xdut, as ngspice names it: the one gate net of
    the devices whose drains meet the output pin."""
    port_info = macro.port(port)
    gates = sorted({device.gate for device in macro.output_devices(port)})
    if len(gates) != 1:
        raise SweepError(f"{macro.netlist_path}: the devices that drive {port_info.sub_output} of {port_info.subckt} "
                         f"must share one gate net, found {', '.join(gates) or 'none'}")
    return f"xdut.{gates[0]}".lower()


def port_run(setting, port, kind, points):
    macro = setting.macro
    port_info = macro.port(port)
    pins = macro.subckts[port_info.subckt].pins
    wiring = {port_info.sub_input: "in", port_info.sub_output: "out",
              port_info.sub_supply: "vpwr", port_info.sub_ground: "vgnd"}
    unknown = [pin for pin in pins if pin not in wiring]
    if unknown:
        raise SweepError(f"{macro.netlist_path}: pin {unknown[0]} of {port_info.subckt} is not a port pin")
    values = {"subckt": port_info.subckt, "corner": setting.corner.name, "vdd": f"{setting.vdd:g}",
              "nodes": " ".join(wiring[pin] for pin in pins), "stage": stage_node(macro, port)}
    return Run(name=f"{port}_{kind}", deck="arc.sp", point_template="arc.point", values=values,
               header_path=str(setting.header_path), header_digest=setting.header_digest,
               netlist=macro.subckt_text(port_info.subckt), points=points, init=setting.init, modes=setting.modes,
               vectors=("time", "v(in)", "v(out)", f"v({values['stage']})", "i(vin)", "i(vpwr)"))


# MEASUREMENT

def input_crossing(setting, vectors, edge):
    """Time of the input's delay-threshold crossing, the origin of the waveform times."""
    in_pct, _ = delay_thresholds(setting.library, edge)
    return measure.first_crossing(vectors["time"], vectors["v(in)"], setting.vdd * in_pct / 100.0, edge == "rise")


def measure_point(setting, run, point):
    vectors = Cache(setting.cache_root).get(run.key(point))
    if vectors is None:
        raise SweepError(f"point {run.name}/{point.name} is not in the cache after its run")
    edge = point.get("edge")
    rising = edge == "rise"
    stage = f"v({run.values['stage']})"
    where = f"{setting.work / run.name / 'deck.sp'} point {point.name}"
    if stage not in vectors:
        raise SweepError(f"{where}: no record of the output stage's input {stage}")
    time, vin, vout = vectors["time"], vectors["v(in)"], vectors["v(out)"]
    vdd = setting.vdd
    try:
        in_pct, out_pct = delay_thresholds(setting.library, edge)
        lower, upper = slew_thresholds(setting.library, edge)
        delay = measure.delay(time, vin, vout, vdd, rising, rising, in_pct, out_pct)
        slew = measure.slew(time, vout, vdd, rising, lower, upper)
        start, end = (0.0, vdd) if rising else (vdd, 0.0)
        t_in = input_crossing(setting, vectors, edge)
        times = measure.fraction_times(time, vout, start, end, FRACTIONS) - t_in
        dip, overshoot = measure.dip_overshoot(time, vout, start, end)
        glitch = measure.feedthrough_glitch(time, vout, start, end)
        charge = measure.input_capacitance(time, vectors["i(vin)"], vdd)
        # each port is non-inverting, so its output stage's input moves against the output
        stage_in = measure.slew(time, vectors[stage], vdd, not rising, STAGE_LOWER_PCT, STAGE_UPPER_PCT) / \
            ((STAGE_UPPER_PCT - STAGE_LOWER_PCT) / 100.0)
    except measure.MeasureError as error:
        raise SweepError(f"{where}: {error}") from None
    return {"delay": delay, "slew": slew, "times": times, "dip": dip, "overshoot": overshoot, "glitch": glitch,
            "input_capacitance": charge, "stage_in": stage_in}


# ESTIMATES FROM THE COARSE RUN

class Estimate:
    """Delay and output slew of a port, interpolated in log input slew and log load from its coarse run."""

    def __init__(self, slews, loads, delay, slew):
        self.log_slews = np.log(slews)
        self.log_loads = np.log(loads)
        self.delay = delay  # {edge: array [slew][load]} in s
        self.log_out = {edge: np.log(values) for edge, values in slew.items()}

    def _interpolate(self, table, slew_ns, load_pf):
        x = np.clip(math.log(slew_ns), self.log_slews[0], self.log_slews[-1])
        y = np.clip(math.log(load_pf), self.log_loads[0], self.log_loads[-1])
        column = np.array([np.interp(x, self.log_slews, table[:, j]) for j in range(table.shape[1])])
        return float(np.interp(y, self.log_loads, column))

    def at(self, edge, slew_ns, load_pf):
        return (self._interpolate(self.delay[edge], slew_ns, load_pf),
                math.exp(self._interpolate(self.log_out[edge], slew_ns, load_pf)))

    def load_for_slew(self, edge, slew_index, target_s):
        """Load at which the coarse output slew reaches target_s, and the local log-log slope there."""
        curve = self.log_out[edge][slew_index]
        goal = math.log(target_s)
        if not curve[0] < goal < curve[-1]:
            raise SweepError(f"output slew {target_s * 1e9:g} ns lies outside the coarse loads "
                             f"{COARSE_LOADS_PF[0]:g} to {COARSE_LOADS_PF[-1]:g} pF ({edge})")
        k = int(np.searchsorted(curve, goal))
        slope = (curve[k] - curve[k - 1]) / (self.log_loads[k] - self.log_loads[k - 1])
        return math.exp(self.log_loads[k - 1] + (goal - curve[k - 1]) / slope), slope


def fine_point(setting, estimate, name, edge, slew_ns, load_pf):
    """A point whose maximum step is a fiftieth of the faster of its input ramp and expected output."""
    delay, out_slew = estimate.at(edge, slew_ns, load_pf)
    tmax = min(slew_ns * 1e-9, out_slew) / STEPS_PER_SLEW
    tstop = T_START + setting.ramp_s(slew_ns, edge) + 1.5 * max(delay, 0.0) + 6.0 * out_slew + 20e-12
    return arc_point(setting, name, edge, slew_ns, load_pf, tmax, tstop)


# STAGES

def coarse_runs(setting, ports, slews):
    picked = sorted({0, len(slews) // 2, len(slews) - 1})
    runs = {}
    for port in ports:
        points = []
        for edge in EDGES:
            for i in picked:
                ramp = setting.ramp_s(slews[i], edge)
                for j, load in enumerate(COARSE_LOADS_PF):
                    tmax = min(ramp / 10.0, 20e-12)
                    points.append(arc_point(setting, f"coarse_{edge}_s{i}_l{j}", edge, slews[i], load, tmax,
                                            T_START + ramp + COARSE_TAIL))
        runs[port] = port_run(setting, port, "coarse", points)
    return runs, [slews[i] for i in picked]


def estimates(setting, runs, coarse_slews):
    result = {}
    for port, run in runs.items():
        delay = {edge: np.zeros((len(coarse_slews), len(COARSE_LOADS_PF))) for edge in EDGES}
        slew = {edge: np.zeros_like(delay[edge]) for edge in EDGES}
        for point in run.points:
            edge = point.get("edge")
            i = coarse_slews.index(point.get("slew_ns"))
            j = COARSE_LOADS_PF.index(point.get("load_pf"))
            values = measure_point(setting, run, point)
            delay[edge][i, j] = values["delay"]
            slew[edge][i, j] = values["slew"]
        result[port] = Estimate(coarse_slews, COARSE_LOADS_PF, delay, slew)
    return result


def max_capacitance(setting, ports, slews, guesses, stats, progress):
    """Load at which the slower edge's output slew reaches default_max_transition at the largest input slew."""
    target = setting.library.default_max_transition * 1e-9
    slew_ns = slews[-1]
    state = {}
    for port in ports:
        loads = [guesses[port].load_for_slew(edge, -1, target) for edge in EDGES]
        load, slope = min(loads)
        state[port] = {"load": _sig(load), "slope": slope, "history": []}

    for iteration in range(MAXCAP_ITERATIONS):
        open_ports = [port for port in ports if "done" not in state[port]]
        if not open_ports:
            break
        runs = {}
        for port in open_ports:
            load = state[port]["load"]
            points = [fine_point(setting, guesses[port], f"maxcap_{edge}", edge, slew_ns, load) for edge in EDGES]
            runs[port] = port_run(setting, port, f"maxcap{iteration}", points)
        _add(stats, execute(runs.values(), setting.cache_root, setting.work, setting.jobs, progress,
                            stage=f"{setting.corner.name} max_capacitance {iteration + 1}"))
        for port, run in runs.items():
            worst = max(measure_point(setting, run, point)["slew"] for point in run.points)
            entry = state[port]
            entry["history"].append((entry["load"], worst))
            if abs(worst / target - 1.0) <= MAXCAP_TOLERANCE:
                entry["done"] = True
            else:
                entry["load"] = _sig(entry["load"] * (target / worst) ** (1.0 / entry["slope"]))
    missing = [port for port in ports if "done" not in state[port]]
    if missing:
        port = missing[0]
        raise SweepError(f"{port}: max_capacitance search did not reach {target * 1e9:g} ns within "
                         f"{MAXCAP_ITERATIONS} runs: {state[port]['history']}")
    return {port: state[port]["load"] for port in ports}, {port: state[port]["history"] for port in ports}


def grid_runs(setting, ports, slews, loads, guesses):
    runs = {}
    for port in ports:
        points = []
        for edge in EDGES:
            for i, slew in enumerate(slews[port]):
                for j, load in enumerate(loads[port]):
                    points.append(fine_point(setting, guesses[port], f"{edge}_s{i:02d}_l{j:02d}", edge, slew, load))
        runs[port] = port_run(setting, port, "grid", points)
    return runs


def check_runs(setting, states, guesses):
    """Runs of both edges at the check points of every port."""
    return spot_runs(setting, "check", {port: [(point.slew_ns, point.load_pf) for point in state.checks]
                                        for port, state in states.items()}, guesses)


def spot_runs(setting, kind, spots, guesses):
    """Runs of both edges at each (slew, load) of every port, named by position in the list."""
    runs = {}
    for port, places in spots.items():
        points = [fine_point(setting, guesses[port], f"{kind}_{n:03d}_{edge}", edge, slew, load)
                  for n, (slew, load) in enumerate(places) for edge in EDGES]
        if points:
            runs[port] = port_run(setting, port, kind, points)
    return runs


def measure_grid(setting, run, slews, loads, known=None):
    """Tables of a grid run; known maps a point's key to its measurements, filled as points are measured."""
    known = {} if known is None else known
    shape = (len(slews), len(loads))
    tables = {edge: {"delay_ns": np.zeros(shape), "slew_ns": np.zeros(shape),
                     "times_ns": np.zeros(shape + (len(FRACTIONS),)),
                     "dip_v": np.zeros(shape), "overshoot_v": np.zeros(shape),
                     "glitch_v": np.zeros(shape), "stage_in_ns": np.zeros(shape)} for edge in EDGES}
    capacitance = {}
    for point in run.points:
        edge = point.get("edge")
        i = slews.index(point.get("slew_ns"))
        j = loads.index(point.get("load_pf"))
        key = run.key(point)
        if key not in known:
            known[key] = measure_point(setting, run, point)
        values = known[key]
        table = tables[edge]
        table["delay_ns"][i, j] = values["delay"] * 1e9
        table["slew_ns"][i, j] = values["slew"] * 1e9
        table["times_ns"][i, j] = values["times"] * 1e9
        table["dip_v"][i, j] = values["dip"]
        table["overshoot_v"][i, j] = values["overshoot"]
        table["glitch_v"][i, j] = values["glitch"]
        table["stage_in_ns"][i, j] = values["stage_in"] * 1e9
        if i == 0 and j == 0:
            capacitance[edge] = values["input_capacitance"] * 1e12
    return tables, capacitance


def playback_error_mv(setting, run, point, model_ns):
    """Worst distance in mV of the transistor output from the model waveform at the model's own times."""
    vectors = Cache(setting.cache_root).get(run.key(point))
    if vectors is None:
        raise SweepError(f"point {run.name}/{point.name} is not in the cache after its run")
    edge = point.get("edge")
    try:
        t_in = input_crossing(setting, vectors, edge)
        error = ecsm.waveform_error(vectors["time"], vectors["v(out)"], t_in + np.asarray(model_ns) * 1e-9,
                                    ecsm.voltages(FRACTIONS, setting.vdd, edge))
    except (measure.MeasureError, ecsm.EcsmError) as problem:
        raise SweepError(f"{setting.work / run.name / 'deck.sp'} point {point.name}: {problem}") from None
    return float(np.max(np.abs(error))) * 1e3


# REFINEMENT

def refine(setting, ports, slews, loads, guesses, stats, progress):
    """Grid runs and probe rounds until no index grows (ivex.refine).

    Each round runs one ngspice process per port for its new grid points and probes together, and one
    for the side points of its missed cells, because every process loads the model header (about 10 s).
    The check points ride along in the first round."""
    states = {port: refine_module.Refinement(list(slews), list(loads[port]),
                                             ecsm.check_points(slews, loads[port])) for port in ports}
    known = {}
    measured = {}
    grids = {}
    spots = {}
    tables = {}
    judged = {}  # (point key, model times) -> mV, so an unchanged cell is not measured again
    corner = setting.corner.name

    def note(runs):
        for port, run in runs.items():
            for point in run.points:
                spots[(port, point.get("slew_ns"), point.get("load_pf"), point.get("edge"))] = (run, point)

    def grid(step, places):
        runs = grid_runs(setting, ports, {port: states[port].slews for port in ports},
                         {port: states[port].loads for port in ports}, guesses)
        probes = spot_runs(setting, f"probe{step}", places, guesses)
        riders = check_runs(setting, states, guesses) if step == 1 else {}
        together = []
        for port in ports:
            points = list(runs[port].points)
            for extra in (probes, riders):
                points += extra[port].points if port in extra else []
            together.append(port_run(setting, port, f"round{step}", points))
        _add(stats, execute(together, setting.cache_root, setting.work, setting.jobs, progress,
                            stage=f"{corner} grid and probes {step}"))
        note(probes)
        for port in ports:
            grids[port] = runs[port]
            measured[port] = measure_grid(setting, runs[port], states[port].slews, states[port].loads, known)
            try:
                tables[port] = {edge: ecsm.Table(states[port].slews, states[port].loads,
                                                 measured[port][0][edge]["times_ns"]) for edge in EDGES}
            except ecsm.EcsmError as error:
                raise SweepError(f"{port}: {error}") from None

    def simulate(kind, places):
        runs = spot_runs(setting, kind, places, guesses)
        _add(stats, execute(runs.values(), setting.cache_root, setting.work, setting.jobs, progress,
                            stage=f"{corner} {kind}"))
        note(runs)

    def error_at(port, spot):
        by_edge = {}
        for edge in EDGES:
            run, point = spots[(port, spot[0], spot[1], edge)]
            try:
                model = tables[port][edge].at(*spot)
            except ecsm.NotIncreasing:
                # a waveform whose interpolated times cross is no waveform, so its cell must be split
                by_edge[edge] = math.inf
                continue
            except ecsm.EcsmError as error:
                raise SweepError(f"{port}: {error}") from None
            memo = (run.key(point), model.tobytes())
            if memo not in judged:
                judged[memo] = playback_error_mv(setting, run, point, model)
            by_edge[edge] = judged[memo]
        return refine_module.worst_edge(by_edge)

    try:
        refine_module.run(states, grid, simulate, error_at)
    except refine_module.RefinementError as error:
        raise SweepError(str(error)) from None
    for port, state in states.items():
        faults = ecsm.placement_faults(state.checks, state.slews, state.loads)
        if faults:
            raise SweepError(f"{port}: {faults[0]}")
    return grids, measured, states


def _add(total, part):
    total.processes += part.processes
    total.simulated |= part.simulated
    total.found |= part.found


def point_counts(stats):
    """Points simulated and points found in the cache since the sweep began, each counted once.

    Every refinement round looks its whole grid up again, and finds there what an earlier round simulated."""
    return len(stats.simulated), len(stats.found - stats.simulated)


# INPUTS OF A SWEEP

def _file_digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def _library_digest(library):
    fields = dataclasses.asdict(library)
    fields.pop("path")
    return hashlib.sha256(json.dumps(fields, sort_keys=True, default=str).encode()).hexdigest()


def input_digests(macro, header_digest, init, library):
    """What a sweep's numbers depend on besides the decks, each under the name that a refusal gives.

    Files are named by their role, never their path, so a copy of the project elsewhere keeps its sweep."""
    return {
        "the netlist": _file_digest(macro.netlist_path),
        "the macro description": _file_digest(macro.yaml_path),
        "the model header of the corner": header_digest,
        "the kit's Liberty header (thresholds, units, slew index)": _library_digest(library),
        "the kit's ngspice init file": hashlib.sha256(init.encode()).hexdigest(),
        "the deck templates": hashlib.sha256((template("arc.sp") + template("arc.point")).encode()).hexdigest(),
        "the ngspice version": ngspice_version(),
    }


def current_digests(macro, corner_name, folder):
    """input_digests for the files as they are now, with the model header written afresh into folder."""
    corner = kit.corner(corner_name)
    header = kit.write_model_header(corner, Path(folder) / "header.spice")
    init, _ = kit.spice_init()
    return input_digests(macro, kit.header_digest(header), init, kit.read_kit_liberty(corner))


def added_points(written, base):
    return [value for value in written if not kit.contains(base, value)]


# SWEEP

def check_jobs(jobs):
    if jobs is None:
        return None
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise SweepError(f"--jobs must be a whole number of workers of at least 1, got {jobs}")
    return jobs


def check_smallest_load(macro, max_caps):
    """Refuse a first load grid that would not rise from loads.smallest_pf to a port's max_capacitance."""
    for port, load in max_caps.items():
        if not macro.smallest_load_pf < load:
            raise SweepError(f"{macro.yaml_path}: loads.smallest_pf {macro.smallest_load_pf:g} pF is not below the "
                             f"max_capacitance of {port}, {load:g} pF")


def make_setting(macro, corner_name, build="build", jobs=None, header=None):
    jobs = check_jobs(jobs)
    corner = kit.corner(corner_name)
    library = kit.read_kit_liberty(corner)
    build = Path(build)
    if header is None:
        header = kit.write_model_header(corner, build / "sweep" / corner.name / "header.spice")
    init, modes = kit.spice_init()
    return Setting(macro=macro, corner=corner, library=library, header_path=Path(header).resolve(),
                   header_digest=kit.header_digest(header), init=init, modes=modes, cache_root=build / "cache",
                   work=build / "run" / corner.name, jobs=jobs or len(os.sched_getaffinity(0)))


def _say(line):
    print(line, flush=True)


def sweep(macro, corner_name, build="build", jobs=None, progress=_say):
    setting = make_setting(macro, corner_name, build, jobs)
    corner = setting.corner
    library = setting.library
    folder = Path(build) / "sweep" / corner.name
    ports = list(macro.ports)
    slews = list(library.slew_index)
    stats = Stats()

    coarse, coarse_slews = coarse_runs(setting, ports, slews)
    _add(stats, execute(coarse.values(), setting.cache_root, setting.work, setting.jobs, progress,
                        stage=f"{corner.name} coarse"))
    guesses = estimates(setting, coarse, coarse_slews)

    max_caps, history = max_capacitance(setting, ports, slews, guesses, stats, progress)
    check_smallest_load(macro, max_caps)
    loads = {port: geometric(macro.smallest_load_pf, max_caps[port], macro.load_points) for port in ports}
    first_loads = dict(loads)

    grid, measured, states = refine(setting, ports, slews, loads, guesses, stats, progress)
    first_slews = slews
    slews = {port: state.slews for port, state in states.items()}
    loads = {port: state.loads for port, state in states.items()}

    # the first round simulated the check points, and the bench ecsm finds them cached
    checks = check_runs(setting, states, guesses)
    _add(stats, execute(checks.values(), setting.cache_root, setting.work, setting.jobs, progress,
                        stage=f"{corner.name} check points"))

    result = {"macro": macro.name, "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
              "liberty_corner": corner.liberty_corner, "fractions": list(FRACTIONS), "ports": {},
              "inputs": input_digests(macro, setting.header_digest, setting.init, library)}
    keys = []
    for port in ports:
        run = grid[port]
        keys += [run.key(point) for point in run.points]
        tables, capacitance = measured[port]
        port_info = macro.port(port)
        result["ports"][port] = {
            "input": port_info.input, "subckt": port_info.subckt,
            "slews_ns": slews[port], "loads_pf": loads[port], "max_capacitance_pf": max_caps[port],
            "max_capacitance_search": history[port],
            "rise_capacitance_pf": capacitance["rise"], "fall_capacitance_pf": capacitance["fall"],
            "tables": {edge: {name: values.tolist() for name, values in table.items()}
                       for edge, table in tables.items()},
            "first_slews_ns": list(first_slews), "first_loads_pf": list(first_loads[port]),
            "refinement": states[port].history,
            "probes": [[slew, load, error, edge] for (slew, load), (error, edge, _) in states[port].judged.items()],
            "unresolved": [dataclasses.asdict(miss) for miss in states[port].misses],
            "withheld_edges": states[port].withheld(),
            "check_points": [{"name": point.name, "edge": point.get("edge"), "slew_ns": point.get("slew_ns"),
                              "load_pf": point.get("load_pf"), "params": [list(pair) for pair in point.params]}
                             for point in checks[port].points],
        }
    result["run"] = hashlib.sha256("".join(sorted(keys)).encode()).hexdigest()[:12]
    result["ngspice"] = ngspice_version()
    simulated, cached = point_counts(stats)
    result["stats"] = {"processes": stats.processes, "points_simulated": simulated, "points_cached": cached,
                       "grid_points": len(keys)}
    result["added_index_points"] = []
    for port, entry in result["ports"].items():
        for slew in added_points(entry["slews_ns"], library.slew_index):
            result["added_index_points"].append(f"{port} slew {slew:g} ns")
        for load in added_points(entry["loads_pf"], first_loads[port]):
            result["added_index_points"].append(f"{port} load {load:g} pF")

    path = folder / f"{macro.name}.json"
    temporary = path.with_suffix(".json.part")
    temporary.write_text(json.dumps(result, indent=1))
    temporary.replace(path)
    write_report(folder / "report.txt", result)
    return result


def write_report(path, result):
    lines = [f"ivex sweep of {result['macro']} at {result['corner']} ({result['liberty_corner']}), run {result['run']}",
             f"ngspice: {result['ngspice']}",
             f"ngspice processes: {result['stats']['processes']}, points simulated: "
             f"{result['stats']['points_simulated']}, found in the cache: {result['stats']['points_cached']}, "
             f"grid points: {result['stats']['grid_points']}",
             "added index points: " + (", ".join(result["added_index_points"]) or "none"),
             "",
             "port  max_capacitance (pF)  rise / fall input capacitance (fF)  worst dip / overshoot / glitch (mV)  "
             "grid  probe rounds  last probes' worst (mV)"]
    for port, entry in result["ports"].items():
        dip = max(max(max(row) for row in entry["tables"][edge]["dip_v"]) for edge in EDGES)
        over = max(max(max(row) for row in entry["tables"][edge]["overshoot_v"]) for edge in EDGES)
        glitch = max(max(max(row) for row in entry["tables"][edge]["glitch_v"]) for edge in EDGES)
        lines.append(f"{port}  {entry['max_capacitance_pf']:.5g}  {entry['rise_capacitance_pf'] * 1e3:.3f} / "
                     f"{entry['fall_capacitance_pf'] * 1e3:.3f}  {dip * 1e3:.1f} / {over * 1e3:.1f} / "
                     f"{glitch * 1e3:.1f}  {len(entry['slews_ns'])} x {len(entry['loads_pf'])}  "
                     f"{len(entry['refinement'])}  {entry['refinement'][-1]['worst_mv']:.1f}")
    path.write_text("\n".join(lines) + "\n")
