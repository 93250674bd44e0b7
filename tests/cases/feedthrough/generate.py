import hashlib
import sys
import tempfile
from pathlib import Path

import numpy as np

from ivex import kit, measure
from ivex.spice import runner
from ivex.spice.cache import Cache
from ivex.spice.deck import ngspice_version

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
NETLIST = Path("macro") / "ivex_drv4.sp"
CORNER = "tt"

SLEW = 10e-12  # input, 20 % to 80 %
RAMP = SLEW / 0.6  # input, 0 to 100 %
RAMP_START = 20e-12
LOAD = 0.5e-15
TMAX = 0.2e-12
EVERY = 10  # after the input ramp and 20 ps more, only every tenth sample is kept

# Port 3 reaches 99 % only about 600 ps after the input's 50 % point, so its
# runs go on to 0.8 ns and its records keep 650 ps. Port 2 is done within 150 ps.
RECORDS = (  # subcircuit, edge, stop time, samples kept past the input's 50 % point
    ("ivex_port3", "rise", 0.8e-9, 650e-12),
    ("ivex_port3", "fall", 0.8e-9, 650e-12),
    ("ivex_port2", "fall", 0.4e-9, 150e-12),
)
FRACTIONS = (0.01, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.99)
VECTORS = ("time", "v(in)", "v(out)")


class GenerateError(RuntimeError):
    pass


# SIMULATION

def simulate(folder, header, corner, subckt, edge, tstop, init, modes):
    """One edge through IVEX's own runner, which checks the log, the mode and the stop time."""
    name = f"{subckt.removeprefix('ivex_')}_{edge}"
    low, high = (0.0, corner.vdd) if edge == "rise" else (corner.vdd, 0.0)
    deck = (HERE / "edge.sp").read_text().format(
        subckt=subckt, corner=corner.name, edge=edge, header=header, netlist=ROOT / NETLIST,
        vdd=f"{corner.vdd:g}", low=f"{low:g}", high=f"{high:g}", ramp_start=f"{RAMP_START:.6g}",
        ramp_end=f"{RAMP_START + RAMP:.6g}", load=f"{LOAD:.6g}", tmax=f"{TMAX:.6g}", tstop=f"{tstop:.6g}",
        raw=f"{name}.raw")
    key = hashlib.sha256(deck.encode()).hexdigest()
    runner.simulate(folder / name, deck, [(name, key, tstop)], folder / "cache", VECTORS, init, modes)
    vectors = Cache(folder / "cache").get(key)
    return name, vectors["time"], vectors["v(in)"], vectors["v(out)"]


# RECORD

def write_record(path, title, time, vin, vout):
    rows = [f"{a:.7g} {b:.7g} {c:.7g}" for a, b, c in zip(time, vin, vout)]

    # Rounding to seven digits must not merge two time points.
    written = np.array([float(row.split()[0]) for row in rows])
    if np.any(np.diff(written) <= 0.0):
        bad = int(np.flatnonzero(np.diff(written) <= 0.0)[0])
        raise GenerateError(f"{path}: time points {bad} and {bad + 1} round to the same value")
    path.write_text("\n".join([f"# {title}", "# time (s), v(in) (V), v(out) (V)", *rows]) + "\n")


def summary(name, time, vin, vout, vdd, edge):
    rising = edge == "rise"
    start, end = (0.0, vdd) if rising else (vdd, 0.0)
    t_in = measure.first_crossing(time, vin, 0.5 * vdd, rising)
    glitch = measure.feedthrough_glitch(time, vout, start, end)
    times = measure.fraction_times(time, vout, start, end, FRACTIONS)
    first = measure.first_crossing(time, vout, start + 0.01 * (end - start), rising)
    return (f"{name}: {len(time)} samples, glitch {glitch * 1e3:.2f} mV ({glitch / vdd * 100:.2f} % of swing), "
            f"1 % at {(times[0] - t_in) * 1e12:+.2f} ps (first crossing {(first - t_in) * 1e12:+.2f} ps), "
            f"50 % at {(times[6] - t_in) * 1e12:+.2f} ps, from the input's 50 % point")


def main():
    corner = kit.corner(CORNER)
    init, modes = kit.spice_init()
    if not modes:
        raise GenerateError("the kit's ngspice init file sets no ngbehavior")
    digest = hashlib.sha256((ROOT / NETLIST).read_bytes()).hexdigest()[:12]
    version = ngspice_version()

    with tempfile.TemporaryDirectory(prefix="feedthrough_") as scratch:
        folder = Path(scratch)
        header = kit.write_model_header(corner, folder / "models.spice")
        for subckt, edge, tstop, window in RECORDS:
            name, time, vin, vout = simulate(folder, header, corner, subckt, edge, tstop, init, modes)
            t_in = measure.first_crossing(time, vin, 0.5 * corner.vdd, edge == "rise")
            kept = time <= t_in + window
            thinned = time > RAMP_START + RAMP + 20e-12
            kept &= ~thinned | (np.arange(time.size) % EVERY == 0)
            if time[-1] < t_in + window:
                raise GenerateError(f"{name}: the run stops before the end of the kept window")
            direction = "rising" if edge == "rise" else "falling"
            title = (f"written by generate.py from {NETLIST.as_posix()} (sha256 {digest}), {subckt}, "
                     f"corner {corner.name}, {direction} input of {SLEW * 1e12:g} ps (20 to 80 %) "
                     f"starting at {RAMP_START * 1e12:g} ps, {LOAD * 1e15:g} fF load, {version}")
            write_record(HERE / f"{name}.txt", title, time[kept], vin[kept], vout[kept])
            print(summary(name, *np.loadtxt(HERE / f"{name}.txt", unpack=True), corner.vdd, edge))
    return 0


if __name__ == "__main__":
    sys.exit(main())
