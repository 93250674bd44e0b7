import json
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PACKAGE = ROOT / "ivex"

# Every file that the package reads at run time, with the function that reads it
READERS = {"decks": "ivex.spice.deck.template", "xtalk": "ivex.xtalk.wires.template_text"}

CHECK = """
import json, sys
import ivex
from ivex.spice import deck
from ivex.xtalk import wires
names = json.loads(sys.argv[1])
print(ivex.__file__)
for name in names["decks"]:
    assert deck.template(name), name
assert wires.template_text()
print("read", len(names["decks"]) + 1)
"""


def data_files():
    """Files of the source package that are not Python, by folder."""
    found = {}
    for path in sorted(PACKAGE.rglob("*")):
        if path.is_file() and path.suffix not in (".py", ".pyc") and "__pycache__" not in path.parts:
            found.setdefault(path.parent.name, []).append(path.name)
    return found


def test_every_data_file_has_a_reader():
    assert set(data_files()) == set(READERS)
    assert data_files()["xtalk"] == ["lines.tcl"]


def test_wheel_outside_the_source_tree_reads_every_template(tmp_path):
    # pip builds in the source's build/, which is a user's folder, so the wheel is built from a copy
    source = tmp_path / "source"
    source.mkdir()
    shutil.copy(ROOT / "pyproject.toml", source)
    shutil.copy(ROOT / "README.md", source)
    shutil.copytree(PACKAGE, source / "ivex", ignore=shutil.ignore_patterns("__pycache__"))
    wheels = tmp_path / "wheels"
    subprocess.run([sys.executable, "-m", "pip", "wheel", "--quiet", "--no-deps", "--disable-pip-version-check",
                    "-w", str(wheels), str(source)], check=True, timeout=600)
    wheel = next(wheels.glob("ivex-*.whl"))

    # the dependencies come from this environment, the package only from the wheel
    installed = tmp_path / "installed"
    subprocess.run([sys.executable, "-m", "pip", "install", "--quiet", "--no-deps", "--no-index",
                    "--disable-pip-version-check", "--target", str(installed), str(wheel)], check=True, timeout=600)
    elsewhere = tmp_path / "elsewhere"
    elsewhere.mkdir()
    result = subprocess.run([sys.executable, "-P", "-c", CHECK, json.dumps(data_files())], cwd=elsewhere,
                            env={"PYTHONPATH": str(installed), "PATH": "/usr/bin:/bin", "HOME": str(elsewhere)},
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    where, count = result.stdout.split("\n")[:2]
    assert Path(where).is_relative_to(installed)
    assert count == f"read {len(data_files()['decks']) + 1}"

    # the command itself starts from the wheel
    command = subprocess.run([sys.executable, "-P", "-m", "ivex.cli", "--help"], cwd=elsewhere,
                             env={"PYTHONPATH": str(installed), "PATH": "/usr/bin:/bin", "HOME": str(elsewhere)},
                             capture_output=True, text=True, timeout=300)
    assert command.returncode == 0 and "xtalk" in command.stdout, command.stderr
