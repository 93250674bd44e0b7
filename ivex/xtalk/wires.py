import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from importlib import resources
from pathlib import Path

from ivex import kit


class WireError(ValueError):
    pass


# LAYERS

@dataclass(frozen=True)
class Layer:
    magic_type: str  # paint type in the Magic tech file
    resist_type: str  # type named in the layer's resist line
    resist_plane: str


LAYERS = {
    "li1": Layer("locali", "allli", "locali"),
    "met1": Layer("metal1", "allm1", "metal1"),
    "met2": Layer("metal2", "allm2", "metal2"),
    "met3": Layer("metal3", "allm3", "metal3"),
    "met4": Layer("metal4", "allm4", "metal4"),
    "met5": Layer("metal5", "allm5", "metal5"),
}

START_LENGTH_UM = 100.0
END_EFFECT_LIMIT = 0.01  # accepted while the worst |end effect| stays below this
MAX_DOUBLINGS = 6
PAIR_TOLERANCE = 1e-5  # relative, as Magic writes six digits
GRID_TOLERANCE = 1e-6  # in grid steps
MAGIC_TIMEOUT_S = 600

# Magic couples two edges only when they are closer than the extract style's sidehalo (8 um in the
# sky130A tech file). Extracted at 8 um, li1, met1, met2 and met5 give no coupling cap and the ground C of
# a lone line on all three lines, while 7.995 um still gives both, so a spacing must stay below it.
SIDE_HALO_UM = 8.0


def _known_layers():
    return ", ".join(LAYERS)


def _layer(name):
    if name not in LAYERS:
        raise WireError(f"unknown layer {name!r} (layers: {_known_layers()})")
    return LAYERS[name]


# TECH LEF

@dataclass(frozen=True)
class LefLayer:
    name: str
    direction: str
    width_um: float
    pitch_um: float  # across the routing direction
    min_spacing_um: float


_LEF_TOKEN = re.compile(r'"[^"]*"|"|#.*|;|[^\s;"#]+')


def _lef_tokens(text, path):
    tokens = []
    for number, line in enumerate(text.splitlines(), 1):
        for match in _LEF_TOKEN.finditer(line):
            token = match.group(0)
            if token.startswith("#"):
                break
            if token == '"':
                raise WireError(f"{path}:{number}: unterminated string")
            tokens.append((token, number))
    return tokens


def _statements(tokens, path, where):
    statements = []
    current = []
    for token, number in tokens:
        if token == ";":
            if current:
                statements.append(current)
            current = []
        else:
            current.append((token, number))
    if current:
        raise WireError(f"{path}:{current[0][1]}: statement in {where} has no closing ';'")
    return statements


def _lef_number(token, path, what, least=0.0, strict=True):
    text, number = token
    try:
        value = float(text)
    except ValueError:
        raise WireError(f"{path}:{number}: {what} {text!r} is not a number") from None
    if not math.isfinite(value) or value < least or (strict and value == least):
        limit = "above" if strict else "at least"
        raise WireError(f"{path}:{number}: {what} {text} is not {limit} {least:g}")
    return value


def _single(statements, keyword, name, path):
    found = [statement for statement in statements if statement[0][0].upper() == keyword]
    if len(found) != 1:
        state = "missing" if not found else f"given {len(found)} times"
        raise WireError(f"{path}: {keyword} of layer {name} is {state}")
    return found[0]


def _spacing_table(statement, name, path):
    words = [token[0].upper() for token in statement]
    line = statement[0][1]
    if len(words) < 2 or words[1] != "PARALLELRUNLENGTH":
        raise WireError(f"{path}:{line}: SPACINGTABLE of layer {name} is not a PARALLELRUNLENGTH table")
    index = 2
    lengths = []
    while index < len(words) and words[index] != "WIDTH":
        lengths.append(_lef_number(statement[index], path, f"layer {name} run length", strict=False))
        index += 1
    rows = []
    while index < len(words):
        row = statement[index + 2:index + 2 + len(lengths)]
        if words[index] != "WIDTH" or not lengths or len(row) != len(lengths):
            raise WireError(f"{path}:{line}: SPACINGTABLE of layer {name} has a malformed WIDTH row")
        rows.append([_lef_number(token, path, f"layer {name} table spacing") for token in row])
        index += 2 + len(lengths)
    if not rows:
        raise WireError(f"{path}:{line}: SPACINGTABLE of layer {name} has no WIDTH row")
    return rows[0][0]


def _lef_layer(name, statements, path):
    kind = _single(statements, "TYPE", name, path)
    if len(kind) != 2 or kind[1][0].upper() != "ROUTING":
        raise WireError(f"{path}:{kind[0][1]}: layer {name} is not TYPE ROUTING")

    direction = _single(statements, "DIRECTION", name, path)
    if len(direction) != 2 or direction[1][0].upper() not in ("HORIZONTAL", "VERTICAL"):
        raise WireError(f"{path}:{direction[0][1]}: DIRECTION of layer {name} is not HORIZONTAL or VERTICAL")
    direction = direction[1][0].upper()

    width = _single(statements, "WIDTH", name, path)
    if len(width) != 2:
        raise WireError(f"{path}:{width[0][1]}: WIDTH of layer {name} is not one number")
    width = _lef_number(width[1], path, f"layer {name} WIDTH")

    # A two-number PITCH gives x, then y. Tracks of a vertical layer are spaced in x.
    pitch = _single(statements, "PITCH", name, path)
    if len(pitch) not in (2, 3):
        raise WireError(f"{path}:{pitch[0][1]}: PITCH of layer {name} is not one or two numbers")
    pitches = [_lef_number(token, path, f"layer {name} PITCH") for token in pitch[1:]]
    pitch = pitches[0] if direction == "VERTICAL" or len(pitches) == 1 else pitches[1]

    tables = [statement for statement in statements if statement[0][0].upper() == "SPACINGTABLE"]
    if len(tables) > 1:
        raise WireError(f"{path}: layer {name} has {len(tables)} SPACINGTABLE statements")
    if tables:
        spacing = _spacing_table(tables[0], name, path)
    else:
        plain = [statement for statement in statements
                 if statement[0][0].upper() == "SPACING" and len(statement) == 2]
        if len(plain) != 1:
            state = "missing" if not plain else f"given {len(plain)} times"
            raise WireError(f"{path}: layer {name} has no SPACINGTABLE and its plain SPACING is {state}")
        spacing = _lef_number(plain[0][1], path, f"layer {name} SPACING")

    return LefLayer(name, direction, width, pitch, spacing)


_NAMED_BLOCKS = ("LAYER", "VIA", "VIARULE", "NONDEFAULTRULE", "SITE", "MACRO", "ARRAY")
_KEYWORD_BLOCKS = ("UNITS", "PROPERTYDEFINITIONS", "SPACING")


def _read_tokens(path):
    try:
        text = path.read_text(encoding="latin-1")
    except OSError as error:
        raise WireError(f"{path}: cannot read the tech LEF ({error.strerror})") from None
    return _lef_tokens(text, path)


def _blocks(tokens, path):
    """The LAYER blocks by name, and the MANUFACTURINGGRID statements, of a tech LEF's tokens."""
    blocks = {}
    grids = []
    index = 0
    while index < len(tokens):
        word = tokens[index][0].upper()
        if word in _NAMED_BLOCKS or word in _KEYWORD_BLOCKS:
            if index + 1 >= len(tokens):
                raise WireError(f"{path}:{tokens[index][1]}: {word} without a name")
            name = tokens[index + 1][0] if word in _NAMED_BLOCKS else word
            start = index + 2 if word in _NAMED_BLOCKS else index + 1
            end = start
            while end + 1 < len(tokens) and not (tokens[end][0].upper() == "END" and tokens[end + 1][0] == name):
                end += 1
            if end + 1 >= len(tokens):
                raise WireError(f"{path}:{tokens[index][1]}: {word} {name} has no END {name}")
            if word == "LAYER":
                blocks.setdefault(name, []).append(tokens[start:end])
            index = end + 2
        elif word == "END":
            index += 2
        else:
            end = index
            while end < len(tokens) and tokens[end][0] != ";":
                end += 1
            if word == "MANUFACTURINGGRID":
                grids.append(tokens[index:end + 1])
            index = end + 1
    return blocks, grids


def read_lef(path, names=tuple(LAYERS)):
    """Return the manufacturing grid (um) and the named routing layers of a tech LEF."""
    path = Path(path)
    blocks, grids = _blocks(_read_tokens(path), path)
    if len(grids) != 1:
        state = "missing" if not grids else f"given {len(grids)} times"
        raise WireError(f"{path}: MANUFACTURINGGRID is {state}")
    grid = grids[0]
    if len(grid) != 3 or grid[2][0] != ";":
        raise WireError(f"{path}:{grid[0][1]}: MANUFACTURINGGRID is not one number")
    grid = _lef_number(grid[1], path, "MANUFACTURINGGRID")

    layers = {}
    for name in names:
        if name not in blocks:
            raise WireError(f"layer {name} is missing from the tech LEF {path}")
        if len(blocks[name]) > 1:
            raise WireError(f"{path}: layer {name} is defined {len(blocks[name])} times")
        statements = _statements(blocks[name][0], path, f"layer {name}")
        layers[name] = _lef_layer(name, statements, path)
    return grid, layers


def routing_layers(path):
    """Names of the tech LEF's layers of TYPE ROUTING, in the file's order."""
    path = Path(path)
    blocks, _ = _blocks(_read_tokens(path), path)
    found = []
    for name, bodies in blocks.items():
        for body in bodies:
            kind = _single(_statements(body, path, f"layer {name}"), "TYPE", name, path)
            if len(kind) != 2:
                raise WireError(f"{path}:{kind[0][1]}: TYPE of layer {name} is not one word")
            if kind[1][0].upper() == "ROUTING" and name not in found:
                found.append(name)
    return found


def tech_lef_path(corner_name="tt"):
    suffix = _corner(corner_name).tech_lef
    return kit.kit_root() / "libs.ref" / kit.LIBRARY / "techlef" / f"{kit.LIBRARY}__{suffix}.tlef"


# SHEET RESISTANCE

_STYLE = re.compile(r"^([^\s()]+)\(([^()\s]*)\)$")
_VARIANT = re.compile(r"^\(([^()\s]*)\)$")


def split_style(style):
    match = _STYLE.match(style)
    if match is None:
        raise WireError(f"extract style {style!r} is not of the form name(variant)")
    return match.group(1), match.group(2)


def _variants(text, path, number):
    if text == "*":
        return None
    names = set()
    for item in text.split(","):
        match = _VARIANT.match(item.strip())
        if match is None:
            raise WireError(f"{path}:{number}: variant list {text!r} is not of the form (a),(b)")
        names.add(match.group(1))
    return names


def _tech_lines(path):
    """The tech file's lines as (number, words), comments dropped and continuations joined."""
    try:
        text = Path(path).read_text(encoding="latin-1")
    except OSError as error:
        raise WireError(f"{path}: cannot read the Magic tech file ({error.strerror})") from None
    lines = []
    pending = []
    start = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not pending and (not line or line.startswith("#")):
            continue
        if start is None:
            start = number
        if line.endswith("\\"):
            pending.append(line[:-1])
            continue
        pending.append(line)
        lines.append((start, " ".join(pending).split()))
        pending = []
        start = None
    return lines


def _extract_section(path):
    sections = []
    current = None
    body = []
    for number, words in _tech_lines(path):
        if current is None:
            current = (words[0], number)
            body = []
        elif words == ["end"]:
            if current[0] == "extract":
                sections.append(body)
            current = None
        else:
            body.append((number, words))
    if current is not None:
        raise WireError(f"{path}:{current[1]}: section {current[0]} has no end")
    if len(sections) != 1:
        state = "missing" if not sections else f"given {len(sections)} times"
        raise WireError(f"{path}: the extract section is {state}")
    return sections[0]


def sheet_resistance(path, style, layer):
    """Sheet resistance (ohm per square) of a routing layer in one extract style of a Magic tech file."""
    wanted = _layer(layer)
    name, variant = split_style(style)
    found = []
    declared = None
    inside = False
    active = None
    for number, words in _extract_section(path):
        keyword = words[0]
        if keyword == "style":
            inside = len(words) >= 2 and words[1] == name
            if inside:
                if declared is not None:
                    raise WireError(f"{path}:{number}: extract style {name} is defined twice")
                if len(words) == 2:
                    declared = {""}
                elif len(words) >= 4 and words[2] == "variants":
                    declared = _variants(" ".join(words[3:]), path, number) or {""}
                else:
                    raise WireError(f"{path}:{number}: unexpected style line {' '.join(words)!r}")
            active = None
        elif keyword == "variants" and inside:
            if len(words) < 2:
                raise WireError(f"{path}:{number}: variants line without a list")
            active = _variants(" ".join(words[1:]), path, number)
        elif keyword == "resist" and inside and (active is None or variant in active):
            if len(words) < 2 or "/" not in words[1]:
                continue
            types, plane = words[1].rsplit("/", 1)
            if plane != wanted.resist_plane or wanted.resist_type not in types.strip("()").split(","):
                continue
            if len(words) not in (3, 4):
                raise WireError(f"{path}:{number}: resist line {' '.join(words)!r} is not 'resist types/plane value'")
            try:
                value = float(words[2])
            except ValueError:
                raise WireError(f"{path}:{number}: resistance {words[2]!r} is not a number") from None
            if not math.isfinite(value) or value <= 0.0:
                raise WireError(f"{path}:{number}: resistance {words[2]} is not a positive number")
            found.append((number, value))

    if declared is None:
        raise WireError(f"{path}: the extract section has no style {name}")
    if variant not in declared:
        raise WireError(f"{path}: extract style {name} has no variant ({variant})")
    if len(found) != 1:
        where = ", ".join(f"line {number}" for number, _ in found)
        state = "no resist line" if not found else f"{len(found)} resist lines ({where})"
        raise WireError(f"{path}: style {style} has {state} for {wanted.resist_type}/{wanted.resist_plane} ({layer})")
    return found[0][1] / 1000.0  # milliohm to ohm


def tech_file_path():
    return kit.kit_root() / "libs.tech" / "magic" / f"{kit.KIT}.tech"


# EXT FILE

_EXT_NODE = re.compile(r'^(node|substrate)\s+"([^"]*)"\s+(\S+)\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+(\S+)(\s+-?\d+)*\s*$')
_EXT_CAP = re.compile(r'^cap\s+"([^"]*)"\s+"([^"]*)"\s+(\S+)\s*$')
_EXT_SCALE = re.compile(r"^scale\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
_EXT_IGNORED = ("timestamp", "version", "tech", "resistclasses")
LINE_NAMES = ("a0", "v", "a1")


def _ext_number(text, path, number):
    try:
        value = float(text)
    except ValueError:
        raise WireError(f"{path}:{number}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise WireError(f"{path}:{number}: {text!r} is not a finite number")
    return value


def _pair(first, second, what, path):
    if abs(first - second) > PAIR_TOLERANCE * max(abs(first), abs(second)):
        raise WireError(f"{path}: the two {what} differ ({first:g} and {second:g} aF)")


def read_ext(path, style):
    """Ground capacitance of each line and the middle-to-outer coupling, in aF, from a Magic .ext file."""
    path = Path(path)
    try:
        text = path.read_text(encoding="latin-1")
    except FileNotFoundError:
        raise WireError(f"{path}: magic wrote no .ext file") from None
    except OSError as error:
        raise WireError(f"{path}: cannot read the .ext file ({error.strerror})") from None
    cscale = None
    styles = []
    ground = {}
    coupling = {}
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        keyword = line.split()[0]
        if keyword in _EXT_IGNORED:
            continue
        if keyword == "style":
            styles.append(" ".join(line.split()[1:]))
            continue
        if keyword == "scale":
            match = _EXT_SCALE.match(line)
            if match is None or cscale is not None:
                raise WireError(f"{path}:{number}: unexpected scale line {line!r}")
            cscale = _ext_number(match.group(2), path, number)
            continue
        if keyword in ("node", "substrate", "cap") and cscale is None:
            raise WireError(f"{path}:{number}: {keyword} line before the scale line")
        if keyword in ("node", "substrate"):
            match = _EXT_NODE.match(line)
            if match is None:
                raise WireError(f"{path}:{number}: unparsed {keyword} line {line!r}")
            if keyword == "substrate":
                continue
            name = match.group(2)
            if name not in LINE_NAMES or name in ground:
                raise WireError(f"{path}:{number}: unexpected node {name!r}")
            ground[name] = _ext_number(match.group(4), path, number) * cscale
            continue
        if keyword == "cap":
            match = _EXT_CAP.match(line)
            if match is None:
                raise WireError(f"{path}:{number}: unparsed cap line {line!r}")
            pair = frozenset(match.group(1, 2))
            if len(pair) != 2 or not pair <= set(LINE_NAMES) or pair in coupling:
                raise WireError(f"{path}:{number}: unexpected cap line {line!r}")
            coupling[pair] = _ext_number(match.group(3), path, number) * cscale
            continue
        raise WireError(f"{path}:{number}: unexpected line {line!r}")

    if styles != [style]:
        raise WireError(f"{path}: extract style is {styles or 'missing'}, expected {style}")
    missing = [name for name in LINE_NAMES if name not in ground]
    if missing:
        raise WireError(f"{path}: node {', '.join(missing)} is missing")
    for outer in ("a0", "a1"):
        if frozenset(("v", outer)) not in coupling:
            raise WireError(f"{path}: coupling cap between v and {outer} is missing")
    if min(ground.values()) <= 0.0 or min(coupling.values()) <= 0.0:
        raise WireError(f"{path}: a capacitance is not positive")
    _pair(ground["a0"], ground["a1"], "outer ground caps", path)
    _pair(coupling[frozenset(("v", "a0"))], coupling[frozenset(("v", "a1"))], "coupling caps", path)
    return {
        "ground_af": {name: ground[name] for name in LINE_NAMES},
        "coupling_af": {f"v {outer}": coupling[frozenset(("v", outer))] for outer in ("a0", "a1")},
    }


def _quantities(totals):
    ground = totals["ground_af"]
    coupling = totals["coupling_af"]
    return {
        "ground_middle": ground["v"],
        "ground_outer": (ground["a0"] + ground["a1"]) / 2.0,
        "coupling": (coupling["v a0"] + coupling["v a1"]) / 2.0,
    }


# END EFFECTS

def end_effect(short_af, long_af, length_um):
    """Relative excess of C(L)/L over the per-length increment from L to 2L."""
    increment = (long_af - short_af) / length_um
    if not increment > 0.0:
        raise WireError(f"capacitance does not grow from {length_um:g} to {2 * length_um:g} um "
                        f"({short_af:g} to {long_af:g} aF)")
    return (short_af / length_um) / increment - 1.0


def end_effect_accepted(worst):
    return abs(worst) < END_EFFECT_LIMIT


def worst_end_effect(short, long, length_um):
    effects = [end_effect(short[name], long[name], length_um) for name in short]
    return max(effects, key=abs)


# MAGIC

_VERSIONS = {}  # (executable, size, mtime_ns) -> version


def _magic():
    executable = shutil.which("magic")
    if executable is None:
        raise WireError("magic is not on PATH")
    return executable


def magic_version():
    executable = _magic()
    status = os.stat(executable)
    key = (os.path.realpath(executable), status.st_size, status.st_mtime_ns)
    if key not in _VERSIONS:
        try:
            done = subprocess.run([executable, "--version"], stdin=subprocess.DEVNULL, capture_output=True,
                                  text=True, timeout=60)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise WireError(f"magic --version failed ({error})") from None
        version = done.stdout.strip()
        if done.returncode != 0 or not re.fullmatch(r"\d+(\.\d+)+", version):
            raise WireError(f"magic --version gave exit {done.returncode} and {version!r}")
        _VERSIONS[key] = version
    return _VERSIONS[key]


def template_text():
    return resources.files("ivex.xtalk").joinpath("lines.tcl").read_text()


def _decimal(value):
    return format(value, ".10g")


def _tcl_word(text, what):
    if any(character in text for character in '{}\\"[]$') or not text:
        raise WireError(f"{what} {text!r} can't be passed to Tcl as it is")
    return "{" + text + "}"


def _run_magic(folder, script):
    log = folder / "magic.log"
    try:
        executable = _magic()
    except WireError:
        raise WireError(f"magic is not on PATH, so nothing was extracted in {folder}") from None
    try:
        with open(log, "w") as stream:
            # no startup file, so a user's own .magicrc can't change the drawing or the extract options
            done = subprocess.run([executable, "-dnull", "-noconsole", "-rcfile", os.devnull, script], cwd=folder,
                                  stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT,
                                  timeout=MAGIC_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise WireError(f"magic ran past {MAGIC_TIMEOUT_S} s, see {log}") from None
    except OSError as error:
        raise WireError(f"magic did not start in {folder} ({error.strerror})") from None
    if done.returncode != 0:
        raise WireError(f"magic exited with {done.returncode}, see {log}")


def extract_lines(folder, tech, style, layer, width_um, spacing_um, lengths_um):
    """Draw and extract the three lines once per length; returns the totals of read_ext per length."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    preamble = [
        f"set tech_file {_tcl_word(str(Path(tech).absolute()), 'tech file path')}",
        f"set style {_tcl_word(style, 'extract style')}",
        f"set layer_type {LAYERS[layer].magic_type}",
        f"set width {_decimal(width_um)}",
        f"set spacing {_decimal(spacing_um)}",
        f"set lengths {{{' '.join(_decimal(length) for length in lengths_um)}}}",
    ]
    script = folder / "lines.tcl"
    script.write_text("\n".join(preamble) + "\n\n" + template_text())
    _run_magic(folder, script.name)
    totals = []
    for index, length in enumerate(lengths_um):
        totals.append({"length_um": _decimal(length), **read_ext(folder / f"lines{index}.ext", style)})
    return totals


# CACHE

def _file_digest(path):
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except OSError as error:
        raise WireError(f"{path}: cannot read ({error.strerror})") from None


def _cache_key(fields):
    return hashlib.sha256(json.dumps(fields, sort_keys=True).encode()).hexdigest()


def _cache_read(path, fields):
    try:
        stored = json.loads(path.read_text())
    except FileNotFoundError:
        return None
    except (OSError, ValueError) as error:
        raise WireError(f"{path}: unreadable cache entry ({error})") from None
    try:
        if stored["fields"] != fields:
            raise WireError(f"{path}: cache entry is filed under another key")
        totals = stored["totals"]
        if len(totals) != len(fields["lengths_um"]):
            raise WireError(f"{path}: cache entry holds {len(totals)} lengths")
        for entry, length in zip(totals, fields["lengths_um"]):
            if entry["length_um"] != length:
                raise WireError(f"{path}: cache entry holds length {entry['length_um']} in place of {length}")
            for group, names in (("ground_af", LINE_NAMES), ("coupling_af", ("v a0", "v a1"))):
                values = [entry[group][name] for name in names]
                if not all(isinstance(value, float) and math.isfinite(value) for value in values):
                    raise WireError(f"{path}: cache entry holds a value that is not a number")
    except (KeyError, TypeError):
        raise WireError(f"{path}: cache entry is malformed") from None
    return totals


def _cache_write(path, fields, totals):
    path.parent.mkdir(parents=True, exist_ok=True)

    # write aside, then rename, so a killed run never leaves half an entry
    handle, temporary = tempfile.mkstemp(dir=path.parent, suffix=".part")
    try:
        with os.fdopen(handle, "w") as stream:
            json.dump({"fields": fields, "totals": totals}, stream, indent=1, sort_keys=True)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def extraction_fields(build, tech, style, layer, width_um, spacing_um, lengths_um):
    """What decides an extraction's result, which names its cache entry."""
    try:
        version = magic_version()
    except WireError as error:
        raise WireError(f"{error}, so nothing can be extracted under {Path(build) / 'wires'}") from None
    return {
        "tech_sha256": _file_digest(tech),
        "template_sha256": hashlib.sha256(template_text().encode()).hexdigest(),
        "magic_version": version,
        "layer": layer,
        "width_um": _decimal(width_um),
        "spacing_um": _decimal(spacing_um),
        "lengths_um": [_decimal(length) for length in lengths_um],
        "style": style,
    }


def cached_extraction(build, cache_root, tech, style, layer, width_um, spacing_um, lengths_um):
    fields = extraction_fields(build, tech, style, layer, width_um, spacing_um, lengths_um)
    key = _cache_key(fields)
    path = Path(cache_root) / f"{key}.json"
    totals = _cache_read(path, fields)
    if totals is None:
        totals = extract_lines(Path(build) / "wires" / f"{layer}_{key[:16]}", tech, style, layer,
                               width_um, spacing_um, lengths_um)
        _cache_write(path, fields, totals)
    return totals


# WIRE DATA

@dataclass(frozen=True)
class WireData:
    layer: str
    corner: str
    style: str
    width_um: float
    pitch_um: float
    min_spacing_um: float
    spacing_um: float
    length_um: float  # length of the accepted extraction
    sheet_ohm_per_square: float
    r_ohm_per_um: float
    c_ground_middle_af_per_um: float
    c_ground_outer_af_per_um: float  # mean of the two outer lines
    c_coupling_af_per_um: float  # middle line to one outer line
    end_effect: float  # worst of the three capacitances, as a fraction
    run: str  # start of the accepted extraction's cache key


def _corner(name):
    try:
        return kit.corner(name)
    except kit.KitError as error:
        raise WireError(str(error)) from None


def _grid_steps(value, grid):
    steps = value / grid
    if abs(steps - round(steps)) > GRID_TOLERANCE:
        return None
    return round(steps)


def geometry(layer, spacing_um=None, corner="tt", lef=None):
    """The layer's LEF data, the grid and the checked edge-to-edge spacing (um)."""
    _layer(layer)
    lef = Path(lef) if lef is not None else tech_lef_path(corner)
    grid, layers = read_lef(lef, [layer])
    data = layers[layer]
    width = _grid_steps(data.width_um, grid)
    pitch = _grid_steps(data.pitch_um, grid)
    minimum = _grid_steps(data.min_spacing_um, grid)
    if None in (width, pitch, minimum):
        raise WireError(f"{lef}: width, pitch or spacing of layer {layer} is off the {grid:g} um grid")

    if spacing_um is None:
        steps = pitch - width
        if steps < minimum:
            raise WireError(f"{lef}: layer {layer} pitch {data.pitch_um:g} um leaves less than "
                            f"the minimum spacing {data.min_spacing_um:g} um")
    else:
        if math.isnan(spacing_um):
            raise WireError(f"spacing {spacing_um} of layer {layer} is not a number")
        if not spacing_um > 0.0:
            raise WireError(f"spacing {spacing_um:g} um of layer {layer} must be above 0 "
                            f"(minimum {data.min_spacing_um:g} um)")
        if not spacing_um < SIDE_HALO_UM:
            raise WireError(f"spacing {spacing_um:g} um of layer {layer} must be below {SIDE_HALO_UM:g} um, "
                            "the extract style's side halo, because Magic extracts no coupling at or past it")
        steps = _grid_steps(spacing_um, grid)
        if steps is None:
            raise WireError(f"spacing {spacing_um:g} um of layer {layer} is not a multiple of "
                            f"the {grid:g} um manufacturing grid")
        if steps < minimum:
            raise WireError(f"spacing {spacing_um:g} um of layer {layer} is below its minimum "
                            f"of {data.min_spacing_um:g} um")
    return data, grid, round(steps * grid, 9)


def wire_data(layer, spacing_um=None, corner="tt", build="build", tech=None, lef=None, cache_root=None):
    chosen = _corner(corner)
    data, grid, spacing = geometry(layer, spacing_um, corner, lef)
    tech = Path(tech) if tech is not None else tech_file_path()
    cache_root = Path(cache_root) if cache_root is not None else Path(build) / "cache" / "wires"
    style = chosen.extract_style
    sheet = sheet_resistance(tech, style, layer)

    length = START_LENGTH_UM
    for _ in range(MAX_DOUBLINGS + 1):
        short, long = (_quantities(totals) for totals in
                       cached_extraction(build, cache_root, tech, style, layer, data.width_um, spacing,
                                         (length, 2.0 * length)))
        worst = worst_end_effect(short, long, length)
        if end_effect_accepted(worst):
            break
        length *= 2.0
    else:
        raise WireError(f"layer {layer}: end effect {worst:.2%} is still {END_EFFECT_LIMIT:.0%} or more "
                        f"after {MAX_DOUBLINGS} doublings of the line length")

    return WireData(
        layer=layer,
        corner=chosen.name,
        style=style,
        width_um=data.width_um,
        pitch_um=data.pitch_um,
        min_spacing_um=data.min_spacing_um,
        spacing_um=spacing,
        length_um=length,
        sheet_ohm_per_square=sheet,
        r_ohm_per_um=sheet / data.width_um,
        c_ground_middle_af_per_um=short["ground_middle"] / length,
        c_ground_outer_af_per_um=short["ground_outer"] / length,
        c_coupling_af_per_um=short["coupling"] / length,
        end_effect=worst,
        run=_cache_key(extraction_fields(build, tech, style, layer, data.width_um, spacing,
                                         (length, 2.0 * length)))[:12],
    )
