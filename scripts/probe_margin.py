#!/usr/bin/env python3
import argparse
import json
import sys
from pathlib import Path

from ivex import ecsm, macro as macro_module, sweep
from ivex.spice.runner import execute

FLOOR_MV = 10.0  # cells whose worst study point is below this do not set the ratio


class StudyError(RuntimeError):
    pass


def study_spots(slews, loads, a, b, shares):
    """Points of the cell (a, b) at every pair of shares, in log."""
    return [(float(f"{ecsm._log_share(slews[a], slews[a + 1], x):.6g}"),
             float(f"{ecsm._log_share(loads[b], loads[b + 1], y):.6g}")) for x in shares for y in shares]


def margin_ratio(cells, floor_mv=FLOOR_MV):
    """(largest ratio, its index) of a cell's worst study point to its recorded probe error, over the cells
    whose worst study point reaches floor_mv; cells holds (probe mV, worst study point mV)."""
    best = None
    for index, (probe, worst) in enumerate(cells):
        if not worst >= floor_mv:
            continue
        ratio = worst / probe if probe > 0.0 else float("inf")
        if best is None or ratio > best[0]:
            best = (ratio, index)
    if best is None:
        raise StudyError(f"no cell has a study point of {floor_mv:g} mV or more, so no ratio is measured")
    return best


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--macro", default="macro/macro.yaml")
    parser.add_argument("--build", default="build")
    parser.add_argument("--jobs", type=int)
    parser.add_argument("--floor-mv", type=float, default=FLOOR_MV)
    parser.add_argument("--shares", type=float, nargs="+", default=[0.25, 0.75],
                        help="positions in each cell, in log (never 1/3, the check points' share)")
    args = parser.parse_args(argv)

    design = macro_module.load(args.macro)
    setting = sweep.make_setting(design, args.corner, args.build, args.jobs)
    setting.work = Path(args.build) / "study" / "probe_margin" / args.corner
    record = json.loads((Path(args.build) / "sweep" / args.corner / f"{design.name}.json").read_text())
    ports = list(design.ports)

    # delay and slew estimates of the sweep, from its cached coarse runs
    coarse, coarse_slews = sweep.coarse_runs(setting, ports, list(setting.library.slew_index))
    execute(coarse.values(), setting.cache_root, setting.work, setting.jobs)
    guesses = sweep.estimates(setting, coarse, coarse_slews)

    places = {}
    for port in ports:
        entry = record["ports"][port]
        slews, loads = entry["slews_ns"], entry["loads_pf"]
        places[port] = [spot for a, b in ecsm.check_cells(len(slews), len(loads))
                        for spot in study_spots(slews, loads, a, b, args.shares)]
    runs = sweep.spot_runs(setting, "study", places, guesses)
    execute(runs.values(), setting.cache_root, setting.work, setting.jobs, print, stage=f"{args.corner} study points")

    cells = []
    for port in ports:
        entry = record["ports"][port]
        slews, loads = entry["slews_ns"], entry["loads_pf"]
        recorded = {(slew, load): error for slew, load, error, _ in entry["probes"]}
        points = {(point.get("slew_ns"), point.get("load_pf"), point.get("edge")): point for point in runs[port].points}
        for a, b in ecsm.check_cells(len(slews), len(loads)):
            studied = []
            for spot in study_spots(slews, loads, a, b, args.shares):
                for edge in sweep.EDGES:
                    times = entry["tables"][edge]["times_ns"]
                    model = ecsm.interpolate(slews, loads, times, *spot)
                    studied.append(sweep.playback_error_mv(setting, runs[port], points[(*spot, edge)], model))
            mid = recorded[ecsm.probe_spot(slews, loads, a, b)]
            cells.append((port, slews[a], loads[b], mid, max(studied)))

    ratio, where = margin_ratio([(mid, worst) for *_, mid, worst in cells], args.floor_mv)
    print("port  cell slew (ns)  cell load (pF)  probe (mV)  worst study point (mV)  ratio")
    for port, slew, load, mid, worst in sorted(cells, key=lambda cell: -cell[4] / max(cell[3], 1e-9))[:12]:
        print(f"{port}  {slew:>13.6g}  {load:>14.6g}  {mid:>10.2f}  {worst:>22.2f}  {worst / mid:>5.2f}")
    over = sum(1 for *_, worst in cells if worst > ecsm.BOUND_MV)
    print(f"cells: {len(cells)}, with a study point over {ecsm.BOUND_MV:g} mV: {over}, worst study point "
          f"{max(cell[4] for cell in cells):.2f} mV")
    print(f"largest ratio over cells with a study point of at least {args.floor_mv:g} mV: {ratio:.3f} "
          f"({cells[where][0]}, {cells[where][1]:g} ns, {cells[where][2]:g} pF)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
