import os
import re
import signal
import subprocess
import threading
import time as clock
from contextlib import contextmanager
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

import numpy as np

from ivex.kit import modes_in_log
from ivex.spice.cache import Cache
from ivex.spice.raw import RawError, read_raw
from ivex.spice.stop import Stopped


class RunError(RuntimeError):
    pass


# ngspice drops an element line that it cannot read with a warning and simulates the rest
ERROR_LINE = re.compile(r"^\s*(error\b|.*\bsimulation\(s\) aborted|.*timestep too small|.*doanalyses:|"
                        r"warning:.*\bignored\b)", re.IGNORECASE)
FINAL_STEP = re.compile(r"timestep too small; time = (\S+), timestep = (\S+):", re.IGNORECASE)
ABORTED = re.compile(r"^\s*tran simulation\(s\) aborted\s*$", re.IGNORECASE)
LIMIT_LINE = re.compile(r"^ivex-limit (\S+) (\d+)\s*$", re.MULTILINE)
POINT_LINE = re.compile(r"^ivex-point (\S+)\s*$")
POINT_MARKS = re.compile(rb"^ivex-point ", re.MULTILINE)
LIMIT_EXIT = 3  # the exit status that the point template gives a transient stopped at its limit
KILL_GRACE_S = 2.0

# The wait loop looks at the logs every 0.5 s, so a stage that runs prints a line at least every 10 s.
PROGRESS_EVERY_S = 9.5
POLL_S = 0.5

# ngspice ended by SIGINT or SIGTERM (a Ctrl-C at the terminal reaches it too) counts as a stop
SIGNAL_EXITS = {130: "SIGINT", 143: "SIGTERM", -signal.SIGINT: "SIGINT", -signal.SIGTERM: "SIGTERM"}


@dataclass
class Stats:
    processes: int = 0
    transients: int = 0
    hits: int = 0
    simulated: set = field(default_factory=set)  # keys of the points filed
    found: set = field(default_factory=set)  # keys found in the cache


class Expected(NamedTuple):
    """A point that a deck must file: its raw file's scale must end at stop."""
    name: str
    key: str
    stop: float
    scale: str = "time"
    vectors: tuple = None  # None: the deck's own list


def default_jobs():
    return len(os.sched_getaffinity(0))


# RUNNING PROCESSES

class _Live:
    """Every ngspice process this interpreter has started and not yet reaped, so a stop can end them."""

    def __init__(self):
        self.lock = threading.Lock()
        self.processes = set()
        self.stopping = threading.Event()

    def start(self, command, folder, log):
        with self.lock:
            if self.stopping.is_set():
                raise Stopped("stop")
            try:
                process = subprocess.Popen(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=log,
                                           stderr=subprocess.STDOUT)
            except FileNotFoundError:
                raise RunError(f"{Path(folder) / 'deck.sp'}: {command[0]} is not on PATH") from None
            self.processes.add(process)
        return process

    def finish(self, process):
        with self.lock:
            self.processes.discard(process)

    def end_all(self):
        with self.lock:
            self.stopping.set()
            processes = list(self.processes)
        for process in processes:
            if process.poll() is None:
                process.terminate()
        deadline = clock.monotonic() + KILL_GRACE_S
        for process in processes:
            try:
                process.wait(timeout=max(0.0, deadline - clock.monotonic()))
            except subprocess.TimeoutExpired:
                process.kill()
                process.wait()


LIVE = _Live()


# ONE DECK

def _vector_name(name):
    name = name.lower()
    if name.endswith("#branch"):
        return f"i({name[:-7]})"
    if name == "time" or "(" in name:
        return name
    return f"v({name})"


def _file_point(raw, key, stop, vectors, cache, scale="time"):
    plots = read_raw(raw)
    if len(plots) != 1:
        raise RunError(f"{raw}: expected one plot, found {len(plots)}")
    found = {_vector_name(vector): values for vector, values in plots[0].vectors.items()}
    missing = [vector for vector in (scale, *vectors) if vector not in found]
    if missing:
        raise RunError(f"{raw}: no vector {missing[0]} (has {', '.join(found)})")
    values = np.real(found[scale])
    if values.size < 2 or abs(values[-1] - stop) > 1e-6 * abs(stop):
        raise RunError(f"{raw}: {scale} ends at {values[-1]:.6g}, not at its stop value {stop:.6g}")
    cache.put(key, {vector: np.real(found[vector]) for vector in dict.fromkeys((scale, *vectors))})
    raw.unlink()


def _final_steps(lines, points):
    """Lines of a 'Timestep too small' failure at a point's own stop time, and the abort line after it.

    In the kit's hsa mode ngspice 45 can place the last time point but one a few ulps short of the
    stop time and then fail the remaining step of about 1e-24 s (port 3, falling, 1.5 ns input,
    3.46 fF, stop time 4.936 ns). Every sample up to the stop time is then written, so the point is
    filed after _file_point has checked that its raw file ends at the stop time."""
    points = [Expected(*point) for point in points]
    stops = {point.name: point.stop for point in points if point.scale == "time"}
    current = None
    skipped = set()
    for number, line in enumerate(lines):
        marker = POINT_LINE.match(line)
        if marker:
            current = marker.group(1)
            continue
        match = FINAL_STEP.search(line)
        if match and current in stops:
            try:
                time, step = float(match.group(1)), float(match.group(2))
            except ValueError:
                continue
            tstop = stops[current]
            if abs(time - tstop) <= 1e-3 * tstop and step <= 1e-9 * tstop:
                skipped.add(number)
                following = next((n for n in range(number + 1, len(lines)) if lines[n].strip()), None)
                if following is not None and ABORTED.match(lines[following]):
                    skipped.add(following)
    return skipped


def simulate(folder, deck_text, points, cache_root, vectors, init=None, modes=None, files=None):
    """Run one deck in its own folder and file the vectors of every finished point in the cache.

    points are Expected tuples, or (name, key, tstop) for a transient that writes vectors. init is
    the text of the .spiceinit placed beside the deck and modes the compatibility modes that ngspice
    must then report ('hsa'). files are circuit files that the deck sources, by name. Points that
    finished before a failure stay cached.
    """
    points = [Expected(*point) for point in points]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in (*folder.glob("*.raw"), *folder.glob("*.cir")):
        stale.unlink()
    deck = folder / "deck.sp"
    log = folder / "deck.log"
    deck.write_text(deck_text)
    for name, text in (files or {}).items():
        if Path(name).name != name or not name.endswith(".cir"):
            raise RunError(f"{deck}: circuit file {name!r} must be a plain file name ending in .cir")
        (folder / name).write_text(text)
    settings = folder / ".spiceinit"
    if init is not None:
        settings.write_text(init)
    else:
        settings.unlink(missing_ok=True)

    with open(log, "w") as stream:
        # line-buffered, so that an error lands in the log after the marker of the point that made it
        process = LIVE.start(["stdbuf", "-oL", "ngspice", "-b", deck.name], folder, stream)
        try:
            status = process.wait()
        finally:
            LIVE.finish(process)
    text = log.read_text(errors="replace")

    # a run in another simulator mode files nothing, because its keys claim the kit's mode
    seen = modes_in_log(text)
    wrong_mode = modes is not None and seen != modes

    # file what finished ahead of the first error line, whose point may have left a stale plot behind
    lines = text.splitlines()
    errors = [number for number, line in enumerate(lines)
              if ERROR_LINE.match(line) and number not in _final_steps(lines, points)]
    failed = None
    if errors:
        started = [POINT_LINE.match(line) for line in lines[:errors[0]]]
        started = [match.group(1) for match in started if match]
        failed = started[-1] if started else ""
    cache = Cache(cache_root)
    filed = 0
    first_error = None
    for point in points:
        raw = folder / f"{point.name}.raw"
        if wrong_mode or point.name == failed or failed == "" or not raw.exists():
            break
        try:
            _file_point(raw, point.key, point.stop, point.vectors or vectors, cache, point.scale)
            filed += 1
        except (RunError, RawError) as error:
            first_error = str(error)
            break

    if LIVE.stopping.is_set():
        raise Stopped("stop")
    if wrong_mode:
        raise RunError(f"{deck}: ngspice ran in compatibility mode {seen!r}, not the kit's {modes!r}; see {log}")
    if status in SIGNAL_EXITS:
        raise Stopped(SIGNAL_EXITS[status])
    limit = LIMIT_LINE.search(text)
    if status == LIMIT_EXIT and limit:
        raise RunError(f"{deck}: point {limit.group(1)} reached its limit of {limit.group(2)} time points "
                       f"before its stop time; {filed} points before it are cached; see {log}")
    if status != 0:
        raise RunError(f"{deck}: ngspice exited {status}; {filed} points are cached; see {log}")
    if errors:
        raise RunError(f"{deck}: ngspice reported '{lines[errors[0]].strip()}'; {filed} points before it are "
                       f"cached; see {log}")
    if first_error:
        raise RunError(f"{deck}: {first_error}")
    if filed != len(points):
        raise RunError(f"{deck}: point {points[filed][0]} wrote no raw file; see {log}")
    return filed


# MANY DECKS

class _Progress:
    """Lines of one stage: its size, then the points done after every tenth of them (ten at least), after
    every interval without a line, and at its end.

    Each point template echoes an ivex-point marker as its point starts, and stdbuf keeps the log
    line-buffered, so every marker but the last in a running deck's log is a finished point."""

    def __init__(self, say, stage, work, pending, interval=PROGRESS_EVERY_S, now=clock.monotonic):
        self.say = say
        self.stage = stage
        self.logs = {run.name: Path(work) / run.name / "deck.log" for run, _ in pending}
        self.sizes = {run.name: len(missing) for run, missing in pending}
        self.finished = dict.fromkeys(self.sizes, 0)
        self.total = sum(self.sizes.values())
        self.step = max(self.total // 10, 10)
        self.shown = 0
        self.decks = 0
        self.interval = interval
        self.now = now
        self.last = now()

    def _line(self, text):
        self.say(text)
        self.last = self.now()

    def start(self, cached):
        if self.total:
            decks = f"{len(self.sizes)} deck{'s' if len(self.sizes) > 1 else ''}"
            self._line(f"{self.stage}: {decks}, {self.total} points to simulate, {cached} cached")
        elif cached:
            self._line(f"{self.stage}: all {cached} points cached")

    def deck_done(self, name):
        self.finished[name] = self.sizes[name]
        self.decks += 1
        self._report()

    def follow(self):
        for name, log in self.logs.items():
            if self.finished[name] < self.sizes[name]:
                try:
                    started = len(POINT_MARKS.findall(log.read_bytes()))
                except FileNotFoundError:
                    continue
                self.finished[name] = max(self.finished[name], min(started - 1, self.sizes[name]))
        self._report()

    def _report(self):
        done = sum(self.finished.values())
        tenth = done > self.shown and done >= min(self.shown + self.step, self.total)
        if tenth or self.now() - self.last >= self.interval:
            self.shown = max(self.shown, done)
            self._line(f"{self.stage}: {done} of {self.total} points, {self.decks} of {len(self.sizes)} decks done")


_DEFAULT = {"progress": None}


@contextmanager
def progress_to(say):
    """Stage lines of every execute in the block that is given no progress of its own go to say."""
    previous = _DEFAULT["progress"]
    _DEFAULT["progress"] = say
    try:
        yield
    finally:
        _DEFAULT["progress"] = previous


def execute(runs, cache_root, work, jobs=None, progress=None, stage="run"):
    """Simulate every point of every run that is not cached yet, one ngspice process per run.

    The first failure or a stop ends every other ngspice process and cancels the decks not
    started, so nothing is left running; points already filed stay in the cache.
    """
    jobs = default_jobs() if jobs is None else jobs
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise RunError(f"jobs must be a whole number of at least 1, got {jobs!r}")

    progress = progress or _DEFAULT["progress"]
    cache = Cache(cache_root)
    stats = Stats()
    pending = []
    for run in runs:
        missing = []
        for point in run.points:
            key = run.key(point)
            if cache.intact(key):
                stats.found.add(key)
            else:
                missing.append(point)
        stats.hits += len(run.points) - len(missing)
        if missing:
            pending.append((run, missing))

    lines = _Progress(progress, stage, work, pending) if progress else None
    if lines:
        lines.start(stats.hits)
    if not pending:
        return stats

    # the log of an earlier round would pass for this round's progress until ngspice rewrites it
    for run, _ in pending:
        (Path(work) / run.name / "deck.log").unlink(missing_ok=True)

    LIVE.stopping.clear()
    pool = ThreadPoolExecutor(max_workers=min(jobs, len(pending)))
    futures = {}
    try:
        for run, missing in pending:
            points = [run.expected(point) for point in missing]
            future = pool.submit(simulate, Path(work) / run.name, run.text(missing), points, str(cache_root),
                                 run.vectors, run.init, run.modes, run.files(missing))
            futures[future] = run, missing
        waiting = set(futures)
        while waiting:
            finished, waiting = wait(waiting, timeout=POLL_S, return_when=FIRST_COMPLETED)
            for future in finished:
                run, missing = futures[future]
                stats.transients += future.result()
                stats.processes += 1
                stats.simulated.update(run.key(point) for point in missing)
                if lines:
                    lines.deck_done(run.name)
            if lines and waiting:
                lines.follow()
    except BaseException:
        # a second Ctrl-C must not cut the clean-up short, so signals wait until it is done
        masked = threading.current_thread() is threading.main_thread()
        if masked:
            signal.pthread_sigmask(signal.SIG_BLOCK, {signal.SIGINT, signal.SIGTERM})
        try:
            pool.shutdown(wait=False, cancel_futures=True)
            LIVE.end_all()
            pool.shutdown(wait=True)
            LIVE.stopping.clear()
        finally:
            if masked:
                signal.pthread_sigmask(signal.SIG_UNBLOCK, {signal.SIGINT, signal.SIGTERM})
        raise
    pool.shutdown(wait=True)
    return stats
