import json
import re
import shutil

import pytest

from amquell import AmquellError, histogram, report
from conftest import ROOT

CASE = ROOT / "tests" / "cases" / "histogram"


def signoff_folder(tmp_path, reference=None, given=None):
    """A signoff run folder of the case: its reference table and report, either replaced where given."""
    folder = tmp_path / "signoff" / "case"
    (folder / "models").mkdir(parents=True)
    text = (CASE / "reference.tt.csv").read_text()
    (folder / "models" / "reference.tt.csv").write_text(reference(text) if reference else text)
    data = json.loads((CASE / "report.json").read_text())
    (folder / "report.json").write_text(json.dumps(given(data) if given else data))
    return folder


def test_figures_by_hand():
    # |error| 5, 2, 1, 10, 3, 4 %: median 3.5, nearest-rank 90th percentile 10, worst +10 on NAND2xp33 cell_rise
    found = histogram.corner_figures(report.kit_errors(CASE, "tt"))
    assert found["all"]["median"] == pytest.approx(3.5) and found["all"]["p90"] == pytest.approx(10.0)
    assert found["all"]["worst_signed"] == pytest.approx(10.0)
    assert found["all"]["worst_at"] == ("NAND2xp33_ASAP7_75t_R", "A-Y", "cell_rise", "0 0")
    # delay 5, 2, 10 and slew 1, 3, 4
    assert found["delay"]["median"] == pytest.approx(5.0) and found["slew"]["median"] == pytest.approx(3.0)
    assert found["slew"]["worst_signed"] == pytest.approx(4.0)
    # per cell: INVx1 2, NAND2xp33 4
    assert found["furthest"] == "NAND2xp33_ASAP7_75t_R" and found["furthest_median"] == pytest.approx(4.0)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_in_either_order(tmp_path, reverse):
    lines = (CASE / "reference.tt.csv").read_text().splitlines()
    body = lines[1:][::-1] if reverse else lines[1:]
    (tmp_path / "reference.tt.csv").write_text("\n".join(lines[:1] + body) + "\n")
    found = histogram.corner_figures(report.kit_errors(tmp_path, "tt"))
    assert found["all"]["worst_at"][0] == "NAND2xp33_ASAP7_75t_R" and found["furthest"] == "NAND2xp33_ASAP7_75t_R"


def test_case_agrees_with_its_report(tmp_path, capsys):
    folder = signoff_folder(tmp_path)
    histogram.run(folder, "R", ["tt"], tmp_path / "out")
    said = capsys.readouterr().out
    assert "3.50 %" in said and "+10.00 %" in said and "NAND2xp33 A-Y cell_rise at index 0 0" in said
    assert (tmp_path / "out" / "histogram_R.png").stat().st_size < histogram.IMAGE_LIMIT


@pytest.mark.parametrize("given, said", [
    (lambda data: {**data, "checks": {"reference": {**data["checks"]["reference"], "figures": {
        "kit_median_error_tt_plain_pct": {"value": 3.51}}}}}, "median 3.5 % against signoff's 3.51 %"),
    (lambda data: json.loads(json.dumps(data).replace("of 6 entries", "of 7 entries")), "6 points against signoff's 7"),
    (lambda data: json.loads(json.dumps(data).replace("NAND2xp33_ASAP7_75t_R is", "INVx1_ASAP7_75t_R is")),
     "furthest cell NAND2xp33_ASAP7_75t_R at 4 % against signoff's INVx1_ASAP7_75t_R"),
    (lambda data: json.loads(json.dumps(data).replace("at 4%", "at 5%")), "against signoff's NAND2xp33_ASAP7_75t_R at 5"),
    (lambda data: json.loads(json.dumps(data).replace("is furthest", "lies furthest")), "is not read"),
    (lambda data: {"checks": {}}, "no reference figure"),
])
def test_disagreement_with_signoff_fails(tmp_path, given, said):
    with pytest.raises(AmquellError, match=said):
        histogram.run(signoff_folder(tmp_path, given=given), "R", ["tt"], tmp_path / "out")


def test_missing_report_and_table_fail(tmp_path):
    folder = signoff_folder(tmp_path)
    (folder / "report.json").unlink()
    with pytest.raises(AmquellError, match="report.json is missing"):
        histogram.run(folder, "R", ["tt"], tmp_path / "out")
    shutil.rmtree(folder / "models")
    with pytest.raises(AmquellError, match="reference.tt.csv is missing"):
        histogram.run(folder, "R", ["tt"], tmp_path / "out")


def test_image_over_the_limit_fails(tmp_path):
    errors = {"tt": report.kit_errors(CASE, "tt")}
    with pytest.raises(AmquellError, match="over the 100-byte limit"):
        histogram.draw("R", errors, tmp_path / "histogram_R.png", limit=100)
    assert not (tmp_path / "histogram_R.png").exists()


def with_median(value):
    def given(data):
        figures = {"kit_median_error_tt_plain_pct": {"value": value}}
        return {**data, "checks": {"reference": {**data["checks"]["reference"], "figures": figures}}}
    return given


def with_furthest(printed):
    def given(data):
        return json.loads(json.dumps(data).replace("at 4%", f"at {printed}%"))
    return given


# The two middle points are 9.7 against 10 (3 %) and 10.4 against 10 (4 %). Each value stands for any value within
# half a unit in its sixth figure (5e-6 for 9.7, 5e-5 for 10 and 10.4), so |error| lies in 2.999465 to 3.000535 and
# in 3.998980 to 4.001020, and the median in 3.4992225 to 3.5007775. NAND2xp33's median, 4 % at points of 3, 4 and
# 10 %, lies in 3.998980 to 4.001020, and a figure printed to three decimals may be 0.0005 off it.
@pytest.mark.parametrize("given", [with_median(3.50077), with_median(3.49923), with_median(3.5),
                                   with_furthest("4.001"), with_furthest("3.999")])
def test_signoff_figure_inside_the_printed_reach_passes(tmp_path, given):
    histogram.run(signoff_folder(tmp_path, given=given), "R", ["tt"], tmp_path / "out")


@pytest.mark.parametrize("given, said", [
    (with_median(3.50078), "median 3.5 % against signoff's 3.50078 %, outside 3.49922 to 3.50078 %"),
    (with_median(3.49922), "median 3.5 % against signoff's 3.49922 %, outside 3.49922 to 3.50078 %"),
    (with_furthest("4.002"), "furthest cell NAND2xp33_ASAP7_75t_R at 4.000 % against signoff's NAND2xp33_ASAP7_75t_R "
                             "at 4.002 %"),
    (with_furthest("3.998"), "against signoff's NAND2xp33_ASAP7_75t_R at 3.998 %"),
])
def test_signoff_figure_past_the_printed_reach_fails(tmp_path, given, said):
    with pytest.raises(AmquellError, match=re.escape(said)):
        histogram.run(signoff_folder(tmp_path, given=given), "R", ["tt"], tmp_path / "out")


def test_reach_is_half_a_unit_in_the_sixth_figure():
    assert histogram.reach(9.7) == pytest.approx(5e-6) and histogram.reach(10.0) == pytest.approx(5e-5)
    assert histogram.reach(145.8) == pytest.approx(5e-4) and histogram.reach(0.0123456) == pytest.approx(5e-8)
    assert histogram.magnitude_range({"own_ps": 10.4, "kit_ps": 10.0}) == pytest.approx((3.998980, 4.001020), abs=1e-6)
    # an error whose range crosses zero reaches down to zero
    assert histogram.magnitude_range({"own_ps": 10.0, "kit_ps": 10.0})[0] == 0.0
