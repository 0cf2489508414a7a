import json
import re
import shutil
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import pytest

from amquell import AmquellError, kit, liberty, netlist, paths, spice, verilog
from amquell.table import Table2D

CASES = Path(__file__).resolve().parent / "cases" / "paths"
LIBRARY = CASES / "inv_nand.lib"
DESIGN = CASES / "inv_nand.v"
SAMPLE = CASES / "sample_r_tt.lib"
DESIGNS = CASES.parent / "designs"
SETTINGS = SimpleNamespace(input_transition_ps=20.0, output_load_ff=2.88)

needs_sta = pytest.mark.tools


@pytest.fixture(scope="module")
def library():
    return liberty.read_library(LIBRARY)


@pytest.fixture(scope="module")
def design():
    return verilog.read(DESIGN, "inv_nand")


@pytest.fixture(scope="module")
def report(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sta")
    return paths.run_sta(LIBRARY.resolve(), DESIGN.resolve(), "inv_nand", SETTINGS, 1, folder, count=1)


@pytest.fixture(scope="module")
def path(report, library, design):
    found = paths.parse_report(report, "sta.txt", library)
    assert len(found) == 1
    paths.check_connected(found[0], design)
    return found[0]


# the STA report

@needs_sta
def test_report_gives_stages_in_order(path):
    assert (path.start, path.end, path.edge, path.transition) == ("a", "y", "fall", 20.0)
    assert [(s.instance, s.input, s.output, s.input_edge, s.output_edge) for s in path.stages] == [
        ("u1", "A", "Y", "fall", "rise"), ("u2", "A", "Y", "rise", "fall")]
    assert path.stages[0].load == pytest.approx(0.43)
    assert path.stages[1].load == pytest.approx(2.88)
    assert path.arrival == pytest.approx(sum(s.delay for s in path.stages), abs=2e-4)


@needs_sta
def test_interpolation_agrees_with_sta(path, library):
    """STA's delay of each stage from the made-up tables, the inverter's load of 0.43 fF below the first 0.5."""
    for stage in path.stages:
        _, value = paths.chosen_group(library.cell(stage.cell), stage)
        assert value == pytest.approx(stage.delay, abs=1e-3)


def _cut(report, start, count):
    lines = report.splitlines()
    first = next(k for k, line in enumerate(lines) if start in line)
    return "\n".join(lines[:first] + lines[first + count:])


@needs_sta
@pytest.mark.parametrize("change, message", [
    (lambda text: _cut(text, "u1/A (INV", 2), "arrives at|should be an input"),
    (lambda text: text.replace("12.7391   10.8671   10.8671 ^ u1/Y", "12.7391   10.8671   1O.8671 ^ u1/Y"),
     "garbled"),
    (lambda text: text.replace("u2/Y (NAND2", "u2/Y NAND2"), "garbled"),
    (lambda text: _cut(text, "data arrival time", 1), "garbled line .*clock reconvergence"),
    (lambda text: _cut(text, "Startpoint", 1), "no path"),
    (lambda text: "amquell-sta-end\n", "no path"),
    (lambda text: text.replace("amquell-sta-end", ""), "did not run to its end"),
    (lambda text: _cut(text, "Fanout", 1), "no table head"),
    (lambda text: text.replace("Endpoint: y (output", "Endpoint: z (output"), "the head names a and z"),
])
def test_bad_report_fails(report, library, change, message):
    with pytest.raises(AmquellError, match=message):
        paths.parse_report(change(report), "sta.txt", library)


@needs_sta
def test_path_from_an_input_straight_to_an_output_has_no_stage(library, tmp_path):
    text = DESIGN.read_text().replace("module inv_nand (a, b, y);\n", "module inv_nand (a, b, y, z);\n  output z;\n")
    netlist_path = _written(tmp_path, text.replace("endmodule", "  assign z = a;\nendmodule"))
    report = paths.run_sta(LIBRARY.resolve(), netlist_path.resolve(), "inv_nand", SETTINGS, 2, tmp_path / "sta")
    found = paths.parse_report(report, "sta.txt", library)
    assert sorted((path.end, len(path.stages)) for path in found) == [("y", 1)] * 2 + [("y", 2)] * 2 + [("z", 0)] * 2
    for path in found:
        paths.check_connected(path, verilog.read(netlist_path, "inv_nand"))


@needs_sta
def test_stage_missing_from_the_netlist_walk_fails(path, design):
    with pytest.raises(AmquellError, match="a stage is missing"):
        paths.check_connected(replace(path, stages=path.stages[1:]), design)


@needs_sta
def test_report_of_a_foreign_cell_fails(report, library):
    with pytest.raises(AmquellError, match="no cell NOKIT_NAND"):
        paths.parse_report(report.replace("(NAND2xp33_ASAP7_75t_R)", "(NOKIT_NAND)"), "sta.txt", library)


def test_sta_missing_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(AmquellError, match="sta"):
        paths.run_sta(LIBRARY, DESIGN, "inv_nand", SETTINGS, 1, tmp_path / "sta")


@needs_sta
@pytest.mark.parametrize("count, found", [
    (paths.PATHS_PER_ENDPOINT, [("a", "fall"), ("a", "rise"), ("b", "rise"), ("b", "fall")]),
    (2, [("a", "fall"), ("a", "rise")])])
def test_sta_reports_each_edge_of_each_input_up_to_the_count(library, tmp_path, count, found):
    text = paths.run_sta(LIBRARY.resolve(), DESIGN.resolve(), "inv_nand", SETTINGS, 1, tmp_path, count)
    reported = paths.parse_report(text, "sta.txt", library)
    assert [(path.start, path.edge) for path in reported] == found
    assert [path.arrival for path in reported] == sorted((path.arrival for path in reported), reverse=True)


@needs_sta
def test_sta_reads_a_netlist_with_signed_ports(tmp_path):
    """OpenSTA stops on "input signed"; it is given a copy without the word, and the netlist itself is kept."""
    netlist_path = CASES / "multiplier4_signed_sample_r_tt.v"
    before = netlist_path.read_text()
    text = paths.run_sta(SAMPLE.resolve(), netlist_path.resolve(), "multiplier4_signed", SETTINGS, 8, tmp_path, 1)
    found = paths.parse_report(text, "sta.txt", liberty.read_library(SAMPLE))
    design = verilog.read(netlist_path, "multiplier4_signed")
    assert sorted(path.end for path in found) == sorted(design.outputs)
    for path in found:
        paths.check_connected(path, design)
    assert netlist_path.read_text() == before
    assert not re.search(r"\bsigned\b", (tmp_path / f"unsigned_{netlist_path.name}").read_text())


def test_sta_on_a_missing_netlist_fails(tmp_path):
    with pytest.raises(AmquellError, match="mapped netlist .*none.v does not exist"):
        paths.run_sta(LIBRARY, tmp_path / "none.v", "inv_nand", SETTINGS, 1, tmp_path / "sta")


@needs_sta
def test_sta_error_fails(tmp_path):
    with pytest.raises(AmquellError, match="OpenSTA"):
        paths.run_sta(LIBRARY.resolve(), DESIGN.resolve(), "nokit_top", SETTINGS, 1, tmp_path)


# picking the long and the three-stage path

def _path(count, arrival, end=None, start="a"):
    stage = paths.Stage("u", "INVx1_ASAP7_75t_R", "A", "Y", "rise", "fall", 20.0, 1.0, 1.0, 1.0)
    return paths.TimedPath(start, end or f"y{count}", "rise", 20.0, (stage,) * count, arrival)


def _examine(false=()):
    """Stands in for sides_of: a path whose arrival, or end and arrival, is listed is not sensitized at its second
    stage, by pin B."""
    def examine(path):
        if path.arrival in false or (path.end, path.arrival) in false:
            raise paths.NotSensitized("not sensitized", 2, {"B": 1}, "side input B from stage 1 sets Y early")
        return [], []
    return examine


def _pick(found, false=(), count=paths.PATHS_PER_ENDPOINT):
    return paths.pick(found, count, _examine(false), "here")


def test_pick_five_stages_is_enough():
    long, three = _pick([_path(3, 30.0), _path(5, 50.0)])
    assert len(long.path.stages) == 5 and len(three.path.stages) == 3
    assert long.unmet is None and long.false == [] and three.false == []


@pytest.mark.parametrize("order", [1, -1])
def test_pick_takes_the_longest_in_both_orders(order):
    found = [_path(5, 50.0), _path(6, 60.0), _path(3, 31.0), _path(3, 30.0)][::order]
    long, three = _pick(found)
    assert long.path.arrival == 60.0 and three.path.arrival == 31.0


def test_pick_four_stages_fails():
    long, _ = _pick([_path(4, 50.0), _path(3, 30.0)])
    assert long.unmet == ("the longest path that makes one edge at every stage, a (rise) to y4, 4 stages, has "
                          "fewer than 5 stages")


def test_pick_a_shorter_path_of_four_stages_above_a_longer_one_fails():
    """The long path is the longest that makes an edge at every stage, never the longest of five stages or more."""
    long, _ = _pick([_path(6, 40.0), _path(4, 50.0), _path(7, 60.0)], false=(60.0,))
    assert "a (rise) to y4, 4 stages, has fewer than 5 stages" in long.unmet
    assert [path.arrival for path, _ in long.false] == [60.0]


@pytest.mark.parametrize("order", [1, -1])
def test_pick_without_three_stages_gives_the_long_path_alone(order):
    long, three = _pick([_path(6, 50.0), _path(2, 30.0), _path(4, 40.0)][::order])
    assert long.path.arrival == 50.0 and three.path is None and three.false == []


@pytest.mark.parametrize("order", [1, -1])
def test_pick_passes_over_false_paths_in_both_orders(order):
    found = [_path(7, 70.0), _path(6, 65.0), _path(5, 60.0), _path(6, 55.0), _path(5, 50.0)][::order]
    long, _ = _pick(found, false=(70.0, 65.0, 50.0))
    assert long.path.arrival == 60.0 and long.unmet is None
    # the false ones above it, longest first, and none below it
    assert [path.arrival for path, _ in long.false] == [70.0, 65.0]
    assert {reason.stage for _, reason in long.false} == {2}


@pytest.mark.parametrize("order", [1, -1])
def test_pick_three_stage_path_takes_the_same_rule(order):
    found = [_path(6, 60.0), _path(3, 31.0), _path(3, 30.0), _path(3, 29.0)][::order]
    _, three = _pick(found, false=(31.0, 30.0))
    assert three.path.arrival == 29.0 and [path.arrival for path, _ in three.false] == [31.0, 30.0]
    _, three = _pick(found, false=(31.0, 30.0, 29.0))
    assert three.path is None and len(three.false) == 3


def test_pick_with_no_path_that_makes_an_edge_at_every_stage_fails():
    long, _ = _pick([_path(6, 60.0), _path(5, 50.0)], false=(60.0, 50.0))
    assert long.path is None and long.unmet == "none of the 2 paths that STA reported makes one edge at every stage"
    assert len(long.false) == 2


def test_pick_with_no_sensitized_path_names_an_endpoint_at_the_count():
    found = [_path(6, 60.0, "y"), _path(5, 50.0, "y"), _path(5, 40.0, "z")]
    long, _ = _pick(found, false=(60.0, 50.0, 40.0), count=2)
    assert long.unmet.endswith(", and y reached the count of 2 paths, so such a path can be left unreported")


@pytest.mark.parametrize("least, unmet", [(50.0, False), (50.001, True)])
def test_pick_fails_where_an_endpoint_has_its_whole_count_above_the_long_path(least, unmet):
    """z has its two paths reported, so a third to z, unreported, is no longer than the least of them."""
    found = [_path(6, 60.0, "y"), _path(5, 50.0, "y"), _path(6, 70.0, "z"), _path(6, least, "z"),
             _path(5, 80.0, "w")]
    long, _ = _pick(found, false=(80.0, 70.0, 60.0, ("z", least)), count=2)
    assert long.path.arrival == 50.0
    if unmet:
        assert long.unmet == ("the 2 paths reported to z all take longer than a (rise) to y, 5 stages (50.000 ps), so "
                              "a longer path that makes one edge at every stage can be left unreported")
    else:
        assert long.unmet is None


def test_pick_refuses_more_paths_to_an_endpoint_than_asked_for():
    with pytest.raises(AmquellError, match="here: STA reported more than the 2 paths asked for to y"):
        _pick([_path(6, 60.0, "y"), _path(5, 50.0, "y"), _path(5, 40.0, "y")], count=2)


def test_pick_stops_at_an_error_that_is_not_a_false_stage():
    def examine(path):
        raise AmquellError("no timing group gives STA's delay")
    with pytest.raises(AmquellError, match="no timing group"):
        paths.pick([_path(6, 60.0)], 2, examine, "here")


# the side state

def _plane(offset):
    return Table2D([5, 20, 80], [0.5, 1.5, 4.5],
                   [[offset + 0.2 * s + 5 * c + 0.01 * s * c for c in (0.5, 1.5, 4.5)] for s in (5, 20, 80)])


def _xor(order):
    groups = [liberty.Timing("Y", "A", "positive_unate", "!B", {"cell_rise": _plane(10.0), "cell_fall": _plane(11.0)}),
              liberty.Timing("Y", "A", "negative_unate", "B", {"cell_rise": _plane(14.0), "cell_fall": _plane(15.0)}),
              liberty.Timing("Y", "A", "non_unate", "!B", {"cell_rise": _plane(3.0), "cell_fall": _plane(3.0)})]
    # the third group is unreal; it stands in to show that a group whose delay STA did not report is never taken
    return liberty.LibraryCell("XOR2xp5_ASAP7_75t_R", 0.1, {"A": 0.5, "B": 0.5}, ["Y"], {"Y": "(A * !B) + (!A * B)"},
                               groups[::order])


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("input_edge, output_edge, offset, side", [
    ("rise", "rise", 10.0, {"B": 0}), ("fall", "rise", 14.0, {"B": 1}),
    ("fall", "fall", 11.0, {"B": 0}), ("rise", "fall", 15.0, {"B": 1})])
def test_side_follows_the_group_sta_reported(order, input_edge, output_edge, offset, side):
    cell = _xor(order)
    delay = _plane(offset).lookup_timer(33.0, 2.2)
    stage = paths.Stage("u", cell.name, "A", "Y", input_edge, output_edge, 33.0, 2.2, round(delay, 4), 0.0)
    group, value = paths.chosen_group(cell, stage)
    assert paths.side_levels(cell, group) == side
    assert value == pytest.approx(delay)


@pytest.mark.parametrize("order", [1, -1])
def test_unequal_groups_pick_the_reported_one_of_a_non_unate_pair(order):
    """Both groups of a non-unate arc match the edge; only the reported delay tells them apart."""
    cell = liberty.LibraryCell("XOR2xp5_ASAP7_75t_R", 0.1, {"A": 0.5, "B": 0.5}, ["Y"],
                               {"Y": "(A * !B) + (!A * B)"},
                               [liberty.Timing("Y", "A", "non_unate", "!B", {"cell_rise": _plane(10.0)}),
                                liberty.Timing("Y", "A", "non_unate", "B", {"cell_rise": _plane(12.0)})][::order])
    for offset, side in ((10.0, {"B": 0}), (12.0, {"B": 1})):
        delay = round(_plane(offset).lookup_timer(90.0, 0.3), 4)
        stage = paths.Stage("u", cell.name, "A", "Y", "rise", "rise", 90.0, 0.3, delay, 0.0)
        assert paths.side_levels(cell, paths.chosen_group(cell, stage)[0]) == side


def _inverter(offset):
    return liberty.LibraryCell("INVx1_ASAP7_75t_R", 0.04374, {"A": 0.6}, ["Y"], {"Y": "!A"},
                               [liberty.Timing("Y", "A", "negative_unate", "", {"cell_fall": _plane(offset)})])


@pytest.mark.parametrize("shift, matched", [(0.0099, True), (-0.0099, True), (0.0101, False), (-0.0101, False)])
def test_group_matches_within_a_hundredth_of_a_ps_on_either_side(shift, matched):
    """A delay of about 218 ps, where a share of the delay would widen the match tenfold."""
    cell = _inverter(200.0)
    delay = _plane(200.0).lookup_timer(33.0, 2.2)
    stage = paths.Stage("u", cell.name, "A", "Y", "rise", "fall", 33.0, 2.2, delay + shift, 0.0)
    if matched:
        assert paths.chosen_group(cell, stage)[1] == pytest.approx(delay)
    else:
        with pytest.raises(AmquellError, match="no timing group gives STA's delay"):
            paths.chosen_group(cell, stage)


def test_a_delay_no_group_gives_fails():
    cell = _xor(1)
    stage = paths.Stage("u", cell.name, "A", "Y", "rise", "rise", 33.0, 2.2, 999.0, 0.0)
    with pytest.raises(AmquellError, match="no timing group gives STA's delay of 999"):
        paths.chosen_group(cell, stage)


def test_side_of_a_group_without_when_comes_from_the_function(library):
    nand = library.cell("NAND2xp33_ASAP7_75t_R")
    assert paths.side_levels(nand, nand.arcs("A", "Y")[0]) == {"B": 1}
    assert paths.side_levels(nand, nand.arcs("B", "Y")[0]) == {"A": 1}
    assert paths.load_levels(nand, "B") == {"A": 1}


def test_side_without_when_that_three_levels_sensitize_fails():
    cell = liberty.LibraryCell("AOI21xp5_ASAP7_75t_R", 0.1, {"A1": 0.5, "A2": 0.5, "B": 0.5}, ["Y"],
                               {"Y": "!((A1 * A2) + B)"},
                               [liberty.Timing("Y", "A1", "negative_unate", "", {})])
    assert paths.side_levels(cell, cell.timings[0]) == {"A2": 1, "B": 0}
    with pytest.raises(AmquellError, match="has no when, and 3 side levels"):
        paths.side_levels(cell, replace(cell.timings[0], related="B"))


# the gate

@pytest.mark.parametrize("sta, spice_delay", [(110.0, 100.0), (90.0, 100.0)])
def test_exactly_ten_percent_passes(sta, spice_delay):
    found, passed = paths.judge(sta, spice_delay)
    assert passed and abs(found) == pytest.approx(0.10)


@pytest.mark.parametrize("sta, spice_delay", [(110.001, 100.0), (89.999, 100.0)])
def test_just_past_ten_percent_fails(sta, spice_delay):
    found, passed = paths.judge(sta, spice_delay)
    assert not passed and found == pytest.approx((sta - spice_delay) / spice_delay)


def _corner(long, **rest):
    return {"library": "lib", "corner": "tt", "long": long, "long_unmet": None, "long_false": [], **rest}


FALSE_RECORD = {"start": "a", "end": "y", "edge": "rise", "stage_count": 6, "sta_delay": 14.0, "stage": 2,
                "instance": "u2", "cell": "NAND2xp33_ASAP7_75t_R", "input": "A", "input_edge": "fall", "output": "Y",
                "output_edge": "rise", "side_inputs": {"B": 0},
                "why": "side input B from the input sets Y at 1 ahead of A"}


def test_gate_names_the_path_its_stages_and_both_figures():
    stage = {"instance": "u1", "cell": "INVx1_ASAP7_75t_R", "input": "A", "output": "Y", "input_edge": "rise",
             "output_edge": "fall", "slew": 20.0, "load": 1.0, "delay": 11.0, "spice_delay": 10.0, "error": 0.1,
             "side": {}, "from_path": {}}
    result = {"start": "a", "end": "y", "edge": "rise", "sta_delay": 12.0, "spice_delay": 10.0, "error": 0.2,
              "passed": False, "stages": [stage]}
    with pytest.raises(AmquellError) as raised:
        paths.gate([_corner(result, long_false=[FALSE_RECORD])])
    said = str(raised.value)
    assert "a (rise) to y" in said and "STA 12.000 ps, ngspice 10.000 ps" in said and "u1" in said
    assert "past the 10% bound" in said and "1 longer paths are false, as listed in the summary" in said


def test_gate_passes_a_path_within_bound():
    paths.gate([_corner({"passed": True}, long_false=[FALSE_RECORD])])


def test_gate_fails_a_corner_without_a_long_path_by_name():
    with pytest.raises(AmquellError, match=r"timed path gate failed:\nlib at tt: no long path, none of the 3 paths"):
        paths.gate([_corner({"passed": True}, corner="ff"),
                    _corner(None, long_unmet="none of the 3 paths that STA reported makes one edge at every stage")])


def test_false_path_line_names_the_path_its_delay_stage_and_side_input():
    assert paths.false_text(FALSE_RECORD) == (
        "   14.000 ps  a (rise) to y, 6 stages: stage 2 u2 (NAND2xp33_ASAP7_75t_R) A fall to Y rise, side input B "
        "from the input sets Y at 1 ahead of A")


def test_non_positive_spice_delay_fails():
    with pytest.raises(AmquellError, match="not positive"):
        paths.judge(10.0, 0.0)


# the path deck against a deck written without it

@pytest.mark.ngspice
@needs_sta
def test_generated_deck_matches_hand_deck(cfg, cells, library, design, path, tmp_path):
    corner = cfg.corner("tt")
    kit_cells = {name: cells(name) for name in library.cells}
    sides = [paths.side_levels(library.cell(s.cell), paths.chosen_group(library.cell(s.cell), s)[0])
             for s in path.stages]
    assert sides == [{}, {"B": 1}]
    times = paths.simulate(path, design, library, kit_cells, corner, cfg, sides, SETTINGS.output_load_ff,
                           tmp_path / "generated", "inv_nand")

    folder = tmp_path / "hand"
    spice.prepare(folder, kit.osdi_path(cfg), kit_cells["INVx1_ASAP7_75t_R"].text
                  + kit_cells["NAND2xp33_ASAP7_75t_R"].text)
    deck = spice.DeckTemplate((CASES / "inv_nand_hand.sp").read_text()).substitute(
        models=kit.model_path(cfg, corner))
    found = dict(re.findall(r"^(hand_\w+)\s*=\s*(\S+)", spice.run(folder, deck, "hand.sp"), re.M))
    hand = {name: float(value) * 1e12 for name, value in found.items()}

    assert times[-1] - times[0] == pytest.approx(hand["hand_path"], rel=0.005)
    assert times[1] - times[0] == pytest.approx(hand["hand_first"], rel=0.005)


TWO_STAGES = paths.TimedPath("a", "y", "fall", 20.0, (
    paths.Stage("u1", "INVx1_ASAP7_75t_R", "A", "Y", "fall", "rise", 20.0, 0.9, 10.0, 10.0),
    paths.Stage("u2", "NAND2xp33_ASAP7_75t_R", "A", "Y", "rise", "fall", 12.0, 2.88, 20.0, 30.0)), 30.0)


def _written(folder, text):
    (folder / "design.v").write_text(text)
    return folder / "design.v"


def _ports_of(library):
    """Kit cells that carry only their port order, VSS and VDD first as in the kit netlist."""
    return {name: SimpleNamespace(cell=name, ports=["VSS", "VDD", *library.cell(name).inputs,
                                                    *library.cell(name).outputs]) for name in library.cells}


def test_deck_loads_every_reader_and_holds_the_sides(cfg, library, tmp_path):
    """A netlist where the inverter also drives a second NAND2 on its B pin, which the path does not take."""
    text = DESIGN.read_text().replace("endmodule", "  NAND2xp33_ASAP7_75t_R u3 (\n    .A(b),\n    .B(n1),\n"
                                                   "    .Y(z)\n  );\nendmodule")
    text = text.replace("module inv_nand (a, b, y);\n", "module inv_nand (a, b, y, z);\n  output z;\n")
    design = verilog.read(_written(tmp_path, text), "inv_nand")
    built = paths.circuit(TWO_STAGES, design, library, _ports_of(library), [{}, {"B": 1}], 2.88)
    assert built.instances == ["xs1 vss vdd p0 p1 INVx1_ASAP7_75t_R", "xs2 vss vdd p1 vdd p2 NAND2xp33_ASAP7_75t_R"]
    lines = [line for text in built.loads for line in text.splitlines() if not line.startswith("*")]
    # u3 reads n1 on B with A held at the level of B's only timing group, and its output z is a port
    assert lines == ["xl_p1_0 vss vdd vdd p1 out_p1_0_y NAND2xp33_ASAP7_75t_R", "cl_p1_0_y out_p1_0_y 0 2.88f",
                     "cport_p2 p2 0 2.88f"]
    assert paths.net_load(design, library, "n1", 2.88) == pytest.approx(0.43 + 0.47)
    assert paths.net_load(design, library, "z", 2.88) == pytest.approx(2.88)


def test_side_input_on_the_path_moves_with_it(library, tmp_path):
    """u2/B on n1, which rises with u2/A, so B settles at the level of its group before A switches."""
    design = verilog.read(_written(tmp_path, DESIGN.read_text().replace(".B(b)", ".B(n1)")), "inv_nand")
    built = paths.circuit(TWO_STAGES, design, library, _ports_of(library), [{}, {"B": 1}], 2.88)
    assert built.instances == ["xs1 vss vdd p0 p1 INVx1_ASAP7_75t_R", "xs2 vss vdd p1 p1 p2 NAND2xp33_ASAP7_75t_R"]
    # u2/B is a pin of the stage itself, never a second load on its net
    assert built.loads == ["cport_p2 p2 0 2.88f"]


def test_side_input_from_the_path_is_marked(library, tmp_path):
    design = verilog.read(_written(tmp_path, DESIGN.read_text().replace(".B(b)", ".B(n1)")), "inv_nand")
    groups = [library.cell(stage.cell).arcs("A", "Y")[0] for stage in TWO_STAGES.stages]
    result = paths.compared(TWO_STAGES, design, [{}, {"B": 1}], [5.0, 15.0, 35.0], groups)
    assert [row["from_path"] for row in result["stages"]] == [{}, {"B": 1}]
    assert "side input B from the path (STA's group B=1)" in paths.table_text(result).splitlines()[2]
    assert paths.describe(result).endswith("error +0.00% (stage 2 side input B from the path)")


RISING = paths.TimedPath("a", "y", "rise", 20.0, (
    paths.Stage("u1", "INVx1_ASAP7_75t_R", "A", "Y", "rise", "fall", 20.0, 0.9, 10.0, 10.0),
    paths.Stage("u2", "NAND2xp33_ASAP7_75t_R", "A", "Y", "fall", "rise", 12.0, 2.88, 20.0, 30.0)), 30.0)


@pytest.mark.parametrize("path, net, level, message, why", [
    (TWO_STAGES, "a", 1, r"u2 \(NAND2xp33_ASAP7_75t_R\) A rise to Y fall: side input B from the path settles at 0 "
                         r"and STA's group holds B=1",
     "side input B from the input settles at 0, STA's group holds B=1"),
    (RISING, "a", 1, r"u2 \(NAND2xp33_ASAP7_75t_R\) A fall to Y rise: side input B from the path, before its own "
                     r"edge, sets Y at 1 ahead of A, so Y has no rise of its own at A's edge",
     "side input B from the input sets Y at 1 ahead of A")])
def test_side_input_from_the_path_that_leaves_no_edge_makes_the_path_false(library, tmp_path, path, net, level, message,
                                                                           why):
    """u2/B on the start net: falling, it holds Y high; rising, it pulls Y low before A falls and lets it rise."""
    design = verilog.read(_written(tmp_path, DESIGN.read_text().replace(".B(b)", f".B({net})")), "inv_nand")
    with pytest.raises(paths.NotSensitized, match=message) as raised:
        paths.circuit(path, design, library, _ports_of(library), [{}, {"B": level}], 2.88)
    assert (raised.value.stage, raised.value.pins, raised.value.why) == (2, {"B": 0}, why)


def test_group_whose_levels_leave_the_output_moving_early_is_a_fault_not_a_false_path(library, tmp_path):
    """B=0, a level that does not sensitize A, on a stage with no side input from the path."""
    with pytest.raises(AmquellError, match=r"u2 \(NAND2xp33_ASAP7_75t_R\) A fall to Y rise: at the side levels of "
                                           r"STA's group, Y is not at 0 before A switches") as raised:
        paths.circuit(RISING, verilog.read(DESIGN, "inv_nand"), library, _ports_of(library), [{}, {"B": 0}], 2.88)
    assert not isinstance(raised.value, paths.NotSensitized)


def test_two_side_inputs_from_the_path_are_named_together(library):
    """A three-input NAND whose B and C are on the start net, which rises ahead of A's fall: both hold Y high."""
    cell = liberty.LibraryCell("NAND3xp33_ASAP7_75t_R", 0.1, {"A": 0.5, "B": 0.5, "C": 0.5}, ["Y"],
                               {"Y": "!(A * B * C)"}, [])
    stage = paths.Stage("u2", cell.name, "A", "Y", "fall", "rise", 12.0, 2.88, 20.0, 30.0)
    path = paths.TimedPath("a", "y", "rise", 20.0, (RISING.stages[0], stage), 30.0)
    stand_in = SimpleNamespace(cell=lambda name: cell if name == cell.name else library.cell(name))
    with pytest.raises(paths.NotSensitized) as raised:
        paths.check_moving(path, stand_in, [{}, {"B": 1, "C": 1}], [{}, {"B": 0, "C": 0}])
    assert raised.value.why == "side inputs B from the input and C from the input set Y at 1 ahead of A"


def test_side_input_driven_by_a_later_stage_fails(library, tmp_path):
    design = verilog.read(_written(tmp_path, DESIGN.read_text().replace(".B(b)", ".B(y)")), "inv_nand")
    with pytest.raises(AmquellError, match="u2 .*side input B is driven by stage 2 of the path"):
        paths.circuit(TWO_STAGES, design, library, _ports_of(library), [{}, {"B": 1}], 2.88)


INV_INV_NAND = """module inv_inv_nand (a, y);
  input a;
  output y;
  wire n1;
  wire n2;
  INVx1_ASAP7_75t_R u1 (.A(a), .Y(n1));
  INVx1_ASAP7_75t_R u2 (.A(n1), .Y(n2));
  NAND2xp33_ASAP7_75t_R u3 (.A(n2), .B(a), .Y(y));
endmodule
"""


@pytest.mark.ngspice
def test_deck_with_a_side_input_from_the_path_times_every_stage(cfg, cells, library, tmp_path):
    """a rises through two inverters to u3/A, and u3/B, on a, rises before it: u3 falls once, at its A."""
    design = verilog.read(_written(tmp_path, INV_INV_NAND), "inv_inv_nand")
    path = paths.TimedPath("a", "y", "rise", 20.0, (
        paths.Stage("u1", "INVx1_ASAP7_75t_R", "A", "Y", "rise", "fall", 20.0, 0.62, 8.0, 8.0),
        paths.Stage("u2", "INVx1_ASAP7_75t_R", "A", "Y", "fall", "rise", 10.0, 0.62, 10.0, 18.0),
        paths.Stage("u3", "NAND2xp33_ASAP7_75t_R", "A", "Y", "rise", "fall", 12.0, 2.88, 20.0, 38.0)), 38.0)
    kit_cells = {name: cells(name) for name in library.cells}
    times = paths.simulate(path, design, library, kit_cells, cfg.corner("tt"), cfg, [{}, {}, {"B": 1}],
                           SETTINGS.output_load_ff, tmp_path / "deck", "inv_inv_nand")
    assert "xs3 vss vdd p2 p0 p3 NAND2xp33_ASAP7_75t_R" in (tmp_path / "deck" / "path.sp").read_text()
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_source_is_the_library_waveform(library):
    stage = paths.Stage("u1", "INVx1_ASAP7_75t_R", "A", "Y", "fall", "rise", 20.0, 0.9, 10.0, 10.0)
    points, length = paths.source(paths.TimedPath("a", "y", "fall", 50.0, (stage,), 10.0), library, 0.7)
    # 50 ps lies halfway between the rows of 20 and 80 ps, whose whole ramps are 25 and 100 ps
    assert length == pytest.approx(62.5)
    assert points == "0 0.7 5p 0.7 67.5p 0"


# Liberty functions

@pytest.mark.parametrize("text, levels, value", [
    ("!(A * B)", {"A": 1, "B": 1}, 0), ("!(A * B)", {"A": 0, "B": 1}, 1),
    ("!((A1 * A2) + (B1 * B2))", {"A1": 1, "A2": 1, "B1": 0, "B2": 0}, 0),
    ("(A * !B) + (!A * B)", {"A": 1, "B": 0}, 1), ("A ^ B", {"A": 1, "B": 1}, 0),
    ("A B + C'", {"A": 0, "B": 1, "C": 0}, 1), ("!A + B * C", {"A": 1, "B": 1, "C": 0}, 0),
])
def test_function_value(text, levels, value):
    assert liberty.function_value(text, levels) == value


@pytest.mark.parametrize("text, message", [("!(A * B", "not closed"), ("A * D", "no level for D"),
                                           ("A # B", "cannot read"), ("A B)", "left over")])
def test_function_refuses_garbled_text(text, message):
    with pytest.raises(AmquellError, match=message):
        liberty.function_value(text, {"A": 1, "B": 0, "C": 1})


# designs of the project's own on the CI sample's library at tt

def _sample_run(cfg, tmp_path, top):
    """A build holding the sample library and the design mapped on it, and the configuration that names it."""
    build = tmp_path / "build"
    (build / "lib" / "tt").mkdir(parents=True)
    shutil.copy(SAMPLE, build / "lib" / "tt" / SAMPLE.name)
    mapped = build / "mapping" / "tt" / SAMPLE.stem
    mapped.mkdir(parents=True)
    shutil.copy(CASES / f"{top}_sample_r_tt.v", mapped / f"{top}.v")
    config = replace(cfg, corners={"tt": cfg.corner("tt")},
                     paths=replace(cfg.paths, design=DESIGNS / f"{top}.v", top=top))
    return config, build


def _sample_paths(top, tmp_path):
    library = liberty.read_library(SAMPLE)
    design = verilog.read(CASES / f"{top}_sample_r_tt.v", top)
    text = paths.run_sta(SAMPLE.resolve(), (CASES / f"{top}_sample_r_tt.v").resolve(), top, SETTINGS,
                         len(design.outputs), tmp_path / "sta")
    found = paths.parse_report(text, "sta.txt", library)
    for path in found:
        paths.check_connected(path, design)
    return library, design, found


def _picked(library, design, found, count=paths.PATHS_PER_ENDPOINT):
    return paths.pick(found, count, lambda path: paths.sides_of(path, design, library), "here")


def _stand_in(slower):
    """ngspice stands in as STA's stage delays divided by a factor."""
    def simulated(path, *rest):
        times = [0.0]
        for stage in path.stages:
            times.append(times[-1] + stage.delay / slower)
        return times
    return simulated


@needs_sta
def test_comparator_long_path_is_its_longest_and_it_has_no_three_stage_path(tmp_path):
    library, design, found = _sample_paths("comparator8", tmp_path)
    long, three = _picked(library, design, found)
    assert len(found) == 300 and min(len(path.stages) for path in found) > 3
    assert (long.path.start, long.path.end, len(long.path.stages)) == ("b[7]", "less", 7)
    assert long.path.arrival == max(path.arrival for path in found) and long.false == [] and long.unmet is None
    assert three.path is None and three.false == []


@needs_sta
@pytest.mark.parametrize("slower, passed", [(1.05, True), (1.2, False)])
def test_design_without_a_three_stage_path_is_gated_on_its_long_path(cfg, tmp_path, monkeypatch, slower, passed):
    """The gate sees +5 % or +20 %."""
    monkeypatch.setattr(paths, "simulate", _stand_in(slower))
    config, build = _sample_run(cfg, tmp_path, "comparator8")
    if passed:
        paths.run(config, build, "test")
    else:
        with pytest.raises(AmquellError, match=r"gate failed:\nsample_r_tt at tt: b\[7\] \(fall\) to less, 7 stages: "
                                               r"STA 149.611 ps, .*, error \+20.00%, past the 10% bound"):
            paths.run(config, build, "test")
    summary = (build / "paths" / "summary.txt").read_text()
    assert "three-stage path (a figure): none, no reported path has 3 stages" in summary
    assert f"long path {'pass' if passed else 'MISS'}: b[7] (fall) to less, 7 stages" in summary
    assert "longer paths that are false: none" in summary
    report = json.loads((build / "paths" / "report.json").read_text())
    assert report["paths"][0]["three"] is None and report["paths"][0]["long_false"] == []
    assert report["paths"][0]["long"]["error"] == pytest.approx(slower - 1)


@needs_sta
def test_multiplier_longest_path_is_not_sensitized_past_its_reconvergent_stage(tmp_path):
    """_104_/B rises from the path before _104_/C falls, so MAJIxp5's Y falls early and rises back: a glitch."""
    library, design, found = _sample_paths("multiplier4", tmp_path)
    longest = max(found, key=lambda path: path.arrival)
    assert (longest.start, longest.edge, longest.end, round(longest.arrival, 3)) == (
        "a[1]", "rise", "product[7]", 347.777)
    groups = [paths.chosen_group(library.cell(stage.cell), stage)[0] for stage in longest.stages]
    sides = [paths.side_levels(library.cell(stage.cell), group) for stage, group in zip(longest.stages, groups)]
    moving = paths.from_path(longest, design, sides)
    assert [(number, stage.instance, stage.input, moved)
            for number, (stage, moved) in enumerate(zip(longest.stages, moving), 1) if moved] == [
        (8, "_104_", "C", {"B": 4})]
    assert sides[7] == {"A": 0, "B": 1}
    with pytest.raises(paths.NotSensitized, match=r"_104_ \(MAJIxp5_ASAP7_75t_R\) C fall to Y rise: side input B "
                                                  r"from the path, before its own edge, sets Y at 1 ahead of C"):
        paths.circuit(longest, design, library, _ports_of(library), sides, SETTINGS.output_load_ff)


@needs_sta
def test_multiplier_long_path_is_the_longest_that_makes_an_edge_at_every_stage(tmp_path):
    library, design, found = _sample_paths("multiplier4", tmp_path)
    long, three = _picked(library, design, found)
    assert (long.path.start, long.path.edge, long.path.end, len(long.path.stages), round(long.path.arrival, 3)) == (
        "b[2]", "fall", "product[7]", 11, 311.907)
    assert long.unmet is None and len(long.false) == 156
    assert all(path.arrival > long.path.arrival for path, _ in long.false)
    assert {path.stages[reason.stage - 1].instance for path, reason in long.false} == {"_104_"}
    assert three.path is None


@needs_sta
def test_multiplier_at_fifty_paths_per_endpoint_fails_as_a_longer_path_can_be_unreported(tmp_path):
    """At 50 paths to an endpoint, product[5] to product[7] have all theirs above the longest sensitized one."""
    library, design, _ = _sample_paths("multiplier4", tmp_path)
    netlist_path = (CASES / "multiplier4_sample_r_tt.v").resolve()
    text = paths.run_sta(SAMPLE.resolve(), netlist_path, "multiplier4", SETTINGS, 8, tmp_path / "fifty", 50)
    found = paths.parse_report(text, "sta.txt", library)
    long, _ = _picked(library, design, found, count=50)
    assert long.unmet.startswith("the 50 paths reported to product[5], product[6], product[7] all take longer than "
                                 "b[2] (fall) to product[2], 9 stages (278.123 ps)")


@needs_sta
def test_false_paths_above_the_long_path_are_listed_and_never_pass(cfg, tmp_path, monkeypatch):
    monkeypatch.setattr(paths, "simulate", _stand_in(1.05))
    config, build = _sample_run(cfg, tmp_path, "multiplier4")
    result = paths.run(config, build, "test")[0]
    assert (result["long"]["start"], result["long"]["end"], result["long"]["passed"]) == ("b[2]", "product[7]", True)
    first = result["long_false"][0]
    assert {key: first[key] for key in ("start", "edge", "end", "stage_count", "stage", "instance", "side_inputs")} == {
        "start": "a[1]", "edge": "rise", "end": "product[7]", "stage_count": 12, "stage": 8, "instance": "_104_",
        "side_inputs": {"B": 4}}
    assert first["sta_delay"] == pytest.approx(347.777, abs=5e-4)
    summary = (build / "paths" / "summary.txt").read_text()
    assert ("longer paths that are false (156), each at its first stage without an edge of its own:\n"
            "    347.777 ps  a[1] (rise) to product[7], 12 stages: stage 8 _104_ (MAJIxp5_ASAP7_75t_R) C fall to Y "
            "rise, side input B from stage 4 sets Y at 1 ahead of C\n") in summary
    assert summary.count("long path pass") == 1
    report = json.loads((build / "paths" / "report.json").read_text())
    assert len(report["paths"][0]["long_false"]) == 156 and report["paths_per_endpoint"] == paths.PATHS_PER_ENDPOINT


@needs_sta
def test_no_path_that_makes_an_edge_at_every_stage_fails_the_gate_by_name(cfg, tmp_path, monkeypatch):
    def never(path, library, sides, moving):
        raise paths.NotSensitized("not sensitized", 1, {}, "made up for the test")

    monkeypatch.setattr(paths, "check_moving", never)
    monkeypatch.setattr(paths, "simulate", _stand_in(1.0))
    config, build = _sample_run(cfg, tmp_path, "comparator8")
    with pytest.raises(AmquellError, match=r"gate failed:\nsample_r_tt at tt: no long path, none of the 300 paths "
                                           r"that STA reported makes one edge at every stage, and equal, greater, "
                                           r"less reached the count of 100 paths, so such a path can be left "
                                           r"unreported\n  300 longer paths are false"):
        paths.run(config, build, "test")
    summary = (build / "paths" / "summary.txt").read_text()
    assert "long path MISS: none, none of the 300 paths" in summary and "longer paths that are false (300)" in summary
    assert json.loads((build / "paths" / "report.json").read_text())["paths"][0]["long"] is None


@pytest.mark.ngspice
@needs_sta
@pytest.mark.parametrize("top, long, false", [
    ("comparator8", ("b[7]", "fall", "less", 7), 0),
    # the repair of the listed miss: STA's longest path here, a[1] rising to product[7], is false at _104_
    ("multiplier4", ("b[2]", "fall", "product[7]", 11), 156)])
def test_whole_flow_at_tt_on_a_design_of_our_own(cfg, tmp_path, top, long, false):
    config, build = _sample_run(cfg, tmp_path, top)
    try:
        result = paths.run(config, build, "test")[0]
    except AmquellError as error:
        assert re.match(rf"{top} with sample_r_tt at tt, long path \S+ \((rise|fall)\) to ", str(error))
        raise
    assert result["long"]["passed"] and result["three"] is None
    found = result["long"]
    assert (found["start"], found["edge"], found["end"], len(found["stages"])) == long
    assert len(result["long_false"]) == false
    summary = (build / "paths" / "summary.txt").read_text()
    assert f"{paths.describe(result['long'])}\n" in summary
