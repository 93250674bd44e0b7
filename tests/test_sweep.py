import re
import subprocess
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from ivex import ecsm, kit, liberty, macro, sweep
from ivex.spice.cache import Cache
from ivex.spice.runner import RunError, Stats, simulate

ROOT = Path(__file__).resolve().parents[1]
SAMPLE = ROOT / "lib" / "ivex_drv4__tt_025C_1v80.lib"


@pytest.fixture(scope="module")
def setting(tmp_path_factory):
    design = macro.load(ROOT / "macro" / "macro.yaml")
    return sweep.make_setting(design, "tt", tmp_path_factory.mktemp("build"), jobs=1)


@pytest.fixture(scope="module")
def sample():
    return parse_liberty(SAMPLE.read_text())


def pwl_of(point):
    numbers = [float(word) for word in point.get("pwl").split()]
    return numbers[0::2], numbers[1::2]


class FlatEstimate:
    def __init__(self, delay, slew):
        self.value = (delay, slew)

    def at(self, edge, slew_ns, load_pf):
        return self.value


# INPUT RAMP

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_ramp_threshold_time_is_grid_slew(setting, edge):
    point = sweep.arc_point(setting, "p", edge, 0.122474, 0.01, 1e-12, 2e-9)
    times, volts = pwl_of(point)
    vdd = setting.vdd
    lower = np.interp(0.2 * vdd, volts, times) if edge == "rise" else np.interp(0.8 * vdd, volts[::-1], times[::-1])
    upper = np.interp(0.8 * vdd, volts, times) if edge == "rise" else np.interp(0.2 * vdd, volts[::-1], times[::-1])
    assert upper - lower == pytest.approx(0.122474e-9, rel=1e-5)
    assert volts[0] == (0.0 if edge == "rise" else vdd)


# TIME STEP

def test_step_follows_faster_of_input_and_output(setting):
    slow_output = sweep.fine_point(setting, FlatEstimate(0.1e-9, 0.9e-9), "a", "rise", 0.05, 0.01)
    assert float(slow_output.get("tmax")) == pytest.approx(0.05e-9 / 50, rel=1e-3)
    fast_output = sweep.fine_point(setting, FlatEstimate(0.1e-9, 0.02e-9), "b", "rise", 0.65, 0.01)
    assert float(fast_output.get("tmax")) == pytest.approx(0.02e-9 / 50, rel=1e-3)


def test_stop_time_covers_ramp_delay_and_tail(setting):
    point = sweep.fine_point(setting, FlatEstimate(0.3e-9, 0.2e-9), "c", "fall", 0.6, 0.1)
    ramp = 0.6e-9 / 0.6
    expected = sweep.T_START + ramp + 1.5 * 0.3e-9 + 6 * 0.2e-9 + 20e-12
    assert point.get("tstop_s") == pytest.approx(expected, rel=1e-3)


def test_deck_sets_tolerance_thread_and_seed(setting):
    run = sweep.port_run(setting, "out0", "t", [sweep.arc_point(setting, "p", "rise", 0.01, 0.001, 1e-13, 1e-9)])
    text = run.text(run.points)
    assert ".options reltol=1e-4" in text
    assert "set num_threads=1" in text and "set rndseed=1" in text
    assert ".subckt ivex_port0" in text and "ivex_port1" not in text
    assert "tran 1e-13 1e-09 0 1e-13" in text


def test_coarse_range_too_small_fails():
    estimate = sweep.Estimate([0.01, 1.5], [0.0005, 5.0], {"rise": np.zeros((2, 2))},
                              {"rise": np.array([[1e-11, 1e-9], [2e-11, 1.2e-9]])})
    with pytest.raises(sweep.SweepError, match="outside the coarse loads"):
        estimate.load_for_slew("rise", -1, 1.5e-9)
    load, slope = estimate.load_for_slew("rise", -1, 1.1e-9)
    assert 0.0005 < load < 5.0 and slope > 0


# FAILED POINTS

def test_missing_crossing_stops_with_deck_path(setting):
    point = sweep.arc_point(setting, "stuck", "rise", 0.01, 0.001, 1e-12, 1e-9)
    run = sweep.port_run(setting, "out0", "stuck", [point])
    time = np.linspace(0, 1e-9, 101)
    vin = np.clip((time - 20e-12) / 17e-12, 0, 1) * setting.vdd
    vout = np.where(time > 0.5e-9, 0.985 * setting.vdd, 0.0)
    Cache(setting.cache_root).put(run.key(point), {"time": time, "v(in)": vin, "v(out)": vout,
                                                   "v(xdut.mid)": setting.vdd - vin,
                                                   "i(vin)": np.zeros_like(time), "i(vpwr)": np.zeros_like(time)})
    with pytest.raises(sweep.SweepError, match=r"out0_stuck/deck.sp point stuck: .*0\.99"):
        sweep.measure_point(setting, run, point)


def test_ngspice_error_names_deck(tmp_path):
    deck = "* broken\nR1 a 0 1k\nX1 a missing_subckt\n.control\ntran 1p 1n\nwrite p.raw v(a)\n.endc\n.end\n"
    with pytest.raises(RunError, match=r"deck.sp"):
        simulate(tmp_path / "run", deck, [("p", "0" * 64, 1e-9)], tmp_path / "cache", ("time", "v(a)"))


def test_raw_ending_early_fails(tmp_path):
    deck = ("* short\nV1 a 0 PWL(0 0 1n 1)\nR1 a b 1k\nC1 b 0 1p\n.control\nset filetype=binary\n"
            "tran 10p 1n\nwrite p.raw v(a) v(b)\nquit\n.endc\n.end\n")
    with pytest.raises(RunError, match="not at its stop value"):
        simulate(tmp_path / "run", deck, [("p", "1" * 64, 2e-9)], tmp_path / "cache", ("time", "v(a)", "v(b)"))
    simulate(tmp_path / "run", deck, [("p", "1" * 64, 1e-9)], tmp_path / "cache", ("time", "v(a)", "v(b)"))
    assert Cache(tmp_path / "cache").has("1" * 64)


# SUMMARY

def test_points_count_once_over_refinement_rounds():
    total = Stats()
    sweep._add(total, Stats(simulated={"a", "b"}, found={"c"}))
    sweep._add(total, Stats(simulated={"d"}, found={"a", "b", "c"}))
    sweep._add(total, Stats(found={"a", "b", "c", "d"}))
    assert sweep.point_counts(total) == (3, 1)


# COMMITTED SAMPLE

def test_sample_header_matches_kit(sample):
    library = kit.read_kit_liberty("tt")
    for name in kit.THRESHOLDS + ("slew_derate_from_library", "nom_voltage", "nom_temperature"):
        assert float(sample[name]) == pytest.approx(getattr(library, name)), name
    for name in kit.UNITS:
        assert str(sample[name]).strip('"') == getattr(library, name)
    assert [g.args[0] for g in sample.get_groups("operating_conditions")] == ["tt_025C_1v80"]


def test_sample_slew_index_holds_kit_index(sample):
    library = kit.read_kit_liberty("tt")
    for template in sample.get_groups("lu_table_template"):
        index = list(template.get_array("index_1")[0])
        assert len(index) <= ecsm.INDEX_LIMIT
        for slew in library.slew_index:
            assert any(abs(value / slew - 1.0) < 1e-6 for value in index), slew


def test_max_capacitance_reaches_max_transition(sample):
    cell = sample.get_groups("cell")[0]
    for pin in cell.get_groups("pin"):
        if pin["direction"] != "output":
            continue
        timing = pin.get_groups("timing")[0]
        worst = max(timing.get_groups(name)[0].get_array("values")[-1][-1]
                    for name in ("rise_transition", "fall_transition"))
        loads = timing.get_groups("cell_rise")[0].get_array("index_2")[0]
        assert float(pin["max_capacitance"]) == pytest.approx(loads[-1], rel=1e-6)
        assert worst == pytest.approx(1.5, rel=sweep.MAXCAP_TOLERANCE)


# LIBERTY WRITER

def test_missing_sweep_result_fails(tmp_path):
    design = macro.load(ROOT / "macro" / "macro.yaml")
    with pytest.raises(liberty.LibertyError, match="no sweep result"):
        liberty.write(design, "tt", build=tmp_path)


def test_garbled_sweep_result_fails(tmp_path):
    design = macro.load(ROOT / "macro" / "macro.yaml")
    path = tmp_path / "sweep" / "tt" / "ivex_drv4.json"
    path.parent.mkdir(parents=True)
    path.write_text('{"macro": "ivex_drv4", "ports": ')
    with pytest.raises(liberty.LibertyError, match="unreadable sweep result"):
        liberty.write(design, "tt", build=tmp_path)
    assert not (tmp_path / "lib").exists()


# SECOND SIMULATIONS

def meas_edge(setting, tmp_path, subckt, slew_ns, load_pf, step, tstop):
    vdd = setting.vdd
    deck = (ROOT / "tests" / "cases" / "edge_meas.sp").read_text().format(
        subckt=subckt, header=setting.header_path, netlist=setting.macro.subckt_text(subckt), vdd=f"{vdd:g}",
        ramp_end=f"{20e-12 + slew_ns * 1e-9 / 0.6:.6g}", load=f"{load_pf * 1e-12:.6g}", step=f"{step:.3g}",
        tstop=f"{tstop:.4g}", v20=f"{0.2 * vdd:g}", v80=f"{0.8 * vdd:g}")
    (tmp_path / "deck.sp").write_text(deck)
    kit.write_spice_init(tmp_path)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert kit.modes_in_log(result.stdout) == "hsa"
    found = dict(re.findall(r"^(rise_slew|lowest|charge)\s*=\s*([-+0-9.eE]+)", result.stdout, re.MULTILINE))
    assert set(found) == {"rise_slew", "lowest", "charge"}, result.stdout[-2000:]
    return {name: float(value) for name, value in found.items()}


def test_max_capacitance_by_ngspice_meas(sample, setting, tmp_path):
    cell = sample.get_groups("cell")[0]
    pin = [p for p in cell.get_groups("pin") if str(p.args[0]).strip('"') == "out2"][0]
    load = float(pin["max_capacitance"])
    found = meas_edge(setting, tmp_path, "ivex_port2", 1.5, load, 10e-12, 8e-9)
    assert found["rise_slew"] == pytest.approx(1.5e-9, rel=0.01)


def test_dip_by_ngspice_meas(setting, tmp_path):
    point = sweep.arc_point(setting, "dip", "rise", 0.01, 0.0005, 0.2e-12, 0.4e-9)
    run = sweep.port_run(setting, "out2", "dip", [point])
    sweep.execute([run], setting.cache_root, setting.work, jobs=1)
    dip = sweep.measure_point(setting, run, point)["dip"]
    found = meas_edge(setting, tmp_path, "ivex_port2", 0.01, 0.0005, 0.2e-12, 0.4e-9)
    assert dip > 0.05
    assert dip == pytest.approx(-found["lowest"], abs=0.002)


def test_input_capacitance_by_ngspice_integral(sample, setting, tmp_path):
    cell = sample.get_groups("cell")[0]
    pin = [p for p in cell.get_groups("pin") if str(p.args[0]).strip('"') == "in0"][0]

    # at the fourth slew, where the Liberty's figure comes from the first
    found = meas_edge(setting, tmp_path, "ivex_port0", 0.122474, 0.0005, 0.5e-12, 1.5e-9)
    capacitance_pf = abs(found["charge"]) / setting.vdd * 1e12
    assert capacitance_pf == pytest.approx(float(pin["rise_capacitance"]), rel=0.02)


def test_glitch_by_ngspice_meas(setting, tmp_path):
    # port 3 falling at 10 ps and 0.5 fF, where the glitch passes 3 % of the swing
    point = sweep.arc_point(setting, "glitch", "fall", 0.01, 0.0005, 0.2e-12, 0.8e-9)
    run = sweep.port_run(setting, "out3", "glitch", [point])
    sweep.execute([run], setting.cache_root, setting.work, jobs=1)
    glitch = sweep.measure_point(setting, run, point)["glitch"]

    vdd = setting.vdd
    deck = (ROOT / "tests" / "cases" / "glitch_meas.sp").read_text().format(
        subckt="ivex_port3", header=setting.header_path, netlist=setting.macro.subckt_text("ivex_port3"),
        vdd=f"{vdd:g}", ramp_end=f"{20e-12 + 0.01e-9 / 0.6:.6g}", load="0.5f", step="0.2p", tstop="0.8n",
        half=f"{vdd / 2:g}")
    (tmp_path / "deck.sp").write_text(deck)
    kit.write_spice_init(tmp_path)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert kit.modes_in_log(result.stdout) == "hsa"
    found = re.findall(r"^glitch\s*=\s*([-+0-9.eE]+)", result.stdout, re.MULTILINE)
    assert len(found) == 1, result.stdout[-2000:]
    assert glitch > 0.03 * vdd
    assert glitch == pytest.approx(float(found[0]), abs=0.001)


def test_added_index_points_come_from_the_written_index():
    kit_index = kit.read_kit_liberty("tt").slew_index
    assert sweep.added_points(list(kit_index), kit_index) == []
    written = sorted(list(kit_index) + [0.3, 0.9])
    assert sweep.added_points(written, kit_index) == [0.3, 0.9]

    # a slew that differs from the kit's only in its seventh digit is the kit's own
    assert sweep.added_points([kit_index[3] * (1 + 1e-7)], kit_index) == []


# FIRST LOAD GRID

@pytest.mark.parametrize("max_caps", [{"out0": 1.5, "out1": 0.5}, {"out1": 0.5, "out0": 1.5}])
@pytest.mark.parametrize("smallest, passes", [(0.4999, True), (0.5, False), (0.6, False)])
def test_smallest_load_below_every_max_capacitance(max_caps, smallest, passes):
    design = macro.load(ROOT / "macro" / "macro.yaml")
    design.smallest_load_pf = smallest
    if passes:
        sweep.check_smallest_load(design, max_caps)
    else:
        with pytest.raises(sweep.SweepError, match=re.escape(
                f"macro.yaml: loads.smallest_pf {smallest:g} pF is not below the max_capacitance of out1, 0.5 pF")):
            sweep.check_smallest_load(design, max_caps)


# OUTPUT STAGE'S INPUT

def test_stage_node_is_the_gate_net_of_the_output_devices(setting):
    for port in setting.macro.ports:
        assert sweep.stage_node(setting.macro, port) == "xdut.mid"
    run = sweep.port_run(setting, "out2", "stage", [])
    assert run.values["stage"] == "xdut.mid"
    assert "v(xdut.mid)" in run.vectors


def test_output_devices_on_two_gate_nets_fail(tmp_path):
    path = tmp_path / "macro.yaml"
    for name in ("macro.yaml", "ivex_drv4.sp"):
        (tmp_path / name).write_text((ROOT / "macro" / name).read_text())
    netlist = tmp_path / "ivex_drv4.sp"
    text = netlist.read_text()
    old = "XN2 out mid VGND VGND sky130_fd_pr__nfet_01v8_lvt"
    assert old in text
    netlist.write_text(text.replace(old, "XN2 out in VGND VGND sky130_fd_pr__nfet_01v8_lvt"))
    design = macro.load(path)
    assert sweep.stage_node(design, "out0") == "xdut.mid"
    with pytest.raises(sweep.SweepError, match=r"ivex_drv4.sp: the devices that drive out of ivex_port1 must share "
                                               r"one gate net, found in, mid"):
        sweep.stage_node(design, "out1")


def ramp(time, start, length, low, high):
    return low + (high - low) * np.clip((time - start) / length, 0.0, 1.0)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_stage_input_is_the_full_ramp_of_the_mid_node(setting, edge):
    point = sweep.arc_point(setting, f"stage_{edge}", edge, 0.01, 0.001, 1e-12, 1e-9)
    run = sweep.port_run(setting, "out0", "stage", [point])
    vdd = setting.vdd
    low, high = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    time = np.linspace(0.0, 1e-9, 1001)

    # the mid node falls over 150 ps while the output rises, and the other way round
    Cache(setting.cache_root).put(run.key(point), {
        "time": time, "v(in)": ramp(time, 20e-12, 17e-12, low, high), "v(out)": ramp(time, 80e-12, 200e-12, low, high),
        "v(xdut.mid)": ramp(time, 40e-12, 150e-12, high, low), "i(vin)": np.zeros_like(time),
        "i(vpwr)": np.zeros_like(time)})
    assert sweep.measure_point(setting, run, point)["stage_in"] == pytest.approx(150e-12, rel=1e-6, abs=0)


def test_record_without_the_stage_input_names_the_node(setting):
    point = sweep.arc_point(setting, "unstaged", "rise", 0.01, 0.001, 1e-12, 1e-9)
    run = sweep.port_run(setting, "out0", "unstaged", [point])
    time = np.linspace(0.0, 1e-9, 1001)
    Cache(setting.cache_root).put(run.key(point), {
        "time": time, "v(in)": ramp(time, 20e-12, 17e-12, 0.0, setting.vdd),
        "v(out)": ramp(time, 80e-12, 200e-12, 0.0, setting.vdd), "i(vin)": np.zeros_like(time),
        "i(vpwr)": np.zeros_like(time)})
    with pytest.raises(sweep.SweepError, match=r"out0_unstaged/deck.sp point unstaged: no record of the output "
                                               r"stage's input v\(xdut\.mid\)"):
        sweep.measure_point(setting, run, point)


# SECOND METHOD

def test_stage_input_by_ngspice_meas(setting, tmp_path):
    from ivex.spice.runner import execute

    point = sweep.arc_point(setting, "stage_meas", "rise", 0.122474, 0.05, 2e-12, 3e-9)
    run = sweep.port_run(setting, "out3", "stage_meas", [point])
    execute([run], setting.cache_root, setting.work, jobs=1)
    measured = sweep.measure_point(setting, run, point)["stage_in"]

    deck = (ROOT / "tests" / "cases" / "stage_meas.sp").read_text().format(
        subckt=run.values["subckt"], header=setting.header_path, netlist=run.netlist, vdd=run.values["vdd"],
        pwl=point.get("pwl"), nodes=run.values["nodes"], load_f=point.get("load_f"), tmax=point.get("tmax"),
        tstop=point.get("tstop"), v20=f"{0.2 * setting.vdd:g}", v80=f"{0.8 * setting.vdd:g}")
    (tmp_path / "deck.sp").write_text(deck)
    kit.write_spice_init(tmp_path)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    assert kit.modes_in_log(result.stdout) == "hsa"
    found = re.findall(r"^t_in\s*=\s*([-+0-9.eE]+)", result.stdout, re.MULTILINE)
    assert len(found) == 1, result.stdout[-2000:]
    assert measured == pytest.approx(float(found[0]), rel=0.005, abs=0)
    assert 0.2e-9 < measured < 1e-9
