import argparse
import shutil
import signal
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def outcome(status, err):
    if "Fatal Python error: init_import_site" in err:
        return f"traceback, status {status}, Fatal Python error: init_import_site"
    if "Traceback" in err:
        return f"traceback, status {status}"
    lines = err.strip().splitlines()
    if status == 130 and len(lines) == 1 and "stopped by SIGINT" in lines[0]:
        return "one line, status 130"
    if status == -signal.SIGINT and not lines:
        return "no line, killed by SIGINT"
    return f"status {status}, {len(lines)} lines"


def one_try(command, delay_s):
    process = subprocess.Popen(command, stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True, cwd=ROOT)
    time.sleep(delay_s)
    process.send_signal(signal.SIGINT)
    _, err = process.communicate(timeout=120)
    return process.returncode, err


def main():
    parser = argparse.ArgumentParser(description="SIGINT an ivex command at even delays after its start and "
                                                 "count how each try ended")
    parser.add_argument("--tries", type=int, default=28)
    parser.add_argument("--first-ms", type=float, default=0.0, help="delay of the first try")
    parser.add_argument("--last-ms", type=float, default=70.0, help="delay of the last try")
    args = parser.parse_args()
    if args.tries < 2:
        sys.exit(f"early_interrupt: --tries must be at least 2, got {args.tries}")

    ivex = shutil.which("ivex")
    if ivex is None:
        sys.exit("early_interrupt: ivex is not on PATH")

    # an unknown corner ends the command before any run, so every try is cheap
    counts = {}
    with tempfile.TemporaryDirectory() as build:
        command = [ivex, "sweep", str(ROOT / "macro" / "macro.yaml"), "--corner", "nokit", "--build", build]
        for number in range(args.tries):
            delay = (args.first_ms + (args.last_ms - args.first_ms) * number / (args.tries - 1)) / 1e3
            status, err = one_try(command, delay)
            found = outcome(status, err)
            counts[found] = counts.get(found, 0) + 1
            last = err.strip().splitlines()[-1] if err.strip() else ""
            print(f"{delay * 1e3:6.1f} ms  status {status:>3}  {found}  {last[:60]}")

    print()
    for found, count in sorted(counts.items()):
        print(f"{found}: {count} of {args.tries}")


if __name__ == "__main__":
    main()
