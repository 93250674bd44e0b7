import math
from dataclasses import dataclass

from ivex.xtalk import model

EDGES = ("rise", "fall")  # of the aggressor
COUT = "held"  # the victim's output capacitance in Cv, chosen by the known-Tr study on its fit points
COUT_TEXT = {"held": "gates held at a rail", "port": "pre-driver in place, input at a rail"}  # as ivex device

# LIMITS
# Shorter lines make the ladder so stiff that ngspice cuts its step below the float32 resolution of the
# cached times. On met5, the layer of least R, that starts at 0.1 um with 20 sections and at 0.3 um with
# 60, and 0.02 um reaches the point-count limit. 1 um runs clean with 100 sections at 0.01 and 1.5 ns on
# met5 and met2.
MIN_LENGTH_UM = 1.0

# The ladder's run time and memory grow faster than the length. Victim out1 against aggressor out0 at
# 0.01 ns, the longest stop time, takes 60 s and 0.6 GB for both edges at 6000 um of met2 with 120 sections,
# and 74 s and 0.7 GB at 1000 um of li1 with 100. With the earlier stop time, five of the model's tau2,
# 10000 um took 362 s with 200 sections and passed 7 GB with 600, and li1 took 178 s at 1500 um.
MAX_LENGTH_UM = {"li1": 1000.0, "met1": 6000.0, "met2": 6000.0, "met3": 6000.0, "met4": 6000.0, "met5": 6000.0}

# The measured near-end Tr over those lengths and the tt slew grid runs from 27.6 ps (out0 falling, 1 um,
# 0.01 ns) to 2.0 ns (out3 rising, 6000 um of met3, 1.5 ns), and the range leaves a factor of 2.5 or more.
MIN_TR_PS = 10.0
MAX_TR_PS = 5000.0


class InputError(ValueError):
    pass


@dataclass(frozen=True)
class ModelInputs:
    """The model inputs of one victim, aggressor, line and aggressor edge, in SI units.

    Line quantities are per line of the three-line system. ModelInputs.circuit() folds the two
    aggressors into the single equivalent of the paper's Fig. 1."""
    victim: str
    aggressor: str
    edge: str  # of the aggressor; a rising aggressor meets a victim held low by its nfet
    layer: str
    spacing_um: float
    length_um: float
    corner: str
    vdd: float
    holder: str  # instance and model of the victim's output device that holds it
    sections: int
    ladder: float
    driver_ohm: float  # victim driver resistance at the origin
    line_ohm: float
    cout_f: float  # victim driver's own output capacitance, held at this level
    receiver_f: float
    ground_middle_f: float  # victim line ground capacitance, unscaled
    ground_outer_f: float  # one aggressor line's ground capacitance, unscaled
    coupling_f: float  # victim to one aggressor line, unscaled
    rv_ohm: float
    ra_ohm: float
    cv_f: float
    ca_f: float
    chi: float
    cl_f: float  # the aggressor's load, the only CL of the model
    runs: tuple = ()  # (what, run name) of the data behind the figures

    def circuit(self, alpha=1.0):
        return model.three_line(self.rv_ohm, self.ra_ohm, self.cv_f, self.ca_f, alpha * self.coupling_f)


def _figure(name, value, source):
    if value is None or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0.0:
        raise InputError(f"{name} from {source} is {value!r}; it must be a positive number")
    return float(value)


def victim_cout(port_data, edge, choice=None):
    """The victim's output capacitance against an aggressor edge, with its gates held or with the
    pre-driver in place (port), and the name of its figure."""
    state = "low" if edge == "rise" else "high"
    choice = choice or COUT
    names = {"held": f"cout_{state}_f", "port": f"cout_port_{state}_f"}
    if choice not in names:
        raise InputError(f"output capacitance {choice!r}; it is held or port")
    return getattr(port_data, names[choice], None), f"{port_data.port} output capacitance held {state}" + \
        (" with the pre-driver in place" if choice == "port" else "")


def assemble(port_data, receiver, wire, aggressor, length_um, edge, runs=(), cout=None):
    """Model inputs from the victim port's device data, the receiver and the wire data of one layer."""
    if edge not in EDGES:
        raise InputError(f"aggressor edge {edge!r}; edges are {', '.join(EDGES)}")
    count = model.sections(length_um)
    ladder = model.ladder_factor(count)

    # victim driver: a rising aggressor pulls against the nfet that holds the victim low
    device = port_data.nfet if edge == "rise" else port_data.pfet
    state = "low" if edge == "rise" else "high"
    source = f"ivex device {port_data.port}"
    driver = _figure(f"{port_data.port} {device.name} resistance at the origin", device.resistance_ohm, source)
    cout = _figure(*reversed(victim_cout(port_data, edge, cout)), source)
    receiver_f = _figure(f"{receiver.cell} input capacitance", receiver.cin_f, source)

    # line
    source = f"ivex wire {wire.layer}"
    resistance = _figure(f"{wire.layer} R per um", wire.r_ohm_per_um, source) * length_um
    middle = _figure(f"{wire.layer} middle ground C per um", wire.c_ground_middle_af_per_um, source) \
        * 1e-18 * length_um
    outer = _figure(f"{wire.layer} outer ground C per um", wire.c_ground_outer_af_per_um, source) * 1e-18 * length_um
    coupling = _figure(f"{wire.layer} coupling C per um", wire.c_coupling_af_per_um, source) * 1e-18 * length_um

    # lumping
    rv = driver + resistance
    # The victim driver's capacitance sits upstream of the line and sees only the driver's resistance.
    cv = middle * ladder + receiver_f + cout * driver / rv
    ca = outer * ladder + receiver_f
    return ModelInputs(
        victim=port_data.port, aggressor=aggressor, edge=edge, layer=wire.layer, spacing_um=wire.spacing_um,
        length_um=float(length_um), corner=port_data.corner, vdd=port_data.vdd,
        holder=f"{device.name} {device.model}", sections=count, ladder=ladder, driver_ohm=driver,
        line_ohm=resistance, cout_f=cout, receiver_f=receiver_f, ground_middle_f=middle, ground_outer_f=outer,
        coupling_f=coupling, rv_ohm=rv, ra_ohm=resistance, cv_f=cv, ca_f=ca, chi=model.chi(driver, resistance),
        cl_f=outer + coupling + receiver_f, runs=tuple(runs))


# EVALUATION

@dataclass(frozen=True)
class Result:
    tr_s: float
    alpha_tau0: float  # tau0 with the scaled ground capacitances and the unscaled Cc
    alpha: float
    cc_f: float  # of the equivalent aggressor, alpha times 2 Cc
    taus: model.TimeConstants
    vmax_v: float
    vmax_over_vdd: float
    peak_s: float


def evaluate(inputs, tr_s):
    """Peak victim noise for an aggressor ramp of Tr: alpha from the unscaled Cc, then (3) with alpha Cc."""
    plain = model.time_constants(inputs.circuit())
    scale = model.alpha(inputs.chi, tr_s, plain.tau0)
    circuit = inputs.circuit(scale)
    vmax = model.peak(circuit, tr_s, inputs.vdd)
    return Result(tr_s=tr_s, alpha_tau0=plain.tau0, alpha=scale, cc_f=circuit.cc_f,
                  taus=model.time_constants(circuit), vmax_v=vmax, vmax_over_vdd=vmax / inputs.vdd,
                  peak_s=model.peak_time(circuit, tr_s))


# FROM THE DEVICE AND WIRE DATA

def length_range(layer):
    """The least and greatest line length in um on a layer."""
    if layer not in MAX_LENGTH_UM:
        raise InputError(f"unknown layer {layer!r} (layers: {', '.join(MAX_LENGTH_UM)})")
    return MIN_LENGTH_UM, MAX_LENGTH_UM[layer]


def check_length(length_um, layer):
    least, greatest = length_range(layer)
    if (isinstance(length_um, bool) or not isinstance(length_um, (int, float)) or not math.isfinite(length_um)
            or not least <= length_um <= greatest):
        shown = f"{length_um:g}" if isinstance(length_um, (int, float)) else repr(length_um)
        raise InputError(f"length {shown} um on {layer}; it must be from {least:g} to {greatest:g} um")
    return float(length_um)



def check_pair(design, victim, aggressor):
    ports = ", ".join(design.ports)
    for role, name in (("victim", victim), ("aggressor", aggressor)):
        if name not in design.ports:
            raise InputError(f"{design.yaml_path}: no {role} port {name!r}; ports are {ports}")
    if victim == aggressor:
        raise InputError(f"{victim} cannot be its own aggressor; the aggressor is another of {ports}")


def gather(macro_path, victim, aggressor, layer, length_um, spacing_um=None, corner=None, build="build", jobs=1):
    """Model inputs of both aggressor edges, from one device run and one wire extraction."""
    from ivex import macro as macro_module
    from ivex.xtalk import devices, wires

    check_length(length_um, layer)
    design = macro_module.load(macro_path)
    check_pair(design, victim, aggressor)
    corner = corner or design.corner
    wire = wires.wire_data(layer, spacing_um, corner, build=build)
    ports, receiver, device_run = devices.device_data(macro_path, corner, build=build, jobs=jobs)
    runs = (("devices", device_run), (f"wire {wire.layer}", wire.run))
    return {edge: assemble(ports[victim], receiver, wire, aggressor, length_um, edge, runs) for edge in EDGES}, \
        ports, wire
