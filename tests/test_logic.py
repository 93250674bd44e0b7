import subprocess
from pathlib import Path

import numpy as np

from ivex import kit
from ivex.spice.raw import read_raw

ROOT = Path(__file__).resolve().parents[1]
STEP = 5e-9  # per vector; port 3 needs about 1.5 ns at 1 fF
EDGE = 50e-12


def sources(vdd):
    lines = []
    for bit in range(4):
        points = [(0.0, 0.0)]
        for vector in range(16):
            level = vdd * ((vector >> bit) & 1)
            start = vector * STEP
            if points[-1][1] != level:
                points += [(start, points[-1][1]), (start + EDGE, level)]
        points.append((16 * STEP, points[-1][1]))
        pwl = " ".join(f"{t:.6g} {v:g}" for t, v in points)
        lines.append(f"Vin{bit} in{bit} 0 PWL({pwl})")
    return "\n".join(lines)


def test_every_output_follows_its_input(tmp_path):
    corner = kit.corner("tt")
    header = kit.write_model_header(corner, tmp_path / "header.spice")
    deck = (ROOT / "tests" / "cases" / "logic_vectors.sp").read_text().format(
        header=header, netlist=ROOT / "macro" / "ivex_drv4.sp", vdd=f"{corner.vdd:g}",
        sources=sources(corner.vdd), tstop=f"{16 * STEP:g}")
    (tmp_path / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]

    plot = read_raw(tmp_path / "logic.raw")[0]
    time = plot.vector("time")
    for vector in range(16):
        sample = np.searchsorted(time, (vector + 1) * STEP - 0.1e-9)
        for bit in range(4):
            expected = corner.vdd * ((vector >> bit) & 1)
            seen = plot.vector(f"v(out{bit})")[sample]
            assert abs(seen - expected) < 0.1 * corner.vdd, (vector, bit, seen)
