import dataclasses
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ivex import kit, macro as macro_module, measure
from ivex.spice.cache import Cache
from ivex.spice.deck import Point, Run
from ivex.spice.runner import execute
from ivex.sweep import LIMIT_FACTOR, check_jobs

RECEIVER = "sky130_fd_sc_hd__inv_2"
ORIGIN_SPAN_V = 0.02  # Id-Vd fit from -20 to +20 mV
ORIGIN_STEP_V = 0.001
TRANSFER_VDS_V = 0.05  # Id-Vg sweep for Vt
TRANSFER_STEP_V = 0.005
OUTPUT_STEPS = 180  # Id-Vd sweep from 0 to VDD for Idsat
RAMP_S = 100e-12  # each edge of a charge run
HOLD_S = 400e-12
STEPS_PER_RAMP = 100
SETTLED = 1e-3  # largest move of a hold's current over its last quarter, over the driver's current

# Out3's pre-driver settles slowly, so a whole port's holds are four times as long. At tt its low hold still
# moves by 1.3e-3 of the drawn current over the last quarter of an 800 ps hold, by 1e-4 at 1200 ps and by
# 7.6e-6 at 1600 ps, where the charge is within 1e-5 of that with 2000 ps holds.
PORT_HOLD_S = 1600e-12


class DeviceError(ValueError):
    pass


@dataclass(frozen=True)
class DeviceData:
    port: str
    name: str  # instance in the port subcircuit
    model: str
    flavour: str  # nfet or pfet
    width_um: float  # over fingers and multiplier
    length_um: float
    resistance_ohm: float  # 1 / (dId/dVds) at Vds = 0, gate at the rail
    idsat_a: float  # |Id| at |Vgs| = |Vds| = VDD
    vt_v: float  # |Vt|, linear extrapolation at peak transconductance

    @property
    def resistance_ohm_um(self):
        return self.resistance_ohm * self.width_um

    @property
    def idsat_a_per_um(self):
        return self.idsat_a / self.width_um


@dataclass(frozen=True)
class PortData:
    port: str
    corner: str
    vdd: float
    nfet: DeviceData
    pfet: DeviceData
    cout_low_f: float  # output held low (nfet on), charge over a 0 to VDD swing, gates held by a source
    cout_high_f: float  # output held high (pfet on)
    cout_port_low_f: float = None  # the same with the whole port subcircuit, pre-driver in place
    cout_port_high_f: float = None

    @property
    def width_um(self):
        return self.nfet.width_um + self.pfet.width_um


@dataclass(frozen=True)
class ReceiverData:
    cell: str
    corner: str
    width_um: float  # gate width over every device
    cin_rise_f: float
    cin_fall_f: float

    @property
    def cin_f(self):
        return 0.5 * (self.cin_rise_f + self.cin_fall_f)


# MEASUREMENTS

def _arrays(where, **signals):
    arrays = {}
    for name, values in signals.items():
        array = np.asarray(values, dtype=float)
        if array.ndim != 1 or array.size < 3:
            raise DeviceError(f"{where}: {name} needs at least three samples")
        if not np.all(np.isfinite(array)):
            raise DeviceError(f"{where}: {name} holds a value that is not finite")
        arrays[name] = array
    sizes = {array.size for array in arrays.values()}
    if len(sizes) != 1:
        raise DeviceError(f"{where}: {', '.join(arrays)} differ in length")
    return arrays.values()


def origin_resistance(vds, current):
    """1 / slope of a straight line fitted to Id(Vds) over a sweep that spans Vds = 0."""
    vds, current = _arrays("Id-Vd fit", vds=vds, current=current)
    if not (vds.min() < 0.0 < vds.max()):
        raise DeviceError(f"the Id-Vd sweep from {vds.min():.4g} to {vds.max():.4g} V does not cross Vds = 0")
    slope, _ = np.polyfit(vds, current, 1)
    if not slope > 0.0:
        raise DeviceError(f"the Id-Vd slope at the origin is {slope:.4g} S, not positive")
    return 1.0 / slope


def saturation_current(vds, current, vdd):
    """|Id| at the sweep's last point, which must sit at |Vds| = VDD."""
    vds, current = _arrays("Id-Vd sweep", vds=vds, current=current)
    if abs(abs(vds[-1]) - vdd) > 1e-6 * vdd:
        raise DeviceError(f"the Id-Vd sweep ends at {vds[-1]:.6g} V, not at |Vds| = {vdd:g} V")
    value = abs(current[-1])
    if not value > 0.0:
        raise DeviceError("the drain current at |Vgs| = |Vds| = VDD is zero")
    return value


def threshold_voltage(vgs, current, vds):
    """|Vt| by linear extrapolation of Id(Vgs) at peak transconductance, less |Vds| / 2."""
    vgs, current = _arrays("Id-Vg sweep", vgs=vgs, current=current)
    vgs, current = np.abs(vgs), np.abs(current)
    if np.any(np.diff(vgs) <= 0.0):
        raise DeviceError("the Id-Vg sweep is not monotonic in |Vgs|")
    gm = np.gradient(current, vgs)
    peak = int(np.argmax(gm))
    if peak in (0, vgs.size - 1):
        raise DeviceError(f"peak transconductance lies at the end of the sweep (|Vgs| = {vgs[peak]:.4g} V), "
                          "so it is not decided")
    return vgs[peak] - current[peak] / gm[peak] - abs(vds) / 2.0


def trapezoid(vdd, start=RAMP_S, ramp=RAMP_S, hold=HOLD_S):
    """PWL corners of a 0 to VDD to 0 swing and the times its two edges start."""
    rise = start
    fall = rise + ramp + hold
    stop = fall + ramp + hold
    corners = [(0.0, 0.0), (rise, 0.0), (rise + ramp, vdd), (fall, vdd), (fall + ramp, 0.0)]
    return corners, rise, fall, stop


def output_capacitance(time, current, vdd, rise, fall, held, ramp=RAMP_S):
    """Charge over swing at a node that the driver holds low or high while a source forces it.

    The node is forced up and back down by equal straight ramps, each followed by a hold that ends
    at the next edge or the record's end. The conducted charge of the two ramps is the same, so it
    cancels in their difference. Each hold's settled current, read at its end, is taken off over the
    hold, which keeps the charge that settles after a ramp. The hold at the far rail must draw the
    driver's current, so a port held the other way fails."""
    if held not in ("low", "high"):
        raise DeviceError(f"output charge: held must be low or high, not {held!r}")
    time, current = _arrays("output charge", time=time, current=current)
    try:
        stop = time[-1]
        high_hold, low_hold = fall - rise - ramp, stop - fall - ramp
        if high_hold <= 0.0 or low_hold <= 0.0:
            raise DeviceError(f"output charge: the record has no hold after each {ramp:.3g} s ramp")
        # settled currents, read just ahead of each hold's end and the next edge
        high = float(np.interp(fall - high_hold / 100, time, current))
        low = float(np.interp(stop - low_hold / 100, time, current))
        up = measure.charge(time, current, rise, fall) - high * high_hold
        down = measure.charge(time, current, fall, stop) - low * low_hold
    except measure.MeasureError as error:
        raise DeviceError(f"output charge: {error}") from None

    for end, length in ((fall, high_hold), (stop, low_hold)):
        change = abs(np.interp(end - length / 100, time, current) - np.interp(end - length / 4, time, current))
        if change > SETTLED * max(abs(high), abs(low)):
            raise DeviceError(f"the current still moves by {change:.3g} A in the last quarter of the hold "
                              f"before {end:.4g} s, so the hold is too short")

    # held low, the driver sinks current from the source at VDD; held high, it sources it at 0 V
    drawn, other = (high, low) if held == "low" else (-low, high)
    if not drawn > 1e3 * abs(other):
        raise DeviceError(f"the output is not held {held}: {high:.3g} A at VDD, {low:.3g} A at 0 V")
    return (up - down) / (2.0 * vdd)


def input_capacitance(time, current, vdd, rise, fall):
    """Charge into a gate over a rising and a falling swing, each with its hold, over VDD."""
    try:
        up = measure.charge(time, current, rise, fall)
        down = measure.charge(time, current, fall, None)
    except measure.MeasureError as error:
        raise DeviceError(f"input charge: {error}") from None
    return up / vdd, -down / vdd


# NETLIST

def output_stage(macro, port):
    """The output nfet and pfet of a port, whatever their order in the netlist."""
    info = macro.port(port)
    devices = macro.output_devices(port)
    found = {}
    for device in devices:
        if device.flavour is None:
            raise DeviceError(f"{macro.netlist_path}: {info.subckt} {device.name} ({device.model}) drives "
                              f"{info.sub_output} but is neither an nfet nor a pfet")
        found.setdefault(device.flavour, []).append(device)
    for flavour in ("nfet", "pfet"):
        if len(found.get(flavour, [])) != 1:
            names = ", ".join(device.name for device in found.get(flavour, [])) or "none"
            raise DeviceError(f"{macro.netlist_path}: {info.subckt} needs exactly one {flavour} driving "
                              f"{info.sub_output}, found {names}")
    nfet, pfet = found["nfet"][0], found["pfet"][0]
    expected = ((nfet, info.sub_ground), (pfet, info.sub_supply))
    for device, rail in expected:
        if device.source != rail or device.bulk != rail:
            raise DeviceError(f"{macro.netlist_path}: {info.subckt} {device.name} has source {device.source} and "
                              f"bulk {device.bulk}; an output {device.flavour} must have both on {rail}")
    if nfet.gate != pfet.gate:
        raise DeviceError(f"{macro.netlist_path}: {info.subckt} output devices {nfet.name} and {pfet.name} have "
                          f"different gates ({nfet.gate}, {pfet.gate})")
    return nfet, pfet


def _instance(name, nodes, device):
    words = " ".join(f"{key}={value}" for key, value in device.params)
    return f"X{name} {' '.join(nodes)} {device.model} {words}"


def receiver_subckt(path=None):
    """Text of the receiver cell in the kit's sky130_fd_sc_hd SPICE netlist, and its pins."""
    path = Path(path) if path else kit.kit_root() / "libs.ref" / kit.LIBRARY / "spice" / f"{kit.LIBRARY}.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise DeviceError(f"{path}: cannot read the kit's cell netlist ({error.strerror})") from None
    match = re.search(rf"^\.subckt\s+{RECEIVER}\s+([^\n]*)\n(.*?)^\.ends\b[^\n]*", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if match is None:
        raise DeviceError(f"{path}: no subcircuit {RECEIVER}")
    return match.group(0), match.group(1).split()


def receiver_width(subckt_text):
    total = 0.0
    for line in subckt_text.splitlines()[1:]:
        width = re.search(r"\bw=([0-9.eE+-]+)(u?)", line)
        if line.upper().startswith("X") and width:
            # the kit's cell netlists give sizes in um under .option scale=1u, written as 650000u
            total += float(width.group(1)) * (1e-6 if width.group(2) else 1.0)
    if total <= 0.0:
        raise DeviceError(f"{RECEIVER}: no device widths found")
    return total


# POINTS

def _point(name, circuit, template, setup, reset, vectors, **values):
    params = dict(values, circuit=circuit, template=template, setup="\n".join(setup), reset="\n".join(reset),
                  vectors=vectors)
    return Point(name, tuple(sorted(params.items())))


def _dc_point(name, circuit, setup, reset, swept, start, stop, steps, current):
    step = (stop - start) / steps
    return _point(name, circuit, "device_dc.point", setup, reset, current, swept=swept,
                  start=f"{start:.9g}", stop=f"{stop:.9g}", step=f"{step:.9g}", scale="v(v-sweep)",
                  sweep_stop=f"{stop:.9g}")


def _tran_point(name, circuit, setup, reset, driven, corners, stop, current):
    tmax = RAMP_S / STEPS_PER_RAMP
    pwl = " ".join(f"{time:.6g} {volts:.6g}" for time, volts in corners)
    setup = list(setup) + [f"alter @{driven}[pwl] = [ {pwl} ]"]
    reset = list(reset) + [f"alter @{driven}[pwl] = [ 0 0 1e-9 0 ]"]
    return _point(name, circuit, "device_tran.point", setup, reset, current, tstep=f"{tmax:.3g}",
                  tmax=f"{tmax:.3g}", tstop=f"{stop:.6g}", tstop_s=float(f"{stop:.6g}"),
                  tstop_least=f"{stop * (1.0 - 1e-6):.8g}", limit=math.ceil(LIMIT_FACTOR * stop / tmax))


def device_points(port, device, vdd):
    """Origin, output and transfer sweeps of one output device, source and bulk tied."""
    tag = f"{port}_{device.name}".lower()
    sign = 1.0 if device.flavour == "nfet" else -1.0
    drain, gate, source = f"{tag}_d", f"{tag}_g", f"{tag}_s" if sign < 0 else "0"
    lines = [f"* {port} {device.name}", _instance(tag, (drain, gate, source, source), device),
             f"Vds_{tag} {drain} {source} 0", f"Vgs_{tag} {gate} {source} 0"]
    supply = []
    if sign < 0:
        lines.append(f"Vsource_{tag} {source} 0 0")
        supply = [f"alter vsource_{tag} dc = {vdd:g}"]
    circuit = "\n".join(lines)
    reset = [f"alter vds_{tag} dc = 0", f"alter vgs_{tag} dc = 0"] + ([f"alter vsource_{tag} dc = 0"] if supply else [])
    current = f"i(vds_{tag})"
    on = f"alter vgs_{tag} dc = {sign * vdd:g}"
    return {
        "origin": _dc_point(f"{tag}_origin", circuit, supply + [on], reset, f"vds_{tag}", -ORIGIN_SPAN_V,
                            ORIGIN_SPAN_V, round(2 * ORIGIN_SPAN_V / ORIGIN_STEP_V), current),
        "output": _dc_point(f"{tag}_output", circuit, supply + [on], reset, f"vds_{tag}", 0.0, sign * vdd,
                            OUTPUT_STEPS, current),
        "transfer": _dc_point(f"{tag}_transfer", circuit, supply + [f"alter vds_{tag} dc = {sign * TRANSFER_VDS_V:g}"],
                              reset, f"vgs_{tag}", 0.0, sign * vdd, round(vdd / TRANSFER_STEP_V), current),
    }


def output_points(port, nfet, pfet, vdd):
    """Charge runs of a port's output node, output held low and held high.

    Both gates are held by an ideal source, as in the sweeps that give the driver resistance. The
    runs of port_points keep the pre-driver, whose resistance adds charge through the gate-drain
    capacitance and the output devices' transconductance."""
    tag = f"{port}_out".lower()
    node, gate, source = f"{tag}_o", f"{tag}_g", f"{tag}_s"
    circuit = "\n".join([
        f"* {port} output stage",
        _instance(f"{tag}_n", (node, gate, "0", "0"), nfet),
        _instance(f"{tag}_p", (node, gate, source, source), pfet),
        f"Vsource_{tag} {source} 0 0", f"Vgate_{tag} {gate} 0 0", f"Vforce_{tag} {node} 0 PWL(0 0 1e-9 0)"])
    corners, _, _, stop = trapezoid(vdd)
    reset = [f"alter vsource_{tag} dc = 0", f"alter vgate_{tag} dc = 0"]
    points = {}
    for state, gate_volts in (("low", vdd), ("high", 0.0)):
        setup = [f"alter vsource_{tag} dc = {vdd:g}", f"alter vgate_{tag} dc = {gate_volts:g}"]
        points[state] = _tran_point(f"{tag}_{state}", circuit, setup, reset, f"vforce_{tag}", corners, stop,
                                    f"i(vforce_{tag})")
    return points


def port_points(port, info, subckt, vdd):
    """Charge runs of a port's output with its whole subcircuit in place, output held low and held high."""
    where = f"{info.subckt} of {port}"
    if subckt.instances:
        names = ", ".join(name for name, _, _ in subckt.instances)
        raise DeviceError(f"{where} places other subcircuits ({names}), which the device deck does not copy")
    tag = f"{port}_port".lower()
    node, source, driven = f"{tag}_o", f"{tag}_s", f"{tag}_i"
    wiring = {info.sub_input: driven, info.sub_output: node, info.sub_supply: source, info.sub_ground: "0"}
    for pin in subckt.pins:
        if pin not in wiring:
            raise DeviceError(f"{where} has pin {pin}, which is none of its input {info.sub_input}, output "
                              f"{info.sub_output}, supply {info.sub_supply} or ground {info.sub_ground}")
    for pin in wiring:
        if pin not in subckt.pins:
            raise DeviceError(f"{where} has no pin {pin}; its pins are {' '.join(subckt.pins)}")

    circuit = "\n".join([
        f"* {port} port subcircuit", subckt.text.strip(),
        f"X{tag} {' '.join(wiring[pin] for pin in subckt.pins)} {subckt.name}",
        f"Vsource_{tag} {source} 0 0", f"Vinput_{tag} {driven} 0 0", f"Vforce_{tag} {node} 0 PWL(0 0 1e-9 0)"])
    corners, _, _, stop = trapezoid(vdd, hold=PORT_HOLD_S)
    reset = [f"alter vsource_{tag} dc = 0", f"alter vinput_{tag} dc = 0"]
    points = {}

    # non-inverting buffer, so the input sits at the rail that the output is held at
    for state, input_volts in (("low", 0.0), ("high", vdd)):
        setup = [f"alter vsource_{tag} dc = {vdd:g}", f"alter vinput_{tag} dc = {input_volts:g}"]
        points[state] = _tran_point(f"{tag}_{state}", circuit, setup, reset, f"vforce_{tag}", corners, stop,
                                    f"i(vforce_{tag})")
    return points


def receiver_points(vdd, subckt_text, pins):
    wiring = {"A": "receiver_a", "Y": "receiver_y", "VGND": "0", "VNB": "0", "VPB": "receiver_s",
              "VPWR": "receiver_s"}
    unknown = [pin for pin in pins if pin.upper() not in wiring]
    if unknown or len(pins) != len(wiring):
        raise DeviceError(f"{RECEIVER} has pins {' '.join(pins)}; expected {' '.join(sorted(wiring))}")
    nodes = " ".join(wiring[pin.upper()] for pin in pins)
    circuit = "\n".join([f"* receiver {RECEIVER}", subckt_text.strip(), f"Xreceiver {nodes} {RECEIVER}",
                         "Vsource_receiver receiver_s 0 0", "Vforce_receiver receiver_a 0 PWL(0 0 1e-9 0)"])
    corners, _, _, stop = trapezoid(vdd)
    return _tran_point("receiver_cin", circuit, [f"alter vsource_receiver dc = {vdd:g}"],
                       ["alter vsource_receiver dc = 0"], "vforce_receiver", corners, stop, "i(vforce_receiver)")


# RUN

@dataclass
class Plan:
    corner: object
    run: Run
    devices: dict  # port -> (nfet, pfet)
    sweeps: dict  # (port, device name) -> {kind: Point}
    outputs: dict  # port -> {state: Point}
    subcircuits: dict  # port -> {state: Point}, pre-driver in place
    receiver: Point
    receiver_width_um: float
    cache_root: Path
    work: Path

    @property
    def processes(self):
        """The run split in two ngspice processes, the whole ports apart.

        Every point of a device deck simulates every circuit in it, so the four port subcircuits
        would slow each sweep of a lone device about threefold."""
        ports = [point for states in self.subcircuits.values() for point in states.values()]
        rest = [point for point in self.run.points if point not in ports]
        return [dataclasses.replace(self.run, points=rest),
                dataclasses.replace(self.run, name=f"{self.run.name}_ports", points=ports)]

    @property
    def run_id(self):
        return self.run.run_id


def plan(macro, corner_name=None, build="build", header=None, cell_netlist=None):
    corner = kit.corner(corner_name or macro.corner)
    build = Path(build)
    if header is None:
        header = kit.write_model_header(corner, build / "devices" / corner.name / "header.spice")
    init, modes = kit.spice_init()
    vdd = corner.vdd

    devices, sweeps, outputs, subcircuits, points = {}, {}, {}, {}, []
    for port in macro.ports:
        nfet, pfet = output_stage(macro, port)
        devices[port] = (nfet, pfet)
        for device in (nfet, pfet):
            sweeps[port, device.name] = device_points(port, device, vdd)
            points.extend(sweeps[port, device.name].values())
        outputs[port] = output_points(port, nfet, pfet, vdd)
        points.extend(outputs[port].values())
        info = macro.port(port)
        subcircuits[port] = port_points(port, info, macro.subckts[info.subckt], vdd)
        points.extend(subcircuits[port].values())
    text, pins = receiver_subckt(cell_netlist)
    receiver = receiver_points(vdd, text, pins)
    points.append(receiver)

    run = Run(name="devices", deck="device.sp", point_template="device_dc.point",
              values={"corner": corner.name}, header_path=str(Path(header).resolve()),
              header_digest=kit.header_digest(header), netlist="", points=points, init=init, modes=modes)
    return Plan(corner=corner, run=run, devices=devices, sweeps=sweeps, outputs=outputs, subcircuits=subcircuits,
                receiver=receiver, receiver_width_um=receiver_width(text), cache_root=build / "cache",
                work=build / "run" / corner.name)


def _vectors(setup, point):
    vectors = Cache(setup.cache_root).get(setup.run.key(point))
    if vectors is None:
        raise DeviceError(f"point {setup.run.name}/{point.name} is not in the cache after its run")
    return vectors


def _drain_current(setup, point):
    vectors = _vectors(setup, point)
    return vectors["v(v-sweep)"], -vectors[point.get("vectors")]


def _forced_current(setup, point):
    vectors = _vectors(setup, point)
    return vectors["time"], -vectors[point.get("vectors")]


def measure_device(setup, port, device):
    points = setup.sweeps[port, device.name]
    where = f"{setup.work / setup.run.name / 'deck.sp'} {port} {device.name}"
    vdd = setup.corner.vdd
    try:
        resistance = origin_resistance(*_drain_current(setup, points["origin"]))
        idsat = saturation_current(*_drain_current(setup, points["output"]), vdd)
        vt = threshold_voltage(*_drain_current(setup, points["transfer"]), TRANSFER_VDS_V)
    except DeviceError as error:
        raise DeviceError(f"{where}: {error}") from None
    return DeviceData(port=port, name=device.name, model=device.model, flavour=device.flavour,
                      width_um=device.width, length_um=device.l, resistance_ohm=resistance, idsat_a=idsat, vt_v=vt)


def measure_port(setup, port):
    nfet, pfet = setup.devices[port]
    vdd = setup.corner.vdd
    runs = (("gates", port, setup.outputs[port], HOLD_S),
            ("port", f"{port} with its pre-driver", setup.subcircuits[port], PORT_HOLD_S))
    cout = {}
    for kind, where, points, hold in runs:
        deck = setup.work / (setup.run.name + ("_ports" if kind == "port" else "")) / "deck.sp"
        _, rise, fall, _ = trapezoid(vdd, hold=hold)
        try:
            for state, point in points.items():
                cout[kind, state] = output_capacitance(*_forced_current(setup, point), vdd, rise, fall, state)
        except DeviceError as error:
            raise DeviceError(f"{deck} {where}: {error}") from None
    return PortData(port=port, corner=setup.corner.name, vdd=vdd, nfet=measure_device(setup, port, nfet),
                    pfet=measure_device(setup, port, pfet), cout_low_f=cout["gates", "low"],
                    cout_high_f=cout["gates", "high"], cout_port_low_f=cout["port", "low"],
                    cout_port_high_f=cout["port", "high"])


def measure_receiver(setup):
    vdd = setup.corner.vdd
    _, rise, fall, _ = trapezoid(vdd)
    cin_rise, cin_fall = input_capacitance(*_forced_current(setup, setup.receiver), vdd, rise, fall)
    return ReceiverData(cell=RECEIVER, corner=setup.corner.name, width_um=setup.receiver_width_um,
                        cin_rise_f=cin_rise, cin_fall_f=cin_fall)


def device_data(macro_path="macro/macro.yaml", corner=None, build="build", jobs=1, header=None):
    """Every port's output devices and capacitance and the receiver's input capacitance, one ngspice process."""
    check_jobs(jobs)
    macro = macro_module.load(macro_path)
    setup = plan(macro, corner, build, header)
    execute(setup.processes, setup.cache_root, setup.work, jobs, stage=f"{setup.corner.name} devices")
    ports = {port: measure_port(setup, port) for port in macro.ports}
    return ports, measure_receiver(setup), setup.run_id
