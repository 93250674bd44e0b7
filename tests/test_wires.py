import math
import shutil
from pathlib import Path

import pytest

from ivex.xtalk import wires
from ivex.xtalk.wires import WireError

CASES = Path(__file__).parent / "cases" / "wires"
MET2_SIDEWALL = " defaultsidewall    allm2 metal2      50\t0.3\n"


def count_magic_runs(monkeypatch):
    runs = []
    run_magic = wires._run_magic
    monkeypatch.setattr(wires, "_run_magic", lambda folder, script: runs.append(folder) or run_magic(folder, script))
    return runs


@pytest.fixture(scope="module")
def met2(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    return build, wires.wire_data("met2", build=build)


# HAND CHECK

def test_met2_at_pitch_matches_hand_rules(met2):
    _, data = met2
    assert (data.width_um, data.spacing_um, data.style) == (0.14, 0.32, "ngspice()")

    # resist (allm2)/metal2 125 is 0.125 ohm per square, over a 0.14 um line
    assert data.r_ohm_per_um == pytest.approx(0.125 / 0.14, rel=0.02)

    # The sidewall rule is cap / (gap + offset) per um of run: a second extraction at a 0.5 um gap gave
    # 6250 aF over 100 um, which is 50 / (0.5 + 0.3). At the 0.32 um pitch gap that is 50 / 0.62 aF/um.
    assert wires.tech_file_path().read_text().count(MET2_SIDEWALL) == 1
    assert data.c_coupling_af_per_um == pytest.approx(50 / (0.32 + 0.3), rel=0.02)

    assert 0.0 < data.c_ground_middle_af_per_um < data.c_ground_outer_af_per_um
    assert wires.end_effect_accepted(data.end_effect)


# TECH LEF

def test_kit_lef_routing_layers():
    grid, layers = wires.read_lef(wires.tech_lef_path("tt"))
    assert grid == 0.005
    assert list(layers) == ["li1", "met1", "met2", "met3", "met4", "met5"]
    assert (layers["li1"].direction, layers["li1"].pitch_um, layers["li1"].width_um) == ("VERTICAL", 0.46, 0.17)
    assert layers["met2"].min_spacing_um == 0.14


def test_pitch_across_routing_direction_and_plain_spacing():
    grid, layers = wires.read_lef(CASES / "three_layers.tlef", ["li1", "met1", "met2"])
    assert grid == 0.005
    assert layers["li1"].pitch_um == 0.46
    assert layers["met1"].pitch_um == 0.3
    assert layers["met1"].min_spacing_um == 0.16
    assert layers["met2"].min_spacing_um == 0.14


def test_missing_lef_layer_is_named():
    case = CASES / "three_layers.tlef"
    with pytest.raises(WireError, match=r"layer met3 .*three_layers\.tlef"):
        wires.read_lef(case)
    with pytest.raises(WireError, match="met3"):
        wires.wire_data("met3", lef=case)


def test_unreadable_lef_width_fails(tmp_path):
    text = (CASES / "three_layers.tlef").read_text()
    met1_width = "WIDTH 0.14 ;\n  SPACING 0.28"
    assert text.count(met1_width) == 1
    lef = tmp_path / "bad.tlef"
    lef.write_text(text.replace(met1_width, met1_width.replace("0.14", "wide")))
    with pytest.raises(WireError, match="WIDTH 'wide'"):
        wires.read_lef(lef, ["met1"])
    assert wires.read_lef(lef, ["met2"])[1]["met2"].width_um == 0.14


def test_routing_layers_leave_out_wells_and_cuts():
    assert wires.routing_layers(CASES / "three_layers.tlef") == ["li1", "met1", "met2"]
    assert wires.routing_layers(wires.tech_lef_path("tt")) == ["li1", "met1", "met2", "met3", "met4", "met5"]


@pytest.mark.parametrize("old, new, message", [
    ("END met1", "END metal1", "LAYER met1 has no END met1"),
    ("TYPE ROUTING ;\n  DIRECTION HORIZONTAL", "TYPE ROUTING\n  DIRECTION HORIZONTAL",
     "TYPE of layer met1 is not one word"),
    ("  TYPE CUT ;\n", "", "TYPE of layer via is missing"),
])
def test_garbled_lef_fails_to_list_its_routing_layers(tmp_path, old, new, message):
    text = (CASES / "three_layers.tlef").read_text()
    assert old in text
    lef = tmp_path / "bad.tlef"
    lef.write_text(text.replace(old, new, 1))
    with pytest.raises(WireError, match=message):
        wires.routing_layers(lef)


def test_missing_lef_fails_to_list_its_routing_layers(tmp_path):
    with pytest.raises(WireError, match="cannot read the tech LEF"):
        wires.routing_layers(tmp_path / "gone.tlef")


# ARGUMENTS

def test_unknown_layer_names_the_layers():
    with pytest.raises(WireError, match="li1, met1, met2, met3, met4, met5"):
        wires.wire_data("met6")


def test_unknown_corner():
    with pytest.raises(WireError, match="known corners: tt"):
        wires.wire_data("met2", corner="nokit")


def test_spacing_limits():
    grid, layers = wires.read_lef(wires.tech_lef_path("tt"), ["met2"])
    minimum = layers["met2"].min_spacing_um

    _, _, spacing = wires.geometry("met2", minimum)
    assert spacing == minimum
    with pytest.raises(WireError, match=f"minimum of {minimum:g} um"):
        wires.geometry("met2", minimum - grid)
    with pytest.raises(WireError, match=f"{grid:g} um manufacturing grid"):
        wires.geometry("met2", minimum + grid / 5)
    for value in (0.0, -0.32):
        with pytest.raises(WireError, match="must be above 0"):
            wires.geometry("met2", value)


def test_spacing_upper_limit():
    grid = 0.005
    assert wires.geometry("met2", wires.SIDE_HALO_UM - grid)[2] == 7.995
    for value in (wires.SIDE_HALO_UM, wires.SIDE_HALO_UM + grid, 1000.0, math.inf):
        with pytest.raises(WireError, match="must be below 8 um, the extract style's side halo"):
            wires.geometry("met2", value)
    with pytest.raises(WireError, match="spacing nan of layer met2 is not a number"):
        wires.geometry("met2", math.nan)


def test_extraction_just_inside_the_side_halo_couples(tmp_path):
    data = wires.wire_data("met2", 7.995, build=tmp_path)
    assert data.c_coupling_af_per_um == pytest.approx(50 / (7.995 + 0.3), rel=0.02)
    assert data.c_ground_middle_af_per_um < data.c_ground_outer_af_per_um


def test_extraction_at_the_side_halo_has_no_coupling(tmp_path):
    with pytest.raises(WireError, match="coupling cap between v and a0 is missing"):
        wires.extract_lines(tmp_path / "run", wires.tech_file_path(), "ngspice()", "met2", 0.14,
                            wires.SIDE_HALO_UM, (100.0,))


# CACHE

def test_second_call_runs_no_magic_and_tech_edit_reruns(met2, tmp_path, monkeypatch):
    build, first = met2
    runs = count_magic_runs(monkeypatch)
    tech = tmp_path / "sky130A.tech"
    shutil.copy(wires.tech_file_path(), tech)

    again = wires.wire_data("met2", build=build, tech=tech)
    assert runs == []
    assert again == first

    text = tech.read_text()
    assert text.count(MET2_SIDEWALL) == 1
    tech.write_text(text.replace(MET2_SIDEWALL, MET2_SIDEWALL.replace("50", "60")))
    edited = wires.wire_data("met2", build=build, tech=tech)
    assert runs
    assert edited.c_coupling_af_per_um == pytest.approx(60 / (0.32 + 0.3), rel=0.02)


def test_magic_missing_from_path_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(WireError, match="magic is not on PATH.*wires"):
        wires.wire_data("met2", build=tmp_path / "build")


def test_magic_failure_names_the_log(tmp_path):
    with pytest.raises(WireError, match=r"exited with 2, see .*magic\.log"):
        wires.extract_lines(tmp_path / "run", wires.tech_file_path(), "ngspice(nokit)", "met2", 0.14, 0.32, (100.0,))


# END EFFECT

def test_end_effect_limit():
    assert wires.end_effect(101.01, 201.01, 100.0) == pytest.approx(0.0101)
    assert not wires.end_effect_accepted(wires.end_effect(101.01, 201.01, 100.0))
    assert not wires.end_effect_accepted(0.01)
    assert not wires.end_effect_accepted(-0.0101)
    assert wires.end_effect_accepted(wires.end_effect(100.99, 200.99, 100.0))
    with pytest.raises(WireError, match="does not grow"):
        wires.end_effect(100.0, 100.0, 100.0)


@pytest.mark.parametrize("middle_end, coupling_end, worst", [(-2.0, 1.0, -0.02), (1.0, -2.0, -0.02), (0.5, 1.5, 0.015)])
def test_worst_end_effect_is_the_largest_either_way(middle_end, coupling_end, worst):
    # 100 aF/um over 100 um, so an end of 100 e aF is an end effect of e %
    short = {"ground_middle": 10000.0 + 100 * middle_end, "coupling": 10000.0 + 100 * coupling_end}
    long = {"ground_middle": 20000.0 + 100 * middle_end, "coupling": 20000.0 + 100 * coupling_end}
    assert wires.worst_end_effect(short, long, 100.0) == pytest.approx(worst)


def fake_totals(end_af):
    def totals(length):
        return {"length_um": f"{length:g}",
                "ground_af": {"a0": 40.0 * length + end_af, "v": 8.0 * length + end_af, "a1": 40.0 * length + end_af},
                "coupling_af": {"v a0": 80.0 * length, "v a1": 80.0 * length}}

    return lambda build, cache_root, tech, style, layer, width, spacing, lengths: [totals(length) for length in lengths]


def test_length_doubles_until_end_effect_passes(tmp_path, monkeypatch):
    # 12 aF of ends on 8 aF/um is 1.5 % at 100 um and 0.75 % at 200 um
    monkeypatch.setattr(wires, "cached_extraction", fake_totals(12.0))
    data = wires.wire_data("met2", build=tmp_path)
    assert data.length_um == 200.0
    assert data.end_effect == pytest.approx(12.0 / 1600.0)
    assert data.c_ground_middle_af_per_um == pytest.approx(8.0 + 12.0 / 200.0)


def test_end_effect_that_never_settles_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(wires, "cached_extraction", fake_totals(1e6))
    with pytest.raises(WireError, match="doublings"):
        wires.wire_data("met2", build=tmp_path)


# EXT FILE

def ext_case(tmp_path, old=None, new=""):
    text = (CASES / "met2_100um.ext").read_text()
    if old is not None:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / "lines0.ext"
    path.write_text(text)
    return path


def test_ext_totals(tmp_path):
    totals = wires.read_ext(ext_case(tmp_path), "ngspice()")
    assert totals == {"ground_af": {"a0": 4299.68, "v": 791.79, "a1": 4299.68},
                      "coupling_af": {"v a0": 8064.52, "v a1": 8064.52}}
    scaled = wires.read_ext(ext_case(tmp_path, "scale 1000 1 500000", "scale 1000 2 500000"), "ngspice()")
    assert scaled["ground_af"]["v"] == pytest.approx(2 * 791.79)
    assert scaled["coupling_af"]["v a0"] == pytest.approx(2 * 8064.52)


@pytest.mark.parametrize("old, new, message", [
    ('node "a1"', 'node "b1"', "unexpected node"),
    ('cap "v" "a0" 8064.52', 'cap "v" "a0"', "unparsed cap line"),
    ('cap "v" "a0" 8064.52', 'cap "v" "a0" 8064.52 aF', "unparsed cap line"),
    ('cap "v" "a0" 8064.52\n', '', "between v and a0 is missing"),
    ('cap "v" "a1" 8064.52', 'cap "v" "a1" 7064.52', "coupling caps differ"),
    ('style ngspice()', 'style ngspice(si)', "expected ngspice()"),
    ('timestamp 0', 'fet nfet 0 0 0 0', "unexpected line"),
])
def test_garbled_ext_fails(tmp_path, old, new, message):
    with pytest.raises(WireError, match=message):
        wires.read_ext(ext_case(tmp_path, old, new), "ngspice()")


def test_missing_node_fails(tmp_path):
    text = (CASES / "met2_100um.ext").read_text()
    line = next(line for line in text.splitlines(keepends=True) if line.startswith('node "a1"'))
    with pytest.raises(WireError, match="node a1 is missing"):
        wires.read_ext(ext_case(tmp_path, line), "ngspice()")


def test_missing_ext_fails(tmp_path):
    with pytest.raises(WireError, match="no .ext file"):
        wires.read_ext(tmp_path / "lines0.ext", "ngspice()")


# SHEET RESISTANCE

EXCERPT = """tech
 format 35
 excerpt
end

#-----------------
extract
 style ngspice variants (),(orig),(hi)
 cscale 1

variants (),(orig)
 resist (allli)/locali   12800
 resist (allm2)/metal2 \\
        125
variants (hi)
 resist (allm2)/metal2   145
variants *
 resist blocktypes   None
end
"""


def write_excerpt(tmp_path, text=EXCERPT):
    path = tmp_path / "excerpt.tech"
    path.write_text(text)
    return path


def test_sheet_resistance_variant_blocks(tmp_path):
    path = write_excerpt(tmp_path)
    assert wires.sheet_resistance(path, "ngspice()", "met2") == 0.125
    assert wires.sheet_resistance(path, "ngspice(orig)", "li1") == 12.8
    assert wires.sheet_resistance(path, "ngspice(hi)", "met2") == 0.145


def test_sheet_resistance_missing_or_doubled_line_fails(tmp_path):
    path = write_excerpt(tmp_path)
    with pytest.raises(WireError, match=r"no resist line for allm3/metal3 \(met3\)"):
        wires.sheet_resistance(path, "ngspice()", "met3")
    with pytest.raises(WireError, match="no resist line"):
        wires.sheet_resistance(path, "ngspice(hi)", "li1")
    with pytest.raises(WireError, match="no variant"):
        wires.sheet_resistance(path, "ngspice(lo)", "met2")

    doubled = write_excerpt(tmp_path, EXCERPT.replace(" resist blocktypes", " resist (allm2)/metal2 130\n resist blocktypes"))
    with pytest.raises(WireError, match="2 resist lines"):
        wires.sheet_resistance(doubled, "ngspice()", "met2")
    with pytest.raises(WireError, match="2 resist lines"):
        wires.sheet_resistance(doubled, "ngspice(hi)", "met2")


def test_sheet_resistance_unreadable_value_fails(tmp_path):
    path = write_excerpt(tmp_path, EXCERPT.replace("145", "lots"))
    with pytest.raises(WireError, match="'lots' is not a number"):
        wires.sheet_resistance(path, "ngspice(hi)", "met2")


def test_kit_sheet_resistance():
    assert wires.sheet_resistance(wires.tech_file_path(), "ngspice()", "met2") == 0.125
