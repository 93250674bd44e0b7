import hashlib
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

KIT = "sky130A"
LIBRARY = "sky130_fd_sc_hd"
MERGE_TOLERANCE = 1e-5  # relative; the kit writes the same slew with 6 or 7 digits


class KitError(ValueError):
    pass


# CORNERS

@dataclass(frozen=True)
class Corner:
    name: str
    process: str  # section of sky130.lib.spice
    vdd: float  # V
    temp: float  # C
    liberty_corner: str  # suffix of the kit's sky130_fd_sc_hd Liberty file
    extract_style: str  # Magic extract style of the corner's wire R and C
    tech_lef: str  # suffix of the kit's sky130_fd_sc_hd tech LEF


CORNERS = {
    "tt": Corner("tt", "tt", 1.80, 25.0, "tt_025C_1v80", "ngspice()", "nom"),
}

CANDIDATE_LIBERTY_CORNERS = {
    "slow": ("ss_100C_1v60", "ss_n40C_1v60"),
    "fast": ("ff_n40C_1v95", "ff_100C_1v95"),
}


def corner(name):
    try:
        return CORNERS[name]
    except KeyError:
        known = ", ".join(sorted(CORNERS))
        raise KitError(f"unknown corner {name!r} (known corners: {known})") from None


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError(f"PDK_ROOT is not set, so the {KIT} kit can't be found")
    kit = Path(root).absolute() / KIT
    if not kit.is_dir():
        raise KitError(f"kit folder {kit} does not exist (PDK_ROOT={root})")
    return kit


def _kit_file(path):
    if not path.is_file():
        raise KitError(f"kit file {path} does not exist")
    return path


# MODEL HEADER

_INCLUDE = re.compile(r"""^(\s*\.(?:include|inc|lib)\s+)("[^"]*"|'[^']*'|[^\s"']+)(.*)$""", re.IGNORECASE | re.DOTALL)


def _include_target(line):
    """Return (start, end, path) of the file named by an include or a .lib call, else None."""
    match = _INCLUDE.match(line)
    if match is None:
        return None
    keyword = match.group(1).strip().lower()
    if keyword == ".lib" and not match.group(3).strip():
        return None  # section opener, not a call
    token = match.group(2)
    path = token[1:-1] if token[0] in "\"'" else token
    return match.start(2), match.end(2), path


def model_library():
    return _kit_file(kit_root() / "libs.tech" / "combined" / "sky130.lib.spice")


def library_section(section, library=None):
    """Return the .param lines and the absolute include paths of one .lib section, in file order."""
    library = Path(library) if library is not None else model_library()
    folder = library.parent.absolute()
    lines = library.read_text(encoding="latin-1").splitlines()

    start = None
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".lib" and words[1] == section:
            start = number
            break
    if start is None:
        raise KitError(f"{library} has no section {section!r}")

    statements = []
    for number in range(start + 1, len(lines)):
        line = lines[number].rstrip()
        words = line.split()
        if not words or line.lstrip().startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".endl":
            if len(words) > 1 and words[1] != section:
                raise KitError(f"{library}:{number + 1}: section {section!r} closed by {line.strip()!r}")
            return statements
        if keyword == ".param":
            statements.append(("param", line.strip()))
        elif keyword in (".include", ".inc"):
            target = _include_target(line)
            if target is None:
                raise KitError(f"{library}:{number + 1}: include without a file")
            statements.append(("include", Path(os.path.normpath(folder / target[2]))))
        else:
            # Anything else (a nested .lib call, a continuation line) has no place in a flat header.
            raise KitError(f"{library}:{number + 1}: unexpected statement {line.strip()!r} in section {section!r}")
    raise KitError(f"{library}: section {section!r} has no .endl")


def _number(value):
    return format(float(value), ".12g")


def write_model_header(corner_or_name, path):
    chosen = corner(corner_or_name) if isinstance(corner_or_name, str) else corner_or_name
    statements = library_section(chosen.process)

    # ngspice spends seconds on a .lib call into sky130.lib.spice, so the section is written out as includes.
    lines = [f"* {KIT} models, section {chosen.process}, corner {chosen.name}"]
    for kind, value in statements:
        if kind == "param":
            lines.append(value)
        else:
            _kit_file(value)
            lines.append(f'.include "{value}"')
    lines.append(".option seed=1")
    lines.append(f".temp {_number(chosen.temp)}")
    lines.append(f".param vdd={_number(chosen.vdd)}")

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


# SIMULATOR MODE

_SET = re.compile(r"^set\s+([A-Za-z_][A-Za-z0-9_]*)(?:\s*=\s*(\S+))?$")


def spice_init_path():
    return _kit_file(kit_root() / "libs.tech" / "ngspice" / "spinit")


def spice_init(path=None):
    """The kit's ngspice init file as (text, ngbehavior); only comments and 'set' lines are accepted."""
    path = Path(path) if path is not None else spice_init_path()
    try:
        text = path.read_text(encoding="latin-1")
    except OSError as error:
        raise KitError(f"{path}: cannot read the ngspice init file ({error.strerror})") from None
    lines = []
    behaviour = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        match = _SET.match(line)
        if match is None:
            raise KitError(f"{path}:{number}: only 'set' lines are expected in the ngspice init file, "
                           f"found {line!r}")
        if match.group(1) == "ngbehavior":
            behaviour = match.group(2)
        lines.append(line)
    if not lines:
        raise KitError(f"{path}: the ngspice init file sets nothing")
    return "\n".join(lines) + "\n", behaviour


def write_spice_init(folder, path=None):
    """Put the kit's init lines in folder/.spiceinit, which ngspice reads in place of the user's own."""
    text, _ = spice_init(path)
    target = Path(folder) / ".spiceinit"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    return target


def modes_in_log(log_text):
    """The compatibility modes that ngspice says it selected, joined ('hsa'), or '' when it selected none."""
    for line in log_text.splitlines():
        if "No compatibility mode selected" in line:
            return ""
        if "Compatibility modes selected:" in line:
            return "".join(line.split("Compatibility modes selected:", 1)[1].split())
    return None


# HEADER DIGEST

_MODEL_DIGESTS = {}  # (real path, size, mtime_ns) -> (digest or None, text pieces, included paths)


def _read_model(path):
    return path.read_bytes()


def _resolve_include(folder, name, source, number):
    resolved = Path(os.path.realpath(folder / name))
    if not resolved.is_file():
        raise KitError(f"{source}:{number}: included file {name} ({resolved}) does not exist")
    return resolved


def _split_includes(text, folder, source):
    pieces = []
    targets = []
    rest = []

    # Split on newlines only. Latin-1 text can hold other characters that str.splitlines breaks at.
    for number, line in enumerate(re.findall(r"[^\n]*\n|[^\n]+$", text)):
        target = _include_target(line)
        if target is None:
            rest.append(line)
            continue
        start, end, name = target
        rest.append(line[:start])
        pieces.append("".join(rest))
        rest = [line[end:]]
        targets.append(_resolve_include(folder, name, source, number + 1))
    pieces.append("".join(rest))
    return pieces, targets


def _assemble(pieces, digests):
    text = pieces[0]
    for digest, piece in zip(digests, pieces[1:]):
        text += digest + piece
    return hashlib.sha256(text.encode("latin-1")).hexdigest()


def _model_digest(path, chain):
    if path in chain:
        raise KitError(f"include loop through {path}")
    try:
        status = path.stat()
    except FileNotFoundError:
        raise KitError(f"included file {path} does not exist") from None
    key = (str(path), status.st_size, status.st_mtime_ns)
    entry = _MODEL_DIGESTS.get(key)
    if entry is None:
        data = _read_model(path)
        pieces, targets = _split_includes(data.decode("latin-1"), path.parent, path)
        if targets:
            entry = (None, tuple(pieces), tuple(targets))
        else:
            entry = (hashlib.sha256(data).hexdigest(), (), ())
        _MODEL_DIGESTS[key] = entry
    digest, pieces, targets = entry
    if digest is not None:
        return digest
    chain = chain | {path}
    return _assemble(pieces, [_model_digest(target, chain) for target in targets])


def header_digest(path):
    """Digest of a model header by its statements and the content of every file it includes.

    Comment and blank lines, runs of spaces and the quotes around an included path are left out, so
    the header that signoff writes for a corner and the one that ivex writes share their cache keys."""
    # The header itself is not cached because it can be rewritten within one mtime tick.
    path = Path(os.path.realpath(path))
    if not path.is_file():
        raise KitError(f"model header {path} does not exist")
    statements = []
    for number, line in enumerate(path.read_bytes().decode("latin-1").split("\n"), 1):
        line = line.strip()

        # ngspice runs a line that starts with *# as a command, so only other * lines are comments
        if not line or (line.startswith("*") and not line.startswith("*#")):
            continue
        target = _include_target(line)
        if target is None:
            statements.append(" ".join(line.split()))
            continue
        start, end, name = target
        resolved = _resolve_include(path.parent, name, path, number)
        pieces = [" ".join(line[:start].split()).replace("'", "").replace('"', ""),
                  _model_digest(resolved, frozenset({path})),
                  " ".join(line[end:].split()).replace("'", "").replace('"', "")]
        statements.append(" ".join(piece for piece in pieces if piece))
    return hashlib.sha256("\n".join(statements).encode("latin-1")).hexdigest()


# KIT LIBERTY

@dataclass(frozen=True)
class OperatingConditions:
    name: str
    process: float
    voltage: float
    temperature: float
    tree_type: str


@dataclass(frozen=True)
class KitLiberty:
    path: Path
    liberty_corner: str
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    time_unit: str
    voltage_unit: str
    current_unit: str
    pulling_resistance_unit: str
    leakage_power_unit: str
    capacitive_load_unit: tuple
    nom_process: float
    nom_temperature: float
    nom_voltage: float
    default_max_transition: float  # ns
    default_operating_conditions: str
    operating_conditions: OperatingConditions
    driver_waveform: str
    driver_waveform_index: tuple  # ns, rounding duplicates merged
    slew_index: tuple  # ns, rounding duplicates merged


THRESHOLDS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)
UNITS = ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit")
TIME_SCALE_NS = {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}


def kit_liberty_path(liberty_corner):
    name = f"{LIBRARY}__{liberty_corner}.lib"
    return _kit_file(kit_root() / "libs.ref" / LIBRARY / "lib" / name)


def _liberty_corner(choice):
    if isinstance(choice, Corner):
        return choice.liberty_corner
    if choice in CORNERS:
        return CORNERS[choice].liberty_corner
    known = {c.liberty_corner for c in CORNERS.values()}
    for group in CANDIDATE_LIBERTY_CORNERS.values():
        known.update(group)
    if choice not in known:
        raise KitError(f"unknown corner {choice!r} (known corners: {', '.join(sorted(CORNERS))}; "
                       f"known Liberty corners: {', '.join(sorted(known))})")
    return choice


_CELL = re.compile(r"^\s*cell\s*\(")
_CELL_RISE = re.compile(r"^\s*cell_rise\s*\(")


def _brace_depth(line, depth, in_comment):
    """Track group depth over one line, skipping quoted text and comments."""
    index = 0
    quoted = False
    while index < len(line):
        pair = line[index:index + 2]
        if in_comment:
            if pair == "*/":
                in_comment = False
                index += 1
        elif quoted:
            if line[index] == "\\":
                index += 1
            elif line[index] == '"':
                quoted = False
        elif pair == "/*":
            in_comment = True
            index += 1
        elif line[index] == '"':
            quoted = True
        elif line[index] == "{":
            depth += 1
        elif line[index] == "}":
            depth -= 1
        index += 1
    return depth, in_comment


def _read_head(path):
    """Return the header text, the first cell_rise group and that group's first line number."""
    header = []
    group = []
    group_line = None
    depth = 0
    opened = False
    in_comment = False
    in_cell = False

    # Lines are decoded one at a time so that nothing past the group is ever decoded.
    with open(path, "rb") as stream:
        for number, raw in enumerate(stream, start=1):
            try:
                line = raw.decode("utf-8")
            except UnicodeDecodeError as error:
                raise KitError(f"{path}:{number}: not UTF-8 text ({error.reason})") from None
            if group_line is None and not in_cell:
                if not _CELL.match(line):
                    header.append(line)
                    continue
                in_cell = True
            if group_line is None:
                if not _CELL_RISE.match(line):
                    continue
                group_line = number
            group.append(line)
            depth, in_comment = _brace_depth(line, depth, in_comment)
            opened = opened or depth > 0
            if opened and depth <= 0:
                return "".join(header), "".join(group), group_line

    if not in_cell:
        raise KitError(f"{path}: no cell group, so the header has no end")
    if group_line is None:
        raise KitError(f"{path}: no cell_rise group")
    raise KitError(f"{path}:{group_line}: cell_rise group is not closed")


def _parse(text, path, what, first_line):
    # liberty-parser takes about a second to import, so only a command that reads a Liberty pays for it
    from liberty.parser import parse_liberty

    try:
        return parse_liberty(text)
    except Exception as error:
        cause = getattr(error, "e", error)
        line = getattr(error, "line_num", None)
        lines = text.splitlines()
        if line is None or not 0 <= line < len(lines):
            raise KitError(f"{path}: liberty-parser can't read the {what} ({cause!r})") from None
        raise KitError(f"{path}:{first_line + line}: liberty-parser can't read the {what} "
                       f"at {lines[line].strip()!r} ({cause!r})") from None


def _one(group, name, path):
    values = group.get_attributes(name)
    if len(values) != 1:
        state = "missing" if not values else f"given {len(values)} times"
        raise KitError(f"{path}: {group.group_name} attribute {name} is {state}")
    return values[0]


def _real(group, name, path):
    value = _one(group, name, path)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise KitError(f"{path}: {group.group_name} attribute {name} is not a number ({value!r})")
    return float(value)


def _text(group, name, path):
    from liberty.types import EscapedString

    value = _one(group, name, path)
    if isinstance(value, EscapedString):
        return value.value
    if isinstance(value, str):
        return value
    raise KitError(f"{path}: {group.group_name} attribute {name} is not text ({value!r})")


def _single_group(parent, name, path, argument=None):
    groups = parent.get_groups(name, argument)
    if len(groups) != 1:
        label = name if argument is None else f"{name} ({argument})"
        state = "missing" if not groups else f"given {len(groups)} times"
        raise KitError(f"{path}: group {label} is {state}")
    return groups[0]


def _index(group, path, scale):
    raw = _one(group, "index_1", path)
    if not isinstance(raw, list) or len(raw) != 1:
        raise KitError(f"{path}: {group.group_name} index_1 is not one quoted list ({raw!r})")
    text = getattr(raw[0], "value", raw[0])
    try:
        values = [float(item) * scale for item in str(text).split(",")]
    except ValueError:
        raise KitError(f"{path}: {group.group_name} index_1 holds a non-number ({text!r})") from None
    if not all(math.isfinite(value) for value in values):
        raise KitError(f"{path}: {group.group_name} index_1 holds a non-finite value ({text!r})")
    try:
        return merge_rounding(values)
    except KitError as error:
        raise KitError(f"{path}: {group.group_name} index_1 {error}") from None


def merge_rounding(values, tolerance=MERGE_TOLERANCE):
    """Merge neighbours that differ by less than tolerance (relative), keeping the first one written."""
    merged = []
    for value in values:
        if merged:
            previous = merged[-1]
            scale = max(abs(value), abs(previous))
            if abs(value - previous) < tolerance * scale:
                continue
            if value < previous:
                raise KitError(f"is not increasing ({value:g} after {previous:g})")
        merged.append(value)
    return tuple(merged)


def contains(points, value, tolerance=MERGE_TOLERANCE):
    return any(abs(value - point) < tolerance * max(abs(value), abs(point)) for point in points)


def read_kit_liberty(corner_or_liberty_corner, path=None):
    liberty_corner = _liberty_corner(corner_or_liberty_corner)
    path = Path(path) if path is not None else kit_liberty_path(liberty_corner)
    if not path.is_file():
        raise KitError(f"Liberty file {path} does not exist")

    header_text, group_text, group_line = _read_head(path)
    library = _parse(header_text + "}\n", path, "header", 1)
    cell_rise = _parse(group_text, path, "first cell_rise group", group_line)

    # units
    units = {name: _text(library, name, path) for name in UNITS}
    load_unit = _one(library, "capacitive_load_unit", path)
    if (not isinstance(load_unit, list) or len(load_unit) != 2
            or isinstance(load_unit[0], bool) or not isinstance(load_unit[0], (int, float))):
        raise KitError(f"{path}: library attribute capacitive_load_unit is not (number, unit) ({load_unit!r})")
    capacitive_load_unit = (float(load_unit[0]), str(getattr(load_unit[1], "value", load_unit[1])))

    time_match = re.fullmatch(r"\s*([0-9.]+)\s*([a-z]+)\s*", units["time_unit"])
    if time_match is None or time_match.group(2) not in TIME_SCALE_NS:
        raise KitError(f"{path}: library attribute time_unit is not a time ({units['time_unit']!r})")
    try:
        time_scale = float(time_match.group(1)) * TIME_SCALE_NS[time_match.group(2)]
    except ValueError:
        raise KitError(f"{path}: library attribute time_unit is not a time ({units['time_unit']!r})") from None

    # thresholds
    thresholds = {name: _real(library, name, path) for name in THRESHOLDS}
    for name, value in thresholds.items():
        if not 0.0 <= value <= 100.0:
            raise KitError(f"{path}: library attribute {name} is outside 0 to 100 ({value:g})")
    for edge in ("rise", "fall"):
        lower = thresholds[f"slew_lower_threshold_pct_{edge}"]
        upper = thresholds[f"slew_upper_threshold_pct_{edge}"]
        if lower >= upper:
            raise KitError(f"{path}: library attribute slew_lower_threshold_pct_{edge} ({lower:g}) "
                           f"is not below slew_upper_threshold_pct_{edge} ({upper:g})")

    # operating conditions
    default_conditions = _text(library, "default_operating_conditions", path)
    if default_conditions != liberty_corner:
        raise KitError(f"{path}: library attribute default_operating_conditions is {default_conditions!r}, "
                       f"expected {liberty_corner!r}")
    group = _single_group(library, "operating_conditions", path, default_conditions)
    conditions = OperatingConditions(
        name=default_conditions,
        process=_real(group, "process", path),
        voltage=_real(group, "voltage", path),
        temperature=_real(group, "temperature", path),
        tree_type=_text(group, "tree_type", path),
    )

    # driver waveform and slew index
    waveform = _single_group(library, "normalized_driver_waveform", path)
    waveform_name = _text(waveform, "driver_waveform_name", path)
    if waveform_name != "ramp":
        raise KitError(f"{path}: normalized_driver_waveform attribute driver_waveform_name is "
                       f"{waveform_name!r}, expected 'ramp'")
    waveform_index = _index(waveform, path, time_scale)
    slew_index = _index(cell_rise, path, time_scale)
    for slew in slew_index:
        if not contains(waveform_index, slew):
            raise KitError(f"{path}: cell_rise index_1 entry {slew:g} ns is not a point of the "
                           f"normalized_driver_waveform index_1")

    return KitLiberty(
        path=path,
        liberty_corner=liberty_corner,
        **thresholds,
        slew_derate_from_library=_real(library, "slew_derate_from_library", path),
        **units,
        capacitive_load_unit=capacitive_load_unit,
        nom_process=_real(library, "nom_process", path),
        nom_temperature=_real(library, "nom_temperature", path),
        nom_voltage=_real(library, "nom_voltage", path),
        default_max_transition=_real(library, "default_max_transition", path) * time_scale,
        default_operating_conditions=default_conditions,
        operating_conditions=conditions,
        driver_waveform=waveform_name,
        driver_waveform_index=waveform_index,
        slew_index=slew_index,
    )
