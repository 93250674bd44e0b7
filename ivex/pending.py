import fnmatch
import re
import sys
from dataclasses import dataclass
from pathlib import Path

DEFAULT_PATH = "signoff/pending"

PLAN = "plan"
NAME_PATTERN = re.compile(r"[A-Za-z0-9_.*-]+")
WORD_PATTERN = re.compile(r"[A-Za-z0-9_]+")
WILDCARDS = re.compile(r"[*?\[]")

# ACCURACY GATES
GATE_CHECKS = {"arcs", "reference"}
CROSSTALK_FIGURES = {
    "ramp_rel_err_pct",
    "ecsm_rel_err_pct",
    "ramp_abs_err_pts",
    "ecsm_abs_err_pts",
}
GATE_PREFIXES = ("ecsm_", "xtalk")
GATE_WORDS = ("timed", "kit_median")

# Names that a wildcard item is tried against. A pattern such as `*_err_pct` or
# `*` would park these gates as surely as the name itself.
GATE_SAMPLES = (
    ["ecsm_out0", "ecsm_out1", "ecsm_out2", "ecsm_out3", "xtalk", "xtalk_vmax"]
    + sorted(CROSSTALK_FIGURES)
    + ["timed_path_err_pct", "timed_paths", "kit_median_error_tt_constraints_pct"]
)


class PendingError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    key: str
    reason: str
    line: int

    @property
    def parts(self):
        return self.key.split(":")

    @property
    def is_plan(self):
        return self.parts[0] == PLAN


def _check_key(key, where):
    parts = key.split(":")
    if any(part == "" for part in parts):
        raise PendingError(f"{where}: key '{key}' has an empty part")

    if parts[0] == PLAN:
        if len(parts) != 3:
            raise PendingError(f"{where}: plan key '{key}' must be plan:AREA:ITEM")
        if not WORD_PATTERN.fullmatch(parts[1]):
            raise PendingError(f"{where}: area '{parts[1]}' of '{key}' is not one word")
        return

    if len(parts) not in (2, 3):
        raise PendingError(
            f"{where}: key '{key}' is neither plan:AREA:ITEM nor NAME:CHECK[:ITEM]"
        )
    if not NAME_PATTERN.fullmatch(parts[0]):
        raise PendingError(f"{where}: name '{parts[0]}' of '{key}' is not a name")
    if not WORD_PATTERN.fullmatch(parts[1]):
        raise PendingError(f"{where}: check '{parts[1]}' of '{key}' is not a name")


def read_pending(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise PendingError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise PendingError(f"{path}: cannot be read ({error})") from None

    rows = []
    seen = {}
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue

        where = f"{path}:{number}"
        fields = line.split(None, 1)
        key = fields[0]
        reason = fields[1].strip() if len(fields) > 1 else ""
        if not reason:
            raise PendingError(f"{where}: row '{key}' has no reason")
        _check_key(key, where)

        if key in seen:
            raise PendingError(f"{where}: key '{key}' repeats line {seen[key]}")
        seen[key] = number
        rows.append(Row(key, reason, number))
    return rows


def _item_is_gate(item):
    wildcard = WILDCARDS.search(item)
    if wildcard:
        literal = item[: wildcard.start()]
        for prefix in GATE_PREFIXES:
            if prefix.startswith(literal) or literal.startswith(prefix):
                return True
        return any(fnmatch.fnmatchcase(sample, item) for sample in GATE_SAMPLES)
    return (
        item.startswith(GATE_PREFIXES)
        or item in CROSSTALK_FIGURES
        or _names_gate(item)
    )


def _names_gate(name):
    return any(word in name for word in GATE_WORDS)


def is_accuracy_row(row):
    if row.is_plan:
        return False

    parts = [part.lower() for part in row.parts]
    check = parts[1]
    item = parts[2] if len(parts) == 3 else None

    if check in GATE_CHECKS or _names_gate(check):
        return True

    # A whole-check row parks every row of that check, the gates among them.
    if check in ("spec", "goals"):
        return item is None or _item_is_gate(item)

    return item is not None and _names_gate(item)


def accuracy_rows(rows):
    return [row for row in rows if is_accuracy_row(row)]


def show(path):
    """Print the rows and their count; 1 when a row parks an accuracy gate. A bad file raises PendingError."""
    rows = read_pending(path)
    width = max((len(row.key) for row in rows), default=0)
    for row in rows:
        print(f"{row.key:<{width}}  {row.reason}")

    gates = accuracy_rows(rows)
    plan = sum(row.is_plan for row in rows)
    print(
        f"{path}: {len(rows)} rows ({plan} parts not built, "
        f"{len(rows) - plan} signoff items), {len(gates)} accuracy gates"
    )

    for row in gates:
        print(f"{path}:{row.line}: {row.key}: accuracy gate on the pending list")
    return 1 if gates else 0


def main(argv=None):
    args = sys.argv[1:] if argv is None else list(argv)
    if len(args) > 1:
        print("usage: python -m ivex.pending [PATH]", file=sys.stderr)
        return 2
    path = args[0] if args else DEFAULT_PATH

    try:
        return show(path)
    except PendingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
