import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import sparse
from scipy.sparse.linalg import eigsh

from ivex import kit, macro as macro_module, sweep
from ivex.spice.cache import Cache
from ivex.spice.deck import Point, Run, template
from ivex.spice.runner import execute
from ivex.xtalk import devices, inputs, model, transition, wires

EDGES = inputs.EDGES  # of the aggressor
CIRCUIT = "ladder.cir"
SETTLED = 0.01  # of VDD, the victim's far end against its quiet level at the stop time
SETTLING = 5  # slowest time constants of the ladder's linear bound, after the drive
STEPS_PER_EDGE = transition.STEPS_PER_EDGE
RECORDED_TOLERANCE_V = 1e-4


class ReferenceError(ValueError):
    pass


# LINES

@dataclass(frozen=True)
class Line:
    """One length of the three-line system, totals per line."""
    length_um: float
    sections: int
    r_ohm: float
    c_middle_f: float
    c_outer_f: float
    c_coupling_f: float  # victim to one aggressor line


def line(wire, length_um, sections=None):
    """sections: a section count in place of the model's rule, for the check against a finer ladder."""
    inputs.check_length(length_um, wire.layer)
    count = model.sections(length_um) if sections is None else sections
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise ReferenceError(f"{count!r} ladder sections at {length_um:g} um; there must be a whole number of at "
                             "least one")
    figures = (("R per um", wire.r_ohm_per_um), ("middle ground C per um", wire.c_ground_middle_af_per_um),
               ("outer ground C per um", wire.c_ground_outer_af_per_um),
               ("coupling C per um", wire.c_coupling_af_per_um))
    for name, value in figures:
        if value is None or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0.0:
            raise ReferenceError(f"{wire.layer} {name} from ivex wire is {value!r}; it must be a positive number")
    return Line(length_um=float(length_um), sections=count, r_ohm=wire.r_ohm_per_um * length_um,
                c_middle_f=wire.c_ground_middle_af_per_um * 1e-18 * length_um,
                c_outer_f=wire.c_ground_outer_af_per_um * 1e-18 * length_um,
                c_coupling_f=wire.c_coupling_af_per_um * 1e-18 * length_um)


def ladder(geometry):
    """Lines a, v and b of N L-sections: series R, then ground C and coupling C at the downstream node."""
    count = geometry.sections
    resistance = geometry.r_ohm / count
    middle, outer = geometry.c_middle_f / count, geometry.c_outer_f / count
    coupling = geometry.c_coupling_f / count
    rows = []
    for number in range(1, count + 1):
        before, after = number - 1, number
        rows += [f"Ra{number} a{before} a{after} {resistance:.9g}",
                 f"Rv{number} v{before} v{after} {resistance:.9g}",
                 f"Rb{number} b{before} b{after} {resistance:.9g}",
                 f"Ca{number} a{after} 0 {outer:.9g}",
                 f"Cv{number} v{after} 0 {middle:.9g}",
                 f"Cb{number} b{after} 0 {outer:.9g}",
                 f"Cav{number} a{after} v{after} {coupling:.9g}",
                 f"Cvb{number} v{after} b{after} {coupling:.9g}"]
    return "\n".join(rows)


# DRIVERS AND RECEIVERS

def port_nodes(design, port, node_in, node_out):
    info = design.port(port)
    wiring = {info.sub_input: node_in, info.sub_output: node_out, info.sub_supply: "vpwr",
              info.sub_ground: "vgnd"}
    pins = design.subckts[info.subckt].pins
    unknown = [pin for pin in pins if pin not in wiring]
    if unknown:
        raise ReferenceError(f"{design.netlist_path}: pin {unknown[0]} of {info.subckt} is not a port pin")
    return f"{' '.join(wiring[pin] for pin in pins)} {info.subckt}"


def receiver_nodes(pins, node_in, node_out):
    wiring = {"A": node_in, "Y": node_out, "VGND": "vgnd", "VNB": "vgnd", "VPB": "vpwr", "VPWR": "vpwr"}
    unknown = [pin for pin in pins if pin.upper() not in wiring]
    if unknown or len(pins) != len(wiring):
        raise ReferenceError(f"{devices.RECEIVER} has pins {' '.join(pins)}; expected {' '.join(sorted(wiring))}")
    return " ".join(wiring[pin.upper()] for pin in pins)


def held_input(vdd, edge):
    """The victim's input level. Each port is non-inverting, so 0 V holds it low against a rising aggressor."""
    return 0.0 if edge == "rise" else vdd


def ramp_pwl(low, high, start_s, ramp_s):
    return f"0 {low:g} {start_s:.6g} {low:g} {start_s + ramp_s:.6g} {high:g}"


# CONTEXT

@dataclass
class Context:
    """What every ladder of one victim, aggressor, layer and corner shares."""
    design: object
    victim: str
    aggressor: str
    setting: object  # sweep.Setting
    wire: object  # wires.WireData
    ports: dict  # port -> devices.PortData
    receiver: object  # devices.ReceiverData
    receiver_text: str
    receiver_pins: list
    runs: tuple  # (what, run id) of the device and wire data
    build: Path = None  # the build folder, whose sweep result holds t_in of the Tr macromodel

    @property
    def vdd(self):
        return self.setting.vdd

    def inputs(self, length_um, edge, cout=None):
        return inputs.assemble(self.ports[self.victim], self.receiver, self.wire, self.aggressor, length_um, edge,
                               self.runs, cout)


def context(macro_path, victim, aggressor, layer, spacing_um=None, corner=None, build="build", jobs=1,
            header=None, netlist=None, cell_netlist=None, device=None):
    """header and netlist, when given, replace the kit's model header and the macro's netlist in the ladder.
    device, when given, is the (ports, receiver, run) of devices.device_data at this corner, for callers that
    build a context for every pair."""
    design = macro_module.load(macro_path, netlist=netlist)
    inputs.check_pair(design, victim, aggressor)
    corner = kit.corner(corner or design.corner)
    build = Path(build)
    wire = wires.wire_data(layer, spacing_um, corner.name, build=build)
    ports, receiver, device_run = device or devices.device_data(macro_path, corner.name, build=build, jobs=jobs)
    if header is None:
        header = kit.write_model_header(corner, build / "xtalk" / corner.name / "header.spice")
    setting = sweep.make_setting(design, corner.name, build, jobs=1, header=header)
    text, pins = devices.receiver_subckt(cell_netlist)
    return Context(design=design, victim=victim, aggressor=aggressor, setting=setting, wire=wire, ports=ports,
                   receiver=receiver, receiver_text=text.strip(), receiver_pins=pins,
                   runs=(("devices", device_run), (f"wire {wire.layer}", wire.run)), build=build)


# CIRCUITS

def circuit_text(ctx, geometry, victim, aggressor, title, linear=False):
    """One length's circuit, with {header} left for the run to fill."""
    count = geometry.sections
    if linear:
        receivers = [f"Creceiver_{name} {name}{count} 0 {ctx.receiver.cin_f:.9g}" for name in "avb"]
        netlist, include = "", "* linear circuit, no device models"
    else:
        receivers = [f"Xreceiver_{name} {receiver_nodes(ctx.receiver_pins, f'{name}{count}', f'{name}_y')} "
                     f"{devices.RECEIVER}" for name in "avb"]
        subckts = dict.fromkeys(ctx.design.port(port).subckt for port in (ctx.victim, ctx.aggressor))
        netlist = "\n".join([*(ctx.design.subckt_text(name).strip() for name in subckts), ctx.receiver_text])
        include = '.include "{header}"'
    return template(CIRCUIT).format(
        title=title, include=include, netlist=netlist, vdd=f"{ctx.vdd:g}", victim=victim, aggressor=aggressor,
        sections=count, r_line=geometry.r_ohm, c_outer=geometry.c_outer_f * 1e15,
        c_middle=geometry.c_middle_f * 1e15, c_coupling=geometry.c_coupling_f * 1e15, ladder=ladder(geometry),
        receivers="\n".join(receivers))


def transistor_victim(ctx):
    return "\n".join(["Vvictim victim_in 0 0", f"Xvictim {port_nodes(ctx.design, ctx.victim, 'victim_in', 'v0')}"])


def resistor_victim(driver_ohm, cout_f):
    return "\n".join(["Vvictim victim_rail 0 0", f"Rvictim v0 victim_rail {driver_ohm:.9g}",
                      f"Cvictim v0 0 {cout_f:.9g}"])


def transistor_aggressors(ctx):
    return "\n".join(["Vaggressor aggressor_in 0 PWL(0 0 1n 0)",
                      f"Xaggressor_a {port_nodes(ctx.design, ctx.aggressor, 'aggressor_in', 'a0')}",
                      f"Xaggressor_b {port_nodes(ctx.design, ctx.aggressor, 'aggressor_in', 'b0')}"])


def source_aggressors(pwl="0 0 1n 0"):
    """An ideal source at a0, and b0 tied to it by a 0 V source."""
    pairs = pwl.split()
    rows = [" ".join(pairs[index:index + 8]) for index in range(0, len(pairs), 8)]
    text = "Vaggressor a0 0 PWL(" + rows[0] + ("\n+ " + "\n+ ".join(rows[1:]) if rows[1:] else "") + ")"
    return text + "\nVtie b0 a0 0"


# POINTS

@dataclass(frozen=True)
class Case:
    """One point of a ladder run: length, aggressor input slew, aggressor edge and a label for the drive."""
    length_um: float
    slew_ns: float
    edge: str
    drive: str = "transistor"

    @property
    def name(self):
        return f"{self.length_um:g}um_{self.slew_ns:g}ns_{self.edge}_{self.drive}"


def timed_point(case, geometry, source, source_text, setup, tmax, tstop, breakpoints=0):
    """A transient of one case with its step bound and stop time; each PWL breakpoint adds ten steps
    to the count limit."""
    params = {
        "length_um": case.length_um, "slew_ns": case.slew_ns, "edge": case.edge, "drive": case.drive,
        "sections": geometry.sections, "source": source, "source_text": source_text, "setup": "\n".join(setup),
        "vectors": f"v(a0) v(v{geometry.sections})", "tstep": f"{tmax:.3g}", "tmax": f"{tmax:.3g}",
        "tstop": f"{tstop:.4g}", "tstop_s": tstop, "tstop_least": f"{tstop * (1.0 - 1e-6):.8g}",
        "limit": math.ceil(round(sweep.LIMIT_FACTOR * tstop / tmax, 6)) + 10 * breakpoints,
    }
    return Point(case.name, tuple(sorted(params.items())))


def point(case, geometry, source, source_text, setup, drive_s, fastest_s, settling_s):
    """A transient of one case: drive_s is the time the drive takes, fastest_s bounds the step."""
    tmax = float(f"{fastest_s / STEPS_PER_EDGE:.3g}")
    tstop = float(f"{sweep.T_START + drive_s + transition.PRE_DRIVER_S + SETTLING * settling_s:.4g}")
    return timed_point(case, geometry, source, source_text, setup, tmax, tstop)


# TIME BOUNDS

def _figure(name, value):
    if value is None or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0.0:
        raise ReferenceError(f"{name} from ivex device is {value!r}; it must be a positive number")
    return value


def bounding_network(ctx, geometry, edge):
    """Conductance and capacitance matrices of the ladder's linear bound, aggressor nodes a0 to aN, then
    victim nodes v0 to vN.

    Lines a and b switch together, so they are folded into one line of twice their conductance and
    capacitance; the victim answers only to that symmetric mode. Each driver is VDD / Idsat of its
    device, which is above its V / I at every drain voltage up to VDD, with the larger of its port's two
    output capacitances, and each receiver is its input capacitance."""
    aggressor, victim = ctx.ports[ctx.aggressor], ctx.ports[ctx.victim]
    switching = aggressor.pfet if edge == "rise" else aggressor.nfet
    holder = victim.nfet if edge == "rise" else victim.pfet
    for port, device in ((aggressor, switching), (victim, holder)):
        _figure(f"{port.port} {device.name} Idsat", device.idsat_a)
        for state in ("low", "high"):
            _figure(f"{port.port} output capacitance held {state}", getattr(port, f"cout_{state}_f"))
    _figure(f"{ctx.receiver.cell} input capacitance", ctx.receiver.cin_f)
    count = geometry.sections
    size = 2 * (count + 1)
    stamps = {"conductance": ([], [], []), "capacitance": ([], [], [])}

    def stamp(matrix, first, second, value):
        rows, columns, values = stamps[matrix]
        rows.append(first)
        columns.append(first)
        values.append(value)
        if second is not None:
            rows += [second, first, second]
            columns += [second, second, first]
            values += [value, -value, -value]

    section_g = count / geometry.r_ohm
    for offset, lines, device, cout, ground in (
            (0, 2.0, switching, max(aggressor.cout_low_f, aggressor.cout_high_f), geometry.c_outer_f),
            (count + 1, 1.0, holder, max(victim.cout_low_f, victim.cout_high_f), geometry.c_middle_f)):
        stamp("conductance", offset, None, lines * device.idsat_a / ctx.vdd)
        stamp("capacitance", offset, None, lines * cout)
        for number in range(1, count + 1):
            stamp("conductance", offset + number, offset + number - 1, lines * section_g)
            stamp("capacitance", offset + number, None, lines * ground / count)
        stamp("capacitance", offset + count, None, lines * ctx.receiver.cin_f)
    for number in range(1, count + 1):
        stamp("capacitance", number, count + 1 + number, 2.0 * geometry.c_coupling_f / count)
    return tuple(sparse.csc_matrix((values, (rows, columns)), shape=(size, size))
                 for rows, columns, values in stamps.values())


def time_bounds(ctx, geometry, edge):
    """(driver, settling) time constants of one ladder and aggressor edge, in s, from the line figures and
    the device data alone, so that no lumping of the model moves a reference.

    The driver's is VDD / Idsat of the switching device into its line, receiver and output capacitance,
    and bounds the step. The settling one is the slowest time constant of the bounding network, which no
    time constant of the ladder at its quiet levels exceeds, because a larger resistance or capacitance
    never makes an RC network faster."""
    conductance, capacitance = bounding_network(ctx, geometry, edge)
    aggressor = ctx.ports[ctx.aggressor]
    switching = aggressor.pfet if edge == "rise" else aggressor.nfet
    load = geometry.c_outer_f + geometry.c_coupling_f + ctx.receiver.cin_f + \
        max(aggressor.cout_low_f, aggressor.cout_high_f)
    driver = ctx.vdd / switching.idsat_a * load

    # the slowest pole is the smallest rate, found by shift-invert about zero
    rate = eigsh(conductance, k=1, M=capacitance, sigma=0.0, which="LM", return_eigenvectors=False)[0]
    if not math.isfinite(rate) or rate <= 0.0:
        raise ReferenceError(f"{ctx.victim} victim, {ctx.aggressor} aggressor, {geometry.length_um:g} um, {edge}: "
                             f"the bounding network's slowest rate is {rate!r} /s")
    return float(driver), 1.0 / float(rate)


# RUNS

@dataclass
class Plan:
    ctx: Context
    run: Run
    cases: dict  # Case -> Point
    tr_s: dict = None  # Case -> Tr of a ramp-driven plan

    @property
    def run_id(self):
        return self.run.run_id

    @property
    def deck(self):
        return self.ctx.setting.work / self.run.name / "deck.sp"


def _run(ctx, name, cases):
    setting = ctx.setting
    values = {"victim": ctx.victim, "aggressor": ctx.aggressor, "layer": ctx.wire.layer,
              "spacing_um": f"{ctx.wire.spacing_um:g}", "corner": setting.corner.name}
    points = sorted(cases.values(), key=lambda point: (point.get("source"), point.name))
    run = Run(name=name, deck="ladder.sp", point_template="ladder.point", values=values,
              header_path=str(setting.header_path), header_digest=setting.header_digest, netlist="",
              points=points, vectors=(), init=setting.init, modes=setting.modes)
    return Plan(ctx=ctx, run=run, cases=cases)


def _tag(ctx):
    return f"{ctx.victim}_{ctx.aggressor}_{ctx.wire.layer}_{ctx.wire.spacing_um:g}um"


def transistor_plan(ctx, lengths_um, slews_ns, name="ladder", sections=None):
    """The reference: both aggressor ports driven from one input ramp, the victim port held.

    sections maps a length to a section count in place of the model's rule."""
    cases = {}
    for length in lengths_um:
        geometry = line(ctx.wire, length, None if sections is None else sections(length))
        source = f"ladder_{length:g}um_{geometry.sections}.cir"
        text = circuit_text(ctx, geometry, transistor_victim(ctx), transistor_aggressors(ctx),
                            f"victim {ctx.victim} held, aggressor {ctx.aggressor} on lines a and b, "
                            f"{ctx.wire.layer} {length:g} um")
        bounds = {edge: time_bounds(ctx, geometry, edge) for edge in EDGES}
        for slew in slews_ns:
            slew = transition.check_slew(slew, ctx.setting.library.slew_index)
            for edge in EDGES:
                case = Case(float(length), slew, edge)
                ramp = ctx.setting.ramp_s(slew, edge)
                low, high = (0.0, ctx.vdd) if edge == "rise" else (ctx.vdd, 0.0)
                driver_s, settling_s = bounds[edge]
                setup = [f"alter vvictim dc = {held_input(ctx.vdd, edge):g}",
                         f"alter @vaggressor[pwl] = [ {ramp_pwl(low, high, sweep.T_START, ramp)} ]"]
                cases[case] = point(case, geometry, source, text, setup, ramp, min(ramp, driver_s), settling_s)
    return _run(ctx, f"{name}_{_tag(ctx)}", cases)


def ramp_plan(ctx, ramps, victim="transistor", cout_f=None, name="ramp"):
    """The ladder with both aggressor near ends on an ideal ramp: ramps maps Case to Tr in s.

    victim 'transistor' keeps the victim port; 'resistor' puts its driver resistance and cout_f (by edge)
    at v0 and the receivers' capacitance at the far ends, so the circuit is the linear ladder."""
    if victim not in ("transistor", "resistor"):
        raise ReferenceError(f"victim {victim!r}; it is transistor or resistor")
    cases = {}
    for case, tr_s in ramps.items():
        if not math.isfinite(tr_s) or tr_s <= 0.0:
            raise ReferenceError(f"{case.name}: Tr {tr_s!r} s; it must be positive")
        geometry = line(ctx.wire, case.length_um)
        model_inputs = ctx.inputs(case.length_um, case.edge)
        if victim == "transistor":
            held, linear = transistor_victim(ctx), False
        else:
            held, linear = resistor_victim(model_inputs.driver_ohm, cout_f[case.edge]), True
        source = f"{victim}_{case.length_um:g}um_{case.edge}.cir"
        text = circuit_text(ctx, geometry, held, source_aggressors(),
                            f"victim {ctx.victim} as {victim}, ideal ramps on lines a and b, "
                            f"{ctx.wire.layer} {case.length_um:g} um", linear=linear)
        low, high = (0.0, ctx.vdd) if case.edge == "rise" else (ctx.vdd, 0.0)
        setup = [f"alter vvictim dc = {held_input(ctx.vdd, case.edge):g}",
                 f"alter @vaggressor[pwl] = [ {ramp_pwl(low, high, sweep.T_START, tr_s)} ]"]
        settling = max(time_bounds(ctx, geometry, case.edge)[1], tr_s)
        cases[case] = point(case, geometry, source, text, setup, tr_s, tr_s, settling)
    plan = _run(ctx, f"{name}_{_tag(ctx)}", cases)
    plan.tr_s = dict(ramps)
    return plan


def thin(time, volts, tolerance_v):
    """Indices of the samples that keep every dropped sample within tolerance_v of the line through them."""
    keep = {0, len(time) - 1}
    spans = [(0, len(time) - 1)]
    while spans:
        first, last = spans.pop()
        if last - first < 2:
            continue
        inner = np.arange(first + 1, last)
        line_v = np.interp(time[inner], (time[first], time[last]), (volts[first], volts[last]))
        worst = int(np.argmax(np.abs(volts[inner] - line_v)))
        if abs(volts[inner][worst] - line_v[worst]) > tolerance_v:
            middle = int(inner[worst])
            keep.add(middle)
            spans += [(first, middle), (middle, last)]
    return np.array(sorted(keep))


def recorded_plan(ctx, waveforms, name="recorded"):
    """The ladder with both aggressor near ends driven by a recorded waveform: waveforms maps Case to
    (time, volts, stop time, step bound), each from its transistor run.

    Every breakpoint of a PWL source makes ngspice cut its step, so the waveform is thinned to the
    samples that keep it within 0.1 mV."""
    cases = {}
    for case, (time, volts, stop_s, tmax_s) in waveforms.items():
        geometry = line(ctx.wire, case.length_um)
        time, volts = np.asarray(time, dtype=float), np.asarray(volts, dtype=float)
        kept = thin(time, volts, RECORDED_TOLERANCE_V)
        time, volts = time[kept], volts[kept]
        pwl = " ".join(f"{t:.9g} {v:.7g}" for t, v in zip(time, volts))
        source = f"recorded_{case.name}.cir"
        text = circuit_text(ctx, geometry, transistor_victim(ctx), source_aggressors(pwl),
                            f"victim {ctx.victim} held, recorded near-end waveform of {ctx.aggressor} on lines "
                            f"a and b, {ctx.wire.layer} {case.length_um:g} um")
        setup = [f"alter vvictim dc = {held_input(ctx.vdd, case.edge):g}"]
        cases[case] = timed_point(case, geometry, source, text, setup, tmax_s, stop_s, len(time))
    return _run(ctx, f"{name}_{_tag(ctx)}", cases)


def simulate(plans, jobs=1, stage="ladder"):
    if not plans:
        return
    execute([plan.run for plan in plans], plans[0].ctx.setting.cache_root, plans[0].ctx.setting.work, jobs=jobs,
            stage=stage)


# MEASUREMENT

@dataclass(frozen=True)
class Peak:
    vmax_over_vdd: float
    peak_s: float
    quiet_v: float
    final_v: float
    near_time: np.ndarray  # the aggressor's near end (a0)
    near_volts: np.ndarray


def victim_peak(time, volts, vdd, edge, where="victim"):
    """Peak excursion of the victim's far end from its quiet level (its first sample), over VDD.

    A rising aggressor meets a victim held low and a falling one a victim held high. The excursion
    counts towards the aggressor's end level, and the victim must end within 1 % of VDD of its quiet
    level."""
    time, volts = np.asarray(time, dtype=float), np.asarray(volts, dtype=float)
    if time.size < 3 or time.size != volts.size or not np.all(np.isfinite(volts)) or not np.all(np.isfinite(time)):
        raise ReferenceError(f"{where}: the far-end record is empty, garbled or not finite")
    quiet, final = float(volts[0]), float(volts[-1])
    rail = 0.0 if edge == "rise" else vdd
    if abs(quiet - rail) > SETTLED * vdd:
        raise ReferenceError(f"{where}: the victim's quiet level is {quiet:.4g} V, not held at {rail:g} V")
    if abs(final - quiet) > SETTLED * vdd:
        raise ReferenceError(f"{where}: the victim has not settled by the stop time {time[-1]:.4g} s: it is "
                             f"{final:.4g} V against a quiet level of {quiet:.4g} V, more than 1 % of VDD")
    excursion = volts - quiet if edge == "rise" else quiet - volts
    index = int(np.argmax(excursion))
    return float(excursion[index] / vdd), float(time[index]), quiet, final


def peaks(plan):
    """Peak and near-end waveform of every case of a simulated plan."""
    cache = Cache(plan.ctx.setting.cache_root)
    found = {}
    for case, point in plan.cases.items():
        vectors = cache.get(plan.run.key(point))
        if vectors is None:
            raise ReferenceError(f"{plan.deck} point {point.name} is not in the cache after its run")
        time, far = vectors["time"], vectors[f"v(v{point.get('sections')})"]
        near = vectors["v(a0)"]
        if time.size > 2 and time[-1] == time[-2]:
            time, far, near = time[:-1], far[:-1], near[:-1]
        vmax, peak_s, quiet, final = victim_peak(time, far, plan.ctx.vdd, case.edge, f"{plan.deck} point {point.name}")
        found[case] = Peak(vmax_over_vdd=vmax, peak_s=peak_s, quiet_v=quiet, final_v=final, near_time=time,
                           near_volts=near)
    return found


def reference(macro_path, victim, aggressor, layer, lengths_um, slews_ns, spacing_um=None, corner=None,
              build="build", jobs=1):
    """Vmax/VDD of the transistor ladder at every length, slew and aggressor edge, and the run's id."""
    ctx = context(macro_path, victim, aggressor, layer, spacing_um, corner, build, jobs)
    plan = transistor_plan(ctx, lengths_um, slews_ns)
    simulate([plan], jobs, stage=f"{ctx.setting.corner.name} ladder {victim} {aggressor}")
    return peaks(plan), plan.run_id, ctx
