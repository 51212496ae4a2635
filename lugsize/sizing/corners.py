# =============================================================================
# lugsize/sizing/corners.py
# Worst-corner margin of every binding row
# =============================================================================
"""Worst-corner aggregation of the bench figures for the optimiser.

Each row of the locked limits, and each project row passed in, is read as a
Row of lugsize.spec. A row's margin is signed in the row's unit and positive
inside its bounds: value - min for a lower bound, max - value for an upper
bound and the smaller of both for a two-sided row. The worst corner is the one with the
least margin, which is the least value of a lower bound, the greatest value
of an upper bound, and for a two-sided row the value farthest outside the
window or, when all are inside, the value nearest to a bound.

A missing, non-numeric or non-finite corner value raises CornerError; no
corner is ever skipped.
"""

import math
import numbers

from lugsize import spec


class CornerError(Exception):
    """A row or a corner value can't give a margin."""


Row = spec.Row


# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------
def _is_number(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool)


def make_row(entry, corner_names):
    """One Row from a [[spec]] table, checked against the corner names."""
    try:
        return spec.make_row(entry, corner_names, where="rows")
    except spec.SpecError as error:
        raise CornerError(str(error)) from None


def rows(limits=None, extra=()):
    """{name: Row} of the limits' [[spec]] rows and the extra row tables."""
    try:
        loaded = spec.load(limits=limits)
    except spec.SpecError as error:
        raise CornerError(str(error)) from None
    found = {name: row for name, row in loaded.rows.items() if not row.project}
    for entry in extra:
        row = make_row(entry, loaded.corner_names)
        if row.name in found:
            raise CornerError(f"row {row.name}: named twice")
        found[row.name] = row
    if not found:
        raise CornerError(f"{loaded.limits}: no [[spec]] rows")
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
