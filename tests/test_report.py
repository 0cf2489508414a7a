import pytest

from amquell import AmquellError, report


def row(strike, charges, status="searched"):
    return {"state": "A=0", "node": "Y", "output": "Y", "pulse": "dexp", "strike": strike, "status": status, "charges": charges, "runs": [8, 6, 7],
            "transients": 21, "seconds": 60.0}


@pytest.mark.parametrize("order", [1, -1])
def test_summary_least_and_greatest_per_strike(order):
    rows = [row("nmos_drain", {"q_t5_f1": 1.5, "q_t5_f2": "no_flip"}), row("nmos_drain", {"q_t5_f1": 0.9}),
            row("nmos_drain", {"q_t5_f1": 1.2, "q_t5_f2": "out_of_range", "q_t5_f4": "out_of_range"}),
            row("pmos_drain", {"q_t5_f1": 3.0, "q_t5_f2": 2.0}), row("pmos_drain", {}, status="no_path"),
            dict(row("pmos_drain", {}, status="failed"), node="7", error="transient aborted at 9.1 ps")][::order]
    least = {"Y": {"charge_fc": 0.9, "state": "A=0", "node": "Y", "pulse": "dexp", "point": "q_t5_f1"}}
    text = report.summary([{"cell": "INVx1_ASAP7_75t_R", "corner": "tt", "rows": rows, "least": least,
                            "runs": ["run0"], "csv_bytes": 2048}])
    cells = [line.strip().removeprefix("* ").removeprefix("- ") for line in text.split("Least critical")[0].splitlines()
             if line.strip().startswith(("* - ", "- "))]
    values = cells[19:38]
    assert values == ["INVx1", "tt", "3", "4", "1", "1", "1", "0", "2", "0.900", "1.500", "2.000", "3.000", "84", "7",
                      "4", "2.0", "-", "-"]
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
    assert cells[19:28] == ["INVx1", "tt", "2", "2", "0", "0", "0", "1", "0"] and cells[28:30] == ["0.700", "1.500"]
    listed = text.split("Grid points whose transients stopped")[1].split("Least critical")[0]
    assert all(word in listed for word in ("13", "q_t5_f1", "0.420", stopped))
    assert "refused" in text.split("Least critical")[1]


def test_summary_gives_the_playback_worst():
    played = [{"worst_error": 0.48, "transients": 30}, {"worst_error": 0.97, "transients": 40},
              {"worst_error": None, "transients": 0}]
    for order in (played, played[::-1]):
        text = report.summary([{"cell": "INVx1_ASAP7_75t_R", "corner": "tt", "least": {}, "runs": ["run0"],
                                "rows": [row("nmos_drain", {"q_t5_f1": 1.5})], "csv_bytes": 2048, "playback": order}])
        cells = [line.strip().removeprefix("* ").removeprefix("- ") for line in text.splitlines()
                 if line.strip().startswith(("* - ", "- "))]
        assert cells[36:38] == ["0.97", "70"]


# the input-edge study

COLUMNS = "cell,arc,timing_type,table,index,own_ps,kit_ps"


def reference(folder, corner, rows):
    folder.mkdir(parents=True, exist_ok=True)
    lines = [COLUMNS] + [f"{cell},A-Y,combinational,{kind},{index},{own},{kit}" for cell, kind, index, own, kit in rows]
    (folder / f"reference.{corner}.csv").write_text("\n".join(lines) + "\n")
    return folder


def axes(corner, cell, arc):
    return (5.0, 320.0), (0.36, 23.04)


def test_spread_by_hand():
    assert report.spread([-10, 1, 2, 3, 4, 5, 6, 7, 8, 9]) == (5.5, 9, 10)
    assert report.percentile([3, 1, 2], 0.9) == 3
    assert report.percentile([1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11], 0.9) == 10


@pytest.mark.parametrize("order", [1, -1])
def test_worst_point_is_the_larger_error_of_either_edge(tmp_path, order):
    ramp = [("INV", "cell_fall", "1 0", 130, 100), ("INV", "cell_rise", "0 0", 101, 100),
            ("INV", "fall_transition", "0 1", 90, 100)]
    shaped = [("INV", "cell_fall", "1 0", 101, 100), ("INV", "cell_rise", "0 0", 160, 100),
              ("INV", "fall_transition", "0 1", 100, 100)]
    folders = {"ramp": reference(tmp_path / "ramp", "tt", ramp[::order]),
               "shaped": reference(tmp_path / "shaped", "tt", shaped[::order])}
    text = report.edge_study(folders, ["tt"], axes, worst=2)
    worst = text.split("Worst points")[1]
    assert worst.index("INV A-Y cell_rise, 5 ps, 0.36 fF") < worst.index("INV A-Y cell_fall, 320 ps, 0.36 fF")
    assert "fall_transition" not in worst
    assert "130 (+30.0 %)" in worst and "160 (+60.0 %)" in worst

    # over all three points, nearest-rank p90: ramp 1, 10, 30 and shaped 0, 1, 60
    overall = [line for line in text.splitlines() if "- all" in line][0]
    position = text.splitlines().index(overall)
    figures = [line.strip().removeprefix("- ") for line in text.splitlines()[position + 1:position + 7]]
    assert figures == ["10.00 %", "30.00 %", "30.00 %", "1.00 %", "60.00 %", "60.00 %"]


def test_named_point_is_shown_beyond_the_worst(tmp_path):
    rows = [("INV", "cell_fall", "1 0", 130, 100), ("INV", "cell_rise", "0 0", 101, 100)]
    folders = {"ramp": reference(tmp_path / "ramp", "tt", rows), "shaped": reference(tmp_path / "shaped", "tt", rows)}
    text = report.edge_study(folders, ["tt"], axes, {"tt": [("INV", "A-Y", "cell_rise", "0 0")]}, worst=1)
    assert "INV A-Y cell_rise, 5 ps" in text.split("Worst points")[1]
    with pytest.raises(AmquellError, match="no reference point INV A-Y cell_rise 1 1"):
        report.edge_study(folders, ["tt"], axes, {"tt": [("INV", "A-Y", "cell_rise", "1 1")]})


def test_edges_with_other_points_fail(tmp_path):
    folders = {"ramp": reference(tmp_path / "ramp", "tt", [("INV", "cell_fall", "1 0", 130, 100)]),
               "shaped": reference(tmp_path / "shaped", "tt", [("INV", "cell_fall", "1 1", 130, 100)])}
    with pytest.raises(AmquellError, match="reference points of ramp and shaped differ"):
        report.edge_study(folders, ["tt"], axes)


@pytest.mark.parametrize("text, says", [
    (None, "missing"),
    ("", "columns"),
    ("cell,arc,table\n", "columns"),
    (COLUMNS + "\nINV,A-Y,combinational,cell_fall,0 0,12.5\n", "line 2"),
    (COLUMNS + "\nINV,A-Y,combinational,cell_fall,0 0,12.5,nan?\n", "line 2"),
    (COLUMNS + "\nINV,A-Y,combinational,cell_fall,0 0,12.5,0\n", "line 2"),
    (COLUMNS + "\nINV,A-Y,combinational,setup_rising,0 0,12.5,10\n", "line 2"),
    (COLUMNS + "\nINV,A-Y,combinational,cell_fall,0 0,12.5,10\nINV,A-Y,combinational,cell_fall,0 0,12.5,10\n",
     "twice"),
    (COLUMNS + "\n", "no reference rows"),
])
def test_garbled_reference_table_fails(tmp_path, text, says):
    if text is not None:
        (tmp_path / "reference.tt.csv").write_text(text)
    with pytest.raises(AmquellError, match=says):
        report.kit_errors(tmp_path, "tt")


# critical charge across corners

def corner_result(charge, node="Y"):
    least = {"charge_fc": charge, "state": "A=0", "node": node, "pulse": "dexp", "point": "q_t5_f1", "refused": False}
    return {"outputs": ["Y"], "least": {"Y": least},
            "ser": {"figures": {"dexp": {"total": 1e-3 / charge}}}}


def test_corners_in_the_expected_order():
    text, findings = report.across_corners({("INVx1_ASAP7_75t_R", corner): corner_result(charge) for corner, charge in
                                            (("ss", 0.9), ("tt", 1.045), ("ff", 1.2))})
    assert not findings and "ss < tt < ff" in text and "dexp 0.0009569" in text


@pytest.mark.parametrize("tt, ff", [(1.2, 1.045), (1.045, 1.045)])
def test_corners_out_of_order_name_the_node(tt, ff):
    results = {("INVx1_ASAP7_75t_R", "ss"): corner_result(0.9), ("INVx1_ASAP7_75t_R", "tt"): corner_result(tt, "6"),
               ("INVx1_ASAP7_75t_R", "ff"): corner_result(ff)}
    text, (finding,) = report.across_corners(results)
    assert "not ss < tt < ff" in text
    assert f"tt {tt:.4g} fC at A=0 node 6 dexp q_t5_f1" in finding and f"ff {ff:.4g} fC" in finding


def test_corners_with_one_missing_and_one_refused():
    refused = corner_result(1.0)
    refused["least"]["Y"] = {"charge_fc": None, "refused": True, "reason": "failed point"}
    text, findings = report.across_corners({("INVx1_ASAP7_75t_R", "tt"): corner_result(1.045),
                                            ("INVx1_ASAP7_75t_R", "ff"): refused})
    assert not findings and "not built" in text and "refused" in text
