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
    values = cells[15:30]
    assert values == ["INVx1", "tt", "3", "3", "1", "1", "1", "0.900", "1.500", "2.000", "3.000", "63", "7", "3", "2.0"]
    assert "transient aborted at 9.1 ps" in text.split("Rows whose sweep failed")[1]
    assert "Runs ``run0``." in text


def test_summary_of_nothing_fails():
    with pytest.raises(AmquellError, match="no cell"):
        report.summary([])
