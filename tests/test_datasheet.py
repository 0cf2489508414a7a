import io
import json
import re
import shutil

import matplotlib
import pytest

from amquell import AmquellError, cli, config, csvout, datasheet, ser
from amquell.layout import Layout
from conftest import ROOT, standalone

CASE = ROOT / "tests" / "cases" / "cell_inv1_r_tt" / "expected"
CELL = "INVx1_ASAP7_75t_R"
DATASHEET = '\n[datasheet]\ncorner = "{corner}"\nsupplies_v = [0.5, 0.7]\nfanout = 4\n'


def profile(tmp_path, corners, extra=""):
    """The configuration without its [datasheet] table, with extra and a profile of the cell at the corners."""
    text = re.sub(r"^\[datasheet\]\n(?:[^\[].*\n|\n)*", "", standalone((ROOT / "amquell.toml").read_text()), flags=re.M)
    path = tmp_path / "sheet.toml"
    path.write_text(text + extra + f'\n[profile.sheet]\ncells = ["{CELL}"]\ncorners = {json.dumps(corners)}\n')
    return config.load(path, "sheet")


def row(state, strike, charges):
    return {"state": state, "node": "Y", "strike": strike, "device": "NM0", "output": "Y", "pulse": "dexp",
            "status": "searched", "charges": charges}


def write_csv(cfg, build, corner, rows):
    """The CSV of the rows, and a cell JSON whose grid is the rows' own points."""
    layout = Layout(build, CELL, corner)
    layout.folder.mkdir(parents=True, exist_ok=True)
    csvout.write_cell(layout.output("qcrit.csv"), csvout.shared_fields(CELL, "R", cfg.corner(corner), "RUN"), rows)
    axes, fanouts = {}, set()
    for found in rows:
        for key in found["charges"]:
            tau, fanout = ser.parse_point(key, "case")
            axes.setdefault(found["pulse"], set()).add(tau)
            fanouts.add(fanout)
    grid = {"fanouts": sorted(fanouts), "axes": {pulse: sorted(taus) for pulse, taus in axes.items()}}
    layout.result.write_text(json.dumps({"run": "RUN", "playback": {"grid": grid}}))


# the corner table

def test_corner_table_is_the_least_greatest_and_mean_of_the_csv(tmp_path):
    cfg = profile(tmp_path, ["tt", "ff"])
    # the least comes first at tt and last at ff
    write_csv(cfg, tmp_path, "tt", [row("A=0", "nmos_drain", {"q_t5_f1": 1.5, "q_t5_f2": 3.0}),
                                    row("A=1", "pmos_drain", {"q_t5_f1": 2.25, "q_t5_f2": "no_flip"})])
    write_csv(cfg, tmp_path, "ff", [row("A=0", "nmos_drain", {"q_t5_f1": 4.0, "q_t5_f2": 2.5}),
                                    row("A=1", "pmos_drain", {"q_t5_f1": 3.5, "q_t5_f2": 0.75})])
    rows = datasheet.corner_table(cfg, tmp_path, CELL)
    assert rows == [["tt", "0.7", "25", "1.5", "3", "2.25", "3", "1", "0", ""],
                    ["ff", "0.77", "0", "0.75", "4", "2.688", "4", "0", "0", ""],
                    ["ss", "0.63", "100", "no value", "no value", "no value", "-", "-", "-", "not in the profile"]]


def test_corner_missing_from_the_build_is_named(tmp_path):
    cfg = profile(tmp_path, ["tt", "ff"])
    write_csv(cfg, tmp_path, "tt", [row("A=0", "nmos_drain", {"q_t5_f1": 1.5})])
    rows = datasheet.corner_table(cfg, tmp_path, CELL)
    assert rows[1] == ["ff", "0.77", "0", "no value", "no value", "no value", "-", "-", "-", "not in the build"]
    outside = config.load(tmp_path / "sheet.toml")
    outside.charge_corners = ("tt",)
    assert datasheet.corner_table(outside, tmp_path, CELL)[1][-1] == "outside the charge scope"


def test_corner_without_a_number_says_no_flip(tmp_path):
    cfg = profile(tmp_path, ["tt"])
    write_csv(cfg, tmp_path, "tt", [row("A=0", "nmos_drain", {"q_t5_f1": "no_flip", "q_t5_f2": "no_flip"})])
    assert datasheet.corner_table(cfg, tmp_path, CELL)[0] == ["tt", "0.7", "25", "no_flip", "no_flip", "no_flip", "0",
                                                              "2", "0", "no numeric charge"]


def test_corner_with_out_of_range_points_counts_them_in_its_note(tmp_path):
    cfg = profile(tmp_path, ["tt", "ff"])
    write_csv(cfg, tmp_path, "tt", [row("A=0", "nmos_drain", {"q_t5_f1": 1.5, "q_t5_f2": "out_of_range"}),
                                    row("A=1", "pmos_drain", {"q_t5_f1": "out_of_range", "q_t5_f2": "no_flip"})])
    write_csv(cfg, tmp_path, "ff", [row("A=0", "nmos_drain", {"q_t5_f1": "out_of_range", "q_t5_f2": "failed"})])
    rows = datasheet.corner_table(cfg, tmp_path, CELL)
    assert rows[0] == ["tt", "0.7", "25", "1.5", "1.5", "1.5", "1", "1", "0", "2 out_of_range"]
    assert rows[1] == ["ff", "0.77", "0", "failed and out_of_range", "failed and out_of_range",
                       "failed and out_of_range", "0", "0", "1", "no numeric charge, 1 out_of_range"]


@pytest.mark.parametrize("edit, message", [(("1.5", "abc"), "'abc' is neither a charge"),
                                           ((",1.5", ","), "has no value at q_t5_f1")])
def test_garbled_csv_is_refused_by_name(tmp_path, edit, message):
    cfg = profile(tmp_path, ["tt"])
    write_csv(cfg, tmp_path, "tt", [row("A=0", "nmos_drain", {"q_t5_f1": 1.5})])
    path = Layout(tmp_path, CELL, "tt").output("qcrit.csv")
    path.write_text(path.read_text().replace(*edit))
    with pytest.raises(AmquellError, match=f"{CELL}.qcrit.csv.*{message}"):
        datasheet.corner_table(cfg, tmp_path, CELL)


def refined(tmp_path, edit=None):
    """The case build with dexp refined by one constant between 5 and 10 ps and physerd left on its grid, the CSV
    written again from the rows and then edited where given."""
    build = case_build(tmp_path)
    folder = build / "cells" / "R" / "tt"
    result = json.loads((folder / f"{CELL}.json").read_text())
    grid = result["playback"]["grid"]
    grid["axes"]["dexp"] = sorted(grid["axes"]["dexp"] + [REFINED])
    for found in result["rows"]:
        if found["status"] == "searched" and found["pulse"] == "dexp":
            for fanout in grid["fanouts"]:
                low, high = found["charges"][f"q_t5_f{fanout}"], found["charges"][f"q_t10_f{fanout}"]
                found["charges"][f"q_t{REFINED:g}_f{fanout}"] = (low * high) ** 0.5
    (folder / f"{CELL}.json").write_text(json.dumps(result))
    path = folder / f"{CELL}.qcrit.csv"
    csvout.write_cell(path, csvout.read_comment(path.read_text().splitlines()[0], path), result["rows"])
    if edit:
        path.write_text(edit(path.read_text()))
    return build


REFINED = 7.0710678


def test_refined_axis_of_one_spec_draws_its_page(tmp_path, capsys):
    build = refined(tmp_path)
    cfg = profile(tmp_path, ["tt"])
    text = (build / "cells" / "R" / "tt" / f"{CELL}.qcrit.csv").read_text().splitlines()
    physerd = next(line for line in text if ",physerd,searched," in line)
    assert "q_t7.07107_f1" in text[1] and ",," in physerd

    # 4 rows of 30 points, and one constant more on each of the 2 dexp rows at 5 fanouts
    assert datasheet.corner_table(cfg, build, CELL)[0][6] == str(4 * 30 + 2 * 5)
    assert cli.main(["--config", str(tmp_path / "sheet.toml"), "--profile", "sheet", "--build", str(build),
                     "datasheet"]) == 0, capsys.readouterr().err
    assert (build / "datasheet" / f"{CELL}.pdf").stat().st_size < datasheet.PAGE_LIMIT


def put(pulse, column, text=""):
    """The first searched row of the pulse with the cell of one column replaced, by default emptied."""
    def edit(table):
        lines = table.splitlines()
        columns = lines[1].split(",")
        number = next(n for n, line in enumerate(lines) if f",{pulse},searched," in line)
        cells = lines[number].split(",")
        cells[columns.index(column)] = text
        lines[number] = ",".join(cells)
        return "\n".join(lines) + "\n"
    return edit


@pytest.mark.parametrize("pulse, column", [("dexp", "q_t7.07107_f4"), ("dexp", "q_t5_f1"), ("physerd", "q_t200_f16")])
def test_empty_cell_on_its_own_grid_still_fails(tmp_path, pulse, column):
    build = refined(tmp_path, put(pulse, column))
    with pytest.raises(AmquellError, match=rf"{CELL}.qcrit.csv: searched row .* {pulse} has no value at {column}"):
        datasheet.corner_table(profile(tmp_path, ["tt"]), build, CELL)


def test_value_off_its_grid_fails(tmp_path):
    build = refined(tmp_path, put("physerd", "q_t7.07107_f2", "1.5"))
    with pytest.raises(AmquellError, match=r"physerd has a value at q_t7.07107_f2, off its grid"):
        datasheet.corner_table(profile(tmp_path, ["tt"]), build, CELL)


def test_csv_of_another_run_fails(tmp_path):
    build = refined(tmp_path, lambda text: text.replace("run=RUN", "run=OTHER", 1))
    with pytest.raises(AmquellError, match=r"qcrit.csv is of run OTHER and .*json of run RUN"):
        datasheet.corner_table(profile(tmp_path, ["tt"]), build, CELL)


# a cell JSON without a key

def without(*place):
    def edit(record):
        for key in place[:-1]:
            record = record[key]
        del record[place[-1]]
    return edit


@pytest.mark.parametrize("place, named", [
    (("least",), "no key least"),
    (("outputs",), "no key outputs"),
    (("supply",), "no key supply"),
    (("ser",), "no key ser"),
    (("playback",), "no key playback"),
    (("least", "Y", "point"), "no key least.Y.point"),
    (("rows", 1, "charges"), r"no key rows\[1\].charges"),
    (("rows", 0, "status"), r"no key rows\[0\].status"),
    (("ser", "qs_fc", "pmos_drain"), "no key ser.qs_fc.pmos_drain"),
    (("ser", "figures", "physerd", "bounded_nodes"), "no key ser.figures.physerd.bounded_nodes"),
    (("playback", "grid", "fanouts"), "no key playback.grid.fanouts"),
])
def test_cell_json_without_a_key_is_named(tmp_path, place, named):
    build = case_build(tmp_path)
    path = build / "cells" / "R" / "tt" / f"{CELL}.json"
    record = json.loads(path.read_text())
    without(*place)(record)
    path.write_text(json.dumps(record))
    with pytest.raises(AmquellError, match=rf"^{re.escape(str(path))}: {named}$"):
        datasheet.page_of(profile(tmp_path, ["tt"]), build, CELL)


def test_cell_json_that_is_not_json_is_named(tmp_path):
    build = case_build(tmp_path)
    path = build / "cells" / "R" / "tt" / f"{CELL}.json"
    path.write_text('{"cell": ')
    with pytest.raises(AmquellError, match=rf"^{re.escape(str(path))}: not a JSON record"):
        datasheet.page_of(profile(tmp_path, ["tt"]), build, CELL)


# the plots' data

def test_supply_points_without_a_charge_stay_marks():
    record = {"rows": [{"output": "Y", "state": "A=0", "node": "Y", "strike": "nmos_drain", "pulse": "dexp",
                        "axis": "tau_fall_ps", "points": [{"vdd": 0.6, "tau_ps": 5.0, "charge_fc": 1.2},
                                                          {"vdd": 0.5, "tau_ps": 5.0, "charge_fc": "no_flip"}]}],
              "refused": {"Z": "failed point q_t5_f1"}, "supplies_v": [0.5, 0.6]}
    series, refused = datasheet.supply_series(record, "case.json")
    assert series[0]["points"] == [(0.5, "no_flip"), (0.6, 1.2)] and refused == {"Z": "failed point q_t5_f1"}
    record["rows"][0]["points"][0]["charge_fc"] = "none"
    with pytest.raises(AmquellError, match=r"case.json supply row 0, 0.6 V: charge 'none' is neither"):
        datasheet.supply_series(record, "case.json")


def supply_record(*taus):
    """Two rows of dexp at 0.5 and 0.6 V, each at the constants given."""
    row = {"state": "A=0", "node": "Y", "strike": "nmos_drain", "pulse": "dexp", "axis": "tau_fall_ps"}
    return {"supplies_v": [0.5, 0.6], "refused": {},
            "rows": [dict(row, output=output, points=[{"vdd": vdd, "tau_ps": tau, "charge_fc": vdd * tau}
                                                      for vdd in (0.5, 0.6) for tau in taus])
                     for output in ("Y", "Z")]}


@pytest.mark.parametrize("edit, message", [
    (lambda r: r["rows"][1]["points"].pop(3), r"supply row 1 \(dexp\): no point at 0.6 V and 10 ps"),
    (lambda r: r["rows"][0]["points"].pop(0), r"supply row 0 \(dexp\): no point at 0.5 V and 5 ps"),
    (lambda r: r["rows"][0]["points"].append(dict(r["rows"][0]["points"][1])),
     r"supply row 0 \(dexp\): 2 points at 0.5 V and 10 ps"),
    (lambda r: r["rows"][1]["points"].append({"vdd": 0.7, "tau_ps": 5.0, "charge_fc": 1.0}),
     r"supply row 1 \(dexp\): a point at 0.7 V, which is not one of supplies_v"),
    (lambda r: r["rows"][0]["points"].append({"vdd": 0.5, "tau_ps": 20.0, "charge_fc": 1.0}),
     r"supply row 0 \(dexp\): no point at 0.6 V and 20 ps"),
    (lambda r: r["rows"][1]["points"].append({"vdd": 0.5, "tau_ps": 20.0, "charge_fc": 1.0}),
     r"supply row 0 \(dexp\): no point at 0.5 V and 20 ps; 0.6 V and 20 ps"),
    (lambda r: r.pop("supplies_v"), "the supply record has no supplies_v"),
])
def test_supply_series_without_a_whole_grid_fails(edit, message):
    record = supply_record(5.0, 10.0)
    assert len(datasheet.supply_series(record, "case.json")[0]) == 4
    edit(record)
    with pytest.raises(AmquellError, match=f"^case.json.*{message}"):
        datasheet.supply_series(record, "case.json")


def test_least_rows_take_the_least_in_either_order():
    rows = [row("A=0", "nmos_drain", {"q_t5_f1": 1.5}), row("A=1", "pmos_drain", {"q_t5_f1": 1.2})]
    for ordered in (rows, rows[::-1]):
        result = {"cell": CELL, "outputs": ["Y"], "rows": ordered,
                  "least": {"Y": {"charge_fc": 1.2, "state": "A=1", "node": "Y", "pulse": "dexp", "point": "q_t5_f1"}}}
        assert datasheet.least_rows(result)["Y"]["strike"] == "pmos_drain"
        assert datasheet.strike_rows(result, "case.json") == [["Y", "NMOS drain", "1.5", "A=0", "Y", "dexp 5 ps", "1"],
                                                 ["Y", "PMOS drain", "1.2", "A=1", "Y", "dexp 5 ps", "1"]]


# writing

def test_page_at_the_limit_is_refused(tmp_path):
    path = tmp_path / "page.pdf"
    assert datasheet.write_page(path, b"x" * 99, "page", limit=100) == 99
    with pytest.raises(AmquellError, match="page would be 100 bytes, over the 100-byte limit"):
        datasheet.write_page(path, b"x" * 100, "page", limit=100)
    assert not path.exists()


def case_build(tmp_path):
    """The case's cell files at tt, without a supply record."""
    folder = tmp_path / "build" / "cells" / "R" / "tt"
    folder.mkdir(parents=True)
    for suffix in ("qcrit.csv", "ser.csv"):
        shutil.copy(CASE / f"{CELL}.{suffix}", folder)
    result = json.loads((CASE / f"{CELL}.json").read_text())
    result["supply"] = None
    (folder / f"{CELL}.json").write_text(json.dumps(result))
    return tmp_path / "build"


def test_page_of_the_case_says_what_is_missing(tmp_path):
    cfg = profile(tmp_path, ["tt"])
    page = datasheet.page_of(cfg, case_build(tmp_path), CELL)
    assert [panel.note for panel in page.supply] == ["The cell JSON at tt has no supply record."]
    assert [row[0] for row in page.corners] == ["tt", "ff", "ss"]
    assert [row[-1] for row in page.corners] == ["", "not in the profile", "not in the profile"]
    assert page.corners[0][3] == "1.045" and page.rates_caption.endswith("example Qs and flux values.")
    assert "has no [datasheet] table, so the pulse and supply plots are drawn at tt" in " ".join(page.notes)
    assert page.pulse[0].title == "Y, least row: A=0, node Y, NMOS drain"
    assert {curve.colour for curve in page.pulse[0].curves} == {"1", "2", "4", "8", "16"}


def test_page_with_a_supply_record_keeps_its_marks(tmp_path):
    build = case_build(tmp_path)
    path = build / "cells" / "R" / "tt" / f"{CELL}.json"
    result = json.loads(path.read_text())
    result["supply"] = {"run": "SUPPLY", "corner": "tt", "temp": 25.0, "fanout": 4, "supplies_v": [0.5, 0.7],
                        "refused": {}, "rows": [{"output": "Y", "state": "A=0", "node": "Y", "strike": "nmos_drain",
                                                 "pulse": "dexp", "axis": "tau_fall_ps",
                                                 "points": [{"vdd": 0.7, "tau_ps": 5.0, "charge_fc": 1.7},
                                                            {"vdd": 0.5, "tau_ps": 5.0, "charge_fc": "failed"}]}]}
    path.write_text(json.dumps(result))
    page = datasheet.page_of(profile(tmp_path, ["tt"], DATASHEET.format(corner="tt")), build, CELL)
    assert page.supply_heading == "Critical charge against supply at tt, fanout 4"
    assert [(curve.colour, curve.style, curve.points) for curve in page.supply[0].curves] == [
        ("5 ps", "dexp", [(0.5, "failed"), (0.7, 1.7)])]
    assert page.lines[1].endswith("supply sweep SUPPLY") and not any("[datasheet]" in note for note in page.notes)


def test_datasheet_corner_outside_the_profile_is_named(tmp_path):
    cfg = profile(tmp_path, ["tt"], DATASHEET.format(corner="ff"))
    page = datasheet.page_of(cfg, case_build(tmp_path), CELL)
    assert page.pulse == [] and page.supply == [] and page.strikes == []
    assert "No pulse, supply or strike figures: ff is not in the profile." in page.notes
    assert [row[-1] for row in page.corners] == ["", "not in the profile", "not in the profile"]


def test_case_page_and_book_are_drawn_under_the_limit(tmp_path, capsys):
    build = case_build(tmp_path)
    profile(tmp_path, ["tt"])
    assert cli.main(["--config", str(tmp_path / "sheet.toml"), "--profile", "sheet", "--build", str(build),
                     "datasheet"]) == 0, capsys.readouterr().err
    page = build / "datasheet" / f"{CELL}.pdf"
    assert page.read_bytes().startswith(b"%PDF") and page.stat().st_size < datasheet.PAGE_LIMIT
    assert (build / "datasheet" / "book.pdf").is_file()
    print(f"case page {page.stat().st_size} bytes")


def test_garbled_cell_leaves_no_page_or_book(tmp_path, capsys):
    build = case_build(tmp_path)
    profile(tmp_path, ["tt"])
    argv = ["--config", str(tmp_path / "sheet.toml"), "--profile", "sheet", "--build", str(build), "datasheet"]
    assert cli.main(argv) == 0
    result = build / "cells" / "R" / "tt" / f"{CELL}.json"
    record = json.loads(result.read_text())
    record["rows"][0]["charges"]["q_t5_f1"] = True
    result.write_text(json.dumps(record))
    assert cli.main(argv) == 1
    assert f"{CELL}: {result} row 0, q_t5_f1: charge True" in capsys.readouterr().err
    assert not (build / "datasheet" / f"{CELL}.pdf").exists() and not (build / "datasheet" / "book.pdf").exists()


def test_corners_of_one_run_share_a_line():
    result = {"run": "RUN", "rows": [{"run": "RUN"}], "supply": None}
    lines = datasheet.runs_of({"tt": dict(result, supply={"run": "SUPPLY"}), "ff": result, "ss": result})
    assert lines == ["tt: cell files RUN, supply sweep SUPPLY", "ff, ss: cell files RUN"]


# table layout

def text_extents(figure, dpi=100):
    """Every table cell of the figure drawn by Agg, as (cell box, text box) in pixels, and the same in points with
    the text measured by the PDF renderer of the core fonts."""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.backends.backend_pdf import PdfFile, RendererPdf
    from matplotlib.table import Table

    figure.set_dpi(dpi)
    canvas = FigureCanvasAgg(figure)
    canvas.draw()
    raster = canvas.get_renderer()
    vector = RendererPdf(PdfFile(io.BytesIO()), 72, *datasheet.PAGE_POINTS[::-1])
    drawn, printed = [], []
    for table in [child for axes in figure.axes for child in axes.get_children() if isinstance(child, Table)]:
        for cell in table.get_celld().values():
            box, text = cell.get_window_extent(raster), cell.get_text()
            drawn.append((box, text.get_window_extent(raster), text.get_text()))
            width = max(vector.get_text_width_height_descent(line, text.get_fontproperties(), ismath=False)[0]
                        for line in text.get_text().split("\n"))
            printed.append((box.width * 72 / dpi, width, text.get_text()))
    return drawn, printed


@pytest.mark.parametrize("state, node", [
    ("A=1 B=1", "noxref_6"),
    ("A1=1 A2=0 B1=1 B2=0 C=1", "PM_AOI22xp5_ASAP7_75t_SL%noxref_6"),
    ("A=1 B=1", "n" * 90),
])
def test_every_table_cell_fits_its_column(tmp_path, state, node):
    page = datasheet.page_of(profile(tmp_path, ["tt"]), case_build(tmp_path), CELL)
    page.strikes = [row[:3] + [state, node, "physerd 200 ps"] + row[6:] for row in page.strikes]
    with matplotlib.rc_context(datasheet.styled()):
        figure = datasheet.draw(page)
        assert len(datasheet.pdf_bytes(figure)) < datasheet.PAGE_LIMIT
        drawn, printed = text_extents(figure)
    assert len(drawn) == 3 * 7 + 4 * 3 + 4 * 10
    for box, text, said in drawn:
        assert box.x0 <= text.x0 and text.x1 <= box.x1 and box.y0 <= text.y0 and text.y1 <= box.y1, said
    for column, width, said in printed:
        assert width <= column, said
    joined = [said.replace("\n", "") for _, _, said in drawn]
    assert node in joined and state.replace(" ", "") in [said.replace(" ", "") for said in joined]


def test_wrapping_breaks_at_spaces_then_between_letters():
    def measure(text):
        return len(text)
    assert datasheet.wrapped("A=1 B=1 C=0", 7, measure) == ["A=1 B=1", "C=0"]
    assert datasheet.wrapped("noxref_6 Y", 4, measure) == ["noxr", "ef_6", "Y"]
    assert datasheet.wrapped("", 4, measure) == [""]


def test_columns_take_their_text_width_and_share_the_rest():
    assert datasheet._shared([10, 30], [10, 30], 80) == [20, 60]
    # the widest column is narrowed first, never below its longest word
    assert datasheet._shared([10, 50, 40], [10, 20, 30], 80) == pytest.approx([10, 35, 35])
    assert datasheet._shared([10, 50, 40], [10, 20, 38], 80) == pytest.approx([10, 32, 38])
    assert datasheet._shared([30, 60], [20, 60], 40) == pytest.approx([20, 20])


def test_tables_that_reach_the_corner_table_are_refused(tmp_path):
    page = datasheet.page_of(profile(tmp_path, ["tt"]), case_build(tmp_path), CELL)
    page.strikes = [row[:4] + ["n" * 90] + row[5:] for row in page.strikes] * 4
    with matplotlib.rc_context(datasheet.styled()):
        with pytest.raises(AmquellError, match=f"strike and SER tables of {CELL} reach 0.[0-9]+ of the page height"):
            datasheet.draw(page)
