import pytest

from amquell import AmquellError, ceiling, probe, search


class Strikes:
    """A fake sweep: flips from 5 fC, and its ceiling transient ends at last_ps of a 105 ps window."""

    def __init__(self, last_ps=105.0, ceiling_fc=92.1):
        self.last_ps, self.ceilings, self.count = last_ps, [ceiling_fc], 0

    def __call__(self, charge_fc, fanout, tau_ps):
        self.count += 1
        flipped = charge_fc >= 5.0 and charge_fc < 92.1
        if flipped:
            return search.Transient(charge_fc, True, 9.0, 105.0)
        last = self.last_ps if charge_fc == self.ceilings[0] else 105.0
        return search.Transient(charge_fc, False, last, 105.0)


@pytest.mark.parametrize("last_ps, finished", [(105.0, True), (104.9999, True), (104.99, False), (9.14, False)])
def test_ceiling_transient_end(cfg, last_ps, finished):
    # a ceiling transient that stops is searched under, and the flip from 5 fC is found either way
    record = ceiling.study_point(Strikes(last_ps), 5.0, 0.77, cfg.search, "INVx1")
    assert record["finished"] is finished and record["ceiling_fc"] == 92.1 and not record["flipped"]
    assert 5.0 <= record["charge_fc"] <= 5.05 and record["transients"] > 2 and "error" not in record


def test_flipped_ceiling_transient_is_finished(cfg):
    record = ceiling.study_point(Strikes(ceiling_fc=50.0), 5.0, 0.77, cfg.search, "INVx1")
    assert record["finished"] and record["flipped"] and record["last_ps"] == 9.0


def test_stopped_ceiling_with_no_flip_below_keeps_its_error(cfg):
    def stalls(charge_fc, fanout, tau_ps):
        return search.Transient(charge_fc, False, 9.14 if charge_fc == 92.1 else 105.0, 105.0)
    stalls.ceilings = [92.1]
    record = ceiling.study_point(stalls, 5.0, 0.77, cfg.search, "INVx1")
    assert not record["finished"] and record["charge_fc"] == "failed" and record["lower_fc"] < 92.1
    assert record["error"].startswith("transient stopped at 9.14 ps before its window end 105 ps: INVx1")


def test_search_that_runs_nothing_fails(cfg):
    def refuses(charge_fc, fanout, tau_ps):
        raise AmquellError("ngspice refused 'reset'")
    refuses.ceilings = [92.1]
    with pytest.raises(AmquellError, match="ran no transient: ngspice refused 'reset'"):
        ceiling.study_point(refuses, 5.0, 0.77, cfg.search, "INVx1")


def test_failed_search_after_a_finished_ceiling_is_recorded(cfg):
    def stalls(charge_fc, fanout, tau_ps):
        return search.Transient(charge_fc, False, 105.0 if charge_fc == 92.1 else 20.0, 105.0)
    stalls.ceilings = [92.1]
    record = ceiling.study_point(stalls, 5.0, 0.77, cfg.search, "INVx1 nmos_drain on net Y")
    assert record["finished"] and record["charge_fc"] == "failed" and record["lower_fc"] is None
    assert record["error"].startswith("transient stopped at 20 ps before its window end 105 ps: INVx1")


def row(cell, finished_ma, finished=True):
    return {"cell": cell, "corner": "ff", "net": "4", "state": "A=1", "strike": "pmos_drain", "output": "Y",
            "pulse": "dexp", "ceiling_fc": 92.1, "last_ps": 105.0 if finished else 9.14, "end_ps": 105.0,
            "flipped": False, "finished": finished, "finished_ma": finished_ma}


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_the_least_current_ceiling(order):
    rows = [row("INVx1_ASAP7_75t_R", 10.0), row("BUFx8_ASAP7_75t_R", 5.0, finished=False)][::order]
    text = ceiling.summary(rows)
    assert text.endswith("every ceiling transient finishes at a current ceiling of 5 mA\n")
    assert "stopped: 4 at A=1, pmos_drain, output Y, dexp, 92.1 fC, at 9.14 of 105 ps; finished at 5 mA" in text


def test_summary_with_a_row_that_never_finished():
    text = ceiling.summary([row("INVx1_ASAP7_75t_R", 10.0), row("BUFx8_ASAP7_75t_R", None, finished=False)])
    assert "1 rows finished at no current ceiling tried" in text and "none finished" in text


def test_summary_and_read_refuse_nothing(tmp_path):
    with pytest.raises(AmquellError, match="holds no row"):
        ceiling.summary([])
    with pytest.raises(AmquellError, match="is missing"):
        ceiling.read([tmp_path / "none.json"])


@pytest.mark.parametrize("charge, lower, said", [(3.21, None, "3.21 fC"), ("failed", 2.5, "failed, bound 2.5 fC"),
                                                 ("failed", None, "failed, no bound"), ("no_flip", None, "no_flip")])
def test_summary_names_the_search_under_a_stop(charge, lower, said):
    stopped = dict(row("BUFx8_ASAP7_75t_R", 5.0, finished=False), charge_fc=charge, lower_fc=lower)
    assert f"searched under the stop: {said}\n" in ceiling.summary([stopped])


@pytest.mark.parametrize("order", [1, -1])
def test_summary_keeps_the_corners_of_a_cell_apart(order):
    rows = [dict(row("INVx1_ASAP7_75t_R", 1.25), corner="ss"),
            row("INVx1_ASAP7_75t_R", 5.0, finished=False), row("INVx1_ASAP7_75t_R", 10.0)][::order]
    lines = ceiling.summary(rows).splitlines()
    assert lines[0].startswith("INVx1_ASAP7_75t_R ff: 2 rows, 1 ceiling transients finished")
    assert lines[0].endswith("1 stopped early, 0 searches failed") and lines[1].startswith("  stopped:")
    assert lines[2].startswith("INVx1_ASAP7_75t_R ss: 1 rows, 1 ceiling transients finished")


@pytest.mark.ngspice
def test_row_of_the_study_in_ngspice(cfg, tmp_path):
    # INVx1 R tt, Y at A=0 struck on its NMOS drain with dexp at fanout 1 and 5 ps: the ceiling flips Y inside the range
    analysed = probe.Analysed(cfg, "INVx1_ASAP7_75t_R", "tt", tmp_path / "cell")
    strike = next(s for s in analysed.found.strikes if s.net == "Y" and s.state == {"A": 0})
    row = ceiling.study_row(analysed.sweep(strike, "Y", "dexp"), analysed.cell, analysed.load, analysed.corner,
                            analysed.models, analysed.osdi, cfg.pulse("dexp"), cfg.search, tmp_path / "row",
                            analysed.ranges)
    assert row["finished"] and row["flipped"] and not row["exited"] and row["finished_ma"] == 1.25
    assert row["charge_fc"] == pytest.approx(1.045, rel=0.02)
