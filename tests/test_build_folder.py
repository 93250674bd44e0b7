import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from test_runner import entries, ngspice_under, one_port_macro

from ivex import lock

ROOT = Path(__file__).resolve().parents[1]
MACRO = ROOT / "macro" / "macro.yaml"
IVEX = [sys.executable, "-m", "ivex.cli"]

# Root writes into a folder of mode 555 regardless, so a command meant to meet a read-only folder runs
# without the capability that allows it.
AS_USER = ["setpriv", "--bounding-set", "-dac_override,-dac_read_search"] if os.geteuid() == 0 else []

HOLDING = """
import sys
from ivex import lock
holder = lock.hold(sys.argv[1], "ivex sweep macro/macro.yaml --corner tt", print)
print("held", flush=True)
if len(sys.argv) > 2:
    done = __import__("subprocess").run(sys.argv[2:], capture_output=True, text=True, timeout=120)
    print(done.returncode, done.stderr.strip(), sep="\\n", flush=True)
else:
    sys.stdin.readline()
holder.release()
"""


def start(words, **options):
    return subprocess.Popen(words, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, cwd=ROOT, **options)


def finish(process):
    try:
        out, err = process.communicate(timeout=300)
    finally:
        process.kill()
    return process.returncode, out, err


# TWO COMMANDS ON ONE BUILD FOLDER

def test_two_device_commands_started_together_both_pass(tmp_path):
    build = tmp_path / "build"
    words = [*IVEX, "device", "out1", "--jobs", "1", "--macro", str(MACRO), "--build", str(build)]
    first, second = start(words), start(words)
    results = [finish(first), finish(second)]

    assert [status for status, _, _ in results] == [0, 0], results
    assert results[0][1] == results[1][1]
    assert "XN2     sky130_fd_pr__nfet_01v8_lvt" in results[0][1]

    # the one that came second waited, unless the first had finished before it looked
    waits = [err.splitlines() for _, _, err in results]
    pids = [first.pid, second.pid]
    for lines, other in zip(waits, reversed(pids)):
        assert lines in ([], [f"ivex device: build folder {build} is in use by pid {other} "
                              f"(ivex device out1 --jobs 1 --macro {MACRO} --build {build}); waiting for it"])
    assert sum(map(len, waits)) <= 1
    assert not (build / lock.LOCK_NAME).exists()


def test_waiting_command_names_the_holder(tmp_path):
    build = tmp_path / "build"
    holder = start([sys.executable, "-c", HOLDING, str(build)], stdin=subprocess.PIPE)
    try:
        assert holder.stdout.readline() == "held\n"
        assert (build / lock.LOCK_NAME).read_text() == f"{holder.pid}\nivex sweep macro/macro.yaml --corner tt\n"

        waiting = start([*IVEX, "emit", "--liberty", "--macro", str(MACRO), "--build", str(build)])
        assert waiting.stderr.readline() == (f"ivex emit: build folder {build} is in use by pid {holder.pid} "
                                             "(ivex sweep macro/macro.yaml --corner tt); waiting for it\n")
        assert waiting.poll() is None
        holder.stdin.write("\n")
        holder.stdin.flush()
        assert finish(holder)[0] == 0
        status, _, err = finish(waiting)
    finally:
        holder.kill()
    assert status == 1
    assert re.fullmatch(r"ivex emit: \S+: no sweep result.*\n", err)

    # each command created the folder, found it empty at its end and removed it
    assert not build.exists()


def test_command_started_by_the_holder_does_not_wait(tmp_path):
    build = tmp_path / "build"
    words = [*IVEX, "emit", "--liberty", "--macro", str(MACRO), "--build", str(build)]
    status, out, err = finish(start([sys.executable, "-c", HOLDING, str(build), *words]))
    assert status == 0, err
    lines = out.splitlines()
    assert lines[:2] == ["held", "1"]
    assert re.fullmatch(r"ivex emit: \S+: no sweep result.*", lines[2])
    assert len(lines) == 3


def test_nested_hold_in_one_process(tmp_path):
    said = []
    outer = lock.hold(tmp_path, "ivex bench xtalk", said.append)
    inner = lock.hold(tmp_path, "ivex xtalk", said.append)
    path = tmp_path / lock.LOCK_NAME
    assert inner is outer and said == []
    assert str(path) in os.environ[lock.HELD].split(os.pathsep)
    inner.release()
    assert path.read_text() == f"{os.getpid()}\nivex bench xtalk\n"
    outer.release()
    assert not path.exists()
    assert str(path) not in os.environ.get(lock.HELD, "").split(os.pathsep)
    assert tmp_path.exists()


def test_garbled_lock_file_is_named_as_another_command(tmp_path):
    (tmp_path / lock.LOCK_NAME).write_text("not a pid\n")
    descriptor = os.open(tmp_path / lock.LOCK_NAME, os.O_RDONLY)
    try:
        assert lock._holder_text(descriptor) == "another ivex command"
    finally:
        os.close(descriptor)


# READ-ONLY BUILD FOLDER

def run_as_user(words):
    if AS_USER:
        assert shutil.which("setpriv"), "setpriv is needed to run a command without root's write access"
    done = subprocess.run([*AS_USER, *words], capture_output=True, text=True, cwd=ROOT, timeout=300)
    return done.returncode, done.stderr.splitlines()


@pytest.mark.parametrize("words", [
    ["sweep", str(MACRO), "--corner", "tt"],
    ["emit", "--liberty", "--macro", str(MACRO)],
    ["device", "out0", "--macro", str(MACRO)],
    ["xtalk", "out0", "--aggr", "out1", "--length", "100", "--layer", "met2", "--macro", str(MACRO)],
])
def test_read_only_build_folder_fails_in_one_line(tmp_path, words):
    build = tmp_path / "build"
    (build / "cache").mkdir(parents=True)
    build.chmod(0o555)
    try:
        status, error = run_as_user([*IVEX, *words, "--build", str(build)])
    finally:
        build.chmod(0o755)
    assert status == 1
    assert error == [f"ivex {words[0]}: {build}: the build folder is not writable (Permission denied)"]
    assert sorted(path.name for path in build.iterdir()) == ["cache"]


def test_read_only_folder_inside_the_build_folder_is_named(tmp_path):
    build = tmp_path / "build"
    (build / "devices").mkdir(parents=True)
    (build / "devices").chmod(0o555)
    try:
        status, error = run_as_user([*IVEX, "device", "out0", "--macro", str(MACRO), "--build", str(build)])
    finally:
        (build / "devices").chmod(0o755)
    assert status == 1
    assert error == [f"ivex device: {build / 'devices' / 'tt'}: Permission denied"]


# OUTPUT CLOSED EARLY

def sweep_until(tmp_path, last):
    """A one-port sweep whose reader closes its output after the line that last accepts."""
    yaml_path = tmp_path / "macro" / "macro.yaml"
    if not yaml_path.exists():
        one_port_macro(yaml_path.parent)
    process = start([*IVEX, "sweep", str(yaml_path), "--corner", "tt", "--build", str(tmp_path / "build"),
                     "--jobs", "1"])
    read = []
    try:
        while not read or not last(read[-1]):
            line = process.stdout.readline()
            assert line, (read, process.communicate(timeout=300))
            read.append(line.rstrip("\n"))
        process.stdout.close()
        err = process.stderr.read()
        process.wait(timeout=300)
    finally:
        process.kill()
    return process.returncode, err


def test_closed_output_stops_the_sweep_in_one_line(tmp_path):
    stopped = ("ivex sweep: stopped, because its output was closed; every point simulated before it stays "
               "cached\n")
    cache = tmp_path / "build" / "cache"

    # closed while the coarse deck runs
    status, err = sweep_until(tmp_path, lambda line: line == "tt coarse: 1 deck, 30 points to simulate, 0 cached")
    assert (status, err) == (1, stopped)
    assert ngspice_under(tmp_path) == []
    assert not list(cache.rglob("*.part"))
    before = entries(cache)

    # closed as the next stage starts, with the coarse points filed; the first run may have filed some
    status, err = sweep_until(tmp_path, lambda line: re.fullmatch(r"tt coarse: (\d+) of \1 points, 1 of 1 decks "
                                                                  r"done|tt coarse: all 30 points cached", line))
    assert (status, err) == (1, stopped)
    assert ngspice_under(tmp_path) == []
    after = entries(cache)
    assert len(after) == 30
    assert {path: after[path] for path in before} == before
    assert not (tmp_path / "build" / "run" / "tt" / "out0_maxcap0").exists()
