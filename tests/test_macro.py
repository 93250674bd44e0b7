import re
import shutil
from pathlib import Path

import pytest

from ivex import macro
from ivex.xtalk import wires

ROOT = Path(__file__).resolve().parents[1]


def copy_macro(tmp_path):
    for name in ("macro.yaml", "ivex_drv4.sp"):
        shutil.copy(ROOT / "macro" / name, tmp_path / name)
    return tmp_path / "macro.yaml"


def test_ports_and_output_devices():
    design = macro.load(ROOT / "macro" / "macro.yaml")
    assert list(design.ports) == ["out0", "out1", "out2", "out3"]
    assert design.port("out2").input == "in2"

    devices = design.output_devices("out2")
    assert sorted(d.model for d in devices) == ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"]
    assert [d.nf for d in devices if "pfet" in d.model] == [2]
    assert sum(d.w for d in devices if "pfet" in d.model) == pytest.approx(8.0)
    assert {d.l for d in design.output_devices("out1") if "pfet" in d.model} == {0.35}
    thick = design.output_devices("out3")
    assert sum(d.w for d in thick if "nfet" in d.model) == pytest.approx(16.0)
    assert {d.l for d in thick} == {0.5}


def test_subckt_text_holds_only_its_port():
    design = macro.load(ROOT / "macro" / "macro.yaml")
    text = design.subckt_text("ivex_port1")
    assert text.startswith(".subckt ivex_port1")
    assert "ivex_port0" not in text and "_hvt" not in text


def test_unknown_key_fails(tmp_path):
    path = copy_macro(tmp_path)
    path.write_text(path.read_text() + "colour: blue\n")
    with pytest.raises(macro.MacroError, match="unknown key 'colour'"):
        macro.load(path)


def test_port_without_output_in_netlist_fails(tmp_path):
    path = copy_macro(tmp_path)
    path.write_text(path.read_text().replace("out3: {", "out9: {"))
    with pytest.raises(macro.MacroError, match="no output out9"):
        macro.load(path)


def test_size_without_model_bin_names_device(tmp_path):
    path = copy_macro(tmp_path)
    netlist = tmp_path / "ivex_drv4.sp"
    netlist.write_text(netlist.read_text().replace(
        "XN1 mid in VGND VGND sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15",
        "XN1 mid in VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.3 l=0.15"))
    with pytest.raises(macro.MacroError, match=r"XN1 \(sky130_fd_pr__nfet_01v8_lvt, w=0.3 l=0.15\) has no model bin"):
        macro.load(path)


def test_smallest_bin_width_passes_and_just_below_fails():
    device = macro.Device("XA", "sky130_fd_pr__nfet_01v8_lvt", "d", "g", "s", "b", w=0.42, l=0.15)
    macro.check_bins(device, "test")
    with pytest.raises(macro.MacroError, match="no model bin"):
        macro.check_bins(macro.Device("XB", device.model, "d", "g", "s", "b", w=0.41, l=0.15), "test")


def test_pfet_lvt_needs_long_channel():
    with pytest.raises(macro.MacroError, match="no model bin"):
        macro.check_bins(macro.Device("XC", "sky130_fd_pr__pfet_01v8_lvt", "d", "g", "s", "b", w=4, l=0.15), "t")


def test_missing_netlist_fails(tmp_path):
    path = copy_macro(tmp_path)
    (tmp_path / "ivex_drv4.sp").unlink()
    with pytest.raises(macro.MacroError, match="ivex_drv4.sp: cannot read"):
        macro.load(path)


@pytest.mark.parametrize("old, new, message", [
    ("w=4 l=0.5", "w=4x l=0.5", r"ivex_drv4.sp:\d+: size '4x' does not parse"),
    (" ad=1.16 as=1.16 pd=8.58 ps=8.58", " pd=8.58", r"ivex_drv4.sp:\d+: device XN2 has no ad, as, ps"),
])
def test_bad_device_line_names_line(tmp_path, old, new, message):
    path = copy_macro(tmp_path)
    netlist = tmp_path / "ivex_drv4.sp"
    netlist.write_text(netlist.read_text().replace(old, new, 1))
    with pytest.raises(macro.MacroError, match=message):
        macro.load(path)


def test_diffusion_geometry_is_read():
    design = macro.load(ROOT / "macro" / "macro.yaml")
    device = [d for d in design.output_devices("out3") if d.name == "XN2"][0]
    # four fingers of 4 um: two drains and three sources, 0.29 um deep
    assert device.nf == 4
    assert (device.ad, device.as_, device.pd, device.ps) == (2.32, 3.48, 17.16, 25.74)


def test_every_device_has_the_symbol_geometry():
    # the kit's schematic symbols: int((nf + 1) / 2) drains and int((nf + 2) / 2) sources of W / nf by 0.29 um
    design = macro.load(ROOT / "macro" / "macro.yaml")
    for subckt in design.subckts.values():
        for device in subckt.devices:
            finger = device.w / device.nf
            drains, sources = (device.nf + 1) // 2, (device.nf + 2) // 2
            expected = (drains * finger * 0.29, sources * finger * 0.29,
                        2 * drains * (finger + 0.29), 2 * sources * (finger + 0.29))
            assert (device.ad, device.as_, device.pd, device.ps) == pytest.approx(expected, abs=5e-4), device.name


# INCLUDED NETLISTS

def test_netlist_of_one_include_reads_like_the_file(tmp_path):
    path = copy_macro(tmp_path)
    shutil.copy(tmp_path / "ivex_drv4.sp", tmp_path / "copy.sp")
    cells = tmp_path / "cells.spice"
    cells.write_text('* cells of the bench\n.include "copy.sp"')
    own = macro.load(path)
    included = macro.load(path, netlist=cells)
    assert included.netlist_path == cells.resolve()
    assert {name: subckt.text for name, subckt in included.subckts.items()} == \
        {name: subckt.text for name, subckt in own.subckts.items()}
    assert list(included.ports) == list(own.ports)


def test_include_loop_fails(tmp_path):
    (tmp_path / "a.sp").write_text(".include b.sp\n")
    (tmp_path / "b.sp").write_text(".include 'a.sp'\n")
    with pytest.raises(macro.MacroError, match=r"a.sp: include loop"):
        macro.parse_netlist(tmp_path / "a.sp")


def test_subckt_in_two_includes_fails(tmp_path):
    cell = ".subckt half a y\nXA a y ivex_leaf\n.ends half\n"
    (tmp_path / "one.sp").write_text(cell)
    (tmp_path / "two.sp").write_text(cell)
    (tmp_path / "cells.sp").write_text('.include "one.sp"\n.include "two.sp"\n')
    with pytest.raises(macro.MacroError, match=r"cells.sp:2: subcircuit half is defined twice"):
        macro.parse_netlist(tmp_path / "cells.sp")


def test_missing_include_fails(tmp_path):
    path = copy_macro(tmp_path)
    cells = tmp_path / "cells.spice"
    cells.write_text('.include "gone.sp"\n')
    with pytest.raises(macro.MacroError, match=r"gone.sp: cannot read the netlist"):
        macro.load(path, netlist=cells)


# MACRO DESCRIPTION

def test_file_that_is_not_yaml_names_its_line(tmp_path):
    path = copy_macro(tmp_path)
    path.write_text(path.read_text().replace("ports:", "ports: : :"))
    with pytest.raises(macro.MacroError) as error:
        macro.load(path)
    assert str(error.value) == f"{path}:6: not valid YAML: mapping values are not allowed here"


@pytest.mark.parametrize("old, new, message", [
    ("corner: tt\n", "corner: tt\ncorner: ss\n", ":6: not valid YAML: key 'corner' repeats line 5"),
    ("  points: 7\n", "  points: 7\n  points: 9\n", ":13: not valid YAML: key 'points' repeats line 12"),
    ("input: in0}", "input: in0, subckt: ivex_port1}", ":7: not valid YAML: key 'subckt' repeats line 7"),
])
def test_repeated_key_fails(tmp_path, old, new, message):
    path = copy_macro(tmp_path)
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(macro.MacroError, match=re.escape(f"{path}{message}")):
        macro.load(path)


@pytest.mark.parametrize("value, message", [
    ("5e-4", "loads.smallest_pf '5e-4' is text to YAML, not a number"),
    ("0", "loads.smallest_pf must be a number of pF from 0.0005 to 5, got 0"),
    ("0.000499", "got 0.000499"),
    ("5.001", "got 5.001"),
    ("500", "got 500"),
    ("-0.0005", "got -0.0005"),
    (".nan", "got nan"),
    (".inf", "got inf"),
    ("true", "got True"),
])
def test_smallest_load_outside_the_coarse_loads_fails(tmp_path, value, message):
    path = copy_macro(tmp_path)
    path.write_text(path.read_text().replace("smallest_pf: 0.0005", f"smallest_pf: {value}"))
    with pytest.raises(macro.MacroError, match=re.escape(f"{path}: {message}" if "must" in message else message)):
        macro.load(path)


@pytest.mark.parametrize("value, load", [("5.0e-4", 0.0005), ("0.0005", 0.0005), ("5.0", 5.0)])
def test_smallest_load_within_the_coarse_loads_reads(tmp_path, value, load):
    path = copy_macro(tmp_path)
    path.write_text(path.read_text().replace("smallest_pf: 0.0005", f"smallest_pf: {value}"))
    assert macro.load(path).smallest_load_pf == load


@pytest.mark.parametrize("value, good", [("2", True), ("15", True), ("1", False), ("16", False), ("true", False),
                                         ("2.0", False), ("seven", False)])
def test_load_points_from_two_to_the_index_limit(tmp_path, value, good):
    path = copy_macro(tmp_path)
    path.write_text(path.read_text().replace("points: 7", f"points: {value}"))
    if good:
        assert macro.load(path).load_points == int(value)
    else:
        shown = {"true": "True", "seven": "'seven'"}.get(value, value)
        with pytest.raises(macro.MacroError, match=re.escape(f"loads.points must be an integer from 2 to 15, "
                                                             f"got {shown}")):
            macro.load(path)


@pytest.mark.parametrize("value", ["nokit", "TT", "[tt]"])
def test_unknown_corner_names_the_file_and_the_key(tmp_path, value):
    path = copy_macro(tmp_path)
    path.write_text(path.read_text().replace("corner: tt", f"corner: {value}"))
    message = f"{path}: corner must be a name" if value == "[tt]" else \
        f"{path}: corner {value!r} is not a known corner (known corners: tt)"
    with pytest.raises(macro.MacroError, match=re.escape(message)):
        macro.load(path)


@pytest.mark.parametrize("old, new, message", [
    ("supply: VPWR", "supply: [VPWR]", "supply must be a name, got ['VPWR']"),
    ("{subckt: ivex_port2,", "{subckt: {name: ivex_port2},", "ports.out2: subckt must be a name"),
])
def test_name_that_is_not_text_fails(tmp_path, old, new, message):
    path = copy_macro(tmp_path)
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(macro.MacroError, match=re.escape(message)):
        macro.load(path)


# CROSSTALK SETS

def test_crosstalk_sets_are_read():
    sets = macro.load(ROOT / "macro" / "macro.yaml").crosstalk
    assert sets.layer == "met2"
    assert not set(sets.fit.lengths_um) & set(sets.check.lengths_um)
    assert sets.check.lengths_um == (200.0, 1000.0, 4000.0)
    assert sets.check.slews_ns == (0.1, 0.5)


@pytest.mark.parametrize("old, new, message", [
    ("lengths_um: [100, 500, 2000, 6000]", "lengths_um: [100, 500, 1000, 6000]", "length 1000 um is in both"),
    ("slews_ns: [0.05, 1.0]", "slews_ns: [0.05, 0.5]", "input slew 0.5 ns is in both"),
    ("lengths_um: [200, 1000, 4000]", "lengths_um: [200, 1000, 200]", "listed twice"),
    ("lengths_um: [200, 1000, 4000]", "lengths_um: [200, 1000, -4000]", "must be a positive number"),
    ("slews_ns: [0.1, 0.5]", "slews_ns: [0.1, 5e-1]", "text to YAML"),
    ("slews_ns: [0.1, 0.5]", "slews_ns: []", "list of numbers"),
    ("  layer: met2\n", "", "missing key 'layer'"),
    ("  check:", "  judge:", "unknown key 'judge'"),
    ("lengths_um: [200, 1000, 4000]", "lengths_um: [0.999, 1000, 4000]",
     r"crosstalk.check.lengths_um: length 0.999 um on met2; it must be from 1 to 6000 um"),
    ("lengths_um: [100, 500, 2000, 6000]", "lengths_um: [100, 500, 2000, 6000.5]",
     r"crosstalk.fit.lengths_um: length 6000.5 um on met2; it must be from 1 to 6000 um"),
    ("layer: met2", "layer: li1", r"crosstalk.fit.lengths_um: length 2000 um on li1; it must be from 1 to 1000 um"),
])
def test_bad_crosstalk_sets_fail(tmp_path, old, new, message):
    path = copy_macro(tmp_path)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(macro.MacroError, match=message):
        macro.load(path)


@pytest.mark.parametrize("layer", ["met9", "nwell", "mcon", "metal2", "[met2]"])
def test_crosstalk_layer_not_routed_in_the_tech_lef_fails(tmp_path, layer):
    path = copy_macro(tmp_path)
    path.write_text(path.read_text().replace("layer: met2", f"layer: {layer}"))
    if layer == "[met2]":
        message = f"{path}: crosstalk: layer must be a name"
    else:
        message = (f"{path}: crosstalk.layer {layer!r} is not a routing layer of the kit's tech LEF "
                   f"{wires.tech_lef_path('tt')} (layers: li1, met1, met2, met3, met4, met5)")
    with pytest.raises(macro.MacroError, match=re.escape(message)):
        macro.load(path)


@pytest.mark.parametrize("old, new", [("lengths_um: [200, 1000, 4000]", "lengths_um: [1.0, 1000, 4000]"),
                                      ("lengths_um: [100, 500, 2000, 6000]", "lengths_um: [100, 500, 2000, 6000.0]"),
                                      ("layer: met2", "layer: met5")])
def test_crosstalk_lengths_at_their_limits_pass(tmp_path, old, new):
    path = copy_macro(tmp_path)
    path.write_text(path.read_text().replace(old, new))
    assert macro.load(path).crosstalk.layer in ("met2", "met5")


def test_sets_just_apart_pass(tmp_path):
    path = copy_macro(tmp_path)
    path.write_text(path.read_text().replace("lengths_um: [100, 500, 2000, 6000]", "lengths_um: [100, 500, 999, 6000]"))
    assert 999.0 in macro.load(path).crosstalk.fit.lengths_um


# CROSSTALK SAMPLE

def with_sample(tmp_path, sample):
    """A copy of the macro whose crosstalk.sample is replaced by the given YAML lines, or dropped for None."""
    path = copy_macro(tmp_path)
    head, found, _ = path.read_text().partition("  sample:\n")
    assert found
    path.write_text(head + ("" if sample is None else f"  sample: {sample}\n"))
    return path


def test_crosstalk_sample_is_read():
    sample = macro.load(ROOT / "macro" / "macro.yaml").crosstalk.sample
    assert sample == (("out0", "out1"), ("out2", "out1"), ("out3", "out1"), ("out0", "out3"), ("out1", "out3"),
                      ("out2", "out3"), ("out2", "out0"), ("out0", "out2"))


@pytest.mark.parametrize("sample, message", [
    (None, "crosstalk: missing key 'sample'"),
    ("[]", "crosstalk.sample must be a list of [victim, aggressor] pairs"),
    ("out0", "crosstalk.sample must be a list of [victim, aggressor] pairs"),
    ("[[out0, out1], [out2]]", "crosstalk.sample[1] is ['out2']; it must be [victim, aggressor], two different ports"),
    ("[[out1, out1]]", "crosstalk.sample[0] is ['out1', 'out1']; it must be [victim, aggressor]"),
    ("[[out0, out1], [out2, out3], [out0, out1]]", "crosstalk.sample[2] ['out0', 'out1'] is listed twice"),
    ("[[out0, out1], [out9, out2]]", "crosstalk.sample[1] names 'out9', which is not a port (out0, out1, out2, out3)"),
])
def test_bad_crosstalk_sample_fails(tmp_path, sample, message):
    path = with_sample(tmp_path, sample)
    with pytest.raises(macro.MacroError, match=re.escape(f"{path}: {message}")):
        macro.load(path)


def test_crosstalk_sample_of_one_pair_reads(tmp_path):
    path = with_sample(tmp_path, "[[out3, out0]]")
    assert macro.load(path).crosstalk.sample == (("out3", "out0"),)
