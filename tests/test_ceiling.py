import pytest

from amquell import AmquellError, ceiling


def transient(charge_fc, flip, last_ps, end_ps=105.0):
    return f"transient q={charge_fc:g}E-15 flip={flip} tlast={last_ps:g}E-12 tend={end_ps:g}E-12"


@pytest.mark.parametrize("last_ps, finished", [(105.0, True), (104.9999, True), (104.99, False), (9.14, False)])
def test_ceiling_transient_end(last_ps, finished):
    first, runs = ceiling.ceiling_transient("\n".join([transient(92.1, 0, last_ps), transient(5.0, 1, 8.0)]), 92.1)
    assert first.finished is finished and runs == 2


def test_flipped_ceiling_transient_is_finished():
    first, _ = ceiling.ceiling_transient(transient(92.1, 1, 9.0), 92.1)
    assert first.finished and first.flipped


@pytest.mark.parametrize("text, message", [
    ("", "ran no transient"),
    (transient(46.0, 1, 9.0), "not the ceiling 92.1 fC"),
    ("transient q=9.21E-14 flip=2 tlast=1E-11 tend=1E-10", "garbled transient line"),
    ("transient q=$&qtry flip=1 tlast=1E-11 tend=1E-10", "garbled transient line"),
])
def test_ceiling_transient_refuses(text, message):
    with pytest.raises(AmquellError, match=message):
        ceiling.ceiling_transient(text, 92.1)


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
