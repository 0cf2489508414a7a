import json
import math
import re
from pathlib import Path

import pytest

from amquell import AmquellError, cell, cli, config, csvout, kit, playback, probe, qa, ranges, search
from amquell.config import PlaybackSettings

FANOUTS = [1, 2, 4, 8, 16]
TAUS = [5.0, 10.0, 20.0, 50.0, 100.0, 200.0]
SETTINGS = PlaybackSettings(0.4, 0.5, 2)
SWEEP = search.Sweep("INVx1_ASAP7_75t_R", {"A": 0}, "Y", "nmos_drain", "NM0", "N_M0_d", "Y", 1, "dexp")
WHERE = search.describe(SWEEP)
CASES = Path(__file__).parent / "cases"


def truth(fanout, tau):
    return (0.8 + 0.22 * fanout) * (tau / 5.0) ** 0.6


def grid_points(value, fanouts=FANOUTS, taus=TAUS, ceiling=300.0):
    return [{"fanout": f, "tau_ps": t, "charge_fc": value(f, t), "lower_fc": None, "ceiling_fc": ceiling, "runs": 5}
            for f in fanouts for t in taus]


class Oracle:
    """A transient that flips at or above threshold(fanout, tau), counting every run."""

    def __init__(self, threshold):
        self.threshold, self.count = threshold, 0

    def __call__(self, charge, fanout, tau):
        self.count += 1
        return search.Transient(charge, charge >= self.threshold(fanout, tau), 100.0, 100.0)


def exact(value):
    return playback.Expected(value, False)


# the figure: 5 % above 2 fC, 0.1 fC below it, on either side of the table

@pytest.mark.parametrize("fresh, table, agrees", [
    (4.0, 4.0 * 1.0499, True), (4.0, 4.0 * 1.0501, False), (4.0, 4.0 * 0.9501, True), (4.0, 4.0 * 0.9499, False),
    (1.0, 1.0999, True), (1.0, 1.1001, False), (1.0, 0.9001, True), (1.0, 0.8999, False),
])
def test_bound_either_side(fresh, table, agrees):
    assert (playback.error(exact(table), fresh, 50.0, WHERE) <= 1.0) is agrees


def test_error_by_hand():
    # 5 % of 3 fC is 0.15 fC, so 3.3 fC against 3 fC is 2.0; 0.1 fC rules at 1 fC, so 1.05 against 1 is 0.5
    assert playback.error(exact(3.3), 3.0, 50.0, WHERE) == pytest.approx(2.0)
    assert playback.error(exact(1.05), 1.0, 50.0, WHERE) == pytest.approx(0.5)


@pytest.mark.parametrize("fresh", [None, "abc", -1.0, 0.0, True, math.nan, math.inf])
def test_garbled_fresh_value_fails(fresh):
    with pytest.raises(AmquellError, match="neither a positive charge"):
        playback.error(exact(1.0), fresh, 50.0, WHERE)


def test_fresh_no_flip_without_its_ceiling_fails():
    with pytest.raises(AmquellError, match="fresh ceiling"):
        playback.error(exact(1.0), "no_flip", None, WHERE)


@pytest.mark.parametrize("errors", [[0.2, 0.7, 0.4], [0.7, 0.4, 0.2], [0.4, 0.2, 0.7]])
def test_worst_of_unequal_errors_in_any_order(errors):
    entries = [{"error": e, "fresh_fc": 1.0} for e in errors]
    assert playback.worst(entries)["error"] == 0.7


def test_stopped_search_is_worse_than_every_figure():
    entries = [{"error": 3.0, "fresh_fc": 1.0}, {"error": None, "fresh_fc": "failed"}]
    assert playback.worst(entries)["fresh_fc"] == "failed"
    assert playback.worst(entries[::-1])["fresh_fc"] == "failed"


@pytest.mark.parametrize("entries", [[], [{"error": None, "fresh_fc": 1.0}], [{"fresh_fc": 1.0}]])
def test_worst_of_missing_or_garbled_entries_fails(entries):
    with pytest.raises(AmquellError):
        playback.worst(entries)


# no_flip as a bound

def mixed_points():
    # fanout 8 and 16 at tau 5 ps do not flip below their 11.5 fC ceiling; every other corner differs
    points = grid_points(truth)
    for point in points:
        if point["tau_ps"] == 5.0 and point["fanout"] in (8, 16):
            point.update(charge_fc="no_flip", ceiling_fc=11.5)
    return points


def test_no_flip_corner_is_a_bound_at_its_ceiling():
    table = playback.expected(mixed_points(), FANOUTS, TAUS, 12, 6.6, WHERE)
    assert table.bound
    u, v = math.log(12 / 8) / math.log(2), math.log(6.6 / 5) / math.log(2)
    low, high = math.log(11.5), math.log(11.5)
    left, right = math.log(truth(8, 10)), math.log(truth(16, 10))
    by_hand = math.exp((low * (1 - v) + left * v) * (1 - u) + (high * (1 - v) + right * v) * u)
    assert table.value_fc == pytest.approx(by_hand)

    # a fresh flip at the bound agrees, one below it by more than 5 % misses, a fresh no_flip agrees
    assert playback.error(table, table.value_fc * 1.2, 20.0, WHERE) == 0.0
    assert playback.error(table, table.value_fc * 0.96, 20.0, WHERE) <= 1.0
    assert playback.error(table, table.value_fc * 0.9, 20.0, WHERE) > 1.0
    assert playback.error(table, "no_flip", 20.0, WHERE) == 0.0


def test_flipping_cell_beside_a_no_flip_corner_is_exact():
    # fanouts 2 to 4 at tau 5 to 10 ps flip, beside the cell of 4 to 8 that holds the no_flip at fanout 8
    assert not playback.expected(mixed_points(), FANOUTS, TAUS, 3, 6.6, WHERE).bound
    assert playback.expected(mixed_points(), FANOUTS, TAUS, 6, 6.6, WHERE).bound


def test_fresh_no_flip_beside_flipping_corners():
    # the fresh search says the threshold lies above its ceiling: a ceiling above the table value misses
    table = exact(3.0)
    assert playback.error(table, "no_flip", 11.5, WHERE) > 1.0
    assert playback.error(table, "no_flip", 3.1, WHERE) <= 1.0


def test_bound_at_a_grid_fanout_takes_only_the_corners_it_weighs():
    fanouts = [1, 2, 3]
    points = grid_points(truth, fanouts, TAUS)
    for point in points:
        if point["fanout"] == 2 and point["tau_ps"] == 5.0:
            point.update(charge_fc="no_flip", ceiling_fc=11.5)
    assert not playback.expected(points, fanouts, TAUS, 3, 6.6, WHERE).bound
    assert playback.expected(points, fanouts, TAUS, 2, 6.6, WHERE).bound


# failed grid points and failed fresh searches

STOPPED = "transient stopped at 7.3 ps before its window end 105 ps: INVx1_ASAP7_75t_R, charge 11.51 fC"


def failed_points(lower):
    # fanout 4 at tau 5 ps stopped with no flip below the stop; the playback point at fanout 3 and 6.6 ps lies beside it
    points = grid_points(truth)
    for point in points:
        if point["tau_ps"] == 5.0 and point["fanout"] == 4:
            point.update(charge_fc="failed", lower_fc=lower, ceiling_fc=11.5, error=STOPPED + "\nmore")
    return points


def test_failed_corner_is_a_bound_at_its_lower_bound():
    table = playback.expected(failed_points(1.5), FANOUTS, TAUS, 6, 6.6, WHERE)
    assert table.bound and table.failed is None
    u, v = math.log(6 / 4) / math.log(2), math.log(6.6 / 5) / math.log(2)
    low = math.log(1.5) * (1 - v) + math.log(truth(4, 10)) * v
    high = math.log(truth(8, 5)) * (1 - v) + math.log(truth(8, 10)) * v
    assert table.value_fc == pytest.approx(math.exp(low * (1 - u) + high * u))
    assert playback.error(table, table.value_fc * 1.2, 20.0, WHERE) == 0.0
    assert playback.error(table, table.value_fc * 0.9, 20.0, WHERE) > 1.0


def test_failed_corner_without_bound_leaves_no_value():
    table = playback.expected(failed_points(None), FANOUTS, TAUS, 6, 6.6, WHERE)
    assert table.value_fc is None
    assert table.failed == f"grid point at fanout 4, tau 5 ps failed with no lower bound: {STOPPED}"
    for fresh in (3.0, "no_flip", "failed"):
        assert playback.error(table, fresh, 20.0, WHERE, 2.0) is None

    # a failed point that carries no weight leaves the value as it was
    assert playback.expected(failed_points(None), FANOUTS, TAUS, 12, 6.6, WHERE) == \
        playback.expected(grid_points(truth), FANOUTS, TAUS, 12, 6.6, WHERE)
    fanouts = [1, 2, 3]
    points = grid_points(truth, fanouts)
    points[0].update(charge_fc="failed", lower_fc=None, error=STOPPED)
    assert playback.expected(points, fanouts, TAUS, 2, 6.6, WHERE) == \
        playback.expected(grid_points(truth, fanouts), fanouts, TAUS, 2, 6.6, WHERE)


@pytest.mark.parametrize("change", [{"error": None}, {"error": ""}, {"lower_fc": -1.0}, {"lower_fc": "2.4"}])
def test_failed_corner_with_a_garbled_record_fails(change):
    points = failed_points(1.5)
    next(p for p in points if p["charge_fc"] == "failed").update(change)
    with pytest.raises(AmquellError, match="fanout 4, tau 5 ps"):
        playback.expected(points, FANOUTS, TAUS, 6, 6.6, WHERE)


@pytest.mark.parametrize("lower, agrees", [(4.0, True), (4.0 / 1.0499, True), (4.0 / 1.0501, False), (None, False)])
def test_fresh_failed_point_meets_a_bound_at_its_lower_bound(lower, agrees):
    figure = playback.error(playback.Expected(4.0, True), "failed", 20.0, WHERE, lower)
    assert (figure is not None and figure <= 1.0) is agrees


def test_fresh_failed_point_against_a_value_is_a_miss():
    assert playback.error(exact(4.0), "failed", 20.0, WHERE, 5.0) is None
    assert playback.error(exact(4.0), "failed", 20.0, WHERE, 3.0) is None


def outside_points(lower):
    # fanout 4 at tau 5 ps left the range from 1.7 fC with no flip inside it
    points = grid_points(truth)
    for point in points:
        if point["tau_ps"] == 5.0 and point["fanout"] == 4:
            point.update(charge_fc="out_of_range", lower_fc=lower, exit_fc=1.7, confirmation="none found")
    return points


def test_out_of_range_corner_is_a_bound_at_its_lower_bound():
    table = playback.expected(outside_points(1.5), FANOUTS, TAUS, 6, 6.6, WHERE)
    assert table == playback.expected(failed_points(1.5), FANOUTS, TAUS, 6, 6.6, WHERE) and table.bound
    missing = playback.expected(outside_points(None), FANOUTS, TAUS, 6, 6.6, WHERE)
    assert missing.value_fc is None and "leaves the range from 1.7 fC" in missing.failed
    points = outside_points(1.5)
    next(p for p in points if p["charge_fc"] == "out_of_range").pop("exit_fc")
    with pytest.raises(AmquellError, match="fanout 4, tau 5 ps, exit charge"):
        playback.expected(points, FANOUTS, TAUS, 6, 6.6, WHERE)


@pytest.mark.parametrize("lower, agrees", [(4.0, True), (4.0 / 1.0499, True), (4.0 / 1.0501, False), (None, False)])
def test_fresh_out_of_range_point_meets_a_bound_at_its_lower_bound(lower, agrees):
    figure = playback.error(playback.Expected(4.0, True), "out_of_range", 20.0, WHERE, lower)
    assert (figure is not None and figure <= 1.0) is agrees
    assert playback.error(exact(4.0), "out_of_range", 20.0, WHERE, lower) is None


def test_fresh_out_of_range_entry_is_the_worst_in_either_order():
    entries = [{"error": 3.0, "fresh_fc": 1.0, "table_fc": 1.0},
               {"error": None, "fresh_fc": "out_of_range", "table_fc": 4.0, "agrees": False}]
    assert playback.worst(entries)["fresh_fc"] == "out_of_range"
    assert playback.worst(entries[::-1])["fresh_fc"] == "out_of_range"


def test_entry_without_figure_is_the_worst_in_either_order():
    entries = [{"error": 3.0, "fresh_fc": 1.0, "table_fc": 1.0},
               {"error": None, "fresh_fc": 1.0, "table_fc": None, "agrees": False}]
    assert playback.worst(entries)["table_fc"] is None
    assert playback.worst(entries[::-1])["table_fc"] is None


def test_play_beside_a_failed_corner_is_a_miss_with_its_error(cfg, limits):
    oracle = Oracle(truth)
    entries = playback.play(oracle, failed_points(None), FANOUTS, TAUS, cfg.pulse("dexp"), 0.7, limits, SETTINGS,
                            WHERE)
    missed = [e for e in entries if not e["agrees"]]
    # fanout 4 at 5 ps is a corner of the cells at fanouts 3 and 6
    assert [(e["fanout"], e["tau_interval"]) for e in missed] == [(3, 0), (6, 0)]
    for found in missed:
        assert found["table_fc"] is None and found["error"] is None and STOPPED in found["note"]
        assert 1.0 <= found["fresh_fc"] / truth(found["fanout"], found["tau_ps"]) <= limits.resolution
    assert all(e["agrees"] for e in playback.play(Oracle(truth), failed_points(1.5), FANOUTS, TAUS, cfg.pulse("dexp"),
                                                  0.7, limits, SETTINGS, WHERE))

    record = playback.cell_record("INVx1_ASAP7_75t_R", "tt", [dict(row_with(entries), playback_transients=9)],
                                  {"fanouts": FANOUTS, "axes": {}}, 2)
    assert STOPPED in playback.miss_text(record["misses"][0])


@pytest.mark.parametrize("bound, lower, agrees", [(True, 3.0, True), (True, 1.0, False), (True, None, False),
                                                  (False, 3.0, False)])
def test_play_of_a_fresh_failed_point(cfg, limits, monkeypatch, bound, lower, agrees):
    # the search gives a failed point at fanout 3, tau 6.6 ps; the table there is a value, or a bound at 2.4 fC
    def find(run, fanout, tau_ps, ceiling_fc, start, limits, where):
        point = search.Point(fanout, tau_ps, "failed", lower, ceiling_fc, 9)
        point.error = STOPPED
        return point

    def record(point):
        return {"charge_fc": point.charge_fc, "lower_fc": point.lower_fc, "error": point.error}
    monkeypatch.setattr(search, "find", find)
    monkeypatch.setattr(search, "point_record", record)
    points = grid_points(truth)
    if bound:
        for point in points:
            if point["fanout"] in (2, 4) and point["tau_ps"] in (5.0, 10.0):
                point.update(charge_fc="failed", lower_fc=2.4, error=STOPPED)
    target = playback.Target(3, 5.0 * 2 ** 0.4, 1, 0)
    found = playback.play_target(Oracle(truth), points, FANOUTS, TAUS, cfg.pulse("dexp"), 0.7, limits, target, WHERE)
    assert (found["fresh_fc"], found["lower_fc"], found["agrees"], found["note"]) == ("failed", lower, agrees, STOPPED)
    assert found["table_fc"] == pytest.approx(2.4 if bound else truth(3, target.tau_ps), rel=0.02)


def test_play_of_a_fresh_out_of_range_point(cfg, limits, monkeypatch):
    # the table is a bound at 2.4 fC beside out_of_range corners, and the fresh search leaves the range from 2.33 fC
    def find(run, fanout, tau_ps, ceiling_fc, start, limits, where):
        return search.Point(fanout, tau_ps, "out_of_range", 2.33 * 0.99, ceiling_fc, 20, exit_fc=2.33)
    monkeypatch.setattr(search, "find", find)
    points = grid_points(truth)
    for point in points:
        if point["fanout"] in (2, 4) and point["tau_ps"] in (5.0, 10.0):
            point.update(charge_fc="out_of_range", lower_fc=2.4, exit_fc=2.42)
    target = playback.Target(3, 5.0 * 2 ** 0.4, 1, 0)
    found = playback.play_target(Oracle(truth), points, FANOUTS, TAUS, cfg.pulse("dexp"), 0.7, limits, target, WHERE)
    assert found["fresh_fc"] == "out_of_range" and found["bound"] and found["agrees"]
    assert found["error"] == pytest.approx((2.4 - 2.33 * 0.99) / (0.05 * 2.33 * 0.99))
    assert found["note"] == "the fresh search leaves the range from 2.33 fC"


def test_grow_keeps_every_record_as_it_was(cfg, limits):
    # on the same grid a failed point, and a key that the search may add, stay as they were without a transient
    def points():
        found = failed_points(1.5)
        found[0]["confirmation"] = {"runs": 2}
        return found
    oracle = Oracle(truth)
    assert playback.grow(oracle, points(), FANOUTS, TAUS, cfg.pulse("dexp"), 0.7, limits, WHERE) == points()
    assert oracle.count == 0


def test_grow_starts_beside_a_failed_point(cfg, limits):
    taus = sorted(TAUS + [math.sqrt(5 * 10)])
    grown = playback.grow(Oracle(truth), failed_points(1.5), FANOUTS, taus, cfg.pulse("dexp"), 0.7, limits, WHERE)
    kept = next(p for p in grown if p["fanout"] == 4 and p["tau_ps"] == 5.0)
    assert kept == next(p for p in failed_points(1.5) if p["charge_fc"] == "failed")
    assert all(isinstance(p["charge_fc"], float) for p in grown if p["tau_ps"] == taus[1])


# interpolation of the table, off the grid in both axes and in the last interval of each

@pytest.mark.parametrize("fanout, tau", [(3, 6.6), (12, 132.0), (6, 28.9)])
def test_table_value_off_the_grid(fanout, tau):
    def power(f, t):
        return 0.7 * f ** 0.3 * t ** 0.8
    assert playback.expected(grid_points(power), FANOUTS, TAUS, fanout, tau, WHERE).value_fc == \
        pytest.approx(power(fanout, tau))


def test_missing_grid_value_fails():
    points = grid_points(truth)[1:]
    with pytest.raises(AmquellError, match="no grid value at fanout 1, tau 5"):
        playback.expected(points, FANOUTS, TAUS, 3, 6.6, WHERE)


# playback points

def grid_cells(fanouts, taus):
    """Every cell of a grid: a pulse interval with a load interval that holds a whole fanout."""
    loads = [(a, b) for a, b in zip(fanouts, fanouts[1:]) if b - a > 1]
    return [(load, pulse) for load in loads for pulse in zip(taus, taus[1:])]


def points_by_cell(chosen, fanouts, taus):
    held = {}
    for target in chosen:
        inside = [((a, b), (c, d)) for (a, b), (c, d) in grid_cells(fanouts, taus)
                  if a < target.fanout < b and c < target.tau_ps < d]
        assert len(inside) == 1, target
        held.setdefault(inside[0], []).append(target)
    return held


def assert_one_point_a_cell(fanouts, taus):
    chosen = playback.targets(fanouts, taus, SETTINGS)
    held = points_by_cell(chosen, fanouts, taus)
    assert sorted(held) == sorted(grid_cells(fanouts, taus))
    assert all(len(targets) == 1 for targets in held.values())
    for target in chosen:
        assert target.fanout not in fanouts
        assert all(abs(target.tau_ps - t) > playback.SAME_SHARE * t for t in taus)
        assert fanouts[target.fanout_interval] < target.fanout < fanouts[target.fanout_interval + 1]
        assert taus[target.tau_interval] < target.tau_ps < taus[target.tau_interval + 1]

    # the last point lies in the last interval of both axes
    assert chosen[-1].tau_interval == len(taus) - 2 and chosen[-1].fanout_interval == len(fanouts) - 2
    return chosen


def test_default_points():
    chosen = assert_one_point_a_cell(FANOUTS, TAUS)
    assert len(chosen) == 15
    assert sorted({t.fanout for t in chosen}) == [3, 6, 12]
    assert [t.tau_ps for t in chosen[:5]] == pytest.approx([a * (b / a) ** 0.4 for a, b in zip(TAUS, TAUS[1:])])
    assert all(t.tau_ps == chosen[t.tau_interval].tau_ps for t in chosen)
    # (1, 2) holds no whole fanout, so no point lies at a load below 2
    assert min(t.fanout for t in chosen) == 3


def test_every_cell_of_a_refined_grid_holds_one_point():
    grid = {"fanouts": FANOUTS, "axes": {"dexp": TAUS}}
    # a miss at fanout 12, tau 28.9 ps refines (8, 16) and (20, 50) alone
    target = next(t for t in playback.targets(FANOUTS, TAUS, SETTINGS) if (t.fanout, t.tau_interval) == (12, 2))
    once = playback.refine(grid, [{"pulse": "dexp", "target": target}])
    assert once["fanouts"] == [1, 2, 4, 8, 11, 16]
    assert once["axes"]["dexp"] == pytest.approx([5, 10, 20, math.sqrt(20 * 50), 50, 100, 200])
    chosen = assert_one_point_a_cell(once["fanouts"], once["axes"]["dexp"])
    assert len(chosen) == 4 * 6
    # the point of the missed cell moves inside its new intervals
    assert (12, target.tau_ps) not in {(t.fanout, t.tau_ps) for t in chosen}

    # refined in every cell, twice
    for count in (30, 80):
        grid = playback.refine(grid, miss_everywhere(grid["fanouts"], grid["axes"]["dexp"]))
        assert len(assert_one_point_a_cell(grid["fanouts"], grid["axes"]["dexp"])) == count


def test_points_follow_the_fractions_of_the_configuration():
    chosen = playback.targets(FANOUTS, TAUS, PlaybackSettings(0.3, 0.8, 2))
    assert sorted({t.fanout for t in chosen}) == [3, 7, 14]
    assert chosen[0].tau_ps == pytest.approx(5 * 2 ** 0.3)
    assert len(chosen) == 15


@pytest.mark.parametrize("fanout, tau, message", [
    (2.83, 6.6, "not a whole number"),
    (4, 6.6, "grid fanout"),
    (3, 10.0, "grid constant 10"),
    (3, 10.000001, "grid constant 10"),
    (3, 5.0, "outside the grid"),
    (17, 6.6, "outside the grid"),
    (3, 250.0, "outside the grid"),
])
def test_point_on_or_off_the_grid_is_refused(fanout, tau, message):
    with pytest.raises(AmquellError, match=message):
        playback.check_target(fanout, tau, FANOUTS, TAUS)


def test_point_just_off_a_grid_constant_is_taken():
    playback.check_target(3, 10.0002, FANOUTS, TAUS)


def test_interval_without_a_whole_fanout_takes_no_load_playback():
    assert playback.fanout_points([1, 2, 3, 5], 0.5) == {2: 4}
    chosen = playback.targets([1, 2, 3], TAUS, SETTINGS)
    assert {(t.fanout, t.fanout_interval) for t in chosen} == {(3, None)}


def test_fewer_than_two_points_an_axis_is_refused():
    with pytest.raises(AmquellError, match="two grid points"):
        playback.targets(FANOUTS, [5.0], SETTINGS)


# refinement

def miss_everywhere(fanouts, taus):
    return [{"pulse": "dexp", "target": t} for t in playback.targets(fanouts, taus, SETTINGS)]


def test_refinement_never_lands_on_a_playback_point():
    grid = {"fanouts": FANOUTS, "axes": {"dexp": TAUS}}
    for _ in range(2):
        before = playback.targets(grid["fanouts"], grid["axes"]["dexp"], SETTINGS)
        grid = playback.refine(grid, miss_everywhere(grid["fanouts"], grid["axes"]["dexp"]))
        for target in before:
            assert all(abs(target.tau_ps - t) > 1e-6 * t for t in grid["axes"]["dexp"])
        # targets() refuses any point on the new grid
        playback.targets(grid["fanouts"], grid["axes"]["dexp"], SETTINGS)


def test_refinement_adds_log_midpoint_and_a_fanout_off_the_playback_point():
    grid = {"fanouts": FANOUTS, "axes": {"dexp": TAUS, "physerd": TAUS}}
    target = playback.Target(6, 132.0, 2, 4)
    refined = playback.refine(grid, [{"pulse": "dexp", "target": target}])
    assert refined["fanouts"] == [1, 2, 4, 5, 8, 16]
    assert refined["axes"]["dexp"] == pytest.approx(TAUS[:5] + [math.sqrt(100 * 200), 200.0])
    assert refined["axes"]["physerd"] == TAUS


def test_interval_whose_only_fanout_is_played_back_takes_it():
    grid = {"fanouts": FANOUTS, "axes": {"dexp": TAUS}}
    refined = playback.refine(grid, [{"pulse": "dexp", "target": playback.Target(3, 6.6, 1, 0)}])
    assert refined["fanouts"] == [1, 2, 3, 4, 8, 16]
    assert {t.fanout for t in playback.targets(refined["fanouts"], TAUS, SETTINGS)} == {6, 12}


def test_misses_of_the_pass_files():
    missed = dict(entry(1.4, 6, 13.2), fanout_interval=2, tau_interval=1)
    kept = dict(entry(0.4), fanout_interval=1, tau_interval=0)
    records = {4: {"pulse": "physerd", "playback": [kept, missed]}, 1: {"pulse": "dexp", "playback": [kept]}}
    misses = playback.misses_of(records)
    assert [playback.miss_record(m) for m in misses] == [
        {"sweep": 4, "pulse": "physerd", "fanout": 6, "tau_ps": 13.2, "error": 1.4}]
    assert misses[0]["target"] == playback.Target(6, 13.2, 2, 1)


def test_miss_of_an_unknown_pulse_fails():
    with pytest.raises(AmquellError, match="pulse 'nopulse'"):
        playback.refine({"fanouts": FANOUTS, "axes": {"dexp": TAUS}},
                        [{"pulse": "nopulse", "target": playback.Target(3, 6.6, 1, 0)}])


# fresh searches on a fake oracle

@pytest.fixture
def limits(cfg):
    return cfg.search


def test_play_on_a_smooth_oracle(cfg, limits):
    oracle = Oracle(truth)
    entries = playback.play(oracle, grid_points(truth), FANOUTS, TAUS, cfg.pulse("dexp"), 0.7, limits, SETTINGS, WHERE)
    assert len(entries) == 15 and all(e["agrees"] for e in entries)
    assert sum(e["runs"] for e in entries) == oracle.count

    # a second pass on the same table carries every point over without a transient
    again = playback.play(oracle, grid_points(truth), FANOUTS, TAUS, cfg.pulse("dexp"), 0.7, limits, SETTINGS, WHERE,
                          entries)
    assert oracle.count == sum(e["runs"] for e in entries) and all(e["carried"] for e in again)


def test_play_finds_a_bump_between_grid_points(cfg, limits):
    def bumped(fanout, tau):
        return truth(fanout, tau) * (1.3 if fanout == 12 else 1.0)
    entries = playback.play(Oracle(bumped), grid_points(truth), FANOUTS, TAUS, cfg.pulse("dexp"), 0.7, limits,
                            SETTINGS, WHERE)
    assert [e["fanout"] for e in entries if not e["agrees"]] == [12] * 5


# XOR2xp5 SL tt, net 5 at A=0 B=0 (nmos_drain, watched at Y), as the sixth review (H10) gives it: the table holds
# 3.196 and 5.441 fC at fanouts 8 and 16 for 20 ps and 5.541 and 6.581 fC for 50 ps, and the row bends below its
# table inside that cell alone
BENT_CORNERS = {(8, 20.0): 3.196, (16, 20.0): 5.441, (8, 50.0): 5.541, (16, 50.0): 6.581}
BEND_DEPTH = 0.115


def bent_table():
    points = grid_points(truth)
    for point in points:
        point["charge_fc"] = BENT_CORNERS.get((point["fanout"], point["tau_ps"]), point["charge_fc"])
    return points


def bend(fanout, tau):
    """1 on every grid line, below 1 inside the cell (8, 16) x (20, 50) ps only."""
    u, v = math.log(fanout / 8) / math.log(2), math.log(tau / 20) / math.log(2.5)
    if not (0 < u < 1 and 0 < v < 1):
        return 1.0
    return 1 - BEND_DEPTH * math.sin(math.pi * u) * math.sin(math.pi * v)


def bent_row(fanout, tau):
    return playback.expected(bent_table(), FANOUTS, TAUS, fanout, tau, WHERE).value_fc * bend(fanout, tau)


def test_bend_in_one_cell_is_caught(cfg, limits):
    # the review's probes: table 4.889 and 5.504 fC at fanouts 9 and 12 for 37.44 ps, fresh 4.655 and 4.994 fC
    for fanout, table, fresh in ((9, 4.889, 4.655), (12, 5.504, 4.994)):
        assert playback.expected(bent_table(), FANOUTS, TAUS, fanout, 37.44, WHERE).value_fc == \
            pytest.approx(table, abs=0.001)
        assert bent_row(fanout, 37.44) == pytest.approx(fresh, rel=0.005)

    entries = playback.play(Oracle(bent_row), bent_table(), FANOUTS, TAUS, cfg.pulse("dexp"), 0.7, limits,
                            SETTINGS, WHERE)
    missed = [e for e in entries if not e["agrees"]]
    assert [(e["fanout"], e["fanout_interval"], e["tau_interval"]) for e in missed] == [(12, 3, 2)]
    assert missed[0]["tau_ps"] == pytest.approx(20 * 2.5 ** 0.4)
    assert missed[0]["error"] > 2.0 and missed[0]["table_fc"] > missed[0]["fresh_fc"]

    # the pairing of interval lists that the review read: pass 0 played the row back at these five points only
    constants = playback.tau_points(TAUS, 0.4)
    paired = [(3, 0), (6, 1), (6, 2), (12, 3), (12, 4)]
    for fanout, interval in paired:
        target = playback.chosen_target(fanout, constants[interval], FANOUTS, TAUS)
        assert playback.play_target(Oracle(bent_row), bent_table(), FANOUTS, TAUS, cfg.pulse("dexp"), 0.7, limits,
                                    target, WHERE)["agrees"]


def test_stopped_fresh_search_is_a_miss_with_its_message(cfg, limits):
    class Stops(Oracle):
        def __call__(self, charge, fanout, tau):
            self.count += 1
            return search.Transient(charge, False, 9.0, 100.0)
    entries = playback.play(Stops(truth), grid_points(truth), FANOUTS, TAUS, cfg.pulse("dexp"), 0.7, limits,
                            SETTINGS, WHERE)
    assert all(e["fresh_fc"] == "failed" and not e["agrees"] and "transient stopped" in e["note"] for e in entries)


def test_grow_searches_only_the_new_points(cfg, limits):
    oracle = Oracle(truth)
    taus = sorted(TAUS + [math.sqrt(100 * 200)])
    grown = playback.grow(oracle, grid_points(truth), FANOUTS, taus, cfg.pulse("dexp"), 0.7, limits, WHERE)
    assert [(p["fanout"], p["tau_ps"]) for p in grown] == [(f, t) for f in FANOUTS for t in taus]
    new = [p for p in grown if p["tau_ps"] == taus[5]]
    assert oracle.count == sum(p["runs"] for p in new) and len(new) == 5
    for point in new:
        assert 1.0 <= point["charge_fc"] / truth(point["fanout"], point["tau_ps"]) <= limits.resolution


# the cell record, its file and the merge

def row_with(entries, node="Y"):
    return {"state": "A=0", "node": node, "strike": "nmos_drain", "device": "NM0", "output": "Y", "pulse": "dexp",
            "status": "searched", "charges": {}, "playback": entries, "playback_transients": 12}


def entry(error, fanout=3, tau=6.6):
    return {"fanout": fanout, "tau_ps": tau, "fresh_fc": 1.0, "error": error, "agrees": error <= 1.0}


@pytest.mark.parametrize("order", [1, -1])
def test_cell_record_lists_the_worst_miss_first(order):
    rows = [row_with([entry(1.5)], "Y"), row_with([entry(4.0, 12)], "6")][::order]
    record = playback.cell_record("NAND2xp33_ASAP7_75t_R", "tt", rows, {"fanouts": FANOUTS, "axes": {}}, 2)
    assert [m["error"] for m in record["misses"]] == [4.0, 1.5]
    assert "6 at A=0" in playback.miss_text(record["misses"][0])


def write_result(folder, cell, misses, least=None):
    result = {"corner": {"name": "tt"}, "playback": {"misses": misses}, "least": least or {}}
    (folder / f"{cell}.json").write_text(json.dumps(result))
    (folder / f"{cell}.lib").write_text("")
    return folder / f"{cell}.lib"


MISS = {"node": "Y", "state": "A=0", "strike": "nmos_drain", "output": "Y", "pulse": "dexp", "fanout": 3,
        "tau_ps": 6.6, "error": 1.4}


def test_merge_leaves_out_a_cell_that_misses(tmp_path, capsys):
    kept = write_result(tmp_path, "INVx1_ASAP7_75t_R", [])
    dropped = write_result(tmp_path, "NAND2xp33_ASAP7_75t_R", [MISS])
    assert cell.passed_playback([kept, dropped], "merged.lib") == [kept]
    assert "NAND2xp33_ASAP7_75t_R tt is left out of merged.lib: 1 playback misses" in capsys.readouterr().err


def test_merge_of_cells_that_all_miss_writes_nothing(tmp_path, capsys):
    dropped = write_result(tmp_path, "NAND2xp33_ASAP7_75t_R", [MISS])
    target = tmp_path / "lib" / "merged.csv"
    target.parent.mkdir()
    target.write_text("an earlier merge\n")
    assert cli.main(["--build", str(tmp_path), "merge-csv", str(target), str(dropped)]) == 0
    assert not target.exists()
    assert "every cell of" in capsys.readouterr().err


REFUSED = {"Y": {"charge_fc": None, "refused": True, "reason": f"failed point q_t5_f8 (node Y): no lower bound "
                                                             f"({STOPPED})"}}


def test_merge_leaves_out_a_cell_with_a_refused_least_value(tmp_path, capsys):
    kept = write_result(tmp_path, "INVx1_ASAP7_75t_R", [], {"Y": {"charge_fc": 1.047, "refused": False}})
    dropped = write_result(tmp_path, "NAND2xp33_ASAP7_75t_R", [], REFUSED)
    for order in ([kept, dropped], [dropped, kept]):
        assert cell.passed_playback(order, "merged.lib") == [kept]
        assert (f"NAND2xp33_ASAP7_75t_R tt is left out of merged.lib: no least value of Y, failed point q_t5_f8 "
                f"(node Y): no lower bound ({STOPPED})") in capsys.readouterr().err

    # a cell with both a miss and a refusal is named for each
    both = write_result(tmp_path, "AOI22xp5_ASAP7_75t_R", [MISS], REFUSED)
    assert cell.passed_playback([both], "merged.lib") == []
    assert capsys.readouterr().err.count("AOI22xp5_ASAP7_75t_R tt is left out") == 2


def test_merge_csv_without_the_refused_cell(cfg, tmp_path, capsys):
    shared = csvout.shared_fields("INVx1_ASAP7_75t_R", "R", cfg.corner("tt"), "test")
    row = {"state": "A=0", "node": "Y", "strike": "nmos_drain", "device": "NM0", "output": "Y", "pulse": "dexp",
           "status": "searched"}
    sources = []
    for cell, least, charge in (("INVx1_ASAP7_75t_R", {}, 1.047), ("NAND2xp33_ASAP7_75t_R", REFUSED, "failed")):
        write_result(tmp_path, cell, [], least)
        csvout.write_cell(tmp_path / f"{cell}.qcrit.csv", dict(shared, cell=cell), [dict(row, charges={"q_t5_f8": charge})])
        sources.append(str(tmp_path / f"{cell}.qcrit.csv"))
    target = tmp_path / "qcrit.csv"
    assert cli.main(["--build", str(tmp_path), "merge-csv", str(target)] + sources) == 0
    assert [line.split(",")[0] for line in target.read_text().splitlines()] == ["cell", "INVx1_ASAP7_75t_R"]
    assert "NAND2xp33_ASAP7_75t_R tt is left out" in capsys.readouterr().err


def test_merge_without_least_values_fails(tmp_path):
    (tmp_path / "INVx1_ASAP7_75t_R.json").write_text(json.dumps({"corner": {"name": "tt"}, "playback": {"misses": []}}))
    with pytest.raises(AmquellError, match="holds no least values"):
        cell.passed_playback([tmp_path / "INVx1_ASAP7_75t_R.lib"], "merged.lib")


def test_merge_without_the_cell_result_fails(tmp_path):
    (tmp_path / "INVx1_ASAP7_75t_R.lib").write_text("")
    with pytest.raises(AmquellError, match="INVx1_ASAP7_75t_R.json is missing"):
        cell.passed_playback([tmp_path / "INVx1_ASAP7_75t_R.lib"], "merged.lib")


def widest_playback_file(cfg, tmp_path, fax1_rows, passes):
    # every FAx1 R tt row of both specs, at the points of a grid refined in every cell on each pass
    grid = {"fanouts": list(cfg.fanouts), "axes": {"dexp": list(TAUS)}}
    for _ in range(passes):
        grid = playback.refine(grid, miss_everywhere(grid["fanouts"], grid["axes"]["dexp"]))
    chosen = playback.targets(grid["fanouts"], grid["axes"]["dexp"], SETTINGS)

    def fill(number, searched):
        widest = "no_flip" if number % 2 else 0.01234
        return {"playback": [{"fanout": t.fanout, "tau_ps": t.tau_ps, "fresh_fc": widest} for t in chosen]
                if searched else []}
    shared = {"cell": "FAx1_ASAP7_75t_R", "flavour": "R", "corner": "tt", "vdd": "0.7", "temp": "25",
              "extrapolated": "no", "run": "2026-12-20.0123456+.0123456789"}
    return len(chosen), csvout.write_cell(tmp_path / "fax1.playback.csv", shared, playback.fresh_rows(fax1_rows(fill)))


def test_playback_file_of_a_grid_refined_once_stays_under_the_limit(cfg, tmp_path, fax1_rows):
    count, size = widest_playback_file(cfg, tmp_path, fax1_rows, 1)
    assert count == 30 and size < csvout.SIZE_LIMIT


@pytest.mark.xfail(strict=True, raises=AmquellError,
                   reason="FAx1 R tt with both specs at the 80 points a row of a grid refined in every cell on two "
                          "passes: its playback CSV would be 60 700 bytes, over the 51 200-byte limit")
def test_widest_playback_file_stays_under_the_limit(cfg, tmp_path, fax1_rows):
    count, size = widest_playback_file(cfg, tmp_path, fax1_rows, 2)
    assert count == 80 and size < csvout.SIZE_LIMIT


# the QA rule

def qa_rows(*errors):
    return [row_with([entry(e)], node) for e, node in zip(errors, ("Y", "6"))]


def test_qa_passes_a_cell_without_misses():
    findings = qa.judge_playback("NAND2xp33_ASAP7_75t_R", "tt", qa_rows(0.3, 0.9), True, False)
    assert [f.passed for f in findings] == [True, True] and findings[1].figure == 0.9


@pytest.mark.parametrize("written, listed, gates", [(True, True, True), (True, False, True), (False, False, True),
                                                    (False, True, False)])
def test_qa_miss_gates_unless_left_out_and_listed(written, listed, gates):
    findings = qa.judge_playback("NAND2xp33_ASAP7_75t_R", "tt", qa_rows(0.3, 1.2), written, listed)
    assert findings[0].passed and not findings[1].passed
    assert findings[1].listed is not gates
    if gates:
        with pytest.raises(AmquellError, match="playback missed"):
            qa.refuse_misses(findings)
    else:
        qa.refuse_misses(findings)


def built_cell(build, errors, merged_text, least=None):
    folder = build / "cells" / "R" / "tt"
    folder.mkdir(parents=True)
    misses = [MISS] if any(e > 1 for e in errors) else []
    result = {"rows": qa_rows(*errors), "playback": {"misses": misses}, "least": least or {}}
    (folder / "NAND2xp33_ASAP7_75t_R.json").write_text(json.dumps(result))
    if merged_text is not None:
        (build / "lib" / "tt").mkdir(parents=True)
        (build / "lib" / "tt" / "amquell_asap7sc7p5t_R_tt.lib").write_text(merged_text)


@pytest.mark.parametrize("errors, merged_text, listed, verdict", [
    ((0.3, 0.9), "library (x) {\n  cell (NAND2xp33_ASAP7_75t_R) {\n", False, "pass"),
    ((0.3, 0.9), None, False, "MISS"),
    ((0.3, 1.2), None, True, "listed MISS"),
    ((0.3, 1.2), "library (x) {\n  cell (INVx1_ASAP7_75t_R) {\n", True, "listed MISS"),
    ((0.3, 1.2), "library (x) {\n  cell (NAND2xp33_ASAP7_75t_R) {\n", True, "MISS"),
])
def test_qa_reads_the_merged_library_and_the_pending_list(cfg, tmp_path, errors, merged_text, listed, verdict):
    built_cell(tmp_path, errors, merged_text)
    pending = {"liberty:NAND2xp33_ASAP7_75t_R/tt/present"} if listed else set()
    findings = qa.playback_findings(cfg, tmp_path, "NAND2xp33_ASAP7_75t_R", "tt", pending)
    worst = min(findings, key=lambda f: (f.passed, not f.listed))
    assert (worst.passed, worst.listed) == {"pass": (True, False), "MISS": (False, False),
                                            "listed MISS": (False, True)}[verdict]


@pytest.mark.parametrize("merged_text, listed, verdict", [
    (None, False, "MISS"),
    (None, True, "listed MISS"),
    ("library (x) {\n  cell (INVx1_ASAP7_75t_R) {\n", True, "listed MISS"),
    ("library (x) {\n  cell (NAND2xp33_ASAP7_75t_R) {\n", True, "MISS"),
    ("library (x) {\n  cell (NAND2xp33_ASAP7_75t_R) {\n", False, "MISS"),
])
def test_qa_of_a_refused_least_value(cfg, tmp_path, merged_text, listed, verdict):
    built_cell(tmp_path, (0.3, 0.9), merged_text, REFUSED)
    pending = {"liberty:NAND2xp33_ASAP7_75t_R/tt/present"} if listed else set()
    findings = qa.playback_findings(cfg, tmp_path, "NAND2xp33_ASAP7_75t_R", "tt", pending)
    assert [f.passed for f in findings] == [True, True, False]
    refused = findings[2]
    assert refused.rule == "failed point" and refused.item == "NAND2xp33_ASAP7_75t_R tt Y"
    assert f" {verdict}  failed point q_t5_f8 (node Y): no lower bound ({STOPPED}); the cell is" in refused.line()
    if verdict == "MISS":
        with pytest.raises(AmquellError, match="failed point missed: NAND2xp33_ASAP7_75t_R tt Y"):
            qa.refuse_misses(findings)
    else:
        qa.refuse_misses(findings)


def test_qa_of_a_cell_without_least_values_fails(cfg, tmp_path):
    built_cell(tmp_path, (0.3, 0.9), "library (x) {\n  cell (NAND2xp33_ASAP7_75t_R) {\n")
    path = tmp_path / "cells" / "R" / "tt" / "NAND2xp33_ASAP7_75t_R.json"
    result = json.loads(path.read_text())
    del result["least"]
    path.write_text(json.dumps(result))
    findings = qa.playback_findings(cfg, tmp_path, "NAND2xp33_ASAP7_75t_R", "tt", set())
    assert [f.passed for f in findings] == [False] and "holds no least values" in findings[0].note


def test_qa_row_without_playback_fails():
    row = dict(row_with([]), playback=[])
    assert not qa.judge_playback("INVx1_ASAP7_75t_R", "tt", [row], True, False)[0].passed


def test_pending_rows(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# heading\nsample:liberty:NAND2xp33_ASAP7_75t_R/tt/present   playback 1.4 at FO 12\n\n")
    assert qa.pending_rows(path) == {"liberty:NAND2xp33_ASAP7_75t_R/tt/present"}
    with pytest.raises(AmquellError, match="does not exist"):
        qa.pending_rows(tmp_path / "none")


# ngspice

@pytest.mark.ngspice
def test_fresh_value_against_fixed_charges(cfg, cells, tmp_path, capsys):
    # INVx1 R tt, Y at A=0, dexp: the grid around the first playback point, then fixed charges either side of the
    # fresh value, which must flip at it and not a resolution step below it
    corner, spec = cfg.corner("tt"), cfg.pulse("dexp")
    fanouts, taus = [2, 4], [5.0, 10.0]
    inverter = cells("INVx1_ASAP7_75t_R")
    run = playback.Fresh(SWEEP, inverter, inverter, corner, kit.model_path(cfg, corner), kit.osdi_path(cfg),
                         playback.replace_axis(spec, taus), fanouts, cfg.search, tmp_path, ranges.load_flavour(cfg, "R"))
    points = playback.grow(run, [], fanouts, taus, spec, corner.vdd, cfg.search, WHERE)
    target = playback.chosen_target(3, 5 * 2 ** 0.4, fanouts, taus)
    found = playback.play_target(run, points, fanouts, taus, spec, corner.vdd, cfg.search, target, WHERE)
    with capsys.disabled():
        print(f"\nINVx1 R tt Y A=0 dexp fanout 3 tau_f {target.tau_ps:.4g} ps: table {found['table_fc']:.4g} fC, "
              f"fresh {found['fresh_fc']:.4g} fC, error {found['error']:.3f}")
    assert found["agrees"]
    assert search.checked(run(found["fresh_fc"], 3, target.tau_ps), WHERE).flipped
    assert not search.checked(run(found["fresh_fc"] / cfg.search.resolution, 3, target.tau_ps), WHERE).flipped


# the configuration

@pytest.mark.parametrize("key, value, passed", [
    ("tau_fraction", 0.5, False), ("tau_fraction", 0.495, False), ("tau_fraction", 0.485, True),
    ("tau_fraction", 0.0, False), ("tau_fraction", 0.001, True), ("tau_fraction", 1.0, False),
    ("fanout_fraction", 0.999, True), ("fanout_fraction", 1.0, False), ("fanout_fraction", 0.0, False),
    ("passes", 0, True), ("passes", -1, False), ("passes", 1.5, False), ("passes", "true", False),
])
def test_playback_settings_of_the_configuration(config_with, key, value, passed):
    path = config_with(key, value)
    if passed:
        assert getattr(config.load(path).playback, key) == value
    else:
        with pytest.raises(AmquellError, match=rf"\[playback\] {key} must"):
            config.load(path)


def test_missing_playback_setting_is_named(config_with):
    with pytest.raises(AmquellError, match=r"\[playback\]: missing key 'passes'"):
        config.load(config_with("passes", None))


@pytest.mark.ngspice
def test_refinement_pass_in_ngspice(tmp_path, capsys):
    # INVx1 R tt on a coarse grid misses playback and is refined once, through the commands that make runs
    path = CASES / "coarse_grid.toml"
    base = ["--config", str(path), "--build", str(tmp_path / "build"), "--profile", "sample"]
    cell = "INVx1_ASAP7_75t_R"
    steps = [["states", cell, "tt"]]
    steps += [["sweep", cell, "tt", n] for n in "01"] + [["playback", cell, "tt", n, "0"] for n in "01"]
    steps += [["grid", cell, "tt", "1"]] + [["playback", cell, "tt", n, "1"] for n in "01"]
    for step in steps:
        assert cli.main(base + step) == 0, step

    folder = tmp_path / "build" / "cells" / "R" / "tt" / cell
    grid = json.loads((folder / "grid_1.json").read_text())
    first = [json.loads((folder / f"playback_{n}_0.json").read_text()) for n in range(2)]
    second = [json.loads((folder / f"playback_{n}_1.json").read_text()) for n in range(2)]
    missed = [e for record in first for e in record["playback"] if not e["agrees"]]
    taus = ", ".join(f"{t:.4g}" for t in grid["axes"]["dexp"])
    figures = ", ".join("stopped" if e["error"] is None else f"{e['error']:.2f}"
                        for record in second for e in record["playback"])
    with capsys.disabled():
        print(f"\ncoarse INVx1 R tt: pass 0 missed {len(missed)} of {sum(len(r['playback']) for r in first)} points; "
              f"grid 1 fanouts {grid['fanouts']}, tau_f {taus} ps; pass 1 figures {figures}")
    assert missed and len(grid["misses"]) == len(missed)
    assert len(grid["fanouts"]) > 3 and len(grid["axes"]["dexp"]) > 3
    for before, after in zip(first, second):
        assert [(p["fanout"], p["tau_ps"]) for p in after["points"]] == \
            [(f, t) for f in grid["fanouts"] for t in grid["axes"]["dexp"]]
        kept = {(p["fanout"], p["tau_ps"]): p for p in after["points"]}
        assert all(kept[(p["fanout"], p["tau_ps"])] == p for p in before["points"])
        grown = sum(p["runs"] for p in after["points"]) - sum(p["runs"] for p in before["points"])
        assert after["spent"]["table"] == before["spent"]["table"] + grown
        assert after["spent"]["playback"] == before["spent"]["playback"] + \
            sum(e["runs"] for e in after["playback"] if not e["carried"])
        for entry in after["playback"]:
            playback.check_target(entry["fanout"], entry["tau_ps"], grid["fanouts"], grid["axes"]["dexp"])
        held = points_by_cell([playback.target_of(e) for e in after["playback"]], grid["fanouts"],
                              grid["axes"]["dexp"])
        assert sorted(held) == sorted(grid_cells(grid["fanouts"], grid["axes"]["dexp"]))
        assert all(len(targets) == 1 for targets in held.values())


@pytest.mark.ngspice
def test_bound_beside_a_flipping_window(cfg, cells, tmp_path, capsys):
    # NAND2xp33 R tt, net 6 at A=0 B=1, dexp: the cards alone flip Y at fanout 12 and 13.2 ps only from 3.69 to
    # 4.54 fC, far below the bound of the no_flip ceilings; net 6 leaves the range before each of those flips, so the
    # fresh search is out_of_range and its lower bound meets the table's
    analysed = probe.Analysed(cfg, "NAND2xp33_ASAP7_75t_R", "tt", tmp_path / "cell")
    strike = next(s for s in analysed.found.strikes if s.net == "6" and s.state == {"A": 0, "B": 1})
    sweep = analysed.sweep(strike, "Y", "dexp")
    spec, fanouts, taus = cfg.pulse("dexp"), [8, 16], [10.0, 20.0]
    run = playback.Fresh(sweep, analysed.cell, analysed.load, analysed.corner, analysed.models, analysed.osdi,
                         playback.replace_axis(spec, taus), fanouts, cfg.search, tmp_path / "sweep", analysed.ranges)
    points = playback.grow(run, [], fanouts, taus, spec, 0.7, cfg.search, search.describe(sweep))
    target = playback.chosen_target(12, 10 * 2 ** 0.4, fanouts, taus)
    found = playback.play_target(run, points, fanouts, taus, spec, 0.7, cfg.search, target, search.describe(sweep))
    with capsys.disabled():
        print(f"\nNAND2xp33 R tt net 6 A=0 B=1 dexp fanout 12 tau_f {target.tau_ps:.4g} ps: table "
              f"{'bound' if found['bound'] else 'value'} {found['table_fc']:.4g} fC, fresh {found['fresh_fc']} "
              f"over {found['lower_fc']:.4g} fC, error {found['error']}")
    assert found["agrees"]
