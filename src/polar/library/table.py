import bisect
import math
import numbers
from dataclasses import dataclass


class TableError(Exception):
    pass


def _is_number(value) -> bool:
    return isinstance(value, numbers.Real) and not isinstance(value, bool)


# AXIS CHECK

def _numbers(values, what: str) -> list[float]:
    if isinstance(values, (str, bytes)):
        raise TableError(f"{what} is not a list of numbers: {values!r}")
    try:
        items = list(values)
    except TypeError:
        raise TableError(f"{what} is not a list of numbers: {values!r}") from None
    if not all(_is_number(value) for value in items):
        raise TableError(f"{what} is not a list of numbers: {items}")
    return [float(value) for value in items]


def check_axis(values, what: str) -> list[float]:
    axis = _numbers(values, what)
    if not axis:
        raise TableError(f"{what} is empty")
    if not all(math.isfinite(value) for value in axis):
        raise TableError(f"{what} has a value that is not finite: {axis}")
    if any(b <= a for a, b in zip(axis, axis[1:])):
        raise TableError(f"{what} is not strictly increasing: {axis}")
    return axis


# TABLE LOOKUP

def _bracket(axis: list[float], x: float) -> tuple[int, int, float]:
    if len(axis) == 1:
        return 0, 0, 0.0
    low = min(max(bisect.bisect_right(axis, x) - 1, 0), len(axis) - 2)
    return low, low + 1, (x - axis[low]) / (axis[low + 1] - axis[low])


# A one-axis table keeps its values as a single row, as Liberty writes it.
@dataclass
class Table:
    """NLDM table, values[i][j] at index_1[i] and index_2[j].

    OpenSTA's TableAxis::findAxisIndex takes the first interval for a value at or below the
    first axis point and the last interval for one at or above the last, and its
    Table2::findValue and Table3::findValue do not clamp the fraction, so beyond either end a
    table is extended linearly from its outer interval. We do the same. OpenSTA's
    GateTableModel::gateDelay then clips a negative slew to 0, which our lookup does not do,
    so a caller that needs the clip must apply it.
    """

    index_1: list[float]
    index_2: list[float] | None
    values: list[list[float]]

    def __post_init__(self):
        self.index_1 = check_axis(self.index_1, "index_1")
        if self.index_2 is not None:
            self.index_2 = check_axis(self.index_2, "index_2")

        shape = (1, len(self.index_1)) if self.index_2 is None else (len(self.index_1), len(self.index_2))
        if isinstance(self.values, (str, bytes)) or not hasattr(self.values, "__iter__"):
            raise TableError(f"values are not a list of rows: {self.values!r}")
        self.values = [_numbers(row, "a row of values") for row in self.values]
        if len(self.values) != shape[0] or any(len(row) != shape[1] for row in self.values):
            found = [len(row) for row in self.values]
            raise TableError(f"values have row lengths {found}, expected {shape[0]} rows of {shape[1]}")
        if not all(math.isfinite(value) for row in self.values for value in row):
            raise TableError("values have a value that is not finite")

    def lookup(self, x: float, y: float | None = None) -> float:
        axes = 1 if self.index_2 is None else 2
        if (y is None) != (axes == 1):
            raise TableError(f"a table of {axes} axes looked up with {1 if y is None else 2} coordinates")
        for coordinate in (x,) if y is None else (x, y):
            if not _is_number(coordinate) or not math.isfinite(coordinate):
                raise TableError(f"lookup at a coordinate that is not a finite number: {coordinate!r}")

        if y is None:
            low, high, fraction = _bracket(self.index_1, x)
            row = self.values[0]
            return (1 - fraction) * row[low] + fraction * row[high]

        # Bilinear on the bracketing cell
        low_x, high_x, fx = _bracket(self.index_1, x)
        low_y, high_y, fy = _bracket(self.index_2, y)
        v = self.values
        return ((1 - fx) * (1 - fy) * v[low_x][low_y] + fx * (1 - fy) * v[high_x][low_y]
                + (1 - fx) * fy * v[low_x][high_y] + fx * fy * v[high_x][high_y])
