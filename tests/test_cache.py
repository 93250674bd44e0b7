import shutil
from pathlib import Path

import numpy as np
import pytest
from macro_copy import copy_macro, narrow_port2_pfet

from ivex import macro, sweep
from ivex.spice.cache import Cache, CacheError
from ivex.spice.runner import execute

ROOT = Path(__file__).resolve().parents[1]


def quick_runs(setting):
    runs = []
    for port in setting.macro.ports:
        point = sweep.arc_point(setting, "quick", "rise", 0.1, 0.001, 5e-12, 0.6e-9)
        runs.append(sweep.port_run(setting, port, "quick", [point]))
    return runs


def test_one_port_edit_reruns_only_that_port(tmp_path):
    design = macro.load(copy_macro(tmp_path / "macro"))
    setting = sweep.make_setting(design, "tt", tmp_path / "build", jobs=2)
    first = execute(quick_runs(setting), setting.cache_root, setting.work, jobs=2)
    assert (first.processes, first.transients, first.hits) == (4, 4, 0)

    netlist = tmp_path / "macro" / "ivex_drv4.sp"
    narrow_port2_pfet(netlist)
    design = macro.load(tmp_path / "macro" / "macro.yaml")
    setting = sweep.make_setting(design, "tt", tmp_path / "build", jobs=2, header=setting.header_path)
    runs = quick_runs(setting)
    rerun = [run.name for run in runs if not Cache(setting.cache_root).has(run.key(run.points[0]))]
    assert rerun == ["out2_quick"]
    second = execute(runs, setting.cache_root, setting.work, jobs=2)
    assert (second.processes, second.transients, second.hits) == (1, 1, 3)


def test_same_header_at_another_path_hits(tmp_path):
    design = macro.load(ROOT / "macro" / "macro.yaml")
    setting = sweep.make_setting(design, "tt", tmp_path / "build", jobs=2)
    runs = quick_runs(setting)[:1]
    assert execute(runs, setting.cache_root, setting.work, jobs=1).processes == 1

    other = tmp_path / "elsewhere" / "models.spice"
    other.parent.mkdir()
    shutil.copy(setting.header_path, other)
    moved = sweep.make_setting(design, "tt", tmp_path / "build", jobs=2, header=other)
    assert moved.header_path != setting.header_path
    again = execute(quick_runs(moved)[:1], moved.cache_root, moved.work, jobs=1)
    assert (again.processes, again.hits) == (0, 1)


def test_another_temperature_misses(tmp_path):
    design = macro.load(ROOT / "macro" / "macro.yaml")
    setting = sweep.make_setting(design, "tt", tmp_path / "build", jobs=1)
    warm = tmp_path / "warm.spice"
    warm.write_text(setting.header_path.read_text().replace(".temp 25", ".temp 26"))
    assert warm.read_text() != setting.header_path.read_text()
    other = sweep.make_setting(design, "tt", tmp_path / "build", jobs=1, header=warm)
    run, moved = quick_runs(setting)[0], quick_runs(other)[0]
    assert run.key(run.points[0]) != moved.key(moved.points[0])


def test_entry_round_trip_is_float32(tmp_path):
    cache = Cache(tmp_path)
    time = np.linspace(0, 1e-9, 11)
    cache.put("ab" * 32, {"time": time, "v(out)": np.sin(time * 1e9)})
    stored = cache.get("ab" * 32)
    assert list(stored) == ["time", "v(out)"]
    assert np.array_equal(stored["time"], time.astype(np.float32).astype(np.float64))
    assert cache.get("cd" * 32) is None


def test_garbled_entry_fails(tmp_path):
    cache = Cache(tmp_path)
    path = cache.path("ef" * 32)
    path.parent.mkdir(parents=True)
    path.write_bytes(b"not a numpy archive")
    with pytest.raises(CacheError, match="unreadable cache entry"):
        cache.get("ef" * 32)
