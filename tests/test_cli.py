import json
from pathlib import Path

import pytest
from macro_copy import copy_macro, narrow_port2_pfet

from ivex import cli, liberty, macro, sweep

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


def test_nf_zero_fails_in_one_line(tmp_path, capsys):
    yaml_path = copy_macro(tmp_path / "macro")
    netlist = tmp_path / "macro" / "ivex_drv4.sp"
    netlist.write_text(netlist.read_text().replace("w=4 l=0.5 nf=1", "w=4 l=0.5 nf=0", 1))
    status = cli.main(["sweep", str(yaml_path), "--build", str(tmp_path / "build")])
    assert status == 1
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and "has nf=0; nf must be a whole number of at least 1" in error[0]


# STALE SWEEP

def fake_sweep(folder, yaml_path):
    design = macro.load(yaml_path)
    result = {"macro": design.name, "inputs": sweep.current_digests(design, "tt", folder / "header")}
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
