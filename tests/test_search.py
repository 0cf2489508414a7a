import dataclasses
import math
import re
import statistics

import pytest

from amquell import AmquellError, config, kit, probe, ranges, search, spice
from conftest import ROOT

SWEEP = search.Sweep("INVx1_ASAP7_75t_R", {"A": 0}, "Y", "nmos_drain", "NM0", "N_M0_d", "Y", 1, "dexp")
WHERE = search.describe(SWEEP)


class Oracle:
    """A transient that flips where flips(charge) says, and records each charge it ran."""

    def __init__(self, flips, end_ps=105.0):
        self.flips, self.end_ps, self.charges = flips, end_ps, []

    def __call__(self, charge):
        self.charges.append(charge)
        flipped = self.flips(charge)
        return search.Transient(charge, flipped, 9.0 if flipped else self.end_ps, self.end_ps)


def threshold(value):
    return Oracle(lambda charge: charge >= value)


@pytest.fixture
def find(cfg):
    def run(oracle, start, ceiling=11.5, **limits):
        return search.find(oracle, 1, 5.0, ceiling, start, dataclasses.replace(cfg.search, **limits), WHERE)
    run.limits = cfg.search
    return run


@pytest.fixture
def resolution(cfg):
    return cfg.search.resolution


# search on a threshold

@pytest.mark.parametrize("guess", [0.3, 0.95, 1.05, 4.0])
@pytest.mark.parametrize("settled", [False, True])
def test_result_within_resolution_above_threshold(guess, settled, find, resolution):
    point = find(threshold(1.0), search.Start(guess, 0.1, settled))
    assert 1.0 <= point.charge_fc <= 1.0 * resolution
    assert point.lower_fc < 1.0 and point.charge_fc / point.lower_fc <= resolution


@pytest.mark.parametrize("settled", [False, True])
def test_threshold_above_ceiling_is_no_flip(settled, find):
    oracle = threshold(12.0)
    point = find(oracle, search.Start(1.0, 0.1, settled))
    assert point.charge_fc == "no_flip" and point.lower_fc is None
    # no_flip is decided by a transient at the ceiling and never above it
    assert 11.5 in oracle.charges and max(oracle.charges) == 11.5
    assert point.runs == len(oracle.charges)


def test_ceiling_runs_first_only_when_unsettled(find):
    oracle = threshold(1.0)
    find(oracle, search.Start(1.0, 0.1, False))
    assert oracle.charges[0] == 11.5
    oracle = threshold(1.0)
    find(oracle, search.Start(1.0, 0.1, True))
    assert 11.5 not in oracle.charges


@pytest.mark.parametrize("settled", [False, True])
def test_flipping_window_below_a_ceiling_that_does_not_flip(settled, find, resolution):
    # the ideal source flips the output only between 2 and 3 fC; the scan up from the guess must land inside
    oracle = Oracle(lambda charge: 2.0 <= charge < 3.0)
    point = find(oracle, search.Start(0.6, 0.1, settled))
    assert 2.0 <= point.charge_fc <= 2.0 * resolution


def test_start_above_ceiling_is_clamped(find, resolution):
    # a guess of 50 fC against an 11.5 fC ceiling must try nothing above the ceiling
    for settled in (False, True):
        oracle = threshold(3.0)
        point = find(oracle, search.Start(50.0, 0.1, settled))
        assert max(oracle.charges) <= 11.5
        assert 3.0 <= point.charge_fc <= 3.0 * resolution


def test_scan_from_a_start_above_a_ceiling_that_does_not_flip(find, resolution):
    oracle = Oracle(lambda charge: 5.0 <= charge < 7.0)
    point = find(oracle, search.Start(50.0, 0.1, False))
    assert oracle.charges[:2] == [11.5, 5.75]
    assert 5.0 <= point.charge_fc <= 5.0 * resolution


def test_tighter_start_costs_fewer_transients(find):
    wide = find(threshold(1.0), search.Start(1.004, 0.1, True))
    tight = find(threshold(1.0), search.Start(1.004, 0.01, True))
    assert tight.runs < wide.runs


# limits by count, each just past and exactly at what the search needs

def test_bracketing_limit(find):
    start = search.Start(0.05, 0.01, True)
    needed = threshold(3.0)
    find(needed, start)
    steps = len(needed.charges) - find(threshold(3.0), start).bisections
    assert find(threshold(3.0), start, bracket_steps=steps).charge_fc >= 3.0
    with pytest.raises(AmquellError, match=r"bracketing limit of .*net Y \(node N_M0_d\) at A=0.*charge"):
        find(threshold(3.0), start, bracket_steps=steps - 1)


def test_bisection_limit(find):
    start = search.Start(1.0, 0.1, True)
    needed = find(threshold(1.03), start).bisections
    assert needed >= 2
    assert find(threshold(1.03), start, bisection_steps=needed).charge_fc >= 1.03
    with pytest.raises(AmquellError, match="bisections limit"):
        find(threshold(1.03), start, bisection_steps=needed - 1)


def test_floor_limit(find):
    start = search.Start(0.5, 0.1, True)
    oracle = threshold(0.02)
    find(oracle, start)
    lowest = min(oracle.charges)
    assert find(threshold(0.02), start, floor_fc=lowest * (1 - 1e-9)).charge_fc >= 0.02
    with pytest.raises(AmquellError, match=r"below its floor.*net Y.*A=0"):
        find(threshold(0.02), start, floor_fc=lowest * (1 + 1e-9))


# transients that stop: the search goes on below the stop

class Stalling(Oracle):
    """An oracle whose transient stops early where stops(charge) says."""

    def __init__(self, flips, stops, end_ps=105.0):
        super().__init__(flips, end_ps)
        self.stops = stops

    def __call__(self, charge):
        if self.stops(charge):
            self.charges.append(charge)
            return search.Transient(charge, False, 11.0, self.end_ps, ("doAnalyses: TRAN:  Timestep too small",))
        return super().__call__(charge)


def test_stop_at_the_ceiling_with_a_flip_below(find, resolution):
    oracle = Stalling(lambda charge: charge >= 3.0, lambda charge: charge >= 11.5)
    point = find(oracle, search.Start(1.0, 0.1, False))
    assert 3.0 <= point.charge_fc <= 3.0 * resolution and point.lower_fc < 3.0
    assert point.error is None and point.runs == len(oracle.charges)

    # the scan starts at the floor and steps by the square root of 2
    scan = oracle.charges[1:4]
    assert scan[0] == pytest.approx(0.01) and scan[1] / scan[0] == pytest.approx(2 ** 0.5)


def test_stop_at_the_ceiling_with_no_flip_below_is_failed(find):
    oracle = Stalling(lambda charge: charge >= 20.0, lambda charge: charge >= 11.5)
    point = find(oracle, search.Start(1.0, 0.1, False))
    finished = [q for q in oracle.charges if q < 11.5]
    assert point.charge_fc == "failed" and point.lower_fc == max(finished)
    assert point.lower_fc < 11.5 <= point.lower_fc * 2 ** 0.5
    assert re.search(r"stopped at 11 ps.*net Y \(node N_M0_d\) at A=0, output Y.*fanout 1, tau 5 ps, "
                     r"charge 11.5 fC\nd.*Timestep too small", point.error)
    assert point.runs == len(oracle.charges)


def test_stop_inside_the_bracket(find):
    # the bisection's first charge between 0.78 and 1.56 fC stops; the scan from 0.78 fC has no step below it
    oracle = Stalling(lambda charge: charge >= 1.0, lambda charge: 1.05 <= charge < 1.2)
    point = find(oracle, search.Start(0.2, 0.1, True))
    stopped = next(q for q in oracle.charges if 1.05 <= q < 1.2)
    assert point.charge_fc == "failed"
    assert point.lower_fc == max(q for q in oracle.charges if q < 1.0)
    assert f"charge {stopped:.4g} fC" in point.error


def test_stop_on_the_scan_from_the_guess(find, resolution):
    # the ceiling does not flip, the scan from 0.2 fC by 2 stops at 1.6 fC, and the scan under it from 0.8 fC
    # by the square root of 2 flips at 1.13 fC
    oracle = Stalling(lambda charge: 1.0 <= charge < 11.5, lambda charge: 1.5 <= charge < 3.0)
    point = find(oracle, search.Start(0.2, 0.1, False))
    assert oracle.charges[:5] == pytest.approx([11.5, 0.2, 0.4, 0.8, 1.6])
    assert oracle.charges[5] == pytest.approx(0.8 * 2 ** 0.5)
    assert 1.0 <= point.charge_fc <= 1.0 * resolution and point.error is None


def test_stop_on_the_first_scan_step(find):
    oracle = Stalling(lambda charge: charge >= 1.0, lambda charge: True)
    point = find(oracle, search.Start(1.0, 0.1, False))
    assert oracle.charges == [11.5, 0.01]
    assert point.charge_fc == "failed" and point.lower_fc is None and "charge 0.01 fC" in point.error


def test_finished_transient_with_an_error_line_tells_nothing(find):
    def noisy(charge):
        return search.Transient(charge, charge >= 1.0, 105.0, 105.0, ("Error: singular matrix",))
    point = find(noisy, search.Start(1.0, 0.1, False))
    assert point.charge_fc == "failed" and point.lower_fc is None
    assert "ngspice reported errors" in point.error and "Error: singular matrix" in point.error


@pytest.mark.parametrize("spare, passed", [(0, True), (-1, False)])
def test_scan_limit(cfg, spare, passed):
    # no flip under a stop at the ceiling: a whole scan from the floor, within the limit of two scans
    needed = search.scan_steps(0.01, 11.5)
    assert needed == math.ceil(math.log(1150) / math.log(2 ** 0.5)) + 1
    oracle = Stalling(lambda charge: False, lambda charge: charge >= 11.5)
    finder = search.Finder(oracle, 1, 5.0, 11.5, cfg.search, WHERE)
    assert finder.limit["scanning"] == 2 * needed
    finder.limit["scanning"] = needed - 1 + spare
    if passed:
        assert finder.below(search.TransientError("stopped", 11.5)).charge_fc == "failed"
        assert finder.counts["scanning"] == needed - 1
    else:
        with pytest.raises(AmquellError, match=r"scanning limit of \d+: .*net Y"):
            finder.below(search.TransientError("stopped", 11.5))


# range exits: the search goes on under the exit

class Ranged(Stalling):
    """An oracle whose struck net leaves the range from exit_fc up, before any flip there."""

    def __init__(self, flips, exit_fc, stops=lambda charge: False, end_ps=105.0):
        super().__init__(flips, stops, end_ps)
        self.exit_fc = exit_fc

    def __call__(self, charge):
        if charge >= self.exit_fc and not self.stops(charge):
            self.charges.append(charge)
            return search.Transient(charge, False, 8.0, self.end_ps, exited=True, extreme_v=-0.9)
        return super().__call__(charge)


@pytest.mark.parametrize("start", [search.Start(1.0, 0.1, False), search.Start(2.28 * 1.02, 0.1, True),
                                   search.Start(2.5, 0.04, True)])
def test_window_under_the_exit_narrower_than_the_scan_step(find, resolution, start):
    # Y flips inside the range from 2.28 fC and the net leaves the range at 2.42 fC, a window that the scan steps of
    # 1.28, 1.81 and 2.56 fC under a stop step over
    oracle = Ranged(lambda charge: charge >= 2.28, 2.42)
    point = find(oracle, start)
    assert 2.28 <= point.charge_fc <= 2.28 * resolution and point.lower_fc < 2.28
    assert point.exit_fc is None and point.runs == len(oracle.charges)
    assert any(charge >= 2.42 for charge in oracle.charges)


@pytest.mark.parametrize("settled", [False, True])
def test_every_flip_outside_the_range(find, resolution, settled):
    oracle = Ranged(lambda charge: False, 2.42)
    point = find(oracle, search.Start(1.0, 0.1, settled))
    assert point.charge_fc == "out_of_range" and point.confirmation == "none found"
    assert 2.42 <= point.exit_fc <= 2.42 * resolution
    assert point.lower_fc == pytest.approx(point.exit_fc * (1 - search.EXIT_MARGIN))
    assert point.lower_fc in oracle.charges and not point.flips
    assert point.runs == len(oracle.charges)


def test_flips_inside_and_outside_the_range(find, resolution):
    # the flips run from 2 fC past the exit at 2.42 fC, so the charge 1 % under the exit flips
    oracle = Ranged(lambda charge: charge >= 2.0, 2.42)
    point = find(oracle, search.Start(1.0, 0.1, False))
    assert 2.0 <= point.charge_fc <= 2.0 * resolution and point.exit_fc is None


def test_window_far_under_the_exit_is_found_by_the_confirmation(find, resolution):
    # the bisection of the exit steps over 1 to 1.5 fC, and the scan from the floor under the exit lands in it
    oracle = Ranged(lambda charge: 1.0 <= charge < 1.5, 2.42)
    point = find(oracle, search.Start(1.0, 0.1, False))
    assert 1.0 <= point.charge_fc <= 1.0 * resolution and point.confirmation == "flip found"


def test_ceiling_that_leaves_the_range_is_not_no_flip(find):
    oracle = Ranged(lambda charge: charge >= 12.0, 8.0)
    point = find(oracle, search.Start(1.0, 0.1, False))
    assert oracle.charges[0] == 11.5
    assert point.charge_fc == "out_of_range" and 8.0 <= point.exit_fc <= 8.0 * 1.01
    # a ceiling inside the range that does not flip stays no_flip
    assert find(Ranged(lambda charge: charge >= 12.0, 12.0), search.Start(1.0, 0.1, False)).charge_fc == "no_flip"


def test_exit_at_the_floor_has_no_lower_bound(find):
    oracle = Ranged(lambda charge: False, 0.0)
    point = find(oracle, search.Start(1.0, 0.1, False))
    assert point.charge_fc == "out_of_range" and point.lower_fc is None
    assert point.exit_fc <= 0.01 * 1.01 and min(oracle.charges) >= 0.01


def test_exit_after_a_stop(find, resolution):
    # the ceiling stops, the scan under it leaves the range at 4 fC, and the flip from 3 fC lies under the exit
    oracle = Ranged(lambda charge: charge >= 3.0, 4.0, lambda charge: charge >= 11.5)
    point = find(oracle, search.Start(1.0, 0.1, False))
    assert 3.0 <= point.charge_fc <= 3.0 * resolution and point.error is None


def test_stop_under_an_exit(find):
    # the ceiling leaves the range and every transient from 2 fC up to the exit at 5 fC stops
    point = find(Ranged(lambda charge: False, 5.0, lambda charge: 2.0 <= charge < 5.0), search.Start(1.0, 0.1, False))
    assert point.charge_fc == "failed" and point.lower_fc < 2.0 <= point.lower_fc * 2 ** 0.5 * 1.0001


@pytest.mark.parametrize("spare, passed", [(0, True), (-1, False)])
def test_ranging_limit(cfg, spare, passed):
    # the ceiling leaves the range and nothing under it ever stays inside: a whole bisection from the floor, then
    # the charge under the exit, which lies under the floor and is not run
    needed = search.exit_steps(0.01, 11.5, cfg.search.resolution)
    assert needed == math.ceil(math.log2(math.log(1150) / math.log(1.01))) + 1
    finder = search.Finder(Ranged(lambda charge: False, 0.0), 1, 5.0, 11.5, cfg.search, WHERE)
    assert finder.limit["ranging"] == 2 * needed
    finder.limit["ranging"] = needed - 1 + spare
    finder.exits.append(11.5)
    if passed:
        assert finder.beyond().charge_fc == "out_of_range"
        assert finder.counts["ranging"] == needed - 1
    else:
        with pytest.raises(AmquellError, match=r"ranging limit of \d+: .*net Y"):
            finder.beyond()


def test_exit_recorded_in_the_point_record():
    point = search.Point(4, 5.0, "out_of_range", 2.4, 11.5, 20, 3, confirmation="none found", exit_fc=2.43)
    record = search.point_record(point)
    assert record["exit_fc"] == 2.43 and search.point_of(record) == point
    assert "exit_fc" not in search.point_record(search.Point(4, 5.0, 2.3, 2.28, 11.5, 9))


# the transient's judgement: the output's crossing against the struck net's exit

TIME = [0.0, 1.0, 2.0, 3.0, 4.0]


@pytest.mark.parametrize("struck, flipped, exited, extreme", [
    # the output crosses 0.35 V at 2.5 ps; the net passes -0.5 V at 1.9 ps, at 3 ps, or never
    ([0.7, 0.7, -0.6, -0.9, -1.0], False, True, -0.6),
    ([0.7, 0.7, 0.0, -0.5, -1.0], True, False, -0.5),
    ([0.7, 0.7, 0.0, -0.4, -0.45], True, False, -0.4),
])
def test_crossing_and_exit_in_both_orders(struck, flipped, exited, extreme):
    output = [0.7, 0.7, 0.6, 0.1, 0.0]
    assert search.judge(TIME, output, struck, 0.7, True, (-0.5, None)) == (flipped, exited, extreme)


def test_crossing_and_exit_in_one_step_decided_by_time():
    # both pass in the step from 2 to 3 ps: the output at 2.5 ps, the net at 2.2 ps or at 2.8 ps
    output = [0.7, 0.7, 0.6, 0.1, 0.1]
    early = [0.7, 0.7, 0.0, -2.5, -2.5]
    late = [0.7, 0.7, 0.0, -0.625, -0.625]
    assert search.judge(TIME, output, early, 0.7, True, (-0.5, None))[:2] == (False, True)
    assert search.judge(TIME, output, late, 0.7, True, (-0.5, None))[:2] == (True, False)
    # the same instant goes to the flip: the net is at its limit and not past it
    even = [0.7, 0.7, 0.0, -1.0, -1.0]
    assert search.judge(TIME, output, even, 0.7, True, (-0.5, None))[:2] == (True, False)


@pytest.mark.parametrize("peak, exited", [(-0.519, False), (-0.521, True)])
def test_excursion_just_inside_and_just_past_an_nmos_diffusion_limit(peak, exited):
    output = [0.7] * 5
    struck = [0.7, 0.3, peak, 0.2, 0.6]
    assert search.judge(TIME, output, struck, 0.7, True, (-0.52, 1.35)) == (False, exited, peak)


@pytest.mark.parametrize("peak, exited", [(1.349, False), (1.351, True)])
def test_excursion_just_inside_and_just_past_a_pmos_diffusion_limit(peak, exited):
    # a low output struck on its PMOS drain
    output = [0.0] * 5
    struck = [0.0, 0.6, peak, 0.5, 0.1]
    assert search.judge(TIME, output, struck, 0.7, False, (-0.52, 1.35)) == (False, exited, peak)


@pytest.mark.parametrize("peak, exited", [(1.19, False), (1.21, True)])
def test_pmos_drain_net_limited_by_the_nmos_gate_it_drives(peak, exited):
    # a pmos_drain net that gates NMOS devices turns the gate over at 1.20 V, before the PMOS diffusion at 1.35 V
    struck = [0.0, 0.9, peak, 0.5, 0.1]
    assert search.judge(TIME, [0.7] * 5, struck, 0.7, True, (-0.52, 1.20)) == (False, exited, peak)
    assert not search.judge(TIME, [0.7] * 5, struck, 0.7, True, (-0.52, 1.35))[1]


def test_net_without_a_limit_on_a_side():
    struck = [0.7, 0.0, -3.0, -4.0, -2.0]
    assert search.judge(TIME, [0.7] * 5, struck, 0.7, True, (None, 1.2)) == (False, False, -4.0)


def test_exited_transient_raises_a_range_exit():
    transient = search.Transient(2.5, False, 8.0, 105.0, exited=True, extreme_v=-0.914)
    assert transient.finished
    with pytest.raises(search.RangeExit, match=r"left the range at -0.914 V .*here, charge 2.5 fC"):
        search.checked(transient, "here")


# no_flip is confirmed by a scan from the floor

def test_confirmation_finds_a_window_that_the_search_steps_over(find, resolution, cfg):
    # from a guess of 1 fC the search tries 1, 2, 4 and 8 fC under the 11.5 fC ceiling and steps over
    # a window of 2.2 to 3.9 fC, narrower than 2 and wider than the square root of 2
    window = lambda charge: 2.2 <= charge < 3.9
    alone = search.Finder(Oracle(window), 1, 5.0, 11.5, cfg.search, WHERE).search(search.Start(1.0, 0.1, False))
    assert alone.charge_fc == "no_flip"
    point = find(Oracle(window), search.Start(1.0, 0.1, False))
    assert 2.2 <= point.charge_fc <= 2.2 * resolution and point.confirmation == "flip found"


def test_confirmed_no_flip(find):
    oracle = threshold(12.0)
    point = find(oracle, search.Start(1.0, 0.1, False))
    assert point.charge_fc == "no_flip" and point.confirmation == "none found"
    # the scan runs every step from the floor to the last one under the ceiling, and nothing above it
    scan = oracle.charges[-(search.scan_steps(0.01, 11.5) - 1):]
    assert scan[0] == pytest.approx(0.01) and scan[-1] < 11.5 <= scan[-1] * 2 ** 0.5
    assert max(oracle.charges) == 11.5 and point.runs == len(oracle.charges)


@pytest.mark.xfail(strict=True, reason="listed limit amquell:search:ideal_source: a window narrower than the "
                                       "square root of 2 lies between two steps of the confirmation scan")
def test_window_narrower_than_the_scan_step(find):
    # 2.6 to 3.5 fC holds no step of the scan (2.56, 3.62 fC) and no charge of the search (1, 2, 4, 8 fC)
    point = find(Oracle(lambda charge: 2.6 <= charge < 3.5), search.Start(1.0, 0.1, False))
    assert point.charge_fc != "no_flip"


@pytest.mark.parametrize("last_ps, finished", [(105.0, True), (104.9999, True), (104.99, False)])
def test_window_end(last_ps, finished):
    assert search.Transient(1.0, False, last_ps, 105.0).finished is finished
    assert search.Transient(1.0, True, 9.0, 105.0).finished


# the struck net's range, from a made-up record

MADE_UP = ROOT / "tests" / "cases" / "ranges" / "made_up_R.json"


@pytest.fixture
def made_up():
    return ranges.load(MADE_UP)


def test_stack_net_range_is_its_nmos_diffusion(cfg, cells, made_up):
    nand = cells("NAND2xp33_ASAP7_75t_R")
    assert search.struck_range(made_up, nand, cells("INVx1_ASAP7_75t_R"), "6", cfg.corner("tt")) == (-0.52, None)


def test_output_range_takes_the_gates_of_its_loads(cfg, cells, made_up):
    # Y of NAND2xp33 holds NMOS and PMOS diffusions; its INVx1 loads add the NMOS gate, which turns over first
    nand, inverter, corner = cells("NAND2xp33_ASAP7_75t_R"), cells("INVx1_ASAP7_75t_R"), cfg.corner("tt")
    assert search.struck_range(made_up, nand, inverter, "Y", corner) == (-0.52, 1.2)
    alone = ranges.net_range(made_up, ranges.terminals(nand, "Y"), "7nm_TT.pm", 25.0, 0.7)
    assert alone == (-0.52, 1.35)


@pytest.mark.parametrize("peak, exited", [(1.19, False), (1.21, True)])
def test_pmos_drain_net_that_gates_nmos_devices(cfg, cells, made_up, peak, exited):
    # BUFx8 net 4 drives the gates of the output stage, so its NMOS gate limit comes before its PMOS diffusion limit
    buffer = cells("BUFx8_ASAP7_75t_R")
    span = search.struck_range(made_up, buffer, cells("INVx1_ASAP7_75t_R"), "4", cfg.corner("tt"))
    assert span == (-0.52, 1.2)
    struck = [0.0, 0.9, peak, 0.5, 0.1]
    assert search.judge(TIME, [0.0] * 5, struck, 0.7, False, span) == (False, exited, peak)


def test_range_at_each_supply(cfg, cells, made_up):
    nand, inverter, corner = cells("NAND2xp33_ASAP7_75t_R"), cells("INVx1_ASAP7_75t_R"), cfg.corner("tt")
    assert search.struck_range(made_up, nand, inverter, "Y", dataclasses.replace(corner, vdd=0.5)) == (-0.72, 1.15)
    with pytest.raises(AmquellError, match=r"made_up_R.json: no range at 7nm_TT.pm, 25 C, 0.6 V"):
        search.struck_range(made_up, nand, inverter, "Y", dataclasses.replace(corner, vdd=0.6))
    with pytest.raises(AmquellError, match=r"no range at 7nm_FF.pm, 0 C, 0.77 V"):
        search.struck_range(made_up, nand, inverter, "Y", cfg.corner("ff"))


@pytest.mark.parametrize("text, message", [(None, "does not exist"),
                                            ('{"generator": "x", "run": ', "not a JSON record"),
                                            ('{"generator": "x"}', "no run")])
def test_missing_or_garbled_record_fails_by_name(tmp_path, text, message):
    path = tmp_path / "R.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(AmquellError, match=f"{re.escape(str(path))}.*{message}|{message}.*{re.escape(str(path))}"):
        ranges.load(path)


def test_record_bytes_enter_the_run_id(config_with, tmp_path):
    records = tmp_path / "records"
    records.mkdir()
    for flavour in ("R", "L", "SL"):
        (records / f"{flavour}.json").write_text((ROOT / "ranges" / f"{flavour}.json").read_text())
    path = config_with("records", f'"{records}/{{flavour}}.json"')
    path.write_text(path.read_text() + '\n[profile.timing]\ncharge = { cells = [] }\n')
    before = {profile: config.load(path, profile).digest for profile in ("run_r", "timing")}
    (records / "R.json").write_text((records / "R.json").read_text().replace("-0.517", "-0.518"))
    after = {profile: config.load(path, profile).digest for profile in ("run_r", "timing")}
    # a profile without critical charge runs no strike, so its run id does not hold the records
    assert after["run_r"] != before["run_r"] and after["timing"] == before["timing"]
    (records / "R.json").unlink()
    assert config.load(path, "run_r").digest not in (before["run_r"], after["run_r"])


# search limits in the configuration

@pytest.mark.parametrize("key, value, passed", [
    ("warm_start", 0.999, True), ("warm_start", 1.0, False), ("fanout_start", 0.001, True),
    ("fanout_start", 0.0, False), ("predicted_start", -0.01, False), ("resolution", 1.0001, True),
    ("resolution", 1.0, False), ("floor_fc", 0.0, False), ("floor_fc", 1e-6, True),
])
def test_search_limits_of_the_configuration(config_with, key, value, passed):
    path = config_with(key, value)
    if passed:
        assert getattr(config.load(path).search, key) == value
    else:
        with pytest.raises(AmquellError, match=rf"\[search\] {key} must"):
            config.load(path)


def test_missing_search_limit_is_named(config_with):
    with pytest.raises(AmquellError, match=r"\[search\]: missing key 'predicted_start'"):
        config.load(config_with("predicted_start", None))


# warm start

def test_warm_start_tiers(cfg):
    fanouts, taus = (1, 2, 4), (5.0, 10.0)
    found = {(0, 0): 1.0, (1, 0): 1.2, (2, 0): 1.7, (0, 1): 1.5, (1, 1): 1.8}
    first = search.warm_start({}, fanouts, taus, 0, 0, 0.7, cfg.search)
    assert first.guess_fc == pytest.approx((0.3 + 0.5) * 0.35) and not first.settled
    assert first.width == cfg.search.warm_start

    # along the fanout: 1.2 + (1.2 - 1.0) * (4 - 2) / (2 - 1)
    column = search.warm_start(found, fanouts, taus, 2, 0, 0.7, cfg.search)
    assert column.guess_fc == pytest.approx(1.6) and column.width == cfg.search.fanout_start and column.settled

    # the fanout line at tau 10 (1.8 + 0.3 * 2 = 2.4) corrected by its miss at tau 5 (1.7 / 1.6)
    both = search.warm_start(found, fanouts, taus, 2, 1, 0.7, cfg.search)
    assert both.guess_fc == pytest.approx(2.4 * 1.7 / 1.6) and both.width == cfg.search.predicted_start

    # row and column without a second fanout below: Q(f, t-1) * Q(f-1, t) / Q(f-1, t-1)
    row = search.warm_start(found, fanouts, taus, 1, 1, 0.7, cfg.search)
    assert row.guess_fc == pytest.approx(1.2 * 1.5 / 1.0) and row.width == cfg.search.fanout_start


def test_no_flip_neighbour_does_not_settle(cfg):
    start = search.warm_start({}, (1, 2), (5.0, 10.0), 1, 1, 0.7, cfg.search)
    assert not start.settled


def test_grid_on_a_smooth_oracle(cfg):
    fanouts, taus = cfg.fanouts, (5.0, 10.0, 20.0, 50.0, 100.0, 200.0)

    def truth(fanout, tau):
        return (0.8 + 0.22 * fanout) * (tau / 5.0) ** 0.6

    def run(charge, fanout, tau):
        return search.Transient(charge, charge >= truth(fanout, tau), 100.0, 100.0)
    points = search.search_grid(run, fanouts, taus, [300.0] * len(taus), 0.7, cfg.search, WHERE)
    assert [(p.fanout, p.tau_ps) for p in points] == [(f, t) for f in fanouts for t in taus]
    for point in points:
        assert 1.0 <= point.charge_fc / truth(point.fanout, point.tau_ps) <= cfg.search.resolution
    assert statistics.median(p.runs for p in points) <= 6


# ngspice

def test_three_term_sweep_deck(cfg, cells):
    corner = cfg.corner("tt")
    spec = cfg.pulse("physerd")
    inverter = cells("INVx1_ASAP7_75t_R")
    sweep = dataclasses.replace(SWEEP, pulse="physerd")
    deck = search.sweep_deck(sweep, inverter, inverter.cell, corner, "models.pm", spec, (1, 2), 23.81)
    assert ".param fanout=1 q=23.81e-15 td=5e-12 tau1=5e-12 tau2=2e-12 tau3=20e-12 a3=1" in deck
    assert "bstrike strike 0 i = time > td ? q/(tau1-tau2+a3*tau3)" in deck
    assert ".if (fanout >= 2)\nxload2 vss vdd y load2 INVx1_ASAP7_75t_R\n.endif" in deck
    # tau3 = 20 ps sets the window at tau1 = 5 ps: 5 + 10 * 20 + 50 ps; tau1 / 50 is raised to the 0.2 ps least step
    assert ".tran 0.2e-12 255e-12" in deck
    assert ".meas tran extreme min v(y)" in deck and ".control" not in deck


def test_met_stop_is_not_an_error():
    text = "1 : condition met: stop  when v(y) < 0.35\ndoAnalyses: Too many iterations without convergence\n"
    assert spice.errors(text) == []
    assert spice.errors("doAnalyses: Too many iterations without convergence\n")


def strikes(cfg, cells, folder, corner_name="tt", state=None, level=1, fanouts=(1,), cell="INVx1_ASAP7_75t_R",
            sweep=SWEEP, **limits):
    corner = cfg.corner(corner_name)
    spec = dataclasses.replace(cfg.pulses[0], axis_values=cfg.pulses[0].axis_values[:1])
    bounds = dataclasses.replace(cfg.search, **limits)
    sweep = dataclasses.replace(sweep, state=state or sweep.state, output_level=level)
    return search.Strikes(sweep, cells(cell), cells("INVx1_ASAP7_75t_R"), corner, kit.model_path(cfg, corner),
                          kit.osdi_path(cfg), spec, fanouts, bounds, folder, ranges.load_flavour(cfg, "R"))


@pytest.mark.ngspice
def test_sample_point_against_the_table(cfg, cells, tmp_path, capsys):
    # INVx1 R tt, Y at A=0, tau_f 5 ps, fanout 1: 1.047 fC in doc/results.rst
    oracle = strikes(cfg, cells, tmp_path)
    point = search.search_grid(oracle, (1,), [5.0], oracle.ceilings, 0.7, cfg.search, WHERE)[0]
    with capsys.disabled():
        print(f"\nINVx1 R tt Y A=0 tau_f 5 ps fanout 1: {point.charge_fc:.4f} fC in {point.runs} transients")
    assert point.charge_fc == pytest.approx(1.047, rel=0.01)
    assert point.runs == oracle.count


@pytest.mark.ngspice
def test_stopped_ceiling_with_no_flip_below(cfg, cells, tmp_path):
    # 200 fC pulled out of the low output stalls ngspice at ff before the window ends, and pulling a low output
    # lower never flips it, so the scan under the stop ends in a failed point with its lower bound; the range is
    # lifted, because with it the transient stops on the exit first
    oracle = strikes(cfg, cells, tmp_path, "ff", {"A": 1}, 0, charge_ceiling_fc=200.0, current_ceiling_ma=1000.0)
    assert oracle(oracle.ceilings[0], 1, 5.0).exited
    oracle.span, oracle.count = (None, None), 0
    point = search.search_grid(oracle, (1,), [5.0], oracle.ceilings, 0.77, cfg.search,
                               search.describe(oracle.sweep))[0]
    assert point.charge_fc == "failed" and point.runs == oracle.count
    assert re.search(r"stopped at .*net Y \(node N_M0_d\) at A=1.*Timestep too small", point.error, re.S)
    stopped = float(re.search(r"charge (\S+) fC", point.error).group(1))
    assert point.lower_fc < stopped <= point.lower_fc * 2 ** 0.5 * 1.001

    # the bound is a finished transient that did not flip
    bound = search.checked(oracle(point.lower_fc, 1, 5.0), "lower bound")
    assert not bound.flipped


@pytest.mark.ngspice
def test_output_away_from_its_level_tells_nothing(cfg, cells, tmp_path):
    # INVx1 at A=1 holds Y low, so a sweep that expects Y high meets an output that starts 0.7 V from its level
    oracle = strikes(cfg, cells, tmp_path, "tt", {"A": 1}, 1)
    transient = oracle(0.5, 1, 5.0)
    assert re.fullmatch(r"output y starts at \S+ V, not at its level of 0.7 V", transient.errors[-1])
    with pytest.raises(search.TransientError, match="output y starts at .* not at its level of 0.7 V"):
        search.checked(transient, "level")
    assert not strikes(cfg, cells, tmp_path / "right", "tt", {"A": 0}, 1)(0.5, 1, 5.0).errors


@pytest.mark.ngspice
def test_fanout_slope_against_input_capacitance(cfg, cells, tmp_path):
    # at the shortest pulse each added INVx1 costs about its input capacitance times VDD/2
    from amquell import timing

    corner = cfg.corner("tt")
    inverter = cells("INVx1_ASAP7_75t_R")
    spec = dataclasses.replace(cfg.pulses[0], axis_values=(cfg.pulses[0].axis_values[0],))
    result = search.run_sweep(SWEEP, inverter, inverter, corner, kit.model_path(cfg, corner), kit.osdi_path(cfg),
                              spec, (1, 2), cfg.search, tmp_path / "sweep", ranges.load_flavour(cfg, "R"))
    first, second = (p.charge_fc for p in result.points)
    capacitance = timing.pin_capacitance(inverter, "A", corner, cfg, tmp_path / "pin", 5.76, {})["capacitance"]
    slope = (second - first) / (capacitance * corner.vdd / 2)
    assert 0.7 <= slope <= 1.3, f"slope {slope:.3f}: {first:.4g} and {second:.4g} fC, C_in {capacitance:.4g} fF"


@pytest.mark.ngspice
def test_ideal_source_flips_below_a_ceiling_that_does_not(cfg, cells, tmp_path):
    # NAND2xp33 R tt, net 6 at A=0 B=1, fanout 4, tau_f 5 ps: the cards alone flip Y at 1.41 and 2 fC and not from
    # 2.83 fC to the 11.5 fC ceiling, where net 6 is driven far below VSS; inside the range only 1.41 fC flips, and
    # from 2 fC up net 6 leaves the range first
    # an INVx1 deck is loaded first, so that the NAND2xp33 deck must find its own cell.sp
    strikes(cfg, cells, tmp_path / "inverter")
    analysed = probe.Analysed(cfg, "NAND2xp33_ASAP7_75t_R", "tt", tmp_path / "cell")
    strike = next(s for s in analysed.found.strikes if s.net == "6" and s.state == {"A": 0, "B": 1})
    sweep = analysed.sweep(strike, "Y", "dexp")
    spec = dataclasses.replace(cfg.pulse("dexp"), axis_values=(5.0,))
    oracle = search.Strikes(sweep, analysed.cell, analysed.load, analysed.corner, analysed.models, analysed.osdi,
                            spec, (4,), cfg.search, tmp_path / "sweep", analysed.ranges)
    charges = (1.41, 2.0, 2.83, oracle.ceilings[0])
    judged = {charge: (found.flipped, found.exited) for charge in charges for found in [oracle(charge, 4, 5.0)]}
    assert judged == {1.41: (True, False), 2.0: (False, True), 2.83: (False, True), oracle.ceilings[0]: (False, True)}
    point = search.search_grid(oracle, (4,), [5.0], oracle.ceilings, 0.7, cfg.search, search.describe(sweep))[0]
    assert point.charge_fc < 1.41

    span, oracle.span = oracle.span, (None, None)
    assert {charge: oracle(charge, 4, 5.0).flipped for charge in charges[:3]} == {1.41: True, 2.0: True, 2.83: False}
    oracle.span = span


@pytest.fixture(scope="module")
def stack_net(cfg, tmp_path_factory):
    """NAND2xp33 R tt, net 6 at A=0 B=1 struck on its NMOS diffusion and watched at Y with dexp; strikes(fanout, tau)
    loads it for one grid point."""
    folder = tmp_path_factory.mktemp("stack_net")
    analysed = probe.Analysed(cfg, "NAND2xp33_ASAP7_75t_R", "tt", folder / "cell")
    strike = next(s for s in analysed.found.strikes if s.net == "6" and s.state == {"A": 0, "B": 1})
    sweep = analysed.sweep(strike, "Y", "dexp")

    def strikes(fanout, tau_ps):
        spec = dataclasses.replace(cfg.pulse("dexp"), axis_values=(tau_ps,))
        return search.Strikes(sweep, analysed.cell, analysed.load, analysed.corner, analysed.models, analysed.osdi,
                              spec, (fanout,), cfg.search, folder / f"f{fanout}_t{tau_ps:g}", analysed.ranges)
    return strikes


def grid_point(strikes, fanout, tau_ps, cfg):
    return search.search_grid(strikes, (fanout,), [tau_ps], strikes.ceilings, 0.7, cfg.search,
                              search.describe(strikes.sweep))[0]


@pytest.mark.ngspice
def test_stack_net_past_its_range_tells_nothing(stack_net, capsys):
    # fanout 12, tau_f 13.2 ps: net 6 reaches -0.506 V at 3.0 fC without a flip, and at 4.3 fC it passes the NMOS
    # diffusion limit before Y crosses, where the cards would have flipped Y
    strikes = stack_net(12, 13.2)
    assert strikes.span == (pytest.approx(-0.517, abs=0.02), None)
    inside, outside = strikes(3.0, 12, 13.2), strikes(4.3, 12, 13.2)
    with capsys.disabled():
        print(f"\nNAND2xp33 R tt net 6 A=0 B=1 fanout 12 tau_f 13.2 ps, range {strikes.span}: 3.0 fC to "
              f"{inside.extreme_v:.4f} V, 4.3 fC to {outside.extreme_v:.4f} V at {outside.last_ps:.4g} ps")
    assert not inside.exited and not inside.flipped and search.checked(inside, "3.0 fC") is inside
    assert strikes.span[0] < inside.extreme_v < -0.45
    assert outside.exited and not outside.flipped and outside.extreme_v < strikes.span[0]
    assert outside.last_ps < outside.end_ps
    with pytest.raises(search.RangeExit, match="left the range"):
        search.checked(outside, "4.3 fC")


@pytest.mark.ngspice
def test_stack_net_flip_inside_its_range_stands(stack_net, cfg, capsys):
    # fanout 1, tau_f 5 ps: Y flips at about 0.6 fC with net 6 still inside the range
    strikes = stack_net(1, 5.0)
    point = grid_point(strikes, 1, 5.0, cfg)
    flip = strikes(point.charge_fc, 1, 5.0)
    with capsys.disabled():
        print(f"\nNAND2xp33 R tt net 6 A=0 B=1 fanout 1 tau_f 5 ps: {point.charge_fc:.4g} fC in {point.runs} "
              f"transients, net 6 at {flip.extreme_v:.4f} V when Y crosses")
    assert point.charge_fc == pytest.approx(0.6, rel=0.1) and point.exit_fc is None
    assert flip.flipped and strikes.span[0] < flip.extreme_v


@pytest.mark.ngspice
def test_stack_net_flip_just_under_its_exit_is_found(stack_net, cfg, capsys):
    # fanout 8, tau_f 10 ps: Y flips inside the range from 2.28 fC, a window under the exit narrower than the scan
    # step; the ceiling leaves the range, so the search starts with an exit
    strikes = stack_net(8, 10.0)
    point = grid_point(strikes, 8, 10.0, cfg)
    first = strikes(strikes.ceilings[0], 8, 10.0)
    with capsys.disabled():
        print(f"\nNAND2xp33 R tt net 6 A=0 B=1 fanout 8 tau_f 10 ps: {point.charge_fc:.4g} fC over "
              f"{point.lower_fc:.4g} fC in {point.runs} transients; the ceiling {strikes.ceilings[0]:.4g} fC takes "
              f"net 6 to {first.extreme_v:.4f} V")
    assert first.exited
    assert point.charge_fc == pytest.approx(2.28, rel=0.02) and point.lower_fc < point.charge_fc


@pytest.mark.ngspice
def test_struck_output_leaves_its_range_before_the_other_output_flips(cfg, tmp_path, capsys):
    # FAx1 R tt, CON struck at A=1 B=0 CI=0 and watched at SN, fanout 16, tau_f 5 ps: without the range SN first
    # flips at 4.48 fC with CON at -0.721 V, past the NMOS diffusion limit of CON (seventh review K3)
    analysed = probe.Analysed(cfg, "FAx1_ASAP7_75t_R", "tt", tmp_path / "cell")
    state = {"A": 1, "B": 0, "CI": 0}
    strike = next(s for s in analysed.found.strikes if s.net == "CON" and s.state == state and s.kind == "nmos_drain")
    sweep = analysed.sweep(strike, "SN", "dexp")
    spec = dataclasses.replace(cfg.pulse("dexp"), axis_values=(5.0,))
    strikes = search.Strikes(sweep, analysed.cell, analysed.load, analysed.corner, analysed.models, analysed.osdi,
                             spec, (16,), cfg.search, tmp_path / "strike", analysed.ranges)
    transient = strikes(4.48, 16, 5.0)
    with capsys.disabled():
        print(f"\nFAx1 R tt CON A=1 B=0 CI=0 watched at SN, fanout 16, tau_f 5 ps, range {strikes.span}: 4.48 fC "
              f"takes CON to {transient.extreme_v:.4f} V, exited {transient.exited}, flipped {transient.flipped}")
    assert strikes.span[0] == pytest.approx(-0.517, abs=0.02)
    assert transient.exited and not transient.flipped and transient.extreme_v < strikes.span[0]


# linear scan of the bench

def test_linear_scan_steps(cfg):
    # 0.01 fC * 1.01**463 is the first step at or above 1 fC, so the flip comes at the 464th transient
    charge, count = search.linear(lambda q: threshold(1.0)(q), 11.5, cfg.search, 1000, WHERE)
    assert count == 464 and 1.0 <= charge <= 1.01
    assert search.linear(lambda q: threshold(1.0)(q), 11.5, cfg.search, 464, WHERE)[1] == 464
    with pytest.raises(AmquellError, match="took 463 transients without a flip"):
        search.linear(lambda q: threshold(1.0)(q), 11.5, cfg.search, 463, WHERE)


def test_linear_scan_refuses_no_flip_and_a_stopped_transient(cfg):
    with pytest.raises(AmquellError, match="reached the ceiling 11.5 fC without a flip"):
        search.linear(lambda q: threshold(12.0)(q), 11.5, cfg.search, 1000, WHERE)
    with pytest.raises(AmquellError, match="stopped at 3 ps.*charge 0.01 fC"):
        search.linear(lambda q: search.Transient(q, False, 3.0, 105.0), 11.5, cfg.search, 1000, WHERE)
