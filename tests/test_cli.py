import json
from pathlib import Path

import pytest
from macro_copy import copy_macro, narrow_port2_pfet

from ivex import bench, cli, ecsm, kit, liberty, macro, sweep

ROOT = Path(__file__).resolve().parents[1]


def test_unknown_corner_fails_with_its_name(tmp_path, capsys):
    status = cli.main(["sweep", str(ROOT / "macro" / "macro.yaml"), "--corner", "nokit", "--build", str(tmp_path)])
    assert status == 1
    error = capsys.readouterr().err
    assert "nokit" in error and "tt" in error
    assert not (tmp_path / "run").exists()


def test_emit_without_sweep_fails(tmp_path, capsys):
    status = cli.main(["emit", "--liberty", "--macro", str(ROOT / "macro" / "macro.yaml"), "--build", str(tmp_path)])
    assert status == 1
    assert "no sweep result" in capsys.readouterr().err


def test_pending_list_reads(capsys):
    assert cli.main(["pending", str(ROOT / "signoff" / "pending")]) == 0
    assert "0 accuracy gates" in capsys.readouterr().out


# BAD INPUT

@pytest.mark.parametrize("jobs", ["-1", "0"])
def test_jobs_below_one_fail_in_one_line(tmp_path, capsys, jobs):
    status = cli.main(["sweep", str(ROOT / "macro" / "macro.yaml"), "--jobs", jobs, "--build", str(tmp_path)])
    assert status == 1
    error = capsys.readouterr().err.strip().splitlines()
    assert error == [f"ivex sweep: --jobs must be a whole number of workers of at least 1, got {jobs}"]
    assert not (tmp_path / "run").exists()


def one_line(capsys):
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1, error
    return error[0]


@pytest.mark.parametrize("jobs", ["-1", "0"])
def test_device_jobs_below_one_fail_in_one_line(tmp_path, capsys, jobs):
    status = cli.main(["device", "out0", "--jobs", jobs, "--macro", str(ROOT / "macro" / "macro.yaml"),
                       "--build", str(tmp_path)])
    assert status == 1
    assert one_line(capsys) == f"ivex device: --jobs must be a whole number of workers of at least 1, got {jobs}"
    assert not (tmp_path / "run").exists()


def test_device_jobs_zero_fails_with_everything_cached(tmp_path, capsys):
    words = ["device", "out0", "--macro", str(ROOT / "macro" / "macro.yaml"), "--build", str(tmp_path)]
    assert cli.main(words) == 0
    capsys.readouterr()
    assert cli.main(words + ["--jobs", "0"]) == 1
    assert "--jobs must be a whole number of workers of at least 1, got 0" in one_line(capsys)


def sweep_of(tmp_path, edit):
    yaml_path = copy_macro(tmp_path / "macro")
    yaml_path.write_text(edit(yaml_path.read_text()))
    return cli.main(["sweep", str(yaml_path), "--build", str(tmp_path / "build")]), yaml_path


def test_macro_that_is_not_yaml_fails_in_one_line(tmp_path, capsys):
    status, yaml_path = sweep_of(tmp_path, lambda text: text.replace("out1: {subckt", "out1: [subckt"))
    assert status == 1
    assert one_line(capsys) == (f"ivex sweep: {yaml_path}:8: not valid YAML: expected ',' or ']', but got '}}' "
                                "(while parsing a flow sequence at line 8)")
    assert not (tmp_path / "build").exists()


def test_repeated_macro_key_fails_in_one_line(tmp_path, capsys):
    status, yaml_path = sweep_of(tmp_path, lambda text: text.replace("out1: {subckt", "out0: {subckt"))
    assert status == 1
    assert one_line(capsys) == f"ivex sweep: {yaml_path}:8: not valid YAML: key 'out0' repeats line 7"


def test_smallest_load_in_exponent_form_fails_in_one_line(tmp_path, capsys):
    status, _ = sweep_of(tmp_path, lambda text: text.replace("smallest_pf: 0.0005", "smallest_pf: 5e-4"))
    assert status == 1
    assert "loads.smallest_pf '5e-4' is text to YAML, not a number" in one_line(capsys)


@pytest.mark.parametrize("old, new, message", [
    ("smallest_pf: 0.0005", "smallest_pf: 500", "loads.smallest_pf must be a number of pF from 0.0005 to 5, got 500"),
    ("layer: met2", "layer: met9", "crosstalk.layer 'met9' is not a routing layer of the kit's tech LEF"),
    ("corner: tt", "corner: nokit", "corner 'nokit' is not a known corner (known corners: tt)"),
])
def test_macro_value_out_of_range_fails_in_one_line_naming_the_file_and_key(tmp_path, capsys, old, new, message):
    status, yaml_path = sweep_of(tmp_path, lambda text: text.replace(old, new))
    assert status == 1
    line = one_line(capsys)
    assert line.startswith(f"ivex sweep: {yaml_path}: ") and message in line
    assert not (tmp_path / "build").exists()


def test_pending_without_its_file_fails_with_the_prefix(tmp_path, capsys):
    assert cli.main(["pending", str(tmp_path / "nosuchfile")]) == 2
    assert one_line(capsys) == f"ivex pending: {tmp_path / 'nosuchfile'}: no such file"


def test_nf_zero_fails_in_one_line(tmp_path, capsys):
    yaml_path = copy_macro(tmp_path / "macro")
    netlist = tmp_path / "macro" / "ivex_drv4.sp"
    netlist.write_text(netlist.read_text().replace("w=4 l=0.5 nf=1", "w=4 l=0.5 nf=0", 1))
    status = cli.main(["sweep", str(yaml_path), "--build", str(tmp_path / "build")])
    assert status == 1
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and "has nf=0; nf must be a whole number of at least 1" in error[0]


# STALE SWEEP

def fake_sweep(folder, yaml_path, run=None):
    design = macro.load(yaml_path)
    result = {"macro": design.name, "inputs": sweep.current_digests(design, "tt", folder / "header")}
    if run is not None:
        result["run"] = run
    path = folder / "build" / "sweep" / "tt" / f"{design.name}.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(result))
    return result


def test_unchanged_inputs_pass(tmp_path):
    yaml_path = copy_macro(tmp_path / "macro")
    result = fake_sweep(tmp_path, yaml_path)
    liberty.check_inputs(result, macro.load(yaml_path), "tt", tmp_path / "build")


def test_emit_after_one_port_edit_names_the_netlist(tmp_path, capsys):
    yaml_path = copy_macro(tmp_path / "macro")
    fake_sweep(tmp_path, yaml_path)
    netlist = tmp_path / "macro" / "ivex_drv4.sp"
    narrow_port2_pfet(netlist)

    status = cli.main(["emit", "--liberty", "--macro", str(yaml_path), "--build", str(tmp_path / "build")])
    assert status == 1
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1
    assert f"{netlist.resolve()} changed since the sweep" in error[0]
    assert not (tmp_path / "build" / "lib").exists()


def test_macro_description_and_header_changes_are_named(tmp_path):
    yaml_path = copy_macro(tmp_path / "macro")
    result = fake_sweep(tmp_path, yaml_path)
    result["inputs"]["the model header of the corner"] = "0" * 64
    yaml_path.write_text(yaml_path.read_text() + "# another comment\n")
    with pytest.raises(liberty.LibertyError) as error:
        liberty.check_inputs(result, macro.load(yaml_path), "tt", tmp_path / "build")
    message = str(error.value)
    assert str(yaml_path.resolve()) in message and "the model header of the corner" in message
    assert "ivex_drv4.sp" not in message


def test_copy_of_the_project_elsewhere_keeps_its_sweep(tmp_path):
    yaml_path = copy_macro(tmp_path / "macro")
    result = fake_sweep(tmp_path, yaml_path)
    moved = copy_macro(tmp_path / "elsewhere")
    liberty.check_inputs(result, macro.load(moved), "tt", tmp_path / "build")


def test_kit_liberty_header_change_is_named(tmp_path):
    yaml_path = copy_macro(tmp_path / "macro")
    result = fake_sweep(tmp_path, yaml_path)
    name = "the kit's Liberty header (thresholds, units, slew index)"
    assert name in result["inputs"]
    result["inputs"][name] = "0" * 64
    with pytest.raises(liberty.LibertyError, match=r"the kit's Liberty header .* changed since the sweep"):
        liberty.check_inputs(result, macro.load(yaml_path), "tt", tmp_path / "build")


def test_sweep_without_its_inputs_is_refused(tmp_path):
    yaml_path = copy_macro(tmp_path / "macro")
    with pytest.raises(liberty.LibertyError, match="does not record its inputs"):
        liberty.check_inputs({"macro": "ivex_drv4"}, macro.load(yaml_path), "tt", tmp_path / "build")


def test_another_ngspice_is_named(tmp_path):
    yaml_path = copy_macro(tmp_path / "macro")
    result = fake_sweep(tmp_path, yaml_path)
    result["inputs"]["the ngspice version"] = "ngspice-44"
    with pytest.raises(liberty.LibertyError, match="the ngspice version changed since the sweep"):
        liberty.check_inputs(result, macro.load(yaml_path), "tt", tmp_path / "build")


# ECSM WAVEFORMS

BENCH_CASES = ROOT / "tests" / "cases" / "bench"
MACRO = ROOT / "macro" / "macro.yaml"
RUN = "5e0c1a7d2b94"
OLDER_RUN = "c41f09e8a3d6"


def first_line(run):
    return (f"/* Written by ivex emit from ivex_drv4.sp and macro.yaml with the kit's sky130_fd_sc_hd tt_025C_1v80 "
            f"header; ngspice-45; run {run}. */")


def ecsm_build(tmp_path, yaml_path=MACRO, sweep_run=RUN, first=None, case="ivex_drv4.lib"):
    """A sweep record of the current inputs and a bench case Liberty under the first comment that emit writes."""
    fake_sweep(tmp_path, yaml_path, run=sweep_run)
    path = tmp_path / "build" / "lib" / "tt" / "ivex_drv4__tt_025C_1v80.lib"
    path.parent.mkdir(parents=True)
    head = first_line(RUN) if first is None else first
    path.write_text(head + "\n" + (BENCH_CASES / case).read_text())
    return tmp_path / "build"


def run_ecsm(build, *words, yaml_path=MACRO):
    return cli.main(["ecsm", *words, "--macro", str(yaml_path), "--build", str(build)])


def test_ecsm_without_liberty_names_emit(tmp_path, capsys):
    assert run_ecsm(tmp_path / "build", "out0") == 1
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and "no Liberty; run 'ivex emit --liberty --corner tt' first" in error[0]


def test_ecsm_grid(tmp_path, capsys):
    assert run_ecsm(ecsm_build(tmp_path), "out0", "--grid") == 0
    rows = [line.split() for line in capsys.readouterr().out.splitlines()[2:]]
    assert rows == [["1", "0.01", "0.002"], ["2", "0.05", "0.01"], ["3", "0.2"]]


def test_ecsm_at_a_grid_point(tmp_path, capsys):
    assert run_ecsm(ecsm_build(tmp_path), "out0", "--slew", "2", "--load", "1", "--edge", "rise") == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("out0 rise at slew 0.05 ns, load 0.002 pF (tt)")
    rows = [[float(word) for word in line.split()] for line in lines[2:]]
    assert [row[0] for row in rows] == list(ecsm.FRACTIONS)
    assert [row[2] for row in rows] == pytest.approx([3 + 0.0625 * k for k in range(13)])


@pytest.mark.parametrize("words, message", [
    (["--slew", "0.5", "--load", "1"], "the slew grid has 3 points, 1 to 3"),
    (["--slew", "4", "--load", "1"], "slew position 4 is outside the grid; the slew grid has 3 points"),
    (["--slew", "1", "--load", "3"], "load position 3 is outside the grid; the load grid has 2 points"),
    (["--slew", "1", "--load", "20ff"], "load 20ff lies outside the grid"),
    (["--slew", "1ns", "--load", "1"], "slew 1ns lies outside the grid"),
])
def test_ecsm_value_off_the_grid(tmp_path, capsys, words, message):
    assert run_ecsm(ecsm_build(tmp_path), "out0", *words) == 1
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and message in error[0]


def test_ecsm_unknown_port_lists_ports(tmp_path, capsys):
    assert run_ecsm(ecsm_build(tmp_path), "out7", "--grid") == 1
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and error[0].endswith("no waveforms for out7; ports are out0, out1")


def test_ecsm_superscript_digit_fails_in_one_line(tmp_path, capsys):
    assert run_ecsm(ecsm_build(tmp_path), "out0", "--slew", "2²", "--load", "1") == 1
    assert "the slew grid has 3 points" in capsys.readouterr().err


# STALE WAVEFORMS

def test_ecsm_after_one_port_edit_names_the_netlist(tmp_path, capsys):
    yaml_path = copy_macro(tmp_path / "macro")
    build = ecsm_build(tmp_path, yaml_path)
    assert run_ecsm(build, "out1", "--slew", "3", "--load", "2", yaml_path=yaml_path) == 0
    capsys.readouterr()

    # an edit of one port refuses the waveforms of every port, and the case Liberty holds out0 and out1 only
    netlist = tmp_path / "macro" / "ivex_drv4.sp"
    narrow_port2_pfet(netlist)
    assert run_ecsm(build, "out1", "--slew", "3", "--load", "2", yaml_path=yaml_path) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    error = captured.err.strip().splitlines()
    assert len(error) == 1
    assert f"{netlist.resolve()} changed since the sweep; run 'ivex sweep' again" in error[0]


@pytest.mark.parametrize("written, recorded", [(OLDER_RUN, RUN), (RUN, OLDER_RUN)])
def test_ecsm_liberty_from_another_run_names_both(tmp_path, capsys, written, recorded):
    build = ecsm_build(tmp_path, sweep_run=recorded, first=first_line(written))
    assert run_ecsm(build, "out0", "--grid") == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    error = captured.err.strip().splitlines()
    assert len(error) == 1
    assert f"written from sweep run {written}, but " in error[0] and f"now records run {recorded};" in error[0]
    assert "run 'ivex emit --liberty --corner tt' again" in error[0]


@pytest.mark.parametrize("first", [
    "library (ivex_drv4__tt_025C_1v80) {",
    "/* Written by ivex emit from ivex_drv4.sp and macro.yaml; ngspice-45. */",
    first_line(RUN)[:-4],
    first_line("5e0c1a7d2b9?"),
    first_line(""),
    "/* Written by ivex emit fr\x00\x01 run 5e0c1a7d2b94 */",
])
def test_ecsm_liberty_without_a_readable_run_fails(tmp_path, capsys, first):
    assert run_ecsm(ecsm_build(tmp_path, first=first), "out0", "--grid") == 1
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and "the first line does not name the sweep run" in error[0]


@pytest.mark.parametrize("run", [None, ""])
def test_ecsm_sweep_without_a_run_fails(tmp_path, capsys, run):
    assert run_ecsm(ecsm_build(tmp_path, sweep_run=run), "out0", "--grid") == 1
    assert "the sweep records no run; run 'ivex sweep' again" in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [(None, "no sweep result"), ("{\"run\": ", "unreadable sweep result"),
                                           ("[]", "unreadable sweep result")])
def test_ecsm_missing_or_garbled_sweep_fails(tmp_path, capsys, text, message):
    build = ecsm_build(tmp_path)
    record = build / "sweep" / "tt" / "ivex_drv4.json"
    if text is None:
        record.unlink()
    else:
        record.write_text(text)
    assert run_ecsm(build, "out0", "--grid") == 1
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and message in error[0]


def test_emitted_first_line_names_its_run(tmp_path):
    design = macro.load(MACRO)
    corner = kit.corner("tt")
    result = {"macro": design.name, "liberty_corner": corner.liberty_corner, "ngspice": "ngspice-45", "run": RUN,
              "vdd": corner.vdd, "ports": {}}
    path = tmp_path / "ivex_drv4.lib"
    path.write_text(liberty.render(result, kit.read_kit_liberty(corner), design))
    assert liberty.written_run(path) == RUN


@pytest.mark.parametrize("text, same", [("120ps", "0.12ns"), ("120PS", "0.12ns"), ("0.12Ns", "120ps")])
def test_grid_value_slew_units(text, same):
    index = [0.01, 0.05, 0.2]
    assert ecsm.grid_value(text, "slew", index) == pytest.approx(ecsm.grid_value(same, "slew", index))
    assert ecsm.grid_value(text, "slew", index) == pytest.approx(0.12)


@pytest.mark.parametrize("text, same", [("35ff", "0.035pf"), ("35FF", "0.035pF"), ("35fF", "0.035PF")])
def test_grid_value_load_units(text, same):
    index = [0.002, 0.01, 0.05]
    assert ecsm.grid_value(text, "load", index) == pytest.approx(ecsm.grid_value(same, "load", index))
    assert ecsm.grid_value(text, "load", index) == pytest.approx(0.035)


@pytest.mark.parametrize("text", ["3x", "ns", "3 ns ps", "0.1pf"])
def test_grid_value_garbled(text):
    with pytest.raises(ecsm.EcsmError, match="neither a grid position nor a value in ns or ps"):
        ecsm.grid_value(text, "slew", [0.01, 0.05, 0.2])


# STALE BENCH

def bench_ecsm(tmp_path, yaml_path, build, *words):
    return cli.main(["bench", "ecsm", "--corner", "tt", "--header", str(tmp_path / "header" / "header.spice"),
                     "--macro", str(yaml_path), "--build", str(build), "--work", str(tmp_path / "work"), *words])


@pytest.fixture
def bench_stops(monkeypatch):
    """Stop the bench at its first step after the checks of the sweep, before any run."""
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)

    def stop(*args, **kwargs):
        raise bench.BenchError("stopped after the checks")

    def refuse(*args, **kwargs):
        raise AssertionError("a run started")

    monkeypatch.setattr(bench, "withheld_rows", stop)
    monkeypatch.setattr(bench, "execute", refuse)


def test_bench_ecsm_after_one_port_edit_names_the_netlist(tmp_path, capsys, bench_stops):
    yaml_path = copy_macro(tmp_path / "macro")
    build = ecsm_build(tmp_path, yaml_path)
    assert bench_ecsm(tmp_path, yaml_path, build) == 1
    assert one_line(capsys) == "ivex bench: stopped after the checks"

    netlist = tmp_path / "macro" / "ivex_drv4.sp"
    narrow_port2_pfet(netlist)
    assert bench_ecsm(tmp_path, yaml_path, build) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.strip().splitlines() == [
        f"ivex bench: {build / 'sweep' / 'tt' / 'ivex_drv4.json'}: the netlist {netlist.resolve()} changed since "
        "the sweep; run 'ivex sweep' again"]
    assert not (tmp_path / "work").exists()


def test_bench_ecsm_judges_the_sweep_by_the_netlist_of_macro_yaml(tmp_path, capsys, bench_stops):
    yaml_path = copy_macro(tmp_path / "macro")
    build = ecsm_build(tmp_path, yaml_path)
    cells = tmp_path / "cells.spice"
    cells.write_text(f'.include "{tmp_path / "macro" / "ivex_drv4.sp"}"\n')
    assert bench_ecsm(tmp_path, yaml_path, build, "--netlist", str(cells)) == 1
    assert one_line(capsys) == "ivex bench: stopped after the checks"

    narrow_port2_pfet(tmp_path / "macro" / "ivex_drv4.sp")
    assert bench_ecsm(tmp_path, yaml_path, build, "--netlist", str(cells)) == 1
    assert "ivex_drv4.sp changed since the sweep; run 'ivex sweep' again" in one_line(capsys)


def test_bench_ecsm_liberty_from_another_run_is_refused(tmp_path, capsys, bench_stops):
    build = ecsm_build(tmp_path, sweep_run=OLDER_RUN)
    assert bench_ecsm(tmp_path, MACRO, build) == 1
    assert f"written from sweep run {RUN}, but " in one_line(capsys)


def test_bench_ecsm_without_a_sweep_fails(tmp_path, capsys, bench_stops):
    kit.write_model_header("tt", tmp_path / "header" / "header.spice")
    assert bench_ecsm(tmp_path, MACRO, tmp_path / "build") == 1
    assert "no sweep result" in one_line(capsys)


# DEVICE DATA

def test_device_unknown_port_lists_ports(tmp_path, capsys):
    status = cli.main(["device", "out9", "--macro", str(ROOT / "macro" / "macro.yaml"), "--build", str(tmp_path)])
    assert status == 1
    assert "no port 'out9'; ports are out0, out1, out2, out3" in capsys.readouterr().err
    assert not (tmp_path / "run").exists()


def test_device_prints_both_output_devices_and_the_receiver(tmp_path, capsys):
    assert cli.main(["device", "out3", "--macro", str(ROOT / "macro" / "macro.yaml"), "--build", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    rows = {line.split()[0]: line.split() for line in out.splitlines() if line.startswith(("XN2", "XP2"))}
    assert rows["XN2"][1] == "sky130_fd_pr__nfet_g5v0d10v5" and rows["XP2"][1] == "sky130_fd_pr__pfet_g5v0d10v5"
    assert float(rows["XN2"][2]) == 16 and float(rows["XP2"][2]) == 32
    assert "receiver sky130_fd_sc_hd__inv_2" in out and "held  Cout (fF)" in out


# WIRE DATA

@pytest.mark.parametrize("words, message", [
    (["met6"], "unknown layer 'met6' (layers: li1, met1, met2, met3, met4, met5)"),
    (["met2", "--spacing", "0.135"], "spacing 0.135 um of layer met2 is below its minimum of 0.14 um"),
    (["met2", "--spacing", "8"], "spacing 8 um of layer met2 must be below 8 um, the extract style's side halo"),
    (["met2", "--spacing", "1000"], "spacing 1000 um of layer met2 must be below 8 um"),
    (["met2", "--spacing", "inf"], "spacing inf um of layer met2 must be below 8 um"),
    (["met2", "--spacing", "nan"], "spacing nan of layer met2 is not a number"),
])
def test_wire_refusals_name_the_allowed_values(tmp_path, capsys, words, message):
    assert cli.main(["wire", *words, "--build", str(tmp_path)]) == 1
    assert message in one_line(capsys)
    assert not (tmp_path / "wires").exists()


def test_wire_prints_each_quantity_per_micron(tmp_path, capsys):
    assert cli.main(["wire", "met2", "--build", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    values = {line[:27].strip(): float(line[27:].split()[0]) for line in out.splitlines()
              if line.startswith(("R ", "ground", "coupling"))}
    assert values["R (sheet / width)"] == pytest.approx(0.125 / 0.14, rel=1e-4)
    assert values["ground C, middle line"] < values["ground C, outer lines"]
    assert "spacing 0.32 um" in out


def test_ecsm_of_a_withheld_edge_names_its_pending_row(tmp_path, capsys):
    build = ecsm_build(tmp_path, case="withheld_rise.lib")
    assert run_ecsm(build, "out0", "--slew", "2", "--load", "1", "--edge", "fall") == 0
    assert run_ecsm(build, "out0", "--grid") == 0
    capsys.readouterr()
    assert run_ecsm(build, "out0", "--slew", "2", "--load", "1") == 1
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1
    assert "out0 has no rise waveforms, because the sweep withheld them" in err[0]
    assert "ecsm:withheld:tt_out0_rise" in err[0]
