import re
import subprocess
from pathlib import Path

import pytest

from ivex import ecsm, kit, macro

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ecsm_draw"
SAMPLE = ROOT / "lib" / "ivex_drv4__tt_025C_1v80.lib"
RAMP_START = 20e-12
STEP = 0.1e-12
DRAWN_TOLERANCE_MV = 0.5  # the draw's own deck used another step and stop time


def recorded(path=CASES / "recorded.txt"):
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        assert len(words) == 6 + len(ecsm.FRACTIONS), f"recorded.txt:{number}: {len(words)} fields"
        port, edge, slew, load, commit, drawn = words[:6]
        assert edge in ("rise", "fall"), f"recorded.txt:{number}: edge {edge!r}"
        rows.append((port, edge, float(slew), float(load), commit, float(drawn), [float(w) for w in words[6:]]))
    assert rows, "recorded.txt holds no point"
    return rows


def output_at(folder, port, edge, slew_ns, load_pf, model_s):
    """v(out) of the transistor run at each of model_s, by .meas, in a deck written apart from the sweep's."""
    corner = kit.corner("tt")
    design = macro.load(ROOT / "macro" / "macro.yaml")
    subckt = design.port(port).subckt
    start, end = (0.0, corner.vdd) if edge == "rise" else (corner.vdd, 0.0)
    measures = "\n".join(f".meas tran v{k:02d} find v(out) at={time:.9e}" for k, time in enumerate(model_s))
    header = kit.write_model_header(corner, folder / "models.spice")
    deck = (CASES / "point.sp").read_text().format(
        edge=edge, subckt=subckt, header=header, netlist=design.subckt_text(subckt), vdd=f"{corner.vdd:g}",
        start=f"{start:g}", end=f"{end:g}", ramp_start=f"{RAMP_START:g}",
        ramp_end=f"{RAMP_START + slew_ns * 1e-9 / 0.6:.6g}", load=f"{load_pf * 1e-12:.6g}", step=f"{STEP:.3g}",
        tstop=f"{1.2 * max(model_s):.4g}", measures=measures)
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text(kit.spice_init()[0])
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert kit.modes_in_log(result.stdout) == "hsa"
    found = dict(re.findall(r"^(v\d\d)\s*=\s*([-+0-9.eE]+)", result.stdout, re.MULTILINE))
    assert len(found) == len(model_s), result.stdout[-2000:] + result.stderr[-2000:]
    return [float(found[f"v{k:02d}"]) for k in range(len(model_s))]


def worst_mv(volts, edge):
    levels = ecsm.voltages(ecsm.FRACTIONS, kit.corner("tt").vdd, edge)
    return max(abs(v - level) for v, level in zip(volts, levels)) * 1e3


@pytest.mark.parametrize("row", recorded(), ids=lambda row: f"{row[0]}_{row[1]}_{row[2]:g}ns_{row[3]:g}pF")
def test_drawn_point_within_the_bound(tmp_path, row):
    port, edge, slew, load, commit, drawn, old_times = row

    # the input ramp is straight, so its 50 % crossing lies halfway along it
    t_in = RAMP_START + slew * 1e-9 / 0.6 / 2
    new_times = ecsm.read_liberty(SAMPLE)[port][edge].at(slew, load)
    model = [t_in + t * 1e-9 for t in old_times] + [t_in + t * 1e-9 for t in new_times]
    volts = output_at(tmp_path, port, edge, slew, load, model)
    count = len(ecsm.FRACTIONS)

    # the Liberty that the draw judged, to show this deck measures what the draw did
    assert worst_mv(volts[:count], edge) == pytest.approx(drawn, abs=DRAWN_TOLERANCE_MV)

    assert worst_mv(volts[count:], edge) <= ecsm.BOUND_MV


def test_garbled_record_fails(tmp_path):
    (tmp_path / "recorded.txt").write_text("out0 rise 0.01885 0.01914 a85df23 22.05 0.05\n")
    with pytest.raises(AssertionError, match="7 fields"):
        recorded(tmp_path / "recorded.txt")
