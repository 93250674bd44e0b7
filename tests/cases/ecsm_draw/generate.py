# Writes recorded.txt: the off-grid points that a random draw found over the bound, with the model
# times that the Liberty of the commit named in each row gave there. Run from the project's root:
#   python tests/cases/ecsm_draw/generate.py
import subprocess
import sys
import tempfile
from pathlib import Path

from ivex import ecsm

HERE = Path(__file__).resolve().parent
LIBERTY = "lib/ivex_drv4__tt_025C_1v80.lib"

# port, edge, input slew (ns), load (pF), commit whose Liberty the draw judged, worst error found (mV)
DRAWN = (
    ("out0", "rise", 0.01885, 0.01914, "a85df23", 22.05),
)


def main():
    lines = ["# Written by tests/cases/ecsm_draw/generate.py from the Liberty of each row's commit.",
             "# port edge slew_ns load_pf commit drawn_mv times_ns (one per swing fraction)"]
    for port, edge, slew, load, commit, drawn in DRAWN:
        text = subprocess.run(["git", "show", f"{commit}:{LIBERTY}"], capture_output=True, text=True,
                              check=True).stdout
        with tempfile.NamedTemporaryFile("w", suffix=".lib") as stream:
            stream.write(text)
            stream.flush()
            times = ecsm.read_liberty(stream.name)[port][edge].at(slew, load)
        lines.append(f"{port} {edge} {slew:g} {load:g} {commit} {drawn:g} " + " ".join(f"{t:.6f}" for t in times))
    (HERE / "recorded.txt").write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
