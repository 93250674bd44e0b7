import shutil
import zipfile
from pathlib import Path

import numpy as np
import pytest
from macro_copy import copy_macro, narrow_port2_pfet

from ivex import cli, macro, sweep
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
    with pytest.raises(CacheError, match="damaged cache entry"):
        cache.get("ef" * 32)


# DAMAGED ENTRIES

KEY = "ab" * 32


def stored(folder):
    cache = Cache(folder)
    time = np.linspace(0, 1e-9, 2001)
    cache.put(KEY, {"time": time, "v(out)": np.sin(time * 1e10)})
    return cache, cache.path(KEY), cache.path(KEY).read_bytes()


# bytes kept: the first ones, half the file, and all but the last ones (22 is the zip's end record)
CUTS = [0, 1, 100, "half", -22, -1]


def cut(path, whole, length):
    kept = whole[:len(whole) // 2] if length == "half" else whole[:length]
    path.write_bytes(kept)
    return kept


@pytest.mark.parametrize("length", CUTS)
def test_cut_entry_is_moved_aside_with_one_line(tmp_path, length):
    cache, path, whole = stored(tmp_path)
    kept = cut(path, whole, length)
    said = []
    assert not cache.intact(KEY, said.append)
    aside = path.with_name(f"{KEY}.npz.damaged")
    assert len(said) == 1
    assert said[0].startswith(f"{path}: damaged cache entry (")
    assert said[0].endswith(f"); moved to {aside.name}, and its point is simulated again")
    assert not path.exists() and aside.read_bytes() == kept
    assert cache.get(KEY) is None


def test_whole_entry_is_intact(tmp_path):
    cache, path, _ = stored(tmp_path)
    said = []
    assert cache.intact(KEY, said.append) and said == []
    assert not cache.intact("cd" * 32, said.append) and said == []


def test_zip_of_other_members_is_damaged(tmp_path):
    cache, path, _ = stored(tmp_path)
    with zipfile.ZipFile(path, "w") as archive:
        archive.writestr("names.npy", b"")
    said = []
    assert not cache.intact(KEY, said.append)
    assert said[0].startswith(f"{path}: damaged cache entry (holds names.npy)")


@pytest.mark.parametrize("length", CUTS)
def test_cut_entry_read_directly_fails_naming_it(tmp_path, length):
    cache, path, whole = stored(tmp_path)
    cut(path, whole, length)
    with pytest.raises(CacheError, match=f"^{path}: damaged cache entry .*; moved to {KEY}.npz.damaged, so the next "
                                         "run simulates its point again$"):
        cache.get(KEY)
    assert not path.exists()


def test_garbled_data_inside_a_whole_zip_fails_at_its_read(tmp_path):
    cache, path, whole = stored(tmp_path)
    garbled = bytearray(whole)
    middle = len(whole) // 2
    garbled[middle:middle + 64] = bytes(64)
    path.write_bytes(bytes(garbled))
    assert cache.intact(KEY, print)
    with pytest.raises(CacheError, match="damaged cache entry"):
        cache.get(KEY)
    assert not cache.intact(KEY, print)


def test_damaged_entry_in_a_read_only_folder_is_refused(tmp_path, monkeypatch):
    cache, path, whole = stored(tmp_path)
    cut(path, whole, 100)

    def refused(source, target):
        raise PermissionError(13, "Permission denied", str(source))

    monkeypatch.setattr("ivex.spice.cache.os.replace", refused)
    with pytest.raises(CacheError, match=f"^{path}: damaged cache entry .*, which can't be moved aside "
                                         r"\(Permission denied\)$"):
        cache.intact(KEY, print)
    assert path.exists()


def test_cut_entry_is_simulated_again(tmp_path, capsys):
    design = macro.load(ROOT / "macro" / "macro.yaml")
    setting = sweep.make_setting(design, "tt", tmp_path / "build", jobs=1)
    runs = quick_runs(setting)[:1]
    key = runs[0].key(runs[0].points[0])
    assert execute(runs, setting.cache_root, setting.work, jobs=1).processes == 1
    cache = Cache(setting.cache_root)
    first = cache.get(key)
    path = cache.path(key)
    path.write_bytes(path.read_bytes()[:100])
    capsys.readouterr()

    again = execute(runs, setting.cache_root, setting.work, jobs=1)
    assert (again.processes, again.simulated, again.found) == (1, {key}, set())
    error = capsys.readouterr().err.splitlines()
    assert error == [f"{path}: damaged cache entry (File is not a zip file); moved to {key}.npz.damaged, and its "
                     "point is simulated again"]
    vectors = cache.get(key)
    assert sorted(vectors) == sorted(first)
    assert all(np.array_equal(vectors[name], first[name]) for name in first)


def test_device_with_a_cut_entry_simulates_it_again(tmp_path, capsys):
    words = ["device", "out1", "--jobs", "1", "--macro", str(ROOT / "macro" / "macro.yaml"), "--build", str(tmp_path)]
    assert cli.main(words) == 0
    first = capsys.readouterr().out
    path = sorted((tmp_path / "cache").rglob("*.npz"))[0]
    path.write_bytes(path.read_bytes()[:100])

    assert cli.main(words) == 0
    captured = capsys.readouterr()
    assert captured.out == first
    assert captured.err.splitlines() == [f"{path}: damaged cache entry (File is not a zip file); moved to "
                                         f"{path.name}.damaged, and its point is simulated again"]
    assert Cache(tmp_path / "cache").get(path.stem) is not None
