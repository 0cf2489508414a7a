import pytest

from amquell import AmquellError, report


def row(strike, charges, status="searched"):
    return {"state": "A=0", "node": "Y", "output": "Y", "pulse": "dexp", "strike": strike, "status": status, "charges": charges, "runs": [8, 6, 7],
            "transients": 21, "seconds": 60.0}


@pytest.mark.parametrize("order", [1, -1])
def test_summary_least_and_greatest_per_strike(order):
    rows = [row("nmos_drain", {"q_t5_f1": 1.5, "q_t5_f2": "no_flip"}), row("nmos_drain", {"q_t5_f1": 0.9}),
            row("pmos_drain", {"q_t5_f1": 3.0, "q_t5_f2": 2.0}), row("pmos_drain", {}, status="no_path"),
            dict(row("pmos_drain", {}, status="failed"), node="7", error="transient aborted at 9.1 ps")][::order]
    least = {"Y": {"charge_fc": 0.9, "state": "A=0", "node": "Y", "pulse": "dexp", "point": "q_t5_f1"}}
    text = report.summary([{"cell": "INVx1_ASAP7_75t_R", "corner": "tt", "rows": rows, "least": least,
                            "runs": ["run0"], "csv_bytes": 2048}])
    cells = [line.strip().removeprefix("* ").removeprefix("- ") for line in text.split("Least critical")[0].splitlines()
             if line.strip().startswith(("* - ", "- "))]
    values = cells[16:32]
    assert values == ["INVx1", "tt", "3", "3", "1", "1", "1", "0", "0.900", "1.500", "2.000", "3.000", "63", "7", "3",
                      "2.0"]
    assert "transient aborted at 9.1 ps" in text.split("Rows whose sweep failed")[1]
    assert "Runs ``run0``." in text


def test_summary_of_nothing_fails():
    with pytest.raises(AmquellError, match="no cell"):
        report.summary([])


def test_summary_lists_each_failed_point_with_its_error():
    stopped = "transient stopped at 9.1 ps before its window end 155 ps"
    rows = [row("nmos_drain", {"q_t5_f1": 1.5}),
            dict(row("nmos_drain", {"q_t5_f1": "failed", "q_t5_f2": 0.7}), node="13",
                 failed={"q_t5_f1": {"lower_fc": 0.42, "error": stopped}})]
    least = {"Y": {"charge_fc": None, "refused": True, "reason": f"failed point q_t5_f1: lower bound 0.42 fC below "
                                                                f"the least flip 0.7 fC ({stopped})"}}
    text = report.summary([{"cell": "INVx1_ASAP7_75t_R", "corner": "tt", "rows": rows, "least": least,
                            "runs": ["run0"], "csv_bytes": 2048}])
    cells = [line.strip().removeprefix("* ").removeprefix("- ") for line in text.splitlines()
             if line.strip().startswith(("* - ", "- "))]
    assert cells[16:24] == ["INVx1", "tt", "2", "2", "0", "0", "0", "1"] and cells[24:26] == ["0.700", "1.500"]
    listed = text.split("Grid points whose transients stopped")[1].split("Least critical")[0]
    assert all(word in listed for word in ("13", "q_t5_f1", "0.420", stopped))
    assert "refused" in text.split("Least critical")[1]
