import dataclasses
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ivex import kit
from ivex.kit import Corner, KitError

CASES = Path(__file__).parent / "cases"

TT_SLEWS = (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5)
SS_SLEWS = (0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5.0)
TT_CELL_RISE_INDEX = ('index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, '
                      '0.2823110000, 0.6507430000, 1.5000000000");')


def _tt_head(tmp_path, old=None, new=None, name="head.lib"):
    """Copy the tt Liberty file up to the end of its first cell_rise group.

    The substitution is made once, in the library header or in the cell_rise group, wherever old occurs.
    """
    lines = []
    start = None
    with open(kit.kit_liberty_path("tt_025C_1v80")) as stream:
        for line in stream:
            if start is None and re.match(r"\s*cell_rise\s*\(", line):
                start = len(lines)
            lines.append(line)
            if start is not None and line.strip() == "}":
                break
    cell = next(number for number, line in enumerate(lines) if re.match(r"\s*cell\s*\(", line))
    header, middle, group = "".join(lines[:cell]), "".join(lines[cell:start]), "".join(lines[start:])
    if old is not None:
        assert header.count(old) + group.count(old) == 1, old
        header, group = header.replace(old, new), group.replace(old, new)
    path = tmp_path / name
    path.write_text(header + middle + group)
    return path


# CORNERS

def test_tt_corner():
    tt = kit.corner("tt")
    assert tt == Corner("tt", "tt", 1.8, 25.0, "tt_025C_1v80", "ngspice()", "nom")
    with pytest.raises(dataclasses.FrozenInstanceError):
        tt.vdd = 1.6


def test_unknown_corner_names_it():
    with pytest.raises(KitError, match=r"'nokit'.*tt") as error:
        kit.corner("nokit")
    assert isinstance(error.value, ValueError)


def test_candidate_liberty_corners():
    assert kit.CANDIDATE_LIBERTY_CORNERS == {
        "slow": ("ss_100C_1v60", "ss_n40C_1v60"),
        "fast": ("ff_n40C_1v95", "ff_100C_1v95"),
    }


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        kit.kit_root()


def test_missing_kit_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match=re.escape(str(tmp_path / "sky130A"))):
        kit.kit_root()


def test_missing_kit_files(tmp_path, monkeypatch):
    (tmp_path / "sky130A").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="sky130.lib.spice"):
        kit.write_model_header("tt", tmp_path / "models.spice")
    with pytest.raises(KitError, match="sky130_fd_sc_hd__tt_025C_1v80.lib"):
        kit.read_kit_liberty("tt")


# MODEL HEADER

def _section_lines(section):
    text = kit.model_library().read_text()
    body = re.search(rf"^\.lib {section}\n(.*?)^\.endl {section}$", text, re.M | re.S).group(1)
    return [line for line in body.splitlines() if line.startswith((".param", ".include"))]


def test_header_follows_section(tmp_path):
    header = kit.write_model_header("tt", tmp_path / "models.spice")
    lines = header.read_text().splitlines()
    assert not any(line.lstrip().lower().startswith(".lib") for line in lines)

    combined = kit.model_library().parent
    expected = []
    for line in _section_lines("tt"):
        if line.startswith(".include"):
            line = f'.include "{os.path.normpath(combined / line.split()[1])}"'
        expected.append(line)
    body = [line for line in lines if line.startswith((".param", ".include"))]
    assert body == expected + [".param vdd=1.8"]
    assert lines[-2:] == [".temp 25", ".param vdd=1.8"]

    includes = [line.split('"')[1] for line in lines if line.startswith(".include")]
    assert len(includes) == 13
    for include in includes:
        assert os.path.isabs(include) and os.path.isfile(include), include


def test_header_unknown_section(tmp_path):
    nokit = Corner("nokit", "nokit", 1.8, 25.0, "tt_025C_1v80", "ngspice()", "nom")
    with pytest.raises(KitError, match="'nokit'"):
        kit.write_model_header(nokit, tmp_path / "models.spice")


@pytest.mark.parametrize("body, message", [
    (".lib tt\n.param a=1\n.lib other.spice ss\n.endl tt\n", r":3: unexpected statement"),
    (".lib tt\n.param a=1\n+ b=2\n.endl tt\n", r":3: unexpected statement"),
    (".lib tt\n.param a=1\n", "no .endl"),
    (".lib tt\n.param a=1\n.endl ss\n", "closed by"),
])
def test_section_garbled(tmp_path, body, message):
    library = tmp_path / "sky130.lib.spice"
    library.write_text(body)
    with pytest.raises(KitError, match=message):
        kit.library_section("tt", library)


def test_section_relative_includes(tmp_path):
    library = tmp_path / "combined" / "sky130.lib.spice"
    library.parent.mkdir()
    library.write_text('* lead\n.lib tt\n.param a=1\n\n* models\n.include "continuous/x.spice"\n'
                       ".include ../y.spice\n.param b=2\n.endl tt\n")
    assert kit.library_section("tt", library) == [
        ("param", ".param a=1"),
        ("include", tmp_path / "combined" / "continuous" / "x.spice"),
        ("include", tmp_path / "y.spice"),
        ("param", ".param b=2"),
    ]


def test_nfet_drain_current(tmp_path):
    kit.write_model_header("tt", tmp_path / "models.spice")
    deck = shutil.copy(CASES / "nfet_drain_current.sp", tmp_path)
    environment = dict(os.environ, HOME=str(tmp_path))
    run = subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, env=environment,
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    match = re.search(r"^drain_current\s*=\s*(\S+)", run.stdout, re.M)
    assert match, run.stdout + run.stderr
    current = float(match.group(1))

    # The square law gives about 1.4 mA for W/L = 1/0.15 at 1.3 V overdrive, and velocity saturation at
    # L = 0.15 brings that down to a few hundred uA.
    assert 2e-4 < current < 1e-3


# HEADER DIGEST

def test_digest_independent_of_header_folder(tmp_path):
    first = kit.write_model_header("tt", tmp_path / "a" / "models.spice")
    second = tmp_path / "b" / "copy.spice"
    second.parent.mkdir()
    shutil.copy(first, second)
    assert kit.header_digest(first) == kit.header_digest(second)


def test_digest_changes_with_temperature(tmp_path):
    tt = kit.corner("tt")
    hot = dataclasses.replace(tt, temp=100.0)
    first = kit.write_model_header(tt, tmp_path / "tt.spice")
    second = kit.write_model_header(hot, tmp_path / "hot.spice")
    assert kit.header_digest(first) != kit.header_digest(second)


def test_digest_hashes_models_once(tmp_path, monkeypatch):
    header = kit.write_model_header("tt", tmp_path / "models.spice")
    first = kit.header_digest(header)
    assert any(key[0].endswith("models_fet.spice") for key in kit._MODEL_DIGESTS)

    reads = []
    read_model = kit._read_model
    monkeypatch.setattr(kit, "_read_model", lambda path: reads.append(path) or read_model(path))
    assert kit.header_digest(header) == first
    assert reads == []


def _model_tree(root):
    (root / "models" / "sub").mkdir(parents=True)
    (root / "models" / "sub" / "leaf.spice").write_text(".param leaf=1\n")
    (root / "models" / "top.spice").write_text('* top\n.include "sub/leaf.spice"\n.param top=2\n')
    header = root / "header.spice"
    header.write_text(".include models/top.spice\n.temp 25\n")
    return header


def test_digest_independent_of_model_folder(tmp_path):
    first = _model_tree(tmp_path / "a")
    second = _model_tree(tmp_path / "b")
    assert kit.header_digest(first) == kit.header_digest(second)


def test_digest_changes_with_nested_model(tmp_path):
    header = _model_tree(tmp_path)
    before = kit.header_digest(header)

    leaf = tmp_path / "models" / "sub" / "leaf.spice"
    status = leaf.stat()
    leaf.write_text(".param leaf=3\n")

    # The cache is keyed on size and mtime, so the same-size edit is given a later mtime to stand
    # for an edit made after the first digest.
    os.utime(leaf, ns=(status.st_atime_ns, status.st_mtime_ns + 1_000_000_000))
    assert kit.header_digest(header) != before


def test_digest_missing_include(tmp_path):
    header = _model_tree(tmp_path)
    (tmp_path / "models" / "sub" / "leaf.spice").unlink()
    with pytest.raises(KitError, match=r"top.spice:2: included file sub/leaf.spice"):
        kit.header_digest(header)


def test_digest_include_removed_after_caching(tmp_path):
    header = _model_tree(tmp_path)
    kit.header_digest(header)
    (tmp_path / "models" / "sub" / "leaf.spice").unlink()
    with pytest.raises(KitError, match="leaf.spice does not exist"):
        kit.header_digest(header)


def test_digest_include_loop(tmp_path):
    (tmp_path / "a.spice").write_text(".include b.spice\n")
    (tmp_path / "b.spice").write_text(".include 'a.spice'\n")
    header = tmp_path / "header.spice"
    header.write_text(".include a.spice\n")
    with pytest.raises(KitError, match="include loop"):
        kit.header_digest(header)


def test_digest_lib_call_and_section_opener(tmp_path):
    header = _model_tree(tmp_path)
    library = tmp_path / "models" / "lib.spice"
    library.write_text(".lib tt\n.include top.spice\n.endl tt\n")
    header.write_text(".lib models/lib.spice tt\n")
    before = kit.header_digest(header)
    header.write_text(".lib models/lib.spice ss\n")
    assert kit.header_digest(header) != before


def test_digest_missing_header(tmp_path):
    with pytest.raises(KitError, match="gone.spice"):
        kit.header_digest(tmp_path / "gone.spice")


def _signoff_header(path, temp="25", seed=".option seed=1 ", swap=None, padded=False):
    """A tt header as signoff writes it: a title comment, bare include paths and its own last lines."""
    lines = ["* tt"]
    for kind, value in kit.library_section("tt"):
        if kind == "param":
            lines.append(value)
        elif swap is not None and value.name == swap[0]:
            lines.append(f".include {swap[1]}")
        else:
            lines.append(f".include {value}")
    lines += [line for line in (seed, f".temp {temp}", ".param vdd=1.8") if line is not None]
    if padded:
        lines = [f"  {'   '.join(line.split())}  " for line in lines]
        lines[3:3] = ["", "* models", "   "]
        lines.append("*")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_signoff_header_shares_the_digest(tmp_path):
    own = kit.header_digest(kit.write_model_header("tt", tmp_path / "own.spice"))
    assert kit.header_digest(_signoff_header(tmp_path / "header.spice")) == own
    assert kit.header_digest(_signoff_header(tmp_path / "padded.spice", padded=True)) == own


def test_command_line_in_a_header_changes_the_digest(tmp_path):
    header = kit.write_model_header("tt", tmp_path / "models.spice")
    before = kit.header_digest(header)
    header.write_text(header.read_text() + "* a comment\n")
    assert kit.header_digest(header) == before

    # ngspice runs a *# line as a command
    header.write_text(header.read_text() + "*# option temp=125\n")
    assert kit.header_digest(header) != before


def test_signoff_header_changes_the_digest(tmp_path):
    own = kit.header_digest(kit.write_model_header("tt", tmp_path / "own.spice"))
    other = tmp_path / "models_bjt.spice"
    other.write_text("* no bipolar models\n")
    headers = [_signoff_header(tmp_path / "hot.spice", temp="27"),
               _signoff_header(tmp_path / "unseeded.spice", seed=None),
               _signoff_header(tmp_path / "swapped.spice", swap=("models_bjt.spice", other))]
    digests = [kit.header_digest(header) for header in headers]
    assert own not in digests
    assert len(set(digests)) == 3
    assert str(other) in headers[2].read_text()


# KIT LIBERTY

def test_tt_liberty():
    library = kit.read_kit_liberty("tt_025C_1v80")
    assert library.liberty_corner == "tt_025C_1v80"
    assert library.input_threshold_pct_rise == 50.0
    assert library.input_threshold_pct_fall == 50.0
    assert library.output_threshold_pct_rise == 50.0
    assert library.output_threshold_pct_fall == 50.0
    assert library.slew_lower_threshold_pct_rise == 20.0
    assert library.slew_lower_threshold_pct_fall == 20.0
    assert library.slew_upper_threshold_pct_rise == 80.0
    assert library.slew_upper_threshold_pct_fall == 80.0
    assert library.slew_derate_from_library == 1.0
    assert library.time_unit == "1ns"
    assert library.voltage_unit == "1V"
    assert library.current_unit == "1mA"
    assert library.pulling_resistance_unit == "1kohm"
    assert library.leakage_power_unit == "1nW"
    assert library.capacitive_load_unit == (1.0, "pf")
    assert (library.nom_process, library.nom_temperature, library.nom_voltage) == (1.0, 25.0, 1.8)
    assert library.default_max_transition == 1.5
    assert library.default_operating_conditions == "tt_025C_1v80"
    assert library.operating_conditions == kit.OperatingConditions(
        "tt_025C_1v80", 1.0, 1.8, 25.0, "balanced_tree")
    assert library.driver_waveform == "ramp"
    assert library.driver_waveform_index == (
        0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1.5)
    assert library.slew_index == TT_SLEWS


def test_tt_liberty_from_corner():
    assert kit.read_kit_liberty(kit.corner("tt")) == kit.read_kit_liberty("tt_025C_1v80")


def test_ss_liberty():
    library = kit.read_kit_liberty("ss_100C_1v60")
    assert library.slew_index == SS_SLEWS
    assert library.operating_conditions == kit.OperatingConditions(
        "ss_100C_1v60", 1.0, 1.6, 100.0, "balanced_tree")
    assert (library.nom_temperature, library.nom_voltage) == (100.0, 1.6)
    assert library.driver_waveform_index == (
        0.01, 0.0281727, 0.0793701, 0.2236068, 0.6299605, 1.7747683, 2.5, 5.0)


def test_ff_liberty_merges_waveform_index():
    library = kit.read_kit_liberty("ff_n40C_1v95")

    # The file lists 20 entries, six of them rounding twins (0.122474 and 0.1224745 and so on).
    assert library.driver_waveform_index == (
        0.01, 0.0230506, 0.0281727, 0.0531329, 0.07937, 0.122474, 0.2236068, 0.2823108, 0.5,
        0.6299605, 0.6507428, 1.5, 1.774768, 5.0)
    assert library.slew_index == TT_SLEWS
    assert library.operating_conditions == kit.OperatingConditions(
        "ff_n40C_1v95", 1.0, 1.95, -40.0, "balanced_tree")


def test_unknown_liberty_corner():
    with pytest.raises(KitError, match="'nokit'"):
        kit.read_kit_liberty("nokit")


def test_head_copy_reads_like_kit(tmp_path):
    path = _tt_head(tmp_path)
    copy = kit.read_kit_liberty("tt_025C_1v80", path)
    assert copy == dataclasses.replace(kit.read_kit_liberty("tt_025C_1v80"), path=path)


def test_reading_stops_after_cell_rise(tmp_path):
    path = _tt_head(tmp_path)
    with open(path, "ab") as stream:
        stream.write(b"\xff\xfe not liberty {{{ \n" * 1000)
    assert kit.read_kit_liberty("tt_025C_1v80", path).slew_index == TT_SLEWS


def test_braces_in_comments_and_strings(tmp_path):
    group = '    cell_rise ("del_1_7_7") {'
    path = _tt_head(tmp_path, group, group + '\n        /* } */ comment : "}";')
    assert kit.read_kit_liberty("tt_025C_1v80", path).slew_index == TT_SLEWS


@pytest.mark.parametrize("old, new, message", [
    ("input_threshold_pct_rise : 50.000000000;", "input_threshold_pct_rise : fifty;",
     "input_threshold_pct_rise is not a number"),
    ("output_threshold_pct_fall : 50.000000000;", 'output_threshold_pct_fall : "50.0";',
     "output_threshold_pct_fall is not a number"),
    ("slew_derate_from_library : 1.0000000000;", "slew_derate_from_library : 1.O;",
     "slew_derate_from_library is not a number"),
    ("input_threshold_pct_fall : 50.000000000;", "input_threshold_pct_fall : 100.5;",
     "input_threshold_pct_fall is outside 0 to 100"),
    ("input_threshold_pct_fall : 50.000000000;", "input_threshold_pct_fall : -0.5;",
     "input_threshold_pct_fall is outside 0 to 100"),
    ("slew_lower_threshold_pct_rise : 20.000000000;", "slew_lower_threshold_pct_rise : 80.0;",
     "slew_lower_threshold_pct_rise .80. is not below"),
    ("    nom_voltage : 1.8000000000;\n", "", "nom_voltage is missing"),
    ('    current_unit : "1mA";\n', "", "current_unit is missing"),
    ('time_unit : "1ns";', 'time_unit : "1 parsec";', "time_unit is not a time"),
    ('capacitive_load_unit(1.0000000000, "pf");', 'capacitive_load_unit("pf");',
     "capacitive_load_unit is not"),
    ('        tree_type : "balanced_tree";\n', "", "tree_type is missing"),
    ('default_operating_conditions : "tt_025C_1v80";', 'default_operating_conditions : "nokit";',
     "default_operating_conditions is 'nokit'"),
    ('driver_waveform_name : "ramp";', 'driver_waveform_name : "custom";',
     "driver_waveform_name is 'custom'"),
    ("nom_process : 1.0000000000;", "nom_process : : 1.0;",
     r"head.lib:\d+: liberty-parser can't read the header at 'nom_process"),
    (TT_CELL_RISE_INDEX,
     TT_CELL_RISE_INDEX.replace("0.0230506000, 0.0531329000", "0.0531329000, 0.0230506000"),
     "cell_rise index_1 is not increasing"),
    (TT_CELL_RISE_INDEX, TT_CELL_RISE_INDEX.replace("0.0100000000", "0.01OO"),
     "cell_rise index_1 holds a non-number"),
    ("    cell_rise (\"del_1_7_7\") {", "    cell_rise (\"del_1_7_7\") {\n        values : : 1.0;",
     r"head.lib:\d+: liberty-parser can't read the first cell_rise group at 'values : : 1.0;'"),
    (TT_CELL_RISE_INDEX, TT_CELL_RISE_INDEX.replace("0.0531329000", "0.0531339000"),
     "entry 0.0531339 ns is not a point"),
    ("index_1(\"0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000",
     "index_1(\"0.0230506000, 0.0100000000, 0.0531329000, 0.1224745000",
     "normalized_driver_waveform index_1 is not increasing"),
])
def test_garbled_head(tmp_path, old, new, message):
    path = _tt_head(tmp_path, old, new)
    with pytest.raises(KitError, match=message) as error:
        kit.read_kit_liberty("tt_025C_1v80", path)
    assert str(path) in str(error.value)


def test_slew_just_inside_waveform_point(tmp_path):
    # 0.0531331 is 3.8e-6 away from the waveform point 0.0531329 (relative), so it counts as that point.
    path = _tt_head(tmp_path, TT_CELL_RISE_INDEX, TT_CELL_RISE_INDEX.replace("0.0531329000", "0.0531331000"))
    assert kit.read_kit_liberty("tt_025C_1v80", path).slew_index[2] == 0.0531331


def test_other_corner_in_tt_file(tmp_path):
    path = _tt_head(tmp_path)
    with pytest.raises(KitError, match="expected 'ss_100C_1v60'"):
        kit.read_kit_liberty("ss_100C_1v60", path)


def test_head_without_cell_rise(tmp_path):
    path = tmp_path / "short.lib"
    text = _tt_head(tmp_path).read_text()
    path.write_text(text[:text.index("cell_rise")])
    with pytest.raises(KitError, match="no cell_rise group"):
        kit.read_kit_liberty("tt_025C_1v80", path)

    path.write_text(text[:text.index("values", text.index("cell_rise"))])
    with pytest.raises(KitError, match="cell_rise group is not closed"):
        kit.read_kit_liberty("tt_025C_1v80", path)

    path.write_text(text[:text.index("    cell (")])
    with pytest.raises(KitError, match="no cell group"):
        kit.read_kit_liberty("tt_025C_1v80", path)


def test_missing_liberty_file(tmp_path):
    with pytest.raises(KitError, match="gone.lib"):
        kit.read_kit_liberty("tt_025C_1v80", tmp_path / "gone.lib")


# ROUNDING MERGE

def test_merge_just_below_tolerance():
    assert kit.merge_rounding([1.0, 1.0 + 0.9e-5, 2.0]) == (1.0, 2.0)
    assert kit.merge_rounding([1.0 + 0.9e-5, 1.0, 2.0]) == (1.0 + 0.9e-5, 2.0)


def test_merge_just_past_tolerance():
    assert kit.merge_rounding([1.0, 1.0 + 1.1e-5]) == (1.0, 1.0 + 1.1e-5)
    with pytest.raises(KitError, match="not increasing"):
        kit.merge_rounding([1.0 + 1.1e-5, 1.0])


# SIMULATOR MODE

def test_kit_init_sets_hsa():
    text, behaviour = kit.spice_init()
    assert behaviour == "hsa"
    assert "set ngbehavior=hsa" in text.splitlines()


def test_init_with_another_command_fails(tmp_path):
    path = tmp_path / "spinit"
    path.write_text("* init\nset ngbehavior=hsa\nsource other.spice\n")
    with pytest.raises(KitError, match=r"spinit:3: only 'set' lines .* 'source other.spice'"):
        kit.spice_init(path)


def test_missing_or_empty_init_fails(tmp_path):
    with pytest.raises(KitError, match="cannot read the ngspice init file"):
        kit.spice_init(tmp_path / "spinit")
    (tmp_path / "spinit").write_text("* nothing\n\n")
    with pytest.raises(KitError, match="sets nothing"):
        kit.spice_init(tmp_path / "spinit")


@pytest.mark.parametrize("log, modes", [
    ("Note: Compatibility modes selected: hs a\n", "hsa"),
    ("Note: No compatibility mode selected!\n", ""),
    ("Circuit: * deck\n", None),
])
def test_modes_in_log(log, modes):
    assert kit.modes_in_log(log) == modes
