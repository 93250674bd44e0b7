import re
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from ivex import ecsm, kit, macro, sweep

ROOT = Path(__file__).resolve().parents[1]
SAMPLE = ROOT / "lib" / "ivex_drv4__tt_025C_1v80.lib"
DECK = ROOT / "tests" / "cases" / "ecsm_meas.sp"
EDGES = ("rise", "fall")
STEPS_PER_EDGE = 50


def time_at(times, fraction):
    return times[ecsm.FRACTIONS.index(fraction)]


def max_capacitance(path, name):
    cell = parse_liberty(path.read_text()).get_groups("cell")[0]
    pin = [p for p in cell.get_groups("pin") if str(p.args[0]).strip('"') == name][0]
    return float(pin["max_capacitance"])


def meas_delay(folder, design, subckt, edge, slew_ns, load_pf, step, tstop):
    corner = kit.corner("tt")
    vdd = corner.vdd
    start, end = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    header = kit.write_model_header(corner, folder / "models.spice")
    deck = DECK.read_text().format(
        edge=edge, subckt=subckt, header=header, netlist=design.subckt_text(subckt), vdd=f"{vdd:g}",
        start=f"{start:g}", end=f"{end:g}", ramp_end=f"{20e-12 + slew_ns * 1e-9 / 0.6:.6g}",
        load=f"{load_pf * 1e-12:.6g}", step=f"{step:.3g}", tstop=f"{tstop:.4g}", half=f"{vdd / 2:g}")
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text(kit.spice_init()[0])

    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert kit.modes_in_log(result.stdout) == "hsa"
    found = re.findall(r"^delay\s*=\s*([-+0-9.eE]+)", result.stdout, re.MULTILINE)
    assert len(found) == 1, result.stdout[-2000:] + result.stderr[-2000:]
    return float(found[0]) * 1e9


def test_half_swing_time_by_ngspice_meas(tmp_path):
    design = macro.load(ROOT / "macro" / "macro.yaml")
    waveforms = ecsm.read_liberty(SAMPLE)["out0"]
    loads = sweep.geometric(0.0005, max_capacitance(SAMPLE, "out0"), 7)
    point = ecsm.check_points(kit.read_kit_liberty("tt").slew_index, loads)[0]

    # clear of the Liberty grid
    for edge in EDGES:
        for value, index in ((point.slew_ns, waveforms[edge].slews_ns), (point.load_pf, waveforms[edge].loads_pf)):
            assert all(abs(value / grid - 1.0) > 0.01 for grid in index), (edge, value, list(index))

    # interpolated waveforms
    times = {edge: waveforms[edge].at(point.slew_ns, point.load_pf) for edge in EDGES}
    half = {edge: time_at(times[edge], 0.5) for edge in EDGES}

    # The two edges must differ by more than the tolerance, or a swapped edge would pass.
    assert abs(half["rise"] - half["fall"]) > 0.002

    # run settings
    shortest = min([point.slew_ns] + [time_at(times[edge], 0.8) - time_at(times[edge], 0.2) for edge in EDGES])
    step = shortest * 1e-9 / STEPS_PER_EDGE
    tstop = 20e-12 + point.slew_ns * 1e-9 / 0.6 + 3 * max(times[edge][-1] for edge in EDGES) * 1e-9

    # ngspice
    subckt = design.port("out0").subckt
    for edge in EDGES:
        folder = tmp_path / edge
        folder.mkdir()
        delay = meas_delay(folder, design, subckt, edge, point.slew_ns, point.load_pf, step, tstop)
        assert half[edge] == pytest.approx(delay, abs=0.001), edge
