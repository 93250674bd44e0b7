import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from ivex import ecsm, kit, sweep
from ivex.xtalk import inputs as xtalk_inputs, wires


class MacroError(ValueError):
    pass


TOP_KEYS = {"macro", "netlist", "supply", "ground", "corner", "ports", "loads", "crosstalk"}
PORT_KEYS = {"subckt", "input"}
LOAD_KEYS = {"points", "smallest_pf"}
CROSSTALK_KEYS = {"layer", "fit", "check", "sample"}
SET_KEYS = {"lengths_um", "slews_ns"}
DIFFUSION_KEYS = ("ad", "as", "pd", "ps")


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float  # um
    l: float  # um
    nf: int = 1
    mult: int = 1
    ad: float = 0.0  # um2
    as_: float = 0.0  # um2
    pd: float = 0.0  # um
    ps: float = 0.0  # um
    params: tuple = ()  # (key, value) words of the instance line, in its order

    @property
    def flavour(self):
        name = self.model.lower()
        return "nfet" if "nfet" in name else "pfet" if "pfet" in name else None

    @property
    def width(self):
        """Total drawn width in um over fingers and multiplier."""
        return self.w * self.mult


@dataclass
class Subckt:
    name: str
    pins: list
    devices: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    text: str = ""
    line: int = 0


@dataclass(frozen=True)
class Port:
    output: str
    input: str
    subckt: str
    sub_input: str  # the pin names inside the port subcircuit
    sub_output: str
    sub_supply: str
    sub_ground: str


@dataclass(frozen=True)
class PointSet:
    lengths_um: tuple
    slews_ns: tuple


@dataclass(frozen=True)
class Crosstalk:
    """The crosstalk study's layer and its fit and check points, which share no length or slew."""
    layer: str
    fit: PointSet
    check: PointSet
    sample: tuple = ()  # (victim, aggressor) pairs of the bench xtalk


@dataclass
class Macro:
    name: str
    yaml_path: Path
    netlist_path: Path
    supply: str
    ground: str
    corner: str
    ports: dict
    subckts: dict
    top_pins: list
    load_points: int
    smallest_load_pf: float
    crosstalk: Crosstalk = None

    def port(self, name):
        if name not in self.ports:
            raise MacroError(f"{self.yaml_path}: no port {name!r}; ports are {', '.join(self.ports)}")
        return self.ports[name]

    def subckt_text(self, name):
        return self.subckts[name].text

    def output_devices(self, name):
        port = self.port(name)
        return [device for device in self.subckts[port.subckt].devices if device.drain == port.sub_output]


# NETLIST

def _join_continuations(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip()
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def _value(text, path, number):
    match = re.fullmatch(r"([-+0-9.eE]+)(u|n|m)?", text.strip(), re.IGNORECASE)
    if not match:
        raise MacroError(f"{path}:{number}: size {text!r} does not parse")
    try:
        value = float(match.group(1))
    except ValueError:
        raise MacroError(f"{path}:{number}: size {text!r} does not parse") from None
    scale = {None: 1.0, "u": 1.0, "n": 1e-3, "m": 1e3}[match.group(2) and match.group(2).lower()]
    return value * scale


def _count(params, key, name, path, number):
    text = params.get(key, "1")
    try:
        value = int(text)
    except ValueError:
        value = None
    if value is None or value < 1:
        raise MacroError(f"{path}:{number}: device {name} has {key}={text}; {key} must be a whole number of "
                         "at least 1")
    return value


def parse_netlist(path, chain=frozenset()):
    path = Path(path)
    if path.resolve() in chain:
        raise MacroError(f"{path}: include loop")
    try:
        text = path.read_text()
    except OSError as error:
        raise MacroError(f"{path}: cannot read the netlist ({error.strerror})") from None

    subckts = {}
    current = None
    body = []
    for number, line in _join_continuations(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            if current is not None:
                body.append(line)
            continue
        head = words[0].lower()
        if head in (".include", ".inc") and current is None:
            if len(words) != 2:
                raise MacroError(f"{path}:{number}: .include needs one file name")
            included = path.parent / words[1].strip("\"'")
            for name, subckt in parse_netlist(included, chain | {path.resolve()}).items():
                if name in subckts:
                    raise MacroError(f"{path}:{number}: subcircuit {name} is defined twice")
                subckts[name] = subckt
            continue
        if head == ".subckt":
            if current is not None:
                raise MacroError(f"{path}:{number}: .subckt inside {current.name}")
            if len(words) < 2:
                raise MacroError(f"{path}:{number}: .subckt without a name")
            if words[1] in subckts:
                raise MacroError(f"{path}:{number}: subcircuit {words[1]} is defined twice")
            current = Subckt(words[1], [w for w in words[2:] if "=" not in w], line=number)
            body = [line]
        elif head == ".ends":
            if current is None:
                raise MacroError(f"{path}:{number}: .ends outside a subcircuit")
            body.append(line)
            current.text = "\n".join(body) + "\n"
            subckts[current.name] = current
            current = None
        elif current is None:
            raise MacroError(f"{path}:{number}: line outside a subcircuit: {line.strip()}")
        else:
            body.append(line)
            if head.startswith("x"):
                _parse_instance(current, words, path, number)
            else:
                raise MacroError(f"{path}:{number}: only subcircuit instances are expected, found {words[0]}")
    if current is not None:
        raise MacroError(f"{path}: subcircuit {current.name} has no .ends")
    return subckts


def _parse_instance(subckt, words, path, number):
    positional = [w for w in words[1:] if "=" not in w]
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            params[key.lower()] = value
    if len(positional) < 2:
        raise MacroError(f"{path}:{number}: instance {words[0]} has no nodes")
    model = positional[-1]
    nodes = positional[:-1]
    if model.startswith("sky130_fd_pr__"):
        if len(nodes) != 4:
            raise MacroError(f"{path}:{number}: device {words[0]} needs four nodes (d g s b)")
        for key in ("w", "l"):
            if key not in params:
                raise MacroError(f"{path}:{number}: device {words[0]} has no {key}")

        # Without diffusion areas the model's body network has no junction capacitance, and gear
        # transients of the thick-oxide nfet have been seen to stall on it.
        missing = [key for key in DIFFUSION_KEYS if key not in params]
        if missing:
            raise MacroError(f"{path}:{number}: device {words[0]} has no {', '.join(missing)} "
                             "(diffusion areas and perimeters)")
        geometry = {key: _value(params[key], path, number) for key in DIFFUSION_KEYS}
        subckt.devices.append(Device(
            name=words[0], model=model, drain=nodes[0], gate=nodes[1], source=nodes[2], bulk=nodes[3],
            w=_value(params["w"], path, number), l=_value(params["l"], path, number),
            nf=_count(params, "nf", words[0], path, number),
            mult=_count(params, "mult" if "mult" in params else "m", words[0], path, number),
            ad=geometry["ad"], as_=geometry["as"], pd=geometry["pd"], ps=geometry["ps"],
            params=tuple(tuple(word.split("=", 1)) for word in words[1:] if "=" in word)))
    else:
        subckt.instances.append((words[0], nodes, model))


# MODEL BINS

_BINS = {}


def model_bins(model):
    """(lmin, lmax, wmin, wmax) in um of every .model card of a device subcircuit in the kit."""
    if not _BINS:
        path = kit.kit_root() / "libs.tech/combined/continuous/models_fet.spice"
        current = None
        card = None
        for raw in path.read_text().splitlines():
            line = raw.strip()
            lower = line.lower()
            if lower.startswith(".subckt"):
                current = line.split()[1]
                card = None
            elif lower.startswith(".model") and current:
                card = {}
                _BINS.setdefault(current, []).append(card)
            elif card is not None and line.startswith("+"):
                for key, value in re.findall(r"\b([lw]m(?:in|ax))\s*=\s*([-0-9.eE+]+)", lower):
                    card[key] = float(value) * 1e6
            elif lower.startswith(".ends"):
                current = None
                card = None
    cards = _BINS.get(model)
    if not cards:
        raise MacroError(f"model {model} is not in the kit's device models")
    return [(c["lmin"], c["lmax"], c["wmin"], c["wmax"]) for c in cards if len(c) == 4]


def check_bins(device, where):
    width = device.w / device.nf
    tolerance = 1e-6
    for lmin, lmax, wmin, wmax in model_bins(device.model):
        if lmin - tolerance <= device.l < lmax - tolerance and wmin - tolerance <= width < wmax - tolerance:
            return
    raise MacroError(f"{where}: device {device.name} ({device.model}, w={device.w:g} l={device.l:g}"
                     f"{f' nf={device.nf}' if device.nf != 1 else ''}) has no model bin")


# MACRO DESCRIPTION

class _Loader(yaml.SafeLoader):
    """PyYAML's safe loader, which would keep the last of two equal keys, made to refuse them."""

    def construct_mapping(self, node, deep=False):
        lines = {}
        for key_node, _ in node.value:
            if key_node.tag == "tag:yaml.org,2002:merge":
                continue
            key = self.construct_object(key_node, deep=True)
            try:
                first = lines.get(key)
            except TypeError:
                continue  # an unhashable key, which the base class refuses
            if first is not None:
                raise yaml.constructor.ConstructorError(None, None, f"key {key!r} repeats line {first}",
                                                        key_node.start_mark)
            lines[key] = key_node.start_mark.line + 1
        return super().construct_mapping(node, deep)


def _read_yaml(path):
    try:
        return yaml.load(path.read_text(encoding="utf-8"), Loader=_Loader)
    except OSError as error:
        raise MacroError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError as error:
        raise MacroError(f"{path}: not UTF-8 text ({error.reason} at byte {error.start})") from None
    except yaml.YAMLError as error:
        mark = getattr(error, "problem_mark", None)
        where = f"{path}:{mark.line + 1}" if mark is not None else str(path)
        problem = getattr(error, "problem", None) or str(error).splitlines()[0]
        context, start = getattr(error, "context", None), getattr(error, "context_mark", None)
        if context and start is not None:
            problem += f" ({context} at line {start.line + 1})"
        raise MacroError(f"{where}: not valid YAML: {problem}") from None


def _text(data, key, where):
    value = data[key]
    if not isinstance(value, str):
        raise MacroError(f"{where}: {key} must be a name, got {value!r}")
    return value


def _check_keys(mapping, allowed, where):
    if not isinstance(mapping, dict):
        raise MacroError(f"{where}: expected a mapping")
    unknown = sorted(set(mapping) - allowed)
    if unknown:
        raise MacroError(f"{where}: unknown key {unknown[0]!r}")


def _numbers(values, where):
    if not isinstance(values, list) or not values:
        raise MacroError(f"{where}: expected a list of numbers")
    for value in values:
        if isinstance(value, str):
            raise MacroError(f"{where}: {value!r} is text to YAML, not a number; write it with a point, as 5.0e-2")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < math.inf:
            raise MacroError(f"{where}: {value!r} must be a positive number")
    if len(set(values)) != len(values):
        raise MacroError(f"{where}: a value is listed twice")
    return tuple(float(value) for value in values)


def _routing_layer(name, corner, where):
    try:
        lef = wires.tech_lef_path(corner)
        layers = [layer for layer in wires.routing_layers(lef) if layer in wires.LAYERS]
    except wires.WireError as error:
        raise MacroError(f"{where}.layer: {error}") from None
    if name not in layers:
        raise MacroError(f"{where}.layer {name!r} is not a routing layer of the kit's tech LEF {lef} "
                         f"(layers: {', '.join(layers)})")
    return name


def _crosstalk(data, path, corner):
    where = f"{path}: crosstalk"
    _check_keys(data, CROSSTALK_KEYS, where)
    for key in sorted(CROSSTALK_KEYS):
        if key not in data:
            raise MacroError(f"{where}: missing key {key!r}")
    sets = {}
    for name in ("fit", "check"):
        _check_keys(data[name], SET_KEYS, f"{where}.{name}")
        for key in sorted(SET_KEYS):
            if key not in data[name]:
                raise MacroError(f"{where}.{name}: missing key {key!r}")
        sets[name] = PointSet(*(_numbers(data[name][key], f"{where}.{name}.{key}") for key in ("lengths_um",
                                                                                              "slews_ns")))
    layer = _routing_layer(_text(data, "layer", where), corner, where)

    # The slews are held to the corner's slew grid in ivex.xtalk.study, which reads the kit's Liberty.
    for name in ("fit", "check"):
        for length in sets[name].lengths_um:
            try:
                xtalk_inputs.check_length(length, layer)
            except xtalk_inputs.InputError as error:
                raise MacroError(f"{where}.{name}.lengths_um: {error}") from None

    # the check points judge a method chosen on the fit points, so they must be unseen
    for key, label, unit in (("lengths_um", "length", "um"), ("slews_ns", "input slew", "ns")):
        shared = sorted(set(getattr(sets["fit"], key)) & set(getattr(sets["check"], key)))
        if shared:
            raise MacroError(f"{where}: the {label} {shared[0]:g} {unit} is in both the fit and the check set")
    return Crosstalk(layer=layer, fit=sets["fit"], check=sets["check"], sample=_sample(data["sample"], where))


def _sample(data, where):
    """The bench's (victim, aggressor) pairs; port names are checked against the ports by load()."""
    where = f"{where}.sample"
    if not isinstance(data, list) or not data:
        raise MacroError(f"{where} must be a list of [victim, aggressor] pairs")
    pairs = []
    for number, pair in enumerate(data):
        if (not isinstance(pair, list) or len(pair) != 2 or not all(isinstance(name, str) for name in pair)
                or pair[0] == pair[1]):
            raise MacroError(f"{where}[{number}] is {pair!r}; it must be [victim, aggressor], two different ports")
        if tuple(pair) in pairs:
            raise MacroError(f"{where}[{number}] {pair!r} is listed twice")
        pairs.append(tuple(pair))
    return tuple(pairs)


def load(path="macro/macro.yaml", netlist=None):
    """The macro of a macro.yaml; netlist, when given, replaces the file that the yaml names (signoff's copy)."""
    path = Path(path)
    data = _read_yaml(path)
    _check_keys(data, TOP_KEYS, str(path))
    for key in ("macro", "netlist", "supply", "ground", "ports"):
        if key not in data:
            raise MacroError(f"{path}: missing key {key!r}")
    for key in ("macro", "netlist", "supply", "ground", "corner"):
        if key in data:
            _text(data, key, str(path))
    corner = data.get("corner", "tt")
    if corner not in kit.CORNERS:
        raise MacroError(f"{path}: corner {corner!r} is not a known corner (known corners: "
                         f"{', '.join(sorted(kit.CORNERS))})")

    netlist_path = (path.parent / data["netlist"]).resolve() if netlist is None else Path(netlist).resolve()
    subckts = parse_netlist(netlist_path)
    top_name = data["macro"]
    if top_name not in subckts:
        raise MacroError(f"{netlist_path}: no subcircuit {top_name} (key 'macro' in {path})")
    top = subckts[top_name]
    supply, ground = data["supply"], data["ground"]
    for pin in (supply, ground):
        if pin not in top.pins:
            raise MacroError(f"{path}: {pin} is not a pin of {top_name}")

    ports = {}
    if not isinstance(data["ports"], dict) or not data["ports"]:
        raise MacroError(f"{path}: ports must map each output to its subckt and input")
    for output, entry in data["ports"].items():
        where = f"{path}: ports.{output}"
        _check_keys(entry, PORT_KEYS, where)
        for key in sorted(PORT_KEYS):
            if key not in entry:
                raise MacroError(f"{where}: missing key {key!r}")
            _text(entry, key, where)
        if output not in top.pins:
            raise MacroError(f"{where}: the netlist's {top_name} has no output {output}")
        if entry["input"] not in top.pins:
            raise MacroError(f"{where}: the netlist's {top_name} has no input {entry['input']}")
        name = entry["subckt"]
        if name not in subckts:
            raise MacroError(f"{where}: the netlist has no subcircuit {name}")
        placed = [nodes for _, nodes, model in top.instances if model == name]
        if len(placed) != 1:
            raise MacroError(f"{where}: {top_name} places {name} {len(placed)} times, expected once")
        mapping = dict(zip(subckts[name].pins, placed[0]))
        inner = {node: pin for pin, node in mapping.items()}
        for node in (output, entry["input"], supply, ground):
            if node not in inner:
                raise MacroError(f"{where}: {name} is not connected to {node}")
        port = Port(output=output, input=entry["input"], subckt=name, sub_input=inner[entry["input"]],
                    sub_output=inner[output], sub_supply=inner[supply], sub_ground=inner[ground])
        for device in subckts[name].devices:
            check_bins(device, f"{netlist_path}: {name}")
        if not [d for d in subckts[name].devices if d.drain == port.sub_output]:
            raise MacroError(f"{where}: no device of {name} drives {port.sub_output}")
        ports[output] = port

    loads = data.get("loads", {"points": 7, "smallest_pf": 0.0005})
    _check_keys(loads, LOAD_KEYS, f"{path}: loads")
    points = loads.get("points", 7)
    smallest = loads.get("smallest_pf", 0.0005)
    # the refinement stops splitting an index at INDEX_LIMIT points, so a first grid can hold no more
    if isinstance(points, bool) or not isinstance(points, int) or not 2 <= points <= ecsm.INDEX_LIMIT:
        raise MacroError(f"{path}: loads.points must be an integer from 2 to {ecsm.INDEX_LIMIT}, got {points!r}")

    # PyYAML reads YAML 1.1, where 5e-4 is text because a float needs a point (5.0e-4)
    if isinstance(smallest, str):
        raise MacroError(f"{path}: loads.smallest_pf {smallest!r} is text to YAML, not a number; "
                         "write it with a point, as 0.0005 or 5.0e-4")

    # The sweep sets each transient's step and stop time from the coarse runs, which it holds flat
    # outside their loads, so the smallest load must lie among them.
    lightest, heaviest = sweep.COARSE_LOADS_PF[0], sweep.COARSE_LOADS_PF[-1]
    if isinstance(smallest, bool) or not isinstance(smallest, (int, float)) or not lightest <= smallest <= heaviest:
        raise MacroError(f"{path}: loads.smallest_pf must be a number of pF from {lightest:g} to {heaviest:g}, "
                         f"got {smallest!r}")

    crosstalk = _crosstalk(data["crosstalk"], path, corner) if "crosstalk" in data else None
    for number, pair in enumerate(crosstalk.sample if crosstalk else ()):
        for name in pair:
            if name not in ports:
                raise MacroError(f"{path}: crosstalk.sample[{number}] names {name!r}, which is not a port "
                                 f"({', '.join(ports)})")
    return Macro(name=top_name, yaml_path=path, netlist_path=netlist_path, supply=supply, ground=ground,
                 corner=corner, ports=ports, subckts=subckts, top_pins=top.pins,
                 load_points=points, smallest_load_pf=float(smallest), crosstalk=crosstalk)
