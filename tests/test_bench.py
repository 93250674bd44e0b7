import json
import re
from pathlib import Path

import numpy as np
import pytest

from ivex import bench, ecsm, kit, liberty, macro, sweep
from ivex.bench import BenchError
from ivex.spice.deck import Point

ROOT = Path(__file__).resolve().parents[1]
MACRO = ROOT / "macro" / "macro.yaml"

SLEWS = [0.01, 0.05, 0.2]
LOADS = [0.002, 0.01]


def _waveforms():
    times = np.arange(1.0, 1.0 + len(SLEWS) * len(LOADS)).reshape(len(SLEWS), len(LOADS), 1) + \
        np.linspace(0.0, 0.75, len(ecsm.FRACTIONS))
    table = ecsm.Waveforms(np.array(SLEWS), np.array(LOADS), ecsm.FRACTIONS, times)
    return {"rise": table, "fall": table}


def _recorded(name, edge, slew_ns, load_pf):
    params = {"edge": edge, "slew_ns": slew_ns, "load_pf": load_pf, "load_f": f"{load_pf * 1e-12:.6g}",
              "tstop_s": 5e-9}
    return {"name": name, "edge": edge, "slew_ns": slew_ns, "load_pf": load_pf,
            "params": [[key, value] for key, value in sorted(params.items())]}


def _result(*points, withheld=()):
    # a first grid of one cell, so one check point of each edge covers it
    return {"ports": {"out0": {"check_points": list(points), "first_slews_ns": [0.01, 0.2],
                               "first_loads_pf": [0.002, 0.01], "withheld_edges": list(withheld)}}}


# CHECK POINTS

@pytest.mark.parametrize("result", [
    {"ports": {}},
    {"ports": {"out0": {}}},
    _result(),
])
def test_port_without_check_points(result):
    with pytest.raises(BenchError, match=r"out0.*'ivex sweep'"):
        bench.check_points(result, "out0", _waveforms())


@pytest.mark.parametrize("slew, load", [
    (0.05 * 1.006, 0.004),
    (0.02, 0.01 * 0.994),
])
def test_check_point_near_the_grid(slew, load):
    result = _result(_recorded("c0", "rise", 0.02, 0.004), _recorded("c1", "fall", slew, load))
    with pytest.raises(BenchError, match=r"^out0 fall: check point .* within 1% of the grid"):
        bench.check_points(result, "out0", _waveforms())


def test_check_points_just_clear_of_the_grid():
    result = _result(_recorded("c0", "rise", 0.05 * 1.012, 0.004), _recorded("c1", "fall", 0.02, 0.01 * 0.988))
    points = bench.check_points(result, "out0", _waveforms())
    assert [point.name for point in points] == ["c0", "c1"]
    assert points[1].get("load_pf") == pytest.approx(0.00988)


def test_a_port_without_its_first_grid():
    result = _result(_recorded("c0", "rise", 0.02, 0.004), _recorded("c1", "fall", 0.02, 0.004))
    del result["ports"]["out0"]["first_loads_pf"]
    with pytest.raises(BenchError, match="no first grid for out0"):
        bench.check_points(result, "out0", _waveforms())


def test_a_cell_of_the_first_grid_without_a_check_point():
    result = _result(_recorded("c0", "rise", 0.02, 0.004), _recorded("c1", "fall", 0.02, 0.004))
    result["ports"]["out0"]["first_slews_ns"] = [0.01, 0.05, 0.2]
    with pytest.raises(BenchError, match=r"^out0 rise: the cell 0.05 to 0.2 ns, 0.002 to 0.01 pF holds 0 check"):
        bench.check_points(result, "out0", _waveforms())


def test_two_check_points_in_one_cell():
    result = _result(_recorded("c0", "rise", 0.02, 0.004), _recorded("c1", "fall", 0.02, 0.004),
                     _recorded("c2", "fall", 0.03, 0.005))
    with pytest.raises(BenchError, match=r"^out0 fall: the cell .* holds 2 check points"):
        bench.check_points(result, "out0", _waveforms())


def test_a_withheld_edge_has_no_check_points_to_judge():
    result = _result(_recorded("c0", "rise", 0.02, 0.004), _recorded("c1", "fall", 0.02, 0.004), withheld=["fall"])
    waveforms = _waveforms()
    del waveforms["fall"]
    assert [point.name for point in bench.check_points(result, "out0", waveforms)] == ["c0"]


# WITHHELD WAVEFORMS

def _pending(tmp_path, *keys):
    path = tmp_path / "pending"
    path.write_text("".join(f"{key}  reason for it\n" for key in keys))
    return path


def test_an_edge_missing_from_the_liberty_must_be_withheld(tmp_path):
    waveforms = {"out0": _waveforms()}
    del waveforms["out0"]["fall"]
    with pytest.raises(BenchError, match="pin out0 has no ecsm_waveform groups for fall, and the sweep did not"):
        bench.withheld_rows(_result(), waveforms, "tt", _pending(tmp_path))


def test_a_withheld_edge_must_stand_on_the_pending_list(tmp_path):
    waveforms = {"out0": _waveforms()}
    del waveforms["out0"]["fall"]
    path = _pending(tmp_path, "ecsm:withheld:tt_out0_rise")
    with pytest.raises(BenchError, match=f"out0 fall: .* {re.escape(str(path))} has no row ecsm:withheld:tt_out0_fall"):
        bench.withheld_rows(_result(withheld=["fall"]), waveforms, "tt", path)
    path = _pending(tmp_path, "ecsm:withheld:tt_out0_fall")
    assert bench.withheld_rows(_result(withheld=["fall"]), waveforms, "tt", path) == [
        ("out0", "fall", "ecsm:withheld:tt_out0_fall")]


def test_no_edge_withheld(tmp_path):
    assert bench.withheld_rows(_result(), {"out0": _waveforms()}, "tt", _pending(tmp_path)) == []


def test_an_unreadable_pending_list_fails(tmp_path):
    with pytest.raises(BenchError, match="no such file"):
        bench.withheld_rows(_result(), {"out0": _waveforms()}, "tt", tmp_path / "absent")


# PLAYBACK POINT

def _check_point(tstop_s=5e-9):
    params = {"edge": "fall", "slew_ns": 0.02, "load_pf": 0.004, "load_f": "4e-15", "tstop_s": tstop_s}
    return Point("c0", tuple(sorted(params.items())))


@pytest.mark.parametrize("first", [0.0, -1e-12])
def test_model_starting_before_the_run(first):
    model_s = first + np.linspace(0.0, 1e-9, len(ecsm.FRACTIONS))
    volts = ecsm.voltages(ecsm.FRACTIONS, 1.8, "fall")
    with pytest.raises(BenchError, match="c0: the model waveform starts at"):
        bench.playback_point(_check_point(), model_s, volts, 1.8)


def test_model_ending_after_the_stop_time():
    model_s = np.linspace(1.2e-9, 6.123456e-9, len(ecsm.FRACTIONS))
    volts = ecsm.voltages(ecsm.FRACTIONS, 1.8, "fall")
    played = bench.playback_point(_check_point(), model_s, volts, 1.8)

    tstop = played.get("tstop_s")
    assert tstop == float(f"{1.1 * 6.123456e-9:.4g}") == 6.736e-9
    assert played.get("tstop") == "6.736e-09"
    assert played.get("limit") >= sweep.LIMIT_FACTOR * tstop / float(played.get("tmax"))
    assert played.get("load_f") == "4e-15"

    words = played.get("pwl").split()
    times = [float(word) for word in words[0::2]]
    levels = [float(word) for word in words[1::2]]
    assert (times[0], levels[0]) == (0.0, 1.8)
    assert len(times) == 1 + len(ecsm.FRACTIONS)
    assert times[1:] == pytest.approx(model_s, rel=1e-9, abs=0)
    assert times == sorted(times)
    assert levels[1:] == pytest.approx(volts)


# RUN

@pytest.fixture
def signoff_unset(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)


def test_run_without_corner(tmp_path, signoff_unset):
    with pytest.raises(BenchError, match="SIGNOFF_CORNER is not set"):
        bench.run_ecsm(MACRO, build=tmp_path / "build", header=tmp_path / "header.spice")


def test_run_without_sweep_result(tmp_path, signoff_unset):
    header = kit.write_model_header("tt", tmp_path / "header.spice")
    build = tmp_path / "build"
    expected = build / "sweep" / "tt" / "ivex_drv4.json"
    with pytest.raises(liberty.LibertyError, match=re.escape(f"{expected}: no sweep result")):
        bench.run_ecsm(MACRO, corner="tt", build=build, header=header)


def sweep_record(tmp_path, **fields):
    """A sweep result of the current inputs, as a sweep would record them."""
    inputs = sweep.current_digests(macro.load(MACRO), "tt", tmp_path / "digests")
    result = tmp_path / "build" / "sweep" / "tt" / "ivex_drv4.json"
    result.parent.mkdir(parents=True)
    result.write_text(json.dumps({"macro": "ivex_drv4", "ports": {}, "inputs": inputs, **fields}))
    return tmp_path / "build"


def test_run_without_liberty(tmp_path, signoff_unset):
    header = kit.write_model_header("tt", tmp_path / "header.spice")
    build = sweep_record(tmp_path)
    missing = build / "lib" / "tt" / "ivex_drv4__tt_025C_1v80.lib"
    with pytest.raises(ecsm.EcsmError, match=re.escape(f"{missing}: cannot read")):
        bench.run_ecsm(MACRO, corner="tt", build=build, header=header)



def test_run_on_a_liberty_from_another_sweep(tmp_path, signoff_unset):
    header = kit.write_model_header("tt", tmp_path / "header.spice")
    build = sweep_record(tmp_path, run="0123456789ab")
    written = build / "lib" / "tt" / "ivex_drv4__tt_025C_1v80.lib"
    written.parent.mkdir(parents=True)
    written.write_text("/* Written by ivex emit from ivex_drv4.sp and macro.yaml; run ba9876543210. */\n")
    with pytest.raises(liberty.LibertyError, match="written from sweep run ba9876543210, but .* records run "
                                                   "0123456789ab"):
        bench.run_ecsm(MACRO, corner="tt", build=build, header=header)


def test_run_on_a_sweep_without_its_inputs(tmp_path, signoff_unset):
    header = kit.write_model_header("tt", tmp_path / "header.spice")
    result = tmp_path / "build" / "sweep" / "tt" / "ivex_drv4.json"
    result.parent.mkdir(parents=True)
    result.write_text(json.dumps({"macro": "ivex_drv4", "ports": {}, "run": "0123456789ab"}))
    with pytest.raises(liberty.LibertyError, match="the sweep does not record its inputs; run 'ivex sweep' again"):
        bench.run_ecsm(MACRO, corner="tt", build=tmp_path / "build", header=header)


def test_a_port_with_no_waveforms_on_either_edge_is_refused(tmp_path):
    waveforms = {"out0": {}}
    with pytest.raises(BenchError, match="pin out0 has no ecsm_waveform groups for rise, and the sweep did not"):
        bench.withheld_rows(_result(), waveforms, "tt", _pending(tmp_path))


def test_a_port_with_both_edges_withheld_is_refused(tmp_path):
    path = _pending(tmp_path, "ecsm:withheld:tt_out0_rise", "ecsm:withheld:tt_out0_fall")
    with pytest.raises(BenchError, match="out0 has no ECSM waveforms on either edge, so the bench would judge"):
        bench.withheld_rows(_result(withheld=["rise", "fall"]), {"out0": {}}, "tt", path)
