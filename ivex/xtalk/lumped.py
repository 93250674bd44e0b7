import hashlib
import json
import math
from pathlib import Path
from typing import NamedTuple

import numpy as np

from ivex import kit
from ivex.spice import runner
from ivex.spice.cache import Cache
from ivex.spice.deck import DeckError, ngspice_version, template
from ivex.sweep import LIMIT_FACTOR
from ivex.xtalk import inputs, model

DECK = "lumped.sp"
STEPS_PER_RAMP = 2000  # maximum step Tr / 2000 keeps the step error far below the 0.5 % comparison
TAIL_TAUS = 5.0  # simulated time after the ramp, in tau2
VECTORS = ("time", "v(victim)")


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
    held at VDD, whose excursion is VDD - v. The run goes through the project's runner and files
    its vectors in folder/cache."""
    text, tstop = deck_text(circuit, tr_s, vdd, edge, name)
    folder = Path(folder)
    deck = folder / "deck.sp"
    init, modes = kit.spice_init()
    try:
        key = hashlib.sha256(json.dumps([text, init, ngspice_version()]).encode()).hexdigest()
    except DeckError as error:
        raise LumpedError(f"{deck}: {error}") from None
    try:
        runner.simulate(folder, text, [(name, key, tstop)], folder / "cache", VECTORS, init, modes)
    except runner.RunError as error:
        raise LumpedError(str(error)) from None
    found = Cache(folder / "cache").get(key)
    excursion = found["v(victim)"] if edge == "rise" else vdd - found["v(victim)"]
    return Response(time_s=found["time"], excursion_v=excursion)
