import os
import re
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path
from types import SimpleNamespace

import pytest

from ivex import kit, macro, sweep
from ivex.spice.cache import Cache
from ivex.spice.deck import Point
from ivex.spice import runner
from ivex.spice.runner import RunError, Stopped, execute, simulate

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def setting(tmp_path_factory):
    design = macro.load(ROOT / "macro" / "macro.yaml")
    return sweep.make_setting(design, "tt", tmp_path_factory.mktemp("build"), jobs=1)


def with_params(point, name, **changes):
    params = dict(point.params)
    params.update(changes)
    return Point(name, tuple(sorted(params.items())))


def healthy(setting, name, load_pf=0.001):
    return sweep.arc_point(setting, name, "rise", 0.1, load_pf, 5e-12, 0.6e-9)


def cached(setting, run, point):
    return Cache(setting.cache_root).has(run.key(point))


# SIMULATOR MODE

def test_deck_runs_in_the_kits_mode(setting):
    run = sweep.port_run(setting, "out0", "mode", [healthy(setting, "mode")])
    execute([run], setting.cache_root, setting.work, jobs=1)
    log = (setting.work / "out0_mode" / "deck.log").read_text()
    assert kit.modes_in_log(log) == "hsa"
    assert (setting.work / "out0_mode" / ".spiceinit").read_text() == kit.spice_init()[0]


def test_mode_enters_the_cache_key(setting):
    run = sweep.port_run(setting, "out0", "key", [healthy(setting, "key")])
    plain = sweep.port_run(setting, "out0", "key", [healthy(setting, "key")])
    plain.init = "set ng_nomodcheck\n"
    assert run.key(run.points[0]) != plain.key(plain.points[0])


def test_wrong_mode_fails(setting):
    run = sweep.port_run(setting, "out0", "wrongmode", [healthy(setting, "wrongmode")])
    run.init = "set ng_nomodcheck\n"
    with pytest.raises(RunError, match=r"compatibility mode '' , not the kit's 'hsa'".replace(" ,", ",")):
        execute([run], setting.cache_root, setting.work, jobs=1)


# TIME-POINT LIMIT

def test_limit_is_a_multiple_of_stop_over_step(setting):
    point = sweep.arc_point(setting, "p", "fall", 0.05, 0.01, 2e-12, 1e-9)
    assert point.get("limit") == sweep.LIMIT_FACTOR * 500


def test_transient_past_its_limit_fails_and_keeps_earlier_points(setting):
    first = healthy(setting, "first", 0.0011)

    # 300 input corners 1 ps apart force at least 300 time points against a limit of 48
    corners = " ".join(f"{20e-12 + k * 1e-12:.6g} {0.01 * (k % 2):g}" for k in range(300))
    stuck = with_params(sweep.arc_point(setting, "stuck", "rise", 0.1, 0.001, 50e-12, 0.6e-9), "stuck",
                        pwl=f"0 0 {corners}")
    assert stuck.get("limit") == 48
    third = healthy(setting, "third", 0.0012)
    run = sweep.port_run(setting, "out0", "limit", [first, stuck, third])
    with pytest.raises(RunError, match=r"out0_limit/deck.sp: point stuck reached its limit of 48 time points"
                                       r".*1 points before it are cached; see .*deck.log"):
        execute([run], setting.cache_root, setting.work, jobs=1)
    assert cached(setting, run, first)
    assert not cached(setting, run, stuck) and not cached(setting, run, third)


def test_limit_one_above_the_count_passes_one_below_fails(setting):
    probe = healthy(setting, "count", 0.0013)
    run = sweep.port_run(setting, "out1", "count", [probe])
    execute([run], setting.cache_root, setting.work, jobs=1)
    needed = Cache(setting.cache_root).get(run.key(probe))["time"].size

    enough = with_params(probe, "enough", limit=needed + 1)
    run = sweep.port_run(setting, "out1", "enough", [enough])
    assert execute([run], setting.cache_root, setting.work, jobs=1).transients == 1

    short = with_params(probe, "short", limit=needed - 1)
    run = sweep.port_run(setting, "out1", "short", [short])
    with pytest.raises(RunError, match=f"point short reached its limit of {needed - 1} time points"):
        execute([run], setting.cache_root, setting.work, jobs=1)


# STOPS

def ngspice_under(folder):
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            command = (entry / "cmdline").read_bytes().split(b"\0")
            where = os.readlink(entry / "cwd")
        except OSError:
            continue
        if str(folder) in where or any(str(folder).encode() in part for part in command):
            found.append((entry.name, command[0].decode(errors="replace")))
    return found


def one_port_macro(folder):
    folder.mkdir()
    (folder / "ivex_drv4.sp").write_text((ROOT / "macro" / "ivex_drv4.sp").read_text())
    (folder / "macro.yaml").write_text(
        "macro: ivex_drv4\nnetlist: ivex_drv4.sp\nsupply: VPWR\nground: VGND\ncorner: tt\n"
        "ports:\n  out0: {subckt: ivex_port0, input: in0}\nloads:\n  points: 2\n  smallest_pf: 0.0005\n")
    return folder / "macro.yaml"


def entries(cache_root):
    return {path: path.stat().st_mtime_ns for path in Path(cache_root).rglob("*.npz")}


def _sweep_until_grid(command, grid, raw_files):
    process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, cwd=ROOT)

    # stop once the grid deck has written raw_files points
    deadline = time.monotonic() + 300
    while len(list(grid.glob("*.raw"))) < raw_files:
        assert process.poll() is None, process.communicate()
        assert time.monotonic() < deadline, "the grid deck never started"
        time.sleep(0.05)
    process.send_signal(signal.SIGTERM)
    out, err = process.communicate(timeout=60)
    return process.returncode, out, err


def test_sigterm_ends_everything_and_the_rerun_uses_the_cache(tmp_path):
    yaml_path = one_port_macro(tmp_path / "macro")
    build = tmp_path / "build"
    command = [sys.executable, "-m", "ivex.cli", "sweep", str(yaml_path), "--corner", "tt", "--build", str(build),
               "--jobs", "1"]
    grid = build / "run" / "tt" / "out0_round1"  # the first round runs grid points and probes in one deck
    status, out, err = _sweep_until_grid(command, grid, 1)

    assert status == 130, err
    assert err.strip().splitlines() == [
        "ivex sweep: stopped by SIGTERM; every point simulated before it stays cached"]
    assert "tt coarse: 1 deck, 30 points to simulate, 0 cached" in out.splitlines()
    assert "tt coarse: 30 of 30 points, 1 of 1 decks done" in out.splitlines()
    assert ngspice_under(tmp_path) == []
    assert not list((build / "cache").rglob("*.part"))
    before = entries(build / "cache")
    assert before

    # the rerun finds the coarse and max_capacitance points cached, and is stopped in its grid too,
    # once a second raw file shows that the first is complete and will be filed
    for raw in grid.glob("*.raw"):
        raw.unlink()
    status, out, err = _sweep_until_grid(command, grid, 2)
    assert status == 130, err
    assert "tt coarse: all 30 points cached" in out.splitlines()
    assert not [line for line in out.splitlines() if "to simulate" in line and "grid" not in line]
    after = entries(build / "cache")
    assert {path: after[path] for path in before} == before
    assert len(after) > len(before)


def test_small_limit_does_not_carry_over_to_the_next_point(setting):
    short = with_params(healthy(setting, "short_first", 0.0014), "short_first")
    long = with_params(sweep.arc_point(setting, "long_second", "rise", 0.1, 0.0014, 5e-12, 2.4e-9), "long_second")
    assert short.get("limit") < long.get("limit") / 2
    run = sweep.port_run(setting, "out1", "carry", [short, long])
    assert execute([run], setting.cache_root, setting.work, jobs=1).transients == 2
    assert Cache(setting.cache_root).get(run.key(long))["time"].size > short.get("limit")


# FAILED POINTS

# The second point's alter fails, and its write then files the first point's plot again
# under the second point's name, complete and with the same stop time.
FAILING_DECK = """* three points, the second of which fails to set up
V1 in 0 PWL(0 0 1n 0 1.01n 1)
R1 in out 1k
C1 out 0 1p
.control
set filetype=binary
echo ivex-point p1
tran 1p 2n 0 10p
write p1.raw v(in) v(out)
echo ivex-point p2
alter @r9[resistance] = 2k
write p2.raw v(in) v(out)
echo ivex-point p3
alter @r1[resistance] = 2k
tran 1p 2n 0 10p
write p3.raw v(in) v(out)
quit
.endc
.end
"""


def test_error_in_one_point_keeps_only_the_points_before_it(tmp_path):
    points = [(name, name * 32, 2e-9) for name in ("p1", "p2", "p3")]
    with pytest.raises(RunError, match=r"deck.sp: ngspice reported 'Error: no such device .*r9'; 1 points before it"):
        simulate(tmp_path / "run", FAILING_DECK, points, tmp_path / "cache", ("time", "v(out)"))
    assert (tmp_path / "run" / "p2.raw").exists()
    cache = Cache(tmp_path / "cache")
    assert [cache.has(key) for _, key, _ in points] == [True, False, False]


def test_ngspice_ended_by_sigterm_is_a_stop(tmp_path):
    deck = ("* long run\nV1 a 0 SIN(0 1 1g)\nR1 a b 1k\nC1 b 0 1p\n.control\nset filetype=binary\n"
            "echo ivex-point p\ntran 0.1p 1u 0 0.1p\nwrite p.raw v(a) v(b)\nquit\n.endc\n.end\n")
    outcome = {}

    def run():
        try:
            simulate(tmp_path / "run", deck, [("p", "9" * 64, 1e-6)], tmp_path / "cache", ("time", "v(b)"))
        except BaseException as error:
            outcome["error"] = error

    worker = threading.Thread(target=run)
    worker.start()
    deadline = time.monotonic() + 30
    while not runner.LIVE.processes:
        assert time.monotonic() < deadline, "ngspice never started"
        time.sleep(0.01)
    # ngspice 45 in batch mode has been seen to run on after a SIGINT, so SIGTERM is sent
    os.kill(next(iter(runner.LIVE.processes)).pid, signal.SIGTERM)
    worker.join(60)
    assert not worker.is_alive()
    assert isinstance(outcome.get("error"), Stopped)
    assert outcome["error"].signal_name == "SIGTERM"
    assert not Cache(tmp_path / "cache").has("9" * 64)


# FAILED FINAL TIME STEP

FINAL_STEP_DECK = ROOT / "tests" / "cases" / "final_step" / "rc_final_step.sp"
REPORT = 'doAnalyses: TRAN:  Timestep too small; time = {time}, timestep = {step}: trouble with node "v1#branch"'
LOG_POINTS = [("final", "f" * 64, 4.936e-9), ("after", "a" * 64, 0.6e-9)]


def final_step_log(time="4.936e-09", step="2.5625e-24"):
    return ["ivex-point final", "No. of Data Rows : 2424", REPORT.format(time=time, step=step), "", "",
            "tran simulation(s) aborted", 'binary raw file "final.raw"', "ivex-point after",
            "No. of Data Rows : 134", 'binary raw file "after.raw"']


def test_real_final_step_failure_is_filed_with_the_point_after_it(setting):
    final = sweep.arc_point(setting, "final", "fall", 1.5, 0.00346054, 2.05e-12, 4.936e-9)
    after = healthy(setting, "after", 0.0015)
    run = sweep.port_run(setting, "out3", "final", [final, after])
    assert execute([run], setting.cache_root, setting.work, jobs=1).transients == 2

    log = (setting.work / "out3_final" / "deck.log").read_text()
    assert "Timestep too small; time = 4.936e-09, timestep = " in log
    assert "tran simulation(s) aborted" in log
    time = Cache(setting.cache_root).get(run.key(final))["time"]
    assert time[-1] == pytest.approx(4.936e-9, rel=1e-6, abs=0)
    assert cached(setting, run, after)


# 4.936e-18 s is the largest step and 4.936e-12 s the largest distance from the stop time
@pytest.mark.parametrize("time, step, exempt", [
    ("4.936e-09", "2.5625e-24", True),
    ("4.936e-09", "4.935e-18", True),
    ("4.9405e-09", "2.5625e-24", True),
    ("4.9315e-09", "2.5625e-24", True),
    ("2.468e-09", "2.5625e-24", False),
    ("4.936e-09", "4.937e-18", False),
    ("4.9410e-09", "2.5625e-24", False),
    ("4.9310e-09", "2.5625e-24", False),
])
def test_final_step_is_exempt_only_at_the_stop_time(time, step, exempt):
    assert runner._final_steps(final_step_log(time, step), LOG_POINTS) == ({2, 5} if exempt else set())


def test_abort_is_exempt_only_right_after_an_exempt_report():
    lines = final_step_log()
    lines.insert(3, "Warning: singular matrix")
    assert runner._final_steps(lines, LOG_POINTS) == {2}

    lines = ["ivex-point final", "", "tran simulation(s) aborted"]
    assert runner._final_steps(lines, LOG_POINTS) == set()


def test_report_before_any_point_is_never_exempt():
    lines = final_step_log()
    lines = lines[2:6] + lines[:2] + lines[6:]
    assert runner._final_steps(lines, LOG_POINTS) == set()


def final_step_points(stops=(2e-9, 2e-9)):
    return [(name, name * 32, tstop) for name, tstop in zip(("p1", "p2"), stops)]


def run_final_step(folder, points, time, step):
    deck = FINAL_STEP_DECK.read_text().format(time=time, step=step)
    return simulate(folder / "run", deck, points, folder / "cache", ("time", "v(out)"))


def test_exempt_report_files_both_points(tmp_path):
    points = final_step_points()
    assert run_final_step(tmp_path, points, "2e-09", "2.5625e-24") == 2
    cache = Cache(tmp_path / "cache")
    assert [cache.get(key)["time"][-1] for _, key, _ in points] == pytest.approx([2e-9, 2e-9], rel=1e-6, abs=0)


@pytest.mark.parametrize("time, step", [("1e-09", "2.5625e-24"), ("2e-09", "2.02e-18"), ("2.0021e-09", "2.5625e-24")])
def test_report_outside_the_limits_fails_the_point(tmp_path, time, step):
    points = final_step_points()
    report = REPORT.format(time=time, step=step)
    with pytest.raises(RunError, match=re.escape(f"ngspice reported '{report}'; 0 points before it are cached")):
        run_final_step(tmp_path, points, time, step)
    cache = Cache(tmp_path / "cache")
    assert not any(cache.has(key) for _, key, _ in points)


# the report stays exempt for the declared 2.001 ns, but the raw file stops at the simulated 2 ns
def test_exempt_report_with_an_early_raw_end_fails(tmp_path):
    points = final_step_points(stops=(2.001e-9, 2e-9))
    with pytest.raises(RunError, match=r"p1.raw: time ends at 2e-09, not at its stop value 2.001e-09"):
        run_final_step(tmp_path, points, "2e-09", "2.5625e-24")
    cache = Cache(tmp_path / "cache")
    assert not any(cache.has(key) for _, key, _ in points)


# DC POINTS

DC_DECK = """* dc sweep of a resistor
V1 a 0 0
R1 a 0 1k
.control
set filetype=binary
echo ivex-point p
dc v1 -0.02 {stop} 0.001
write p.raw i(v1)
quit
.endc
.end
"""


def test_dc_point_is_filed_with_its_sweep(tmp_path):
    point = runner.Expected("p", "2" * 64, 0.02, "v(v-sweep)", ("i(v1)",))
    simulate(tmp_path / "run", DC_DECK.format(stop=0.02), [point], tmp_path / "cache", ("time",))
    vectors = Cache(tmp_path / "cache").get("2" * 64)
    assert sorted(vectors) == ["i(v1)", "v(v-sweep)"]
    assert vectors["i(v1)"][-1] == pytest.approx(-0.02 / 1000.0, rel=1e-6)


def test_dc_point_that_stops_short_fails(tmp_path):
    point = runner.Expected("p", "3" * 64, 0.02, "v(v-sweep)", ("i(v1)",))
    with pytest.raises(RunError, match=r"v\(v-sweep\) ends at 0.01, not at its stop value 0.02"):
        simulate(tmp_path / "run", DC_DECK.format(stop=0.01), [point], tmp_path / "cache", ("time",))
    assert not Cache(tmp_path / "cache").has("3" * 64)


# JOBS AND PROGRESS

@pytest.mark.parametrize("jobs", [0, -1])
def test_jobs_below_one_fail_with_nothing_to_run(setting, jobs):
    with pytest.raises(RunError, match=f"jobs must be a whole number of at least 1, got {jobs}"):
        execute([], setting.cache_root, setting.work, jobs=jobs)
    assert execute([], setting.cache_root, setting.work, jobs=1).processes == 0


def test_each_point_is_counted_once_and_said(setting):
    points = [healthy(setting, "count_a", 0.00123), healthy(setting, "count_b", 0.00124)]
    run = sweep.port_run(setting, "out0", "count", points)
    keys = {run.key(point) for point in points}
    said = []
    first = execute([run], setting.cache_root, setting.work, jobs=1, progress=said.append, stage="tt count")
    assert (first.simulated, first.found) == (keys, set())
    assert said == ["tt count: 1 deck, 2 points to simulate, 0 cached", "tt count: 2 of 2 points, 1 of 1 decks done"]

    said.clear()
    again = execute([run], setting.cache_root, setting.work, jobs=1, progress=said.append, stage="tt count")
    assert (again.simulated, again.found) == (set(), keys)
    assert said == ["tt count: all 2 points cached"]


def stage_lines(folder, sizes, clock=None):
    said = []
    pending = [(SimpleNamespace(name=name), [None] * size) for name, size in sizes.items()]
    clock = clock or SimpleNamespace(now=0.0)
    lines = runner._Progress(said.append, "tt grid 1", folder, pending, interval=10.0, now=lambda: clock.now)
    return lines, said


def started_points(folder, name, count):
    (folder / name).mkdir(exist_ok=True)
    (folder / name / "deck.log").write_text("".join(f"ivex-point p{n}\nNo. of Data Rows : 99\n" for n in range(count)))


def test_stage_lines_follow_the_markers_by_tenths(tmp_path):
    lines, said = stage_lines(tmp_path, {"out0_grid": 60, "out1_grid": 60})
    lines.start(8)
    lines.follow()
    assert said == ["tt grid 1: 2 decks, 120 points to simulate, 8 cached"]

    # the last marker is a point still running, so 12 markers are 11 points, one short of a tenth
    started_points(tmp_path, "out0_grid", 12)
    lines.follow()
    assert len(said) == 1
    started_points(tmp_path, "out0_grid", 13)
    lines.follow()
    lines.follow()
    assert said[1:] == ["tt grid 1: 12 of 120 points, 0 of 2 decks done"]

    lines.deck_done("out0_grid")
    lines.deck_done("out1_grid")
    assert said[2:] == ["tt grid 1: 60 of 120 points, 1 of 2 decks done",
                        "tt grid 1: 120 of 120 points, 2 of 2 decks done"]


def test_small_stage_says_only_its_start_and_end(tmp_path):
    lines, said = stage_lines(tmp_path, {f"out{port}_maxcap0": 2 for port in range(4)})
    lines.start(0)
    for port in range(4):
        lines.deck_done(f"out{port}_maxcap0")
    assert said == ["tt grid 1: 4 decks, 8 points to simulate, 0 cached",
                    "tt grid 1: 8 of 8 points, 4 of 4 decks done"]


def test_cached_stage_says_one_line(tmp_path):
    lines, said = stage_lines(tmp_path, {})
    lines.start(392)
    assert said == ["tt grid 1: all 392 points cached"]
    lines, said = stage_lines(tmp_path, {})
    lines.start(0)
    assert said == []


def test_stage_lines_come_at_least_every_interval(tmp_path):
    clock = SimpleNamespace(now=100.0)
    lines, said = stage_lines(tmp_path, {"out0_grid": 60, "out1_grid": 60}, clock)
    lines.start(0)

    # a line once 10 s have passed without one, even with no point finished
    clock.now = 109.99
    lines.follow()
    assert len(said) == 1
    clock.now = 110.0
    lines.follow()
    assert said[1:] == ["tt grid 1: 0 of 120 points, 0 of 2 decks done"]

    # the interval runs from the last line, whichever made it
    started_points(tmp_path, "out0_grid", 6)
    clock.now = 115.0
    lines.follow()
    assert len(said) == 2
    started_points(tmp_path, "out0_grid", 13)
    clock.now = 116.0
    lines.follow()
    assert said[2:] == ["tt grid 1: 12 of 120 points, 0 of 2 decks done"]
    clock.now = 125.99
    lines.follow()
    assert len(said) == 3
    clock.now = 126.0
    lines.follow()
    assert said[3:] == ["tt grid 1: 12 of 120 points, 0 of 2 decks done"]

    # the next tenth still counts from the points last said
    started_points(tmp_path, "out0_grid", 24)
    clock.now = 127.0
    lines.follow()
    assert len(said) == 4
    started_points(tmp_path, "out0_grid", 25)
    lines.follow()
    assert said[4:] == ["tt grid 1: 24 of 120 points, 0 of 2 decks done"]


def test_a_running_stage_is_never_silent_for_10_s():
    assert runner.PROGRESS_EVERY_S + runner.POLL_S <= 10.0


def test_progress_to_takes_the_lines_of_an_execute_without_its_own(setting):
    point = healthy(setting, "default_lines", 0.00125)
    run = sweep.port_run(setting, "out0", "default_lines", [point])
    said = []
    with runner.progress_to(said.append):
        execute([run], setting.cache_root, setting.work, jobs=1, stage="tt lines")
    assert said == ["tt lines: 1 deck, 1 points to simulate, 0 cached", "tt lines: 1 of 1 points, 1 of 1 decks done"]

    own = []
    with runner.progress_to(said.append):
        execute([run], setting.cache_root, setting.work, jobs=1, progress=own.append, stage="tt lines")
    execute([run], setting.cache_root, setting.work, jobs=1, stage="tt lines")
    assert own == ["tt lines: all 1 points cached"]
    assert len(said) == 2


def test_element_line_that_ngspice_ignores_fails(tmp_path):
    deck = FAILING_DECK.replace("echo ivex-point p2\nalter @r9[resistance] = 2k\n", "")
    deck = deck.replace(".control", "Cbroken out\n.control", 1)
    points = [(name, name * 32, 2e-9) for name in ("p1", "p3")]
    with pytest.raises(RunError, match=r"ngspice reported .*not a valid capacitor instance line, ignored"):
        simulate(tmp_path / "run", deck, points, tmp_path / "cache", ("time", "v(out)"))
    assert not Cache(tmp_path / "cache").has("p1" * 32)


def test_missing_tools_on_path_fail_naming_the_deck(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(RunError, match=r"run/deck\.sp: stdbuf is not on PATH"):
        simulate(tmp_path / "run", FAILING_DECK, [("p1", "p1" * 32, 2e-9)], tmp_path / "cache", ("time", "v(out)"))
