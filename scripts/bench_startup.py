import argparse
import json
import shutil
import statistics
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def commands(ivex):
    return {
        "python -c pass": [sys.executable, "-c", "pass"],
        "ivex --help": [ivex, "--help"],
        "ivex pending": [ivex, "pending", str(ROOT / "signoff" / "pending")],
    }


def median_seconds(command, runs):
    times = []
    for _ in range(runs):
        start = time.perf_counter()
        done = subprocess.run(command, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, cwd=ROOT)
        times.append(time.perf_counter() - start)
        if done.returncode != 0:
            sys.exit(f"bench_startup: {' '.join(command)} exited {done.returncode}")
    return statistics.median(times)


def main():
    parser = argparse.ArgumentParser(description="median start-up time of ivex commands")
    parser.add_argument("--runs", type=int, default=10)
    parser.add_argument("--save", help="write the medians to this JSON file as a baseline")
    parser.add_argument("--baseline", help="JSON file of an earlier --save, printed as after / before")
    args = parser.parse_args()
    if args.runs < 1:
        sys.exit(f"bench_startup: --runs must be at least 1, got {args.runs}")

    ivex = shutil.which("ivex")
    if ivex is None:
        sys.exit("bench_startup: ivex is not on PATH")
    before = json.loads(Path(args.baseline).read_text()) if args.baseline else {}

    # one unmeasured run of each, so that bytecode compilation is not timed
    for command in commands(ivex).values():
        median_seconds(command, 1)

    medians = {name: median_seconds(command, args.runs) for name, command in commands(ivex).items()}
    bare = medians["python -c pass"]
    print(f"{'command':<16}  {'median (s)':>10}  {'/ python':>8}  {'after / before':>14}")
    for name, seconds in medians.items():
        ratio = f"{seconds / before[name]:.2f}" if name in before else ""
        print(f"{name:<16}  {seconds:>10.3f}  {seconds / bare:>8.1f}  {ratio:>14}")

    if args.save:
        Path(args.save).write_text(json.dumps(medians, indent=1) + "\n")


if __name__ == "__main__":
    main()
