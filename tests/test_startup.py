import signal
import subprocess
import sys
from pathlib import Path

import pytest
from liberty import parser

from ivex import kit
from ivex.spice.stop import Stopped

ROOT = Path(__file__).resolve().parents[1]
HEAVY = ("numpy", "scipy", "liberty", "yaml")

LOADED = """
import sys
from ivex import cli
try:
    cli.main(sys.argv[1:])
except SystemExit:
    pass
print("loaded", *[name for name in {heavy} if name in sys.modules], file=sys.stderr)
"""

# The hook holds the first import of one module until the test has sent its SIGINT.
HELD_IMPORT = """
import sys

class Hold:
    def find_spec(self, name, path=None, target=None):
        if name == sys.argv[1]:
            sys.meta_path.remove(self)
            print("importing", name, flush=True)
            sys.stdin.readline()
        return None

sys.meta_path.insert(0, Hold())
from ivex.cli import main
sys.exit(main(sys.argv[2:]))
"""


def heavy_modules_after(*words):
    done = subprocess.run([sys.executable, "-c", LOADED.format(heavy=HEAVY), *words], capture_output=True,
                          text=True, cwd=ROOT, timeout=120)
    assert done.returncode == 0, done.stderr
    return done.stderr.splitlines()[-1].split()[1:]


def test_help_and_pending_load_no_heavy_module():
    assert heavy_modules_after("--help") == []
    assert heavy_modules_after("pending", str(ROOT / "signoff" / "pending")) == []


def test_kit_loads_liberty_parser_only_to_read_a_liberty():
    code = ("import sys; from ivex import kit; print('liberty' in sys.modules); kit.read_kit_liberty('tt'); "
            "print('liberty' in sys.modules)")
    done = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, cwd=ROOT, timeout=120)
    assert done.returncode == 0, done.stderr
    assert done.stdout.split() == ["False", "True"]


@pytest.mark.parametrize("module", ["numpy", "liberty.parser"])
def test_ctrl_c_during_the_first_imports_ends_in_one_line(tmp_path, module):
    command = [sys.executable, "-c", HELD_IMPORT, module, "sweep", str(ROOT / "macro" / "macro.yaml"),
               "--corner", "nokit", "--build", str(tmp_path)]
    process = subprocess.Popen(command, stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                               text=True, cwd=ROOT)
    try:
        assert process.stdout.readline() == f"importing {module}\n"
        process.send_signal(signal.SIGINT)
        out, err = process.communicate(timeout=120)
    finally:
        process.kill()
    assert process.returncode == 130, err
    assert err.splitlines() == ["ivex sweep: stopped by SIGINT; every point simulated before it stays cached"]
    assert not (tmp_path / "run").exists()


def test_stop_passes_through_the_liberty_parse(monkeypatch):
    def stopped(*args, **kwargs):
        raise Stopped("SIGINT")

    monkeypatch.setattr(parser, "_read_liberty_impl", stopped)
    with pytest.raises(Stopped):
        kit.read_kit_liberty("tt")
