"""Print the transistor ladder's Vmax/VDD against its section count, for the section rule of
doc/crosstalk_reference.rst."""
import argparse

from ivex.xtalk import model, reference

PAIRS = (("out2", "out3"), ("out0", "out1"), ("out3", "out0"), ("out1", "out2"))
LENGTHS_UM = (100, 200, 400, 647, 1000, 2000, 4000, 6000, 10000)
COUNTS = (20, 40, 80, 160, 320)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--macro", default="macro/macro.yaml")
    parser.add_argument("--build", default="build")
    parser.add_argument("--layer", default="met2")
    parser.add_argument("--slew", type=float, default=0.05)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--pairs", nargs="*", default=[f"{victim}/{aggressor}" for victim, aggressor in PAIRS])
    parser.add_argument("--lengths", nargs="*", type=float, default=LENGTHS_UM)
    parser.add_argument("--counts", nargs="*", type=int, default=COUNTS)
    args = parser.parse_args()

    plans = {}
    for pair in args.pairs:
        victim, aggressor = pair.split("/")
        ctx = reference.context(args.macro, victim, aggressor, args.layer, build=args.build, jobs=args.jobs)
        for count in args.counts:
            plans[pair, count] = reference.transistor_plan(ctx, args.lengths, [args.slew], f"sections_{count}",
                                                           lambda length, count=count: count)
    reference.simulate(list(plans.values()), args.jobs, stage="section study")

    print(f"Vmax/VDD by section count, {args.layer}, {args.slew:g} ns input; the rule is N = "
          f"max({model.MIN_SECTIONS}, ceil(length / {model.SECTION_UM:g} um))")
    print("victim  aggressor  edge  length (um)  " + "  ".join(f"N={count:<6}" for count in args.counts)
          + "  N*(V(N)-V(4N))/V(4N)")
    for pair in args.pairs:
        victim, aggressor = pair.split("/")
        found = {count: reference.peaks(plans[pair, count]) for count in args.counts}
        for case in found[args.counts[0]]:
            values = [found[count][case].vmax_over_vdd for count in args.counts]
            slopes = [count * (found[count][case].vmax_over_vdd / found[4 * count][case].vmax_over_vdd - 1.0)
                      for count in args.counts if 4 * count in found]
            print(f"{victim:<6}  {aggressor:<9}  {case.edge:<4}  {case.length_um:>11g}  "
                  + "  ".join(f"{value:.6f}" for value in values) + "  "
                  + "  ".join(f"{slope:+.4f}" for slope in slopes))
    print()
    print("runs: " + ", ".join(f"{pair} N={count} {plan.run_id}" for (pair, count), plan in plans.items()))


if __name__ == "__main__":
    main()
