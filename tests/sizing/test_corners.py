# =============================================================================
# tests/sizing/test_corners.py
# Worst-corner margins of lower, upper and window rows
# =============================================================================
import math

import pytest

from lugsize.sizing import corners
from lugsize.sizing.corners import CornerError, Row

LOWER   = Row("lower",   "bench", "figure", 10.0, None, None,   False, None)
UPPER   = Row("upper",   "bench", "figure", None, 10.0, None,   False, None)
WINDOW  = Row("window",  "bench", "figure", 4.0,  6.0,  None,   False, None)
TYPICAL = Row("typical", "bench", "figure", 4.0,  6.0,  ("tt",), False, None)


# -----------------------------------------------------------------------------
# Worst corner
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("row, values, corner", [
    (LOWER,  {"tt": 11, "ss": 12}, "tt"),
    (LOWER,  {"tt": 12, "ss": 11}, "ss"),
    (UPPER,  {"tt": 1, "ss": 2},   "ss"),
    (UPPER,  {"tt": 2, "ss": 1},   "tt"),
    (WINDOW, {"tt": 5, "ss": 5.8}, "ss"),
    (WINDOW, {"tt": 5.8, "ss": 5}, "tt"),
    (WINDOW, {"tt": 4.1, "ss": 5}, "tt"),
    (WINDOW, {"tt": 5, "ss": 4.1}, "ss"),
])
def test_worst_picks_corner(row, values, corner):
    assert corners.worst(values, row)[0] == corner


@pytest.mark.parametrize("values, corner, margin", [
    ({"tt": 3.9, "ss": 6.3}, "ss", -0.3),
    ({"tt": 6.3, "ss": 3.9}, "tt", -0.3),
    ({"tt": 3.7, "ss": 6.1}, "tt", -0.3),
    ({"tt": 6.1, "ss": 3.7}, "ss", -0.3),
])
def test_window_picks_farther_outside(values, corner, margin):
    name, value, signed = corners.worst(values, WINDOW)
    assert name == corner and value == values[corner] and signed == pytest.approx(margin)


def test_restricted_row_ignores_other_corners():
    assert corners.worst({"tt": 5.0, "ss": 9.0}, TYPICAL) == ("tt", 5.0, pytest.approx(1.0))
    assert corners.worst({"tt": 5.0, "ss": None}, TYPICAL)[0] == "tt"


# -----------------------------------------------------------------------------
# Margin sign at each limit
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("row, value, sign", [
    (LOWER,  9.99,  -1), (LOWER,  10.01, 1),
    (UPPER,  10.01, -1), (UPPER,  9.99,  1),
    (WINDOW, 3.99,  -1), (WINDOW, 4.01,  1),
    (WINDOW, 6.01,  -1), (WINDOW, 5.99,  1),
])
def test_margin_sign(row, value, sign):
    assert math.copysign(1, corners.margin(value, row)) == sign
    assert abs(corners.margin(value, row)) == pytest.approx(0.01)


# -----------------------------------------------------------------------------
# Refusals
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("values", [
    {},
    {"ss": 5.0},
    {"tt": None},
    {"tt": math.nan},
    {"tt": math.inf},
    {"tt": "five"},
    {"tt": "5.0"},
    {"tt": True},
])
def test_worst_refuses(values):
    with pytest.raises(CornerError, match="typical"):
        corners.worst(values, TYPICAL)


@pytest.mark.parametrize("value", [None, math.nan, "5.0"])
def test_margin_refuses(value):
    with pytest.raises(CornerError, match="window"):
        corners.margin(value, WINDOW)


@pytest.mark.parametrize("figures", [
    {"tt": {"bench": {"figure": 5.0}}},
    {"tt": {"bench": {"figure": 5.0}}, "ss": {}},
    {"tt": {"bench": {"figure": 5.0}}, "ss": {"bench": {"other": 5.0}}},
])
def test_margins_refuse_missing(figures):
    with pytest.raises(CornerError, match="corner ss, bench bench, figure figure"):
        corners.margins(figures, {"window": WINDOW}, ["tt", "ss"])


def test_margins_skip_stretch_and_samples():
    stretch = Row("stretch", "bench", "figure", 4.0, None, None, True, None)
    sampled = Row("sampled", "bench", "figure", 4.0, None, None, False, 40)
    figures = {"tt": {"bench": {"figure": 5.0}}, "ss": {"bench": {"figure": 5.5}}}
    found = corners.margins(figures, {"window": WINDOW, "stretch": stretch, "sampled": sampled}, ["tt", "ss"])
    assert found == {"window": ("ss", 5.5, pytest.approx(0.5))}


@pytest.mark.parametrize("entry", [
    {"name": "bare", "figure": "bench.figure"},
    {"name": "flat", "figure": "figure", "min": 1},
    {"name": "upside", "figure": "bench.figure", "min": 2, "max": 1},
    {"name": "elsewhere", "figure": "bench.figure", "min": 1, "corners": ["sf"]},
])
def test_rows_refuse(entry):
    with pytest.raises(CornerError, match=entry["name"]):
        corners.rows(extra=[entry])


# -----------------------------------------------------------------------------
# Locked limits
# -----------------------------------------------------------------------------
def test_rows_read_locked_limits():
    found = corners.rows()
    assert found["f0"] == Row("f0", "reson_ac", "f0_mhz", 4.85, 5.15, ("tt",), False, None)
    assert found["q"].minimum == 20 and found["q"].maximum is None and found["q"].corners is None
    assert found["current"].maximum == 1.5 and found["current"].minimum is None
    assert found["f0_mc"].samples == 40 and found["gain1"].stretch


def test_rows_take_project_rows():
    extra = [{"name": "supply1", "figure": "ota1_op.supply_error_pct", "min": -15, "max": 15}]
    assert corners.rows(extra=extra)["supply1"].bench == "ota1_op"
    with pytest.raises(CornerError, match="twice"):
        corners.rows(extra=[{"name": "q", "figure": "reson_ac.q", "min": 20}])


def test_bound_text_of_each_kind():
    assert corners.bound_text(4.85, 5.15, "MHz") == "4.85 to 5.15 MHz"
    assert corners.bound_text(20, None) == ">= 20"
    assert corners.bound_text(None, 1.5, "mA") == "<= 1.5 mA"
