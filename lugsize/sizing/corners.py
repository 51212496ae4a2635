# =============================================================================
# lugsize/sizing/corners.py
# Worst-corner margin of every binding row
# =============================================================================
"""Worst-corner aggregation of the bench figures for the optimiser.

Each row of the locked limits, and each project row passed in, is read as a
Row. A row's margin is signed in the row's unit and positive inside its
bounds: value - min for a lower bound, max - value for an upper bound and the
smaller of both for a two-sided row. The worst corner is the one with the
least margin, which is the least value of a lower bound, the greatest value
of an upper bound, and for a two-sided row the value farthest outside the
window or, when all are inside, the value nearest to a bound.

A missing, non-numeric or non-finite corner value raises CornerError; no
corner is ever skipped.
"""

import math
import numbers
import tomllib
from dataclasses import dataclass
from pathlib import Path

from lugsize.kit import models


class CornerError(Exception):
    """A row or a corner value can't give a margin."""


@dataclass(frozen=True)
class Row:
    name:    str
    bench:   str
    figure:  str
    minimum: float | None
    maximum: float | None
    corners: tuple | None
    stretch: bool
    samples: int | None


# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------
def _is_number(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool)


def _bound(entry, key, name):
    value = entry.get(key)
    if value is None:
        return None
    if not _is_number(value) or not math.isfinite(value):
        raise CornerError(f"row {name}: {key} {value!r} is not a finite number")
    return float(value)


def make_row(entry, corner_names):
    """One Row from a [[spec]] table, checked against the corner names."""
    name = entry.get("name")
    if not isinstance(name, str) or not name:
        raise CornerError(f"row {entry!r}: no name")
    figure = entry.get("figure")
    parts = figure.split(".") if isinstance(figure, str) else []
    if len(parts) != 2 or not all(parts):
        raise CornerError(f"row {name}: figure {figure!r} is not bench.figure")
    minimum = _bound(entry, "min", name)
    maximum = _bound(entry, "max", name)
    if minimum is None and maximum is None:
        raise CornerError(f"row {name}: neither min nor max")
    if minimum is not None and maximum is not None and minimum > maximum:
        raise CornerError(f"row {name}: min {minimum:g} is above max {maximum:g}")
    listed = entry.get("corners")
    if listed is not None:
        if not isinstance(listed, list) or not listed or not all(isinstance(corner, str) for corner in listed):
            raise CornerError(f"row {name}: corners {listed!r} is not a list of corner names")
        unknown = [corner for corner in listed if corner not in corner_names]
        if unknown:
            raise CornerError(f"row {name}: corners {unknown} are not among {list(corner_names)}")
        listed = tuple(listed)
    stretch = entry.get("stretch", False)
    if not isinstance(stretch, bool):
        raise CornerError(f"row {name}: stretch {stretch!r} is not true or false")
    samples = entry.get("samples")
    if samples is not None and (not isinstance(samples, int) or isinstance(samples, bool) or samples < 1):
        raise CornerError(f"row {name}: samples {samples!r} is not a positive whole number")
    return Row(name, parts[0], parts[1], minimum, maximum, listed, stretch, samples)


def rows(limits=models.LIMITS, extra=()):
    """{name: Row} of the limits' [[spec]] rows and the extra row tables."""
    path = Path(limits)
    if not path.is_file():
        raise CornerError(f"{path}: no limits file")
    try:
        table = tomllib.loads(path.read_text())
        corner_names = [corner.name for corner in models.corners(path)]
    except (tomllib.TOMLDecodeError, models.ModelError) as error:
        raise CornerError(f"{path}: {error}") from None
    found = {}
    for entry in list(table.get("spec", [])) + list(extra):
        row = make_row(entry, corner_names)
        if row.name in found:
            raise CornerError(f"row {row.name}: named twice")
        found[row.name] = row
    if not found:
        raise CornerError(f"{path}: no [[spec]] rows")
    return found


# -----------------------------------------------------------------------------
# Margins
# -----------------------------------------------------------------------------
def bound_text(minimum, maximum, unit=""):
    """A row's bound as the tables write it: 'a to b', '>= a' or '<= b'."""
    unit = f" {unit}" if unit else ""
    if minimum is not None and maximum is not None:
        return f"{minimum:g} to {maximum:g}{unit}"
    if minimum is not None:
        return f">= {minimum:g}{unit}"
    return f"<= {maximum:g}{unit}"


def margin(value, row):
    """Signed margin of one value in the row's unit, positive inside."""
    if not _is_number(value) or not math.isfinite(value):
        raise CornerError(f"row {row.name}: value {value!r} is not a finite number")
    value = float(value)
    below = value - row.minimum if row.minimum is not None else math.inf
    above = row.maximum - value if row.maximum is not None else math.inf
    if math.isinf(below) and math.isinf(above):
        raise CornerError(f"row {row.name}: neither min nor max")
    return min(below, above)


def worst(values, row):
    """(corner, value, margin) of the corner with the least margin.

    Ties go to the first corner read, in the row's corner order when it
    lists corners and in the order of values otherwise.
    """
    if not values:
        raise CornerError(f"row {row.name}: no corner values")
    names = row.corners if row.corners is not None else tuple(values)
    found = None
    for name in names:
        if name not in values:
            raise CornerError(f"row {row.name}: no value at corner {name}")
        value = values[name]
        if not _is_number(value) or not math.isfinite(value):
            raise CornerError(f"row {row.name}: corner {name}: value {value!r} is not a finite number")
        signed = margin(value, row)
        if found is None or signed < found[2]:
            found = (name, float(value), signed)
    return found


def margins(figures, rows, corner_names):
    """{row name: (corner, value, margin)} of every non-stretch single-run row.

    Rows with samples are Monte Carlo rows and stretch rows only print;
    both are left to their own readers.
    """
    found = {}
    for row in rows.values():
        if row.stretch or row.samples is not None:
            continue
        values = {}
        for corner in row.corners if row.corners is not None else corner_names:
            try:
                values[corner] = figures[corner][row.bench][row.figure]
            except (KeyError, TypeError):
                raise CornerError(f"row {row.name}: no value at corner {corner}, bench {row.bench}, "
                                  f"figure {row.figure}") from None
        found[row.name] = worst(values, row)
    return found
