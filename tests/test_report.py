import pytest

from amquell import AmquellError, report


def row(strike, charges, status="searched"):
    return {"state": "A=0", "node": "Y", "strike": strike, "status": status, "charges": charges, "runs": [8, 6, 7],
            "transients": 21, "seconds": 60.0}


@pytest.mark.parametrize("order", [1, -1])
def test_summary_least_and_greatest_per_strike(order):
    rows = [row("nmos_drain", {"q_t5_f1": 1.5, "q_t5_f2": "no_flip"}), row("nmos_drain", {"q_t5_f1": 0.9}),
            row("pmos_drain", {"q_t5_f1": 3.0, "q_t5_f2": 2.0}), row("pmos_drain", {}, status="no_path")][::order]
    least = {"Y": {"charge_fc": 0.9, "state": "A=0", "node": "Y", "pulse": "dexp", "point": "q_t5_f1"}}
    text = report.summary([{"cell": "INVx1_ASAP7_75t_R", "corner": "tt", "rows": rows, "least": least,
                            "runs": ["run0"]}])
    cells = [line.strip().removeprefix("* ").removeprefix("- ") for line in text.split("Least critical")[0].splitlines()
             if line.strip().startswith(("* - ", "- "))]
    values = cells[13:26]
    assert values == ["INVx1", "tt", "2", "3", "1", "1", "0.900", "1.500", "2.000", "3.000", "63", "7", "3"]
    assert "Runs ``run0``." in text


def test_summary_of_nothing_fails():
    with pytest.raises(AmquellError, match="no cell"):
        report.summary([])
