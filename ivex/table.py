import numpy as np

EDGE_TOLERANCE = 1e-9  # relative to the end point of the index


class TableError(ValueError):
    pass


def _index(name, points):
    try:
        array = np.array(points, dtype=float)
    except (TypeError, ValueError):
        raise TableError(f"{name} is not a numeric list") from None
    if array.ndim != 1:
        raise TableError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < 2:
        raise TableError(f"{name} needs at least two points, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise TableError(f"{name} holds NaN or inf: {array.tolist()}")
    steps = np.diff(array)
    if np.any(steps <= 0.0):
        bad = int(np.flatnonzero(steps <= 0.0)[0])
        raise TableError(
            f"{name} is not strictly increasing at point {bad + 1} "
            f"({array[bad]:g} then {array[bad + 1]:g})"
        )
    array.setflags(write=False)
    return array


def _clamp(name, points, x, unit):
    # Accept a point a hair outside the grid and pull it onto the edge, because
    # index values that went through text and back can differ in the last bits.
    first, last = points[0], points[-1]
    if x < first - EDGE_TOLERANCE * abs(first) or x > last + EDGE_TOLERANCE * abs(last):
        raise TableError(f"{name} = {x:.12g} {unit} is outside the grid [{first:g}, {last:g}] {unit}")
    return min(max(x, first), last)


def _interval(points, x):
    k = int(np.searchsorted(points, x, side="right")) - 1
    k = min(max(k, 0), points.size - 2)
    share = (x - points[k]) / (points[k + 1] - points[k])
    return k, share


class Table:
    """Liberty style 2-D table: index_1 is input slew (ns), index_2 is load (pF)."""

    def __init__(self, index_1, index_2, values):
        self.index_1 = _index("index_1", index_1)
        self.index_2 = _index("index_2", index_2)

        try:
            grid = np.array(values, dtype=float)
        except (TypeError, ValueError):
            raise TableError("values are not a numeric 2-D list") from None
        expected = (self.index_1.size, self.index_2.size)
        if grid.shape != expected:
            raise TableError(
                f"values have shape {grid.shape}, expected {expected} "
                f"(len(index_1) x len(index_2))"
            )
        bad = np.argwhere(~np.isfinite(grid))
        if bad.size:
            row, column = (int(n) for n in bad[0])
            raise TableError(f"values hold NaN or inf at row {row}, column {column}")
        grid.setflags(write=False)
        self.values = grid

    def lookup(self, x1, x2):
        """Bilinear interpolation at input slew x1 (ns) and load x2 (pF)."""
        x1 = _clamp("x1", self.index_1, self._number("x1", x1), "ns")
        x2 = _clamp("x2", self.index_2, self._number("x2", x2), "pF")

        row, u = _interval(self.index_1, x1)
        column, w = _interval(self.index_2, x2)
        v = self.values
        low = (1.0 - w) * v[row, column] + w * v[row, column + 1]
        high = (1.0 - w) * v[row + 1, column] + w * v[row + 1, column + 1]
        return float((1.0 - u) * low + u * high)

    @staticmethod
    def _number(name, value):
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise TableError(f"{name} is not a number: {value!r}") from None
        if not np.isfinite(number):
            raise TableError(f"{name} is not finite: {value!r}")
        return number

    def __repr__(self):
        return f"Table({self.index_1.size} x {self.index_2.size})"
