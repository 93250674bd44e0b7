import dataclasses
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ivex.xtalk import reference

ROOT = Path(__file__).resolve().parents[1]
PATCHES = ("rv_saturation", "ladder_factor", "chi")  # faults of the model's inputs and lumping
PAIRS = (("out0", "out1"), ("out3", "out2"))
LENGTHS_UM = (200.0, 1000.0, 4000.0)
SLEWS_NS = (0.1, 0.5)

# Keys of the reference ladders and of the aggressor's Tr runs, printed as JSON by the copy's own package
KEYS = """
import json, sys
import ivex
from ivex import macro
from ivex.xtalk import inputs, reference, transition
build, pairs, lengths, slews = sys.argv[1], json.loads(sys.argv[2]), json.loads(sys.argv[3]), json.loads(sys.argv[4])
keys = {"package": ivex.__file__}
design = macro.load("macro/macro.yaml")
for victim, aggressor in pairs:
    ctx = reference.context("macro/macro.yaml", victim, aggressor, "met2", corner="tt", build=build)
    plan = reference.transistor_plan(ctx, lengths, slews)
    keys[f"{victim} {aggressor} ladder"] = [plan.run_id] + sorted(plan.run.key(point) for point in plan.run.points)
    for length in lengths:
        edges = {edge: ctx.inputs(length, edge) for edge in inputs.EDGES}
        for slew in slews:
            setup = transition.plan(design, ctx.ports[aggressor], edges["rise"], slew, build=build)
            keys[f"{aggressor} {length} {slew} tr"] = [setup.run_id] + sorted(setup.run.key(point)
                                                                             for point in setup.run.points)
print(json.dumps(keys))
"""


def copy_project(folder, patch=None):
    folder.mkdir()
    shutil.copytree(ROOT / "ivex", folder / "ivex", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "macro", folder / "macro")
    if patch:
        with open(ROOT / "tests" / "faults" / f"{patch}.patch") as stream:
            subprocess.run(["patch", "-p1", "--quiet"], cwd=folder, stdin=stream, check=True)
    return folder


def reference_keys(folder, build):
    arguments = [json.dumps(PAIRS), json.dumps(LENGTHS_UM), json.dumps(SLEWS_NS)]
    result = subprocess.run([sys.executable, "-c", KEYS, str(build), *arguments], cwd=folder, capture_output=True,
                            text=True, timeout=900)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    keys = json.loads(result.stdout.splitlines()[-1])
    assert Path(keys.pop("package")).is_relative_to(folder)
    return keys


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    folder = tmp_path_factory.mktemp("keys")
    build = folder / "build"
    return build, reference_keys(copy_project(folder / "plain"), build)


@pytest.mark.parametrize("patch", PATCHES)
def test_model_fault_moves_no_reference_key(plain, tmp_path, patch):
    build, keys = plain
    assert len(keys) == len(PAIRS) * (1 + len(LENGTHS_UM) * len(SLEWS_NS))
    moved = reference_keys(copy_project(tmp_path / patch, patch), build)
    changed = sorted(name for name in keys if moved.get(name) != keys[name])
    assert not changed, f"{patch} moves the reference keys of {', '.join(changed)}"


def test_device_data_moves_the_stop_time(tmp_path):
    # the keys carry the stop time, so a weaker aggressor driver must move them
    ctx = reference.context(ROOT / "macro" / "macro.yaml", "out0", "out1", "met2", corner="tt", build=tmp_path)
    before = reference.transistor_plan(ctx, [1000.0], [0.1])
    aggressor = ctx.ports["out1"]
    weaker = dataclasses.replace(aggressor, pfet=dataclasses.replace(aggressor.pfet,
                                                                     idsat_a=0.5 * aggressor.pfet.idsat_a))
    ctx.ports = dict(ctx.ports, out1=weaker)
    after = reference.transistor_plan(ctx, [1000.0], [0.1])
    rise = reference.Case(1000.0, 0.1, "rise")
    assert float(after.cases[rise].get("tstop")) > float(before.cases[rise].get("tstop"))
    assert after.run.key(after.cases[rise]) != before.run.key(before.cases[rise])
