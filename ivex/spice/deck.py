import hashlib
import json
import subprocess
from dataclasses import dataclass, field
from functools import lru_cache
from importlib import resources


class DeckError(ValueError):
    pass


@lru_cache(maxsize=None)
def template(name):
    try:
        return resources.files("ivex.decks").joinpath(name).read_text()
    except FileNotFoundError:
        raise DeckError(f"no deck template {name}") from None


@lru_cache(maxsize=1)
def ngspice_version():
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    except FileNotFoundError:
        raise DeckError("ngspice is not on PATH") from None
    for word in result.stdout.split():
        if word.startswith("ngspice-"):
            return word
    raise DeckError(f"ngspice -v printed no version: {result.stdout!r}")


_REQUIRED = object()


@dataclass(frozen=True)
class Point:
    """One simulated point: its name in the run and the values its control lines need.

    Optional keys: circuit (the elements only this point uses, placed in the deck and in its key),
    source with source_text (a whole circuit, written beside the deck under that name and loaded by the
    point template's {load} line, with {header} for the model header), template (its own point
    template), vectors (what it writes, space-separated), and scale with sweep_stop for a point that is
    not a transient."""
    name: str
    params: tuple  # sorted (key, value) pairs

    def get(self, key, default=_REQUIRED):
        params = dict(self.params)
        if default is _REQUIRED:
            return params[key]
        return params.get(key, default)


@dataclass
class Run:
    """One ngspice process: a deck template, its fixed values and the points it simulates."""
    name: str
    deck: str  # template file name, e.g. arc.sp
    point_template: str  # e.g. arc.point
    values: dict  # fixed placeholders of the deck (subckt, corner, vdd, nodes)
    header_path: str
    header_digest: str
    netlist: str  # text of the subcircuits the deck instantiates
    points: list = field(default_factory=list)
    vectors: tuple = ("time", "v(in)", "v(out)", "i(vin)", "i(vpwr)")
    init: str = None  # the kit's ngspice init lines, written beside the deck as .spiceinit
    modes: str = None  # the compatibility modes that ngspice must report under init ('hsa')

    def point_template_of(self, point):
        return point.get("template", self.point_template)

    def vectors_of(self, point):
        written = point.get("vectors", "")
        return tuple(written.split()) if written else self.vectors

    def expected(self, point):
        """(name, key, stop, scale, vectors) of a point, as the runner files it."""
        if "tstop_s" in dict(point.params):
            scale, stop = "time", float(point.get("tstop_s"))
        else:
            scale, stop = point.get("scale"), float(point.get("sweep_stop"))
        return point.name, self.key(point), stop, scale, self.vectors_of(point)

    @property
    def run_id(self):
        """Names the simulated inputs of every point, as the sweep names its run."""
        keys = sorted(self.key(point) for point in self.points)
        return hashlib.sha256("".join(keys).encode()).hexdigest()[:12]

    def key(self, point):
        blob = json.dumps({
            "deck": template(self.deck),
            "point_template": template(self.point_template_of(point)),
            "values": self.values,
            "params": list(point.params),
            "netlist": self.netlist,
            "header": self.header_digest,
            "init": self.init,
            "ngspice": ngspice_version(),
        }, sort_keys=True)
        return hashlib.sha256(blob.encode()).hexdigest()

    def files(self, points):
        """Circuit files that points load with source, by name, with the model header's path filled in."""
        written = {}
        for point in points:
            name = point.get("source", "")
            if name:
                written[name] = point.get("source_text").replace("{header}", str(self.header_path))
        return written

    def text(self, points):
        lines = []
        circuits = [self.netlist.rstrip("\n")] if self.netlist.strip() else []
        loaded = None
        for point in points:
            # a point template may name the run's fixed values; the point's own win
            fields = {**self.values, **dict(point.params)}
            fields["raw"] = point.name + ".raw"
            fields["name"] = point.name

            # a point with its own circuit file loads it, unless the point before it did
            source = fields.get("source", "")
            fields["load"] = f"remcirc\nsource {source}" if source and source != loaded else ""
            loaded = source or loaded
            lines.append(template(self.point_template_of(point)).format(**fields).rstrip("\n"))
            circuit = fields.get("circuit", "").rstrip("\n")
            if circuit and circuit not in circuits:
                circuits.append(circuit)
        fields = dict(self.values)
        fields.update(header=self.header_path, netlist="\n".join(circuits), points="\n".join(lines))
        return template(self.deck).format(**fields)
