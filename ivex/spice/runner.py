import os
import re
import subprocess
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ivex.spice.cache import Cache
from ivex.spice.raw import RawError, read_raw


class RunError(RuntimeError):
    pass


ERROR_LINE = re.compile(r"^\s*(error\b|.*\bsimulation\(s\) aborted|.*timestep too small|.*doanalyses:)",
                        re.IGNORECASE)


@dataclass
class Stats:
    processes: int = 0
    transients: int = 0
    hits: int = 0


def default_jobs():
    return len(os.sched_getaffinity(0))


def _vector_name(name):
    name = name.lower()
    if name.endswith("#branch"):
        return f"i({name[:-7]})"
    if name == "time" or "(" in name:
        return name
    return f"v({name})"


def simulate(folder, deck_text, points, cache_root, vectors):
    """Run one deck in its own folder and file the vectors of every point in the cache."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.raw"):
        stale.unlink()
    deck = folder / "deck.sp"
    log = folder / "deck.log"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", "-o", log.name, deck.name], cwd=folder,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    text = log.read_text(errors="replace") if log.exists() else ""
    if result.returncode != 0:
        raise RunError(f"{deck}: ngspice exited {result.returncode}; see {log}")
    errors = [line for line in text.splitlines() + result.stderr.splitlines() if ERROR_LINE.match(line)]
    if errors:
        raise RunError(f"{deck}: ngspice reported '{errors[0].strip()}'; see {log}")

    cache = Cache(cache_root)
    for name, key, tstop in points:
        raw = folder / f"{name}.raw"
        if not raw.exists():
            raise RunError(f"{deck}: point {name} wrote no raw file; see {log}")
        try:
            plots = read_raw(raw)
        except RawError as error:
            raise RunError(f"{deck}: {error}") from None
        if len(plots) != 1:
            raise RunError(f"{raw}: expected one plot, found {len(plots)}")
        found = {_vector_name(vector): values for vector, values in plots[0].vectors.items()}
        missing = [vector for vector in vectors if vector not in found]
        if missing:
            raise RunError(f"{raw}: no vector {missing[0]} (has {', '.join(found)})")
        time = found["time"]
        if time.size < 2 or abs(time[-1] - tstop) > 1e-6 * tstop:
            raise RunError(f"{raw}: ends at {time[-1]:.6g} s, before the stop time {tstop:.6g} s")
        cache.put(key, {vector: np.real(found[vector]) for vector in vectors})
        raw.unlink()
    return len(points)


def execute(runs, cache_root, work, jobs=None, progress=None):
    """Simulate every point of every run that is not cached yet, one ngspice process per run."""
    cache = Cache(cache_root)
    stats = Stats()
    pending = []
    for run in runs:
        missing = [point for point in run.points if not cache.has(run.key(point))]
        stats.hits += len(run.points) - len(missing)
        if missing:
            pending.append((run, missing))
    if not pending:
        return stats

    jobs = jobs or default_jobs()
    with ProcessPoolExecutor(max_workers=min(jobs, len(pending))) as pool:
        futures = {}
        for run, missing in pending:
            points = [(point.name, run.key(point), float(point.get("tstop_s"))) for point in missing]
            future = pool.submit(simulate, Path(work) / run.name, run.text(missing), points, str(cache_root),
                                 run.vectors)
            futures[future] = run
        done = 0
        for future in as_completed(futures):
            stats.transients += future.result()
            stats.processes += 1
            done += 1
            if progress:
                progress(f"{done} of {len(pending)} decks done ({futures[future].name})")
    return stats
