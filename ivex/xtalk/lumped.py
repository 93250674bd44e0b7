import math
import re
import subprocess
from pathlib import Path
from typing import NamedTuple

import numpy as np

from ivex import kit
from ivex.spice.deck import template
from ivex.spice.raw import RawError, read_raw
from ivex.spice.runner import ERROR_LINE, LIMIT_EXIT, LIMIT_LINE
from ivex.sweep import LIMIT_FACTOR
from ivex.xtalk import inputs, model

DECK = "lumped.sp"
STEPS_PER_RAMP = 2000  # maximum step Tr / 2000 keeps the step error far below the 0.5 % comparison
TAIL_TAUS = 5.0  # simulated time after the ramp, in tau2

# ngspice drops an element line it cannot read with only a warning and simulates the rest
IGNORED_LINE = re.compile(r"^\s*warning:.*\bignored\b", re.IGNORECASE)


class LumpedError(RuntimeError):
    pass


class Response(NamedTuple):
    time_s: np.ndarray
    excursion_v: np.ndarray  # of the victim from its quiet level, positive towards the aggressor's end level


def _number(value):
    return format(float(value), ".9g")


def deck_text(circuit, tr_s, vdd, edge, name="lumped"):
    """The deck of the paper's Fig. 1 circuit for one aggressor edge, with its stop time and count limit."""
    if edge not in inputs.EDGES:
        raise LumpedError(f"aggressor edge {edge!r}; edges are {', '.join(inputs.EDGES)}")
    if circuit.ra_ohm == 0.0:
        raise LumpedError("Ra = 0 puts the ramp source directly on Ca; the lumped deck needs Ra above 0")
    if not math.isfinite(tr_s) or tr_s <= 0.0:
        raise LumpedError(f"Tr = {tr_s!r} s; it must be positive")
    if not math.isfinite(vdd) or vdd <= 0.0:
        raise LumpedError(f"VDD = {vdd!r} V; it must be positive")

    # ramp and quiet levels
    start, end = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    quiet = start

    # step and count limit
    if circuit.cc_f > 0.0:
        tau2 = model.time_constants(circuit).tau2
    else:
        tau2 = max(circuit.ra_ohm * circuit.ca_f, circuit.rv_ohm * circuit.cv_f)
    tmax = tr_s / STEPS_PER_RAMP
    tstop = tr_s + TAIL_TAUS * tau2
    limit = math.ceil(round(LIMIT_FACTOR * tstop / tmax, 6))

    text = template(DECK).format(
        direction="rising" if edge == "rise" else "falling", name=name, raw=f"{name}.raw", tr=_number(tr_s),
        start=_number(start), end=_number(end), quiet=_number(quiet), ra=_number(circuit.ra_ohm),
        ca=_number(circuit.ca_f), cc=_number(circuit.cc_f), cv=_number(circuit.cv_f), rv=_number(circuit.rv_ohm),
        tmax=_number(tmax), tstop=_number(tstop), tstop_least=_number(tstop * (1.0 - 1e-6)), limit=limit)
    return text, tstop


def simulate(circuit, tr_s, vdd, edge, folder, name="lumped"):
    """Run the lumped deck in folder under the kit's .spiceinit and return the victim's excursion.

    A rising aggressor (0 to VDD) meets a victim held at 0, and a falling one (VDD to 0) a victim
    held at VDD, whose excursion is VDD - v."""
    text, tstop = deck_text(circuit, tr_s, vdd, edge, name)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    raw = folder / f"{name}.raw"
    raw.unlink(missing_ok=True)
    deck.write_text(text)
    kit.write_spice_init(folder)

    # run
    try:
        with open(log, "w") as stream:
            status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdin=subprocess.DEVNULL,
                                    stdout=stream, stderr=subprocess.STDOUT).returncode
    except FileNotFoundError:
        raise LumpedError(f"{deck}: ngspice is not on PATH, so the deck cannot run") from None
    output = log.read_text(errors="replace")

    # outcome
    limit = LIMIT_LINE.search(output)
    if status == LIMIT_EXIT and limit:
        raise LumpedError(f"{deck}: the transient reached its limit of {limit.group(2)} time points before "
                          f"{_number(tstop)} s; see {log}")
    if status != 0:
        raise LumpedError(f"{deck}: ngspice exited {status}; see {log}")
    errors = [line.strip() for line in output.splitlines() if ERROR_LINE.match(line) or IGNORED_LINE.match(line)]
    if errors:
        raise LumpedError(f"{deck}: ngspice reported '{errors[0]}'; see {log}")
    if not raw.is_file():
        raise LumpedError(f"{deck}: ngspice wrote no raw file {raw.name}; see {log}")
    try:
        plot = read_raw(raw)[-1]
        time = plot.vector("time").real
        victim = plot.vector("v(victim)").real
    except (RawError, KeyError) as error:
        raise LumpedError(f"{deck}: {error}") from None
    if time.size == 0 or time[-1] < tstop * (1.0 - 1e-6):
        reached = time[-1] if time.size else 0.0
        raise LumpedError(f"{deck}: the transient ends at {_number(reached)} s, short of {_number(tstop)} s; "
                          f"see {log}")

    excursion = victim if edge == "rise" else vdd - victim
    return Response(time_s=time, excursion_v=excursion)
