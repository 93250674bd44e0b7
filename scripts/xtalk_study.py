"""Print the crosstalk Tr-measure, Cout and known-Tr studies as the tables of doc/crosstalk_reference.rst."""
import argparse
import sys
from collections import defaultdict

import numpy as np

from ivex.xtalk import inputs, reference, study, transition


def table(header, rows):
    widths = [max(len(str(item)) for item in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    print(rule)
    print("  ".join(str(item).ljust(width) for item, width in zip(header, widths)))
    print(rule)
    for row in rows:
        print("  ".join(str(item).ljust(width) for item, width in zip(row, widths)))
    print(rule)
    print()


def by_flavour(rows, error):
    """Worst and median error of each aggressor port and edge, worst by magnitude with its sign."""
    groups = defaultdict(list)
    for row in rows:
        groups[row.pair[1], row.case.edge].append(error(row))
    result = {}
    for key, values in sorted(groups.items()):
        values = np.array(values)
        result[key] = (values[np.argmax(np.abs(values))], np.median(np.abs(values)), len(values))
    return result


def settling_residue(ctxs, point_set, label, jobs):
    """The largest distance of a victim from its quiet level at the stop time, over VDD."""
    plans = study.transistor_plans(ctxs, point_set, label)
    reference.simulate(list(plans.values()), jobs, stage="transistor ladders")
    return max(abs(peak.final_v - peak.quiet_v) / ctxs[pair].vdd
               for pair, plan in plans.items() for peak in reference.peaks(plan).values())


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--macro", default="macro/macro.yaml")
    parser.add_argument("--build", default="build")
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args()

    _, sets, ctxs = study.contexts(args.macro, build=args.build, jobs=args.jobs)
    any_ctx = next(iter(ctxs.values()))
    print(f"runs: {', '.join(f'{what} {run}' for what, run in any_ctx.runs)}")
    print()

    # Tr measures on the fit points
    rows, runs = study.measure_study(ctxs, sets.fit, args.jobs)
    print("runs (transistor, recorded, ramps): " + ", ".join(f"{v}/{a} {' '.join(ids)}" for (v, a), ids in runs.items()))
    print()
    best, worst = study.adopt(rows)
    header = ["aggressor", "edge", "recorded", *(f"{m} ladder" for m in transition.MEASURES),
              *(f"{m} model" for m in transition.MEASURES)]
    recorded = by_flavour(rows, lambda row: study.relative_error(row.recorded, row.ngspice))
    ladders = {m: by_flavour(rows, lambda row, m=m: study.relative_error(row.ramp[m], row.ngspice))
               for m in transition.MEASURES}
    models = {m: by_flavour(rows, lambda row, m=m: study.relative_error(row.model[m], row.ngspice))
              for m in transition.MEASURES}
    lines = []
    for key in recorded:
        cells = [f"{100 * recorded[key][0]:+.1f} / {100 * recorded[key][1]:.1f}"]
        cells += [f"{100 * ladders[m][key][0]:+.1f} / {100 * ladders[m][key][1]:.1f}" for m in transition.MEASURES]
        cells += [f"{100 * models[m][key][0]:+.1f} / {100 * models[m][key][1]:.1f}" for m in transition.MEASURES]
        lines.append([key[0], key[1], *cells])
    print("relative error against the transistor ladder, worst / median (%), fit points")
    table(header, lines)
    print("worst normalised model error |model - ngspice| / max(0.15 ngspice, 0.02 VDD), fit points:")
    for measure, value in worst.items():
        misses = sum(study.normalised_error(row.model[measure], row.ngspice) > 1.0 for row in rows)
        print(f"  {measure:<10} {value:.3f}  ({misses} of {len(rows)} points miss)")
    print(f"adopted by the fit points: {best}" + ("" if worst[best] <= 1.0 else " (it does not hold every point)"))
    print()

    # victim Cout on the fit points
    choice, cout_worst = study.cout_study(ctxs, rows, best)
    print(f"victim Cout, worst normalised model error against the ramp-driven ladder on {best} Tr, fit points:")
    for name, value in cout_worst.items():
        print(f"  {name:<5} {value:.3f}")
    print(f"chosen by the fit points: {choice} (frozen in the code: {inputs.COUT})")
    print()

    # known-Tr study
    for label, point_set in (("fit", sets.fit), ("check", sets.check)):
        residue = settling_residue(ctxs, point_set, label, args.jobs)
        print(f"largest settling residue of the transistor ladders at their stop time, {label} points: "
              f"{residue:.2g} of VDD")
        known, runs = study.known_tr_study(ctxs, point_set, label, args.jobs)
        errors = by_flavour(known, lambda row: row.error)
        print(f"known-Tr error, model against the linear ladder, {label} points, worst / median (%)")
        table(["aggressor", "edge", "points", "error"],
              [[key[0], key[1], value[2], f"{100 * value[0]:+.1f} / {100 * value[1]:.1f}"]
               for key, value in errors.items()])
        top = study.worst_known(known)
        print(f"worst {label}: {100 * top.error:+.2f} % at victim {top.pair[0]}, aggressor {top.pair[1]}, "
              f"{top.case.length_um:g} um, {top.case.slew_ns:g} ns, {top.case.edge}")
        print("runs (transistor, linear): " + ", ".join(f"{v}/{a} {t} {l}" for (v, a), (t, l) in runs.items()))
        print()
    return 0


if __name__ == "__main__":
    sys.exit(main())
