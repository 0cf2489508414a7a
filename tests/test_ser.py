import json
import math
import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from amquell import AmquellError, config, csvout, liberty, search, ser, states
from conftest import HEADER, ROOT, run_sta, run_yosys_read

CASE = ROOT / "tests" / "cases" / "cell_inv1_r_tt"
CELL = "INVx1_ASAP7_75t_R"
FLOOR_FC = 0.01
SETTINGS = config.SerSettings(True, {"nmos_drain": 1.0, "pmos_drain": 1.2}, 1.0)


def case_rows():
    """The inverter's rows as the cell assembly builds them, from the plan and the final playback pass."""
    plan = json.loads((CASE / "states.json").read_text())
    rows = []
    for number, entry in enumerate(plan["sweeps"]):
        done = json.loads((CASE / f"playback_{number}_2.json").read_text())
        rows.append({"state": states.label(entry["state"]), "node": entry["net"], "strike": entry["strike"],
                     "device": entry["device"], "output": entry["output"], "pulse": entry["pulse"],
                     "status": entry["status"], "area_um2": entry["area_um2"],
                     "charges": {search.point_key(p["tau_ps"], p["fanout"]): p["charge_fc"] for p in done["points"]}})
    return plan, rows


def case_ser(settings=SETTINGS, change=None):
    plan, rows = case_rows()
    if change:
        change(rows)
    return ser.cell_ser(CELL, rows, len(plan["vectors"]), settings, FLOOR_FC)


def at(found, pulse="dexp", tau=5.0, fanout=1):
    (point,) = [p for p in found.points if (p.pulse, p.tau_ps, p.fanout) == (pulse, tau, fanout)]
    return point


def row_of(rows, strike, pulse="dexp"):
    (row,) = [row for row in rows if row["strike"] == strike and row["pulse"] == pulse]
    return row


# the inverter by hand

def test_inverter_by_hand():
    # dexp, tau 5 ps, fanout 1: Y at A=0 (nmos_drain) 1.045 fC and Y at A=1 (pmos_drain) 1.243 fC, both of
    # 0.002754 um2 drain area, each state weighted 1/2, Qs 1.0 and 1.2 fC, flux 1
    nmos = 0.5 * 0.002754 * math.exp(-1.045 / 1.0)
    pmos = 0.5 * 0.002754 * math.exp(-1.243 / 1.2)
    assert nmos == pytest.approx(4.8424e-4, rel=1e-4)
    assert pmos == pytest.approx(4.8877e-4, rel=1e-4)
    hand = nmos + pmos
    assert f"{hand:.4g}" == "0.000973"

    point = at(case_ser())
    # the CSV's four figures leave each charge within 0.0005 fC, so exp(-Q/Qs) within 5e-4 of its own value
    assert point.nmos_drain == pytest.approx(nmos, rel=5e-4)
    assert point.pmos_drain == pytest.approx(pmos, rel=5e-4)
    assert point.total == pytest.approx(hand, rel=5e-4)
    assert f"{point.total:.4g}" == "0.0009731"
    assert point.bound == point.total and point.bounded_nodes == 0


def test_inverter_with_unrounded_charges():
    _, rows = case_rows()
    nmos = row_of(rows, "nmos_drain")["charges"]["q_t5_f1"]
    pmos = row_of(rows, "pmos_drain")["charges"]["q_t5_f1"]
    assert f"{nmos:.4g}" == "1.045" and f"{pmos:.4g}" == "1.243"
    expected = 0.5 * 0.002754 * (math.exp(-nmos / 1.0) + math.exp(-pmos / 1.2))
    assert at(case_ser()).total == pytest.approx(expected, rel=1e-9)


def test_exchanged_qs_changes_the_figure_by_hand():
    exchanged = config.SerSettings(True, {"nmos_drain": 1.2, "pmos_drain": 1.0}, 1.0)
    before, after = at(case_ser()), at(case_ser(exchanged))

    # each part scales by exp(Q/Qs_old - Q/Qs_new): the NMOS part rises by 1.1903, the PMOS part falls to 0.8129
    assert after.nmos_drain / before.nmos_drain == pytest.approx(math.exp(1.045 / 1.0 - 1.045 / 1.2), rel=5e-4)
    assert after.nmos_drain / before.nmos_drain == pytest.approx(1.1903, rel=5e-4)
    assert after.pmos_drain / before.pmos_drain == pytest.approx(math.exp(1.243 / 1.2 - 1.243 / 1.0), rel=5e-4)
    assert after.pmos_drain / before.pmos_drain == pytest.approx(0.8129, rel=5e-4)

    # the total: 0.001377 * (exp(-1.045 / 1.2) + exp(-1.243)) = 9.737e-4 against 9.730e-4, 0.07 % more
    hand = 0.5 * 0.002754 * (math.exp(-1.045 / 1.2) + math.exp(-1.243 / 1.0))
    assert f"{hand:.4g}" == "0.0009737"
    assert after.total == pytest.approx(hand, rel=5e-4)
    assert after.total / before.total == pytest.approx(1.0007, abs=1e-4)


def test_flux_scales_every_part():
    doubled = at(case_ser(config.SerSettings(True, SETTINGS.qs_fc, 2.0)))
    single = at(case_ser())
    for key in ("nmos_drain", "pmos_drain", "total", "bound"):
        assert getattr(doubled, key) == pytest.approx(2 * getattr(single, key), rel=1e-12)


def test_every_grid_point_is_given():
    found = case_ser()
    assert len(found.points) == 2 * 6 * 5
    assert found.pulses() == ["dexp", "physerd"]
    assert {(p.tau_ps, p.fanout) for p in found.points if p.pulse == "physerd"} == {
        (tau, fanout) for tau in (5, 10, 20, 50, 100, 200) for fanout in (1, 2, 4, 8, 16)}


# points without a charge

def test_no_flip_and_failed_go_into_the_bound_only():
    def spoil(rows):
        row_of(rows, "nmos_drain")["charges"]["q_t5_f1"] = "no_flip"
        row_of(rows, "pmos_drain")["charges"]["q_t5_f1"] = "failed"

    point, clean = at(case_ser(change=spoil)), case_ser()
    assert point.total == point.nmos_drain == point.pmos_drain == 0
    assert point.bounded_nodes == 2
    assert point.bound == pytest.approx(0.5 * 0.002754 * (math.exp(-0.01 / 1.0) + math.exp(-0.01 / 1.2)), rel=1e-9)

    # every other point is as before
    spoiled = case_ser(change=spoil)
    assert [p for p in spoiled.points if (p.pulse, p.tau_ps, p.fanout) != ("dexp", 5.0, 1)] == \
        [p for p in clean.points if (p.pulse, p.tau_ps, p.fanout) != ("dexp", 5.0, 1)]


@pytest.mark.parametrize("mark", ["no_flip", "failed", "out_of_range"])
def test_one_bounded_node_leaves_the_other_in_the_sum(mark):
    def spoil(rows):
        row_of(rows, "nmos_drain")["charges"]["q_t5_f1"] = mark

    point, clean = at(case_ser(change=spoil)), at(case_ser())
    assert point.nmos_drain == 0 and point.pmos_drain == clean.pmos_drain
    assert point.total == clean.pmos_drain
    assert point.bounded_nodes == 1
    assert point.bound == pytest.approx(clean.pmos_drain + 0.5 * 0.002754 * math.exp(-0.01 / 1.0), rel=1e-12)


def test_no_path_row_does_not_count():
    def cut(rows):
        row_of(rows, "pmos_drain")["status"] = "no_path"

    point, clean = at(case_ser(change=cut)), at(case_ser())
    assert point.pmos_drain == 0 and point.total == clean.nmos_drain and point.bounded_nodes == 0


# a node with two outputs

def two_output_rows(first, second):
    base = {"state": "A=1 B=0 CI=0", "node": "CON", "strike": "nmos_drain", "device": "NM3", "pulse": "dexp",
            "status": "searched", "area_um2": 0.004}
    return [dict(base, output="CON", charges={"q_t5_f1": first}), dict(base, output="SN", charges={"q_t5_f1": second})]


@pytest.mark.parametrize("first, second", [(2.0, 3.0), (3.0, 2.0)])
def test_two_output_node_counts_once_at_the_lesser(first, second):
    (point,) = ser.cell_ser("FAx1_ASAP7_75t_R", two_output_rows(first, second), 8, SETTINGS, FLOOR_FC).points
    assert point.total == pytest.approx(0.004 / 8 * math.exp(-2.0 / 1.0), rel=1e-12)
    assert point.bounded_nodes == 0


@pytest.mark.parametrize("first, second", [(2.0, "no_flip"), ("failed", 2.0)])
def test_two_output_node_with_one_unflipped_output(first, second):
    (point,) = ser.cell_ser("FAx1_ASAP7_75t_R", two_output_rows(first, second), 8, SETTINGS, FLOOR_FC).points
    assert point.total == pytest.approx(0.004 / 8 * math.exp(-2.0), rel=1e-12)
    assert point.bounded_nodes == 1
    assert point.bound == pytest.approx(0.004 / 8 * math.exp(-0.01), rel=1e-12)


@pytest.mark.parametrize("low, high", [("CON", "SN"), ("SN", "CON")])
def test_full_adder_nodes_count_at_the_lesser_output(fax1_rows, low, high):
    plan = json.loads((ROOT / "tests" / "cases" / "fax1_r_tt_sweeps.json").read_text())
    levels = {low: 0.2, high: 0.5}

    # each node at the least level among its searched outputs
    least = {}
    for sweep in plan["sweeps"]:
        if sweep["status"] == "searched":
            node = (json.dumps(sweep["state"]), sweep["net"], sweep["strike"], sweep["pulse"])
            least[node] = min(least.get(node, 1.0), levels[sweep["output"]])
    both = [node for node in least if sum(1 for sweep in plan["sweeps"] if sweep["status"] == "searched" and
                                          (json.dumps(sweep["state"]), sweep["net"], sweep["strike"],
                                           sweep["pulse"]) == node) == 2]
    assert len(both) >= 4

    def charges(value):
        return {search.point_key(tau, fanout): value * tau for tau in (5.0, 10.0) for fanout in (1, 2)}

    def filled(pick):
        def fill(number, searched):
            sweep = plan["sweeps"][number]
            node = (json.dumps(sweep["state"]), sweep["net"], sweep["strike"], sweep["pulse"])
            return {"area_um2": 0.002754, "charges": charges(pick(sweep, node)) if searched else {}}
        return fax1_rows(fill)

    mixed = ser.cell_ser("FAx1_ASAP7_75t_R", filled(lambda sweep, node: levels[sweep["output"]]), 8, SETTINGS,
                         FLOOR_FC)
    expected = ser.cell_ser("FAx1_ASAP7_75t_R", filled(lambda sweep, node: least[node]), 8, SETTINGS, FLOOR_FC)
    highest = ser.cell_ser("FAx1_ASAP7_75t_R", filled(lambda sweep, node: 0.5), 8, SETTINGS, FLOOR_FC)
    assert mixed.points == expected.points
    assert at(mixed).total > at(highest).total


# refused input

@pytest.mark.parametrize("spoil, message", [
    (lambda rows: rows[0].update(status="failed"), r"row 0: status 'failed'"),
    (lambda rows: rows[0].update(strike="gate"), r"row 0: strike 'gate'"),
    (lambda rows: rows[0].pop("area_um2"), r"nmos_drain on Y at A=0, output Y, pulse dexp: row has no 'area_um2'"),
    (lambda rows: rows[0].update(area_um2=-0.002754), r"drain area -0.002754"),
    (lambda rows: rows[0].update(area_um2=True), r"drain area True"),
    (lambda rows: rows[0]["charges"].update(q_t5_f1="flipped"), r"q_t5_f1: charge 'flipped'"),
    (lambda rows: rows[0]["charges"].update(q_t5_f1=-1.0), r"q_t5_f1: charge -1.0"),
    (lambda rows: rows[0]["charges"].update(q_t5_f1=float("nan")), r"q_t5_f1: charge nan"),
    (lambda rows: rows[0]["charges"].pop("q_t5_f1"), r"point q_t5_f1 is missing"),
    (lambda rows: rows[0]["charges"].update(q_five=1.0), r"'q_five' is not a grid point key"),
    (lambda rows: rows[0].pop("state"), r"row 0: row has no 'state'"),
    (lambda rows: rows.append(dict(rows[0])), r"two rows for this output"),
    (lambda rows: rows.append(dict(rows[0], output="Z", area_um2=0.003)), r"differs from the 0.002754 um2"),
])
def test_garbled_rows_are_refused(spoil, message):
    with pytest.raises(AmquellError, match=rf"{CELL}.*{message}"):
        case_ser(change=spoil)


@pytest.mark.parametrize("count, floor, message", [(1, FLOOR_FC, "2 input states, more than the 1"),
                                                   (0, FLOOR_FC, "whole count from 1"),
                                                   (2, 0.0, "search floor")])
def test_state_count_and_floor_are_checked(count, floor, message):
    _, rows = case_rows()
    with pytest.raises(AmquellError, match=message):
        ser.cell_ser(CELL, rows, count, SETTINGS, floor)


# the Liberty figure

def test_liberty_figure_is_fanout_one_at_the_shortest_constant():
    figure = ser.liberty_figure(case_ser())
    assert figure["unit"] == "relative (um2 x relative flux)" and figure["example"] is True
    assert set(figure["figures"]) == {"dexp", "physerd"}
    assert figure["figures"]["dexp"]["tau_ps"] == 5.0
    assert figure["figures"]["dexp"]["total"] == at(case_ser()).total
    assert figure["figures"]["physerd"]["total"] == at(case_ser(), "physerd").total
    json.dumps(figure)


@pytest.mark.parametrize("taus", [(5.0, 10.0), (10.0, 5.0)])
def test_liberty_figure_takes_the_shortest_constant_in_either_order(taus):
    rows = [{"state": "A=0", "node": "Y", "strike": "nmos_drain", "device": "NM0", "output": "Y", "pulse": "dexp",
             "status": "searched", "area_um2": 0.002754,
             "charges": {search.point_key(tau, fanout): tau / 5 + fanout for tau in taus for fanout in (2, 1)}}]
    figure = ser.liberty_figure(ser.cell_ser(CELL, rows, 2, SETTINGS, FLOOR_FC))["figures"]["dexp"]
    assert figure["tau_ps"] == 5.0
    assert figure["total"] == pytest.approx(0.002754 / 2 * math.exp(-2.0), rel=1e-12)


def test_liberty_figure_needs_fanout_one():
    rows = [{"state": "A=0", "node": "Y", "strike": "nmos_drain", "device": "NM0", "output": "Y", "pulse": "dexp",
             "status": "searched", "area_um2": 0.002754, "charges": {"q_t5_f2": 1.0}}]
    with pytest.raises(AmquellError, match="pulse dexp has no point at fanout 1"):
        ser.liberty_figure(ser.cell_ser(CELL, rows, 2, SETTINGS, FLOOR_FC))


# the SER CSV

def shared(run="RUN"):
    return csvout.shared_fields(CELL, "R", config.Corner("tt", "7nm_TT.pm", 0.7, 25.0), run)


def test_csv_written_and_read_back(tmp_path):
    found = case_ser()
    path = tmp_path / f"{CELL}.ser.csv"
    ser.write_cell(path, shared(), found)
    lines = path.read_text().splitlines()
    assert lines[0] == (f"# cell={CELL} flavour=R corner=tt vdd=0.7 temp=25 extrapolated=no run=RUN "
                        "qs_nmos_drain_fc=1 qs_pmos_drain_fc=1.2 relative_flux=1 example=yes")
    assert lines[1] == "# relative (um2 x relative flux), example Qs and flux values"
    assert lines[2] == "pulse,tau_ps,fanout,nmos_drain,pmos_drain,total,bound,bounded_nodes"
    assert lines[3] == "dexp,5,1,0.0004843,0.0004888,0.0009731,0.0009731,0"

    fields, points = ser.read_cell(path)
    assert fields["example"] == "yes" and fields["qs_pmos_drain_fc"] == "1.2" and fields["run"] == "RUN"
    rounded = [ser.Point(p.pulse, p.tau_ps, p.fanout, *(float(f"{getattr(p, key):.4g}") for key in
                                                         ("nmos_drain", "pmos_drain", "total", "bound")),
                         p.bounded_nodes) for p in found.points]
    assert points == rounded


def test_csv_without_example_values(tmp_path):
    found = case_ser(config.SerSettings(False, SETTINGS.qs_fc, 1.0))
    path = tmp_path / "plain.ser.csv"
    ser.write_cell(path, shared(), found)
    text = path.read_text()
    assert "example=no" in text and "example Qs" not in text
    assert text.splitlines()[1] == "# relative (um2 x relative flux)"
    assert ser.read_cell(path)[0]["example"] == "no"


def many_points(count):
    return ser.CellSer(CELL, SETTINGS, 2, FLOOR_FC, tuple(
        ser.Point("dexp", 5.0 + n, 1, 1.234e-4, 2.345e-4, 3.579e-4, 4.567e-4, 1) for n in range(count)))


@pytest.mark.parametrize("short, written", [(0, False), (1, True)])
def test_csv_size_limit(tmp_path, short, written):
    found = many_points(900)
    size = len(ser.cell_csv(shared("R"), found).encode())
    assert size < ser.SIZE_LIMIT
    run = "R" + "x" * (ser.SIZE_LIMIT - short - size)
    assert len(ser.cell_csv(shared(run), found).encode()) == ser.SIZE_LIMIT - short
    path = tmp_path / "big.ser.csv"
    if written:
        assert ser.write_cell(path, shared(run), found) == 51199
        assert path.stat().st_size == 51199
    else:
        with pytest.raises(AmquellError, match=rf"{CELL}: SER CSV would be 51200 bytes, over the 50 KB limit"):
            ser.write_cell(path, shared(run), found)
        assert not path.exists()


def test_csv_refuses_a_space_in_a_shared_field(tmp_path):
    with pytest.raises(AmquellError, match="shared field run"):
        ser.write_cell(tmp_path / "spaced.ser.csv", shared("a run"), case_ser())


@pytest.mark.parametrize("spoil, message", [
    (lambda text: text.replace("0.0009731", "lots", 1), r"line 4, total: 'lots' is not a number"),
    (lambda text: text.replace(",0\n", ",0.5\n", 1), r"line 4, bounded_nodes: '0.5' is not a whole number"),
    (lambda text: text.replace("0.0004843", "-0.0004843", 1), r"line 4, nmos_drain: '-0.0004843'"),
    (lambda text: text.replace("0.0004843", "nan", 1), r"line 4, nmos_drain: 'nan'"),
    (lambda text: text.replace(",0.0009731,0\n", ",0.0009731\n", 1), r"line 4: 8 columns expected, not 7"),
    (lambda text: text.replace(",bounded_nodes", ""), r"columns are not .* \(missing: bounded_nodes\)"),
    (lambda text: text.replace(" qs_pmos_drain_fc=1.2", ""), r"shared fields missing: qs_pmos_drain_fc"),
    (lambda text: text.replace(" run=RUN", ""), r"shared fields missing: run"),
    (lambda text: text.replace("relative_flux=1", "relative_flux=high"), r"relative_flux: 'high' is not a number"),
    (lambda text: text.replace("example=yes", "example=maybe"), r"example is 'maybe'"),
    (lambda text: text.replace(", example Qs and flux values", ""), r"second line is not the unit line"),
    (lambda text: text.replace("example=yes", "example=no"), r"second line is not the unit line"),
    (lambda text: text.split("\n", 1)[1], r"garbled shared field 'relative'"),
    (lambda text: "\n".join(text.splitlines()[:3]) + "\n", r"no points"),
    (lambda text: "", r"first line is not the shared-field comment"),
])
def test_csv_refuses_a_garbled_file(tmp_path, spoil, message):
    path = tmp_path / f"{CELL}.ser.csv"
    ser.write_cell(path, shared(), case_ser())
    path.write_text(spoil(path.read_text()))
    with pytest.raises(AmquellError, match=rf"{re.escape(str(path))}.*{message}"):
        ser.read_cell(path)


def test_csv_read_refuses_a_missing_file(tmp_path):
    with pytest.raises(AmquellError, match="missing.ser.csv does not exist"):
        ser.read_cell(tmp_path / "missing.ser.csv")


def two_cell_files(tmp_path, second_settings=SETTINGS):
    first = tmp_path / f"{CELL}.ser.csv"
    ser.write_cell(first, shared(), case_ser())
    other = "NAND2xp33_ASAP7_75t_R"
    rows = [{"state": "A=1 B=0", "node": "Y", "strike": "nmos_drain", "device": "NM0", "output": "Y", "pulse": "dexp",
             "status": "searched", "area_um2": 0.005, "charges": {"q_t5_f1": 0.8, "q_t10_f1": "no_flip"}}]
    second = tmp_path / f"{other}.ser.csv"
    ser.write_cell(second, csvout.shared_fields(other, "R", config.Corner("ss", "7nm_SS.pm", 0.63, 100.0), "RUN"),
                   ser.cell_ser(other, rows, 4, second_settings, FLOOR_FC))
    return first, second


def test_merge_of_two_cells(tmp_path):
    first, second = two_cell_files(tmp_path)
    lines = ser.merge([first, second]).splitlines()
    assert lines[0] == "# relative (um2 x relative flux), example Qs and flux values"
    assert lines[1] == ("cell,flavour,corner,vdd,temp,extrapolated,run,qs_nmos_drain_fc,qs_pmos_drain_fc,relative_flux,"
                        "example,pulse,tau_ps,fanout,nmos_drain,pmos_drain,total,bound,bounded_nodes")
    assert len(lines) == 2 + 60 + 2
    assert lines[2] == f"{CELL},R,tt,0.7,25,no,RUN,1,1.2,1,yes,dexp,5,1,0.0004843,0.0004888,0.0009731,0.0009731,0"
    # 0.005 / 4 * exp(-0.8) = 5.617e-4, and the unflipped point at the floor, 0.005 / 4 * exp(-0.01) = 1.238e-3
    assert lines[-2] == "NAND2xp33_ASAP7_75t_R,R,ss,0.63,100,no,RUN,1,1.2,1,yes,dexp,5,1,0.0005617,0,0.0005617,0.0005617,0"
    assert lines[-1] == "NAND2xp33_ASAP7_75t_R,R,ss,0.63,100,no,RUN,1,1.2,1,yes,dexp,10,1,0,0,0,0.001238,1"


def test_merge_refuses_other_settings(tmp_path):
    first, second = two_cell_files(tmp_path, config.SerSettings(True, {"nmos_drain": 1.2, "pmos_drain": 1.0}, 1.0))
    with pytest.raises(AmquellError, match=r"qs_nmos_drain_fc, qs_pmos_drain_fc differ between .*NAND2xp33"):
        ser.merge([first, second])


def test_merge_refuses_a_garbled_file_and_nothing(tmp_path):
    first, second = two_cell_files(tmp_path)
    second.write_text(second.read_text().replace("bound,", "bounds,"))
    with pytest.raises(AmquellError, match=rf"{second.name}: columns are not"):
        ser.merge([first, second])
    with pytest.raises(AmquellError, match="no SER CSV files"):
        ser.merge([])


# Liberty

def case_result(figure=None):
    """The case's own cell result, with the relative SER of its rows unless another figure is given."""
    result = json.loads((CASE / "expected" / f"{CELL}.json").read_text())
    result["ser"] = figure or ser.liberty_figure(case_ser())
    return result


def case_notes():
    text = (CASE / "expected" / f"{CELL}.lib").read_text()
    return re.search(r'comment : "(.*)";', text).group(1).split("; ")


def write(path, result):
    liberty.write_cell(path, result, HEADER, case_notes())
    return path


def test_cell_without_ser_is_written_as_before(tmp_path):
    result = case_result()
    del result["ser"]
    expected = (CASE / "expected" / f"{CELL}.lib").read_text().splitlines()
    written = write(tmp_path / "plain.lib", result).read_text().splitlines()
    assert written == [line for line in expected if "relative_ser" not in line] and len(written) < len(expected)


def test_liberty_attribute_and_header(tmp_path):
    text = write(tmp_path / f"{CELL}.lib", case_result()).read_text()
    assert ("  critical_charge_unit : \"1fC\";\n"
            "  define (relative_ser_unit, library, string);\n"
            "  define (relative_ser_basis, library, string);\n"
            "  define (relative_ser_dexp, cell, float);\n"
            "  define (relative_ser_physerd, cell, float);\n"
            "  relative_ser_unit : \"relative (um2 x relative flux)\";\n"
            "  relative_ser_basis : \"fanout 1 at dexp 5 ps, physerd 5 ps; Qs nmos_drain 1 fC, pmos_drain 1.2 fC; "
            "relative flux 1; example values\";\n") in text
    assert (f"  cell ({CELL}) {{\n"
            "    area : 0.04374;\n"
            "    relative_ser_dexp : 0.0009731;\n"
            "    relative_ser_physerd : 0.0003675;\n"
            "    pg_pin (VDD) {\n") in text
    assert text == (CASE / "expected" / f"{CELL}.lib").read_text()


def test_liberty_attribute_read_back(tmp_path):
    path = write(tmp_path / f"{CELL}.lib", case_result())
    library = liberty.read_library(path)
    cell = library.cell(CELL)
    assert float(cell.attributes["relative_ser_dexp"]) == pytest.approx(9.731e-4, rel=1e-12)
    assert float(cell.attributes["relative_ser_physerd"]) == pytest.approx(3.675e-4, rel=1e-12)
    assert library.settings["relative_ser_unit"] == "relative (um2 x relative flux)"
    assert library.settings["relative_ser_basis"].endswith("example values")
    parsed = parse_liberty(path.read_text()).get_groups("cell")[0]
    assert float(parsed["relative_ser_dexp"]) == pytest.approx(9.731e-4, rel=1e-12)


def test_liberty_without_example_values(tmp_path):
    figure = ser.liberty_figure(case_ser(config.SerSettings(False, SETTINGS.qs_fc, 1.0)))
    text = write(tmp_path / f"{CELL}.lib", case_result(figure)).read_text()
    assert "relative flux 1\";" in text and "example" not in text


def test_liberty_bound_is_a_comment(tmp_path):
    def spoil(rows):
        row_of(rows, "nmos_drain")["charges"]["q_t5_f1"] = "no_flip"

    text = write(tmp_path / f"{CELL}.lib", case_result(ser.liberty_figure(case_ser(change=spoil)))).read_text()
    assert "    relative_ser_dexp : 0.0004888;\n" in text
    # 0.0004888 + 0.001377 * exp(-0.01) = 0.001852
    assert "    /* relative_ser_dexp bound 0.001852, with 1 node at the search floor */\n" in text


@pytest.mark.parametrize("spoil, message", [
    (lambda figure: figure["figures"].update({"d-exp": figure["figures"]["dexp"]}), "'d-exp' cannot name"),
    (lambda figure: figure["figures"]["dexp"].update(total=float("inf")), "total of dexp is inf"),
    (lambda figure: figure["figures"]["dexp"].update(total="high"), "total of dexp is 'high'"),
    (lambda figure: figure["figures"]["dexp"].update(bounded_nodes=-1), "bounded_nodes of dexp is -1"),
    (lambda figure: figure["figures"]["dexp"].pop("bounded_nodes"), "bounded_nodes of dexp is None"),
    (lambda figure: figure.pop("unit"), "holds no unit"),
    (lambda figure: figure.update(figures={}), "holds no figures"),
])
def test_liberty_refuses_a_garbled_figure(tmp_path, spoil, message):
    figure = ser.liberty_figure(case_ser())
    spoil(figure)
    with pytest.raises(AmquellError, match=rf"{CELL}: .*{message}"):
        write(tmp_path / f"{CELL}.lib", case_result(figure))
    assert not (tmp_path / f"{CELL}.lib").exists()


def merged_pair(tmp_path, second_figure=None):
    (tmp_path / "one").mkdir()
    (tmp_path / "two").mkdir()
    first = write(tmp_path / "one" / f"{CELL}.lib", case_result())
    other = case_result(second_figure)
    other["cell"] = "INVx2_ASAP7_75t_R"
    if second_figure is None:
        del other["ser"]
    second = write(tmp_path / "two" / "INVx2_ASAP7_75t_R.lib", other)
    return first, second


@pytest.mark.parametrize("order", [0, 1])
def test_merge_keeps_the_defines(tmp_path, order):
    pair = merged_pair(tmp_path)
    sources = list(pair) if order == 0 else list(reversed(pair))
    merged = liberty.merge("amquell_asap7sc7p5t_R_tt", sources)
    path = tmp_path / "merged.lib"
    path.write_text(merged)
    for line in ("define (relative_ser_dexp, cell, float);", "define (relative_ser_unit, library, string);",
                 "relative_ser_unit : \"relative (um2 x relative flux)\";"):
        assert merged.count(line) == 1, line
    assert merged.index("define (relative_ser_physerd") < merged.index("relative_ser_unit :")
    library = liberty.read_library(path)
    assert float(library.cell(CELL).attributes["relative_ser_dexp"]) == pytest.approx(9.731e-4)
    assert "relative_ser_dexp" not in library.cell("INVx2_ASAP7_75t_R").attributes


def test_merge_refuses_other_ser_terms(tmp_path):
    other = ser.liberty_figure(case_ser(config.SerSettings(True, {"nmos_drain": 1.2, "pmos_drain": 1.0}, 1.0)))
    first, second = merged_pair(tmp_path, other)
    with pytest.raises(AmquellError, match=r"relative_ser_basis differs between .*one.* and .*two"):
        liberty.merge("amquell_asap7sc7p5t_R_tt", [first, second])


@pytest.mark.tools
def test_tools_read_the_attribute_silently(tmp_path):
    # a tiny second figure, which prints in exponent form
    figure = ser.liberty_figure(case_ser())
    figure["figures"]["physerd"].update(total=1.234e-7, bound=5.0e-4, bounded_nodes=2)
    first, second = merged_pair(tmp_path, figure)
    merged = tmp_path / "merged" / "amquell_asap7sc7p5t_R_tt.lib"
    merged.parent.mkdir()
    merged.write_text(liberty.merge("amquell_asap7sc7p5t_R_tt", [first, second]))
    assert "relative_ser_physerd : 1.234e-07;" in second.read_text()
    for path in (first, second, merged):
        code, text = run_sta(path, tmp_path)
        assert code == 0 and text.strip() == "amquell-read-ok", text
        code, text = run_yosys_read(path, tmp_path)
        assert code == 0 and not text.strip(), text
