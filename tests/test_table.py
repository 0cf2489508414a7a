import math
from dataclasses import dataclass

import numpy as np
import pytest

from amquell import AmquellError
from amquell.table import Least, Table2D, failed_points, least_value, refine_axis, refusals

SLEW = [0.01, 0.04, 0.1, 0.3]
LOAD = [1.0, 2.0, 5.0, 10.0]
TAU = [2.0, 5.0, 20.0, 80.0]
FANOUT = [1.0, 2.0, 4.0, 8.0]


def bilinear(x, y):
    return 3.0 + 40.0 * x + 0.7 * y + 5.0 * x * y


def power(x, y):
    return 0.8 * x * y ** 0.5


def grid(f, index_1, index_2):
    return Table2D(index_1, index_2, [[f(x, y) for y in index_2] for x in index_1])


# linear lookup

@pytest.mark.parametrize("x, y", [(0.02, 1.5), (0.2, 7.0), (0.05, 10.0), (0.3, 3.3)])
def test_linear_reproduces_bilinear_surface(x, y):
    assert grid(bilinear, SLEW, LOAD).lookup_linear(x, y) == pytest.approx(bilinear(x, y))


def test_linear_by_hand():
    table = Table2D([1, 2, 4], [10, 20, 40], [[1, 3, 7], [2, 5, 11], [6, 13, 29]])

    # first interval, a quarter along each axis
    low = 1 * 0.75 + 3 * 0.25
    high = 2 * 0.75 + 5 * 0.25
    assert table.lookup_linear(1.25, 12.5) == pytest.approx(low * 0.75 + high * 0.25)

    # last interval, x a quarter along and y three quarters along
    low = 5 * 0.25 + 11 * 0.75
    high = 13 * 0.25 + 29 * 0.75
    assert table.lookup_linear(2.5, 35) == pytest.approx(low * 0.75 + high * 0.25)


# timer lookup: inside, as the linear one; outside, carried on from the end intervals

def test_timer_by_hand_inside_and_last_interval():
    table = Table2D([1, 2, 4], [10, 20, 40], [[1, 3, 7], [2, 5, 11], [6, 13, 29]])
    for x, y in [(1.25, 12.5), (2.5, 35), (4, 40), (1, 10)]:
        assert table.lookup_timer(x, y) == pytest.approx(table.lookup_linear(x, y))


def test_timer_extrapolates_both_axes_by_hand():
    table = Table2D([1, 2, 4], [10, 20, 40], [[1, 3, 7], [2, 5, 11], [6, 13, 29]])

    # below both first points: half an interval before index_1 and before index_2
    low = 1 * 1.5 + 3 * -0.5
    high = 2 * 1.5 + 5 * -0.5
    assert table.lookup_timer(0.5, 5) == pytest.approx(low * 1.5 + high * -0.5)

    # past both last points: a quarter of the last interval past each
    low = 5 * -0.25 + 11 * 1.25
    high = 13 * -0.25 + 29 * 1.25
    assert table.lookup_timer(4.5, 45) == pytest.approx(low * -0.25 + high * 1.25)


def test_timer_reproduces_bilinear_surface_outside():
    table = grid(bilinear, SLEW, LOAD)
    for x, y in [(0.005, 0.5), (0.5, 20.0), (0.005, 20.0), (0.5, 0.5)]:
        assert table.lookup_timer(x, y) == pytest.approx(bilinear(x, y))


@pytest.mark.parametrize("x, y", [(math.nan, 1.5), (0.02, math.inf), ("0.02", 1.5)])
def test_timer_refuses_a_garbled_query(x, y):
    with pytest.raises(AmquellError, match="not a number"):
        grid(bilinear, SLEW, LOAD).lookup_timer(x, y)


# log-log lookup

@pytest.mark.parametrize("x, y", [(3.3, 1.7), (50.0, 6.0), (9.0, 8.0), (80.0, 3.0)])
def test_loglog_reproduces_power_law(x, y):
    assert grid(power, TAU, FANOUT).lookup_loglog(x, y) == pytest.approx(power(x, y))


def test_loglog_differs_from_linear_off_grid():
    table = grid(power, TAU, FANOUT)
    assert table.lookup_linear(50.0, 6.0) != pytest.approx(power(50.0, 6.0))


# range

@pytest.mark.parametrize("lookup, index_1, index_2", [("lookup_linear", SLEW, LOAD),
                                                      ("lookup_loglog", TAU, FANOUT)])
def test_no_extrapolation(lookup, index_1, index_2):
    table = getattr(grid(power, index_1, index_2), lookup)
    inside_1, inside_2 = index_1[1], index_2[1]

    for x in (index_1[0] * 0.9999, index_1[-1] * 1.0001):
        with pytest.raises(AmquellError, match="index_1"):
            table(x, inside_2)
    for y in (index_2[0] * 0.9999, index_2[-1] * 1.0001):
        with pytest.raises(AmquellError, match="index_2"):
            table(inside_1, y)
    with pytest.raises(AmquellError, match="index_1"):
        table(math.nan, inside_2)

    for x in (index_1[0], index_1[-1]):
        for y in (index_2[0], index_2[-1]):
            assert table(x, y) == pytest.approx(power(x, y))


# garbled tables

@pytest.mark.parametrize("index_1, index_2, values, text", [
    ([1, 1, 2], [1, 2], np.ones((3, 2)), "rise"),
    ([1, 3, 2], [1, 2], np.ones((3, 2)), "rise"),
    ([1, 2], [2, 1], np.ones((2, 2)), "rise"),
    ([1], [1, 2], np.ones((1, 2)), "2 points"),
    ([1, 2, 3], [1, 2], np.ones((2, 3)), "shape"),
    ([1, 2], [1, 2], [[1, 2], [3, math.nan]], "NaN"),
    ([1, math.nan], [1, 2], np.ones((2, 2)), "NaN"),
    ([1, 2], [1, 2], [[1, 2], [3]], "regular grid"),
])
def test_garbled_table(index_1, index_2, values, text):
    with pytest.raises(AmquellError, match=text):
        Table2D(index_1, index_2, values)


@pytest.mark.parametrize("index_1, values", [([1, 2], [[1, 2], [0, 4]]),
                                             ([1, 2], [[1, 2], [-3, 4]]),
                                             ([0, 2], [[1, 2], [3, 4]])])
def test_loglog_needs_positive(index_1, values):
    table = Table2D(index_1, [1, 2], values)
    table.lookup_linear(1, 1.5)
    with pytest.raises(AmquellError, match="positive"):
        table.lookup_loglog(1, 1.5)


# least critical charge

def row(output, charges, status="searched", name=""):
    return {"output": output, "status": status, "charges": charges, "name": name}


@dataclass
class Row:
    output: str
    status: str
    charges: dict


def test_least_same_row_in_either_order():
    rows = [row("Y", {"t5_f1": 4.2, "t5_f4": 6.0}, name="a"),
            row("Y", {"t5_f1": 3.1, "t5_f4": "no_flip"}, name="b"),
            row("Y", {"t5_f1": 5.5}, name="c")]

    for order in (rows, rows[::-1]):
        least = least_value(order, "Y")
        assert (least.charge_fc, least.row["name"], least.point) == (3.1, "b", "t5_f1")
        assert least.reason is None


def test_least_tie_goes_to_first():
    rows = [row("Y", {"p": 2.0}, name="a"), row("Y", {"p": 2.0}, name="b")]
    assert least_value(rows, "Y").row["name"] == "a"


def test_least_skips_no_flip_no_path_and_other_outputs():
    rows = [row("Y", {"p": "no_flip", "q": 7.5}, name="a"),
            row("Y", {}, status="no_path", name="b"),
            row("Y", {"p": 0.4}, status="no_path", name="c"),
            row("CON", {"p": 0.2}, name="d"),
            Row("Y", "searched", {"r": 6.5})]

    least = least_value(rows, "Y")
    assert least.charge_fc == 6.5
    assert least.point == "r"
    assert isinstance(least.row, Row)


def test_least_without_flip():
    rows = [row("Y", {"p": "no_flip", "q": "no_flip"}), row("Y", {}, status="no_path"),
            row("CON", {"p": 1.0})]
    assert least_value(rows, "Y") == Least("Y", None, reason="no flipping row")
    assert least_value(rows[1:], "Y").charge_fc is None
    assert least_value(rows, "SN").charge_fc is None


@pytest.mark.parametrize("charge", ["12x", "12.0", math.nan, math.inf, -1.0, 0.0, None, True])
def test_least_garbled_charge(charge):
    rows = [row("Y", {"p": 3.0}), row("Y", {"p": "no_flip", "q": charge})]
    with pytest.raises(AmquellError, match="charge"):
        least_value(rows, "Y")


def test_least_unknown_status():
    with pytest.raises(AmquellError, match="status"):
        least_value([row("Y", {"p": 3.0}, status="failed")], "Y")


# grid refinement

def test_refine_adds_geometric_midpoints():
    assert refine_axis([1, 4, 16, 64], {0, 2}) == pytest.approx((1, 2, 4, 16, 32, 64))
    assert refine_axis([2.0, 5.0, 20.0, 80.0], [2]) == pytest.approx((2, 5, 20, 40, 80))
    assert refine_axis([1, 4], set()) == (1, 4)


def test_refine_arithmetic_through_zero():
    assert refine_axis([-2.0, 0.0, 4.0], {0, 1}) == pytest.approx((-2, -1, 0, 2, 4))


@pytest.mark.parametrize("index, misses", [([1, 4, 16], {2}), ([1, 4, 16], {-1}), ([4, 1], {0})])
def test_refine_rejects_bad_input(index, misses):
    with pytest.raises(AmquellError):
        refine_axis(index, misses)


# failed grid points

STOPPED = "transient stopped at 9.1 ps before its window end 155 ps: FAx1_ASAP7_75t_R, charge 23.81 fC"


def failed_row(output, charges, failed, name=""):
    return dict(row(output, charges, name=name), node="13", state="A=1 B=0 CI=1", pulse="physerd",
                failed={point: {"lower_fc": lower, "error": STOPPED} for point, lower in failed.items()})


@pytest.mark.parametrize("lower, written", [(3.1, True), (3.5, True), (3.0999, False), (1.2, False)])
def test_failed_point_bound_against_the_least_flip_in_either_order(lower, written):
    rows = [row("Y", {"t5_f1": 4.2, "t5_f4": 3.1}, name="a"),
            failed_row("Y", {"t5_f1": 5.0, "t10_f1": "failed"}, {"t10_f1": lower}, name="b")]

    for order in (rows, rows[::-1]):
        least = least_value(order, "Y")
        if written:
            assert (least.charge_fc, least.row["name"], least.point, least.refused) == (3.1, "a", "t5_f4", False)
        else:
            assert (least.charge_fc, least.row["name"], least.point, least.refused) == (None, "b", "t10_f1", True)
            assert f"lower bound {lower:.4g} fC below the least flip 3.1 fC" in least.reason
            assert "failed point t10_f1 (node 13, state A=1 B=0 CI=1, pulse physerd)" in least.reason
            assert STOPPED in least.reason


def test_failed_point_without_bound_is_refused():
    rows = [row("Y", {"p": 4.2}), failed_row("Y", {"q": "failed"}, {"q": None})]
    for order in (rows, rows[::-1]):
        least = least_value(order, "Y")
        assert least.charge_fc is None and least.refused and least.point == "q"
        assert "no lower bound" in least.reason and STOPPED in least.reason


def test_failed_point_beside_no_flip_only_is_refused():
    least = least_value([failed_row("Y", {"p": "no_flip", "q": "failed"}, {"q": 40.0})], "Y")
    assert least.refused and "lower bound 40 fC and no flip elsewhere" in least.reason


@pytest.mark.parametrize("order", [1, -1])
def test_refusal_names_the_failed_point_of_least_bound(order):
    rows = [row("Y", {"p": 3.0}),
            failed_row("Y", {"q": "failed"}, {"q": 2.0}, name="higher"),
            failed_row("Y", {"r": "failed"}, {"r": 1.0}, name="lower")][::order]
    least = least_value(rows, "Y")
    assert (least.row["name"], least.point) == ("lower", "r")


def test_failed_point_of_another_output_or_path_refuses_nothing():
    rows = [row("Y", {"p": 3.0}), failed_row("CON", {"q": "failed"}, {"q": None})]
    assert least_value(rows, "Y").charge_fc == 3.0
    assert least_value(rows, "CON").refused


@pytest.mark.parametrize("failed", [{}, {"q": {"lower_fc": 1.0}}, {"q": {"lower_fc": 1.0, "error": " "}},
                                    {"q": {"lower_fc": -1.0, "error": STOPPED}},
                                    {"q": {"lower_fc": "1.0", "error": STOPPED}},
                                    {"q": {"lower_fc": True, "error": STOPPED}},
                                    {"q": {"lower_fc": math.nan, "error": STOPPED}}])
def test_failed_point_with_a_missing_or_garbled_record_fails(failed):
    rows = [row("Y", {"p": 3.0}), dict(row("Y", {"q": "failed"}), failed=failed)]
    with pytest.raises(AmquellError, match="failed point|lower bound"):
        least_value(rows, "Y")


def test_failed_points_are_listed_with_bound_and_error():
    rows = [dict(failed_row("Y", {"p": 3.0, "q": "failed"}, {"q": None}), strike="nmos_drain"),
            dict(row("Y", {}, status="no_path"), failed={})]
    assert failed_points(rows) == [{"state": "A=1 B=0 CI=1", "node": "13", "strike": "nmos_drain", "output": "Y",
                                    "pulse": "physerd", "point": "q", "lower_fc": None, "error": STOPPED}]


# out_of_range grid points

def outside_row(output, charges, outside, name=""):
    return dict(row(output, charges, name=name), node="6", state="A=0 B=1", pulse="dexp",
                out_of_range={point: {"lower_fc": lower, "exit_fc": 2.45} for point, lower in outside.items()})


@pytest.mark.parametrize("lower, written", [(3.1, True), (3.5, True), (3.0999, False), (1.2, False)])
def test_out_of_range_bound_against_the_least_flip_in_either_order(lower, written):
    rows = [row("Y", {"t5_f1": 4.2, "t5_f4": 3.1}, name="a"),
            outside_row("Y", {"t5_f1": 5.0, "t10_f8": "out_of_range"}, {"t10_f8": lower}, name="b")]
    for order in (rows, rows[::-1]):
        least = least_value(order, "Y")
        if written:
            assert (least.charge_fc, least.row["name"], least.point, least.refused) == (3.1, "a", "t5_f4", False)
        else:
            assert (least.charge_fc, least.row["name"], least.point, least.refused) == (None, "b", "t10_f8", True)
            assert "out_of_range point t10_f8 (node 6, state A=0 B=1, pulse dexp)" in least.reason
            assert f"lower bound {lower:.4g} fC below the least flip 3.1 fC" in least.reason
            assert "leaves the cards' range from 2.45 fC" in least.reason


@pytest.mark.parametrize("order", [1, -1])
def test_refusal_names_the_least_bound_of_failed_and_out_of_range_points(order):
    rows = [row("Y", {"p": 3.0}), failed_row("Y", {"q": "failed"}, {"q": 2.0}, name="failed"),
            outside_row("Y", {"r": "out_of_range"}, {"r": 1.0}, name="outside")][::order]
    assert least_value(rows, "Y").row["name"] == "outside"
    rows = [row("Y", {"p": 3.0}), failed_row("Y", {"q": "failed"}, {"q": 1.0}, name="failed"),
            outside_row("Y", {"r": "out_of_range"}, {"r": 2.0}, name="outside")][::order]
    assert least_value(rows, "Y").row["name"] == "failed"


def test_out_of_range_without_bound_or_beside_no_flip_only_is_refused():
    least = least_value([row("Y", {"p": 4.2}), outside_row("Y", {"q": "out_of_range"}, {"q": None})], "Y")
    assert least.refused and "no lower bound" in least.reason
    least = least_value([outside_row("Y", {"p": "no_flip", "q": "out_of_range"}, {"q": 40.0})], "Y")
    assert least.refused and "lower bound 40 fC and no flip elsewhere" in least.reason


@pytest.mark.parametrize("outside", [{}, {"q": {"exit_fc": 2.45}}, {"q": {"lower_fc": 1.0}},
                                     {"q": {"lower_fc": 1.0, "exit_fc": "2.45"}},
                                     {"q": {"lower_fc": -1.0, "exit_fc": 2.45}},
                                     {"q": {"lower_fc": True, "exit_fc": 2.45}}])
def test_out_of_range_point_with_a_missing_or_garbled_record_fails(outside):
    rows = [row("Y", {"p": 3.0}), dict(row("Y", {"q": "out_of_range"}), out_of_range=outside)]
    with pytest.raises(AmquellError, match="out_of_range point|exit charge|lower bound"):
        least_value(rows, "Y")


def test_refusals_of_a_result():
    least = {"Y": {"charge_fc": None, "refused": True, "reason": "failed point q"},
             "CON": {"charge_fc": None, "reason": "no flipping row"}, "SN": {"charge_fc": 2.0, "refused": False}}
    assert refusals(least, "FAx1") == {"Y": "failed point q"}
    with pytest.raises(AmquellError, match="no least values"):
        refusals(None, "FAx1")
