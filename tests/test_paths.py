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
    return paths.run_sta(LIBRARY.resolve(), DESIGN.resolve(), "inv_nand", SETTINGS, 1, folder)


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
    assert sorted((path.end, len(path.stages)) for path in found) == [("y", 2), ("z", 0)]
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
def test_sta_error_fails(tmp_path):
    with pytest.raises(AmquellError, match="OpenSTA"):
        paths.run_sta(LIBRARY.resolve(), DESIGN.resolve(), "nokit_top", SETTINGS, 1, tmp_path)


# picking the long and the three-stage path

def _path(count, arrival):
    stage = paths.Stage("u", "INVx1_ASAP7_75t_R", "A", "Y", "rise", "fall", 20.0, 1.0, 1.0, 1.0)
    return paths.TimedPath("a", f"y{count}", "rise", 20.0, (stage,) * count, arrival)


def test_pick_five_stages_is_enough():
    longest, short = paths.pick([_path(3, 30.0), _path(5, 50.0)], "here")
    assert len(longest.stages) == 5 and len(short.stages) == 3


@pytest.mark.parametrize("order", [1, -1])
def test_pick_takes_the_longest_in_both_orders(order):
    found = [_path(5, 50.0), _path(6, 60.0), _path(3, 31.0), _path(3, 30.0)][::order]
    longest, short = paths.pick(found, "here")
    assert longest.arrival == 60.0 and short.arrival == 31.0


def test_pick_four_stages_fails():
    with pytest.raises(AmquellError, match="fewer than 5 stages"):
        paths.pick([_path(4, 50.0), _path(3, 30.0)], "here")


@pytest.mark.parametrize("order", [1, -1])
def test_pick_without_three_stages_gives_the_long_path_alone(order):
    longest, short = paths.pick([_path(6, 50.0), _path(2, 30.0), _path(4, 40.0)][::order], "here")
    assert longest.arrival == 50.0 and short is None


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


def test_gate_names_the_path_its_stages_and_both_figures():
    stage = {"instance": "u1", "cell": "INVx1_ASAP7_75t_R", "input": "A", "output": "Y", "input_edge": "rise",
             "output_edge": "fall", "slew": 20.0, "load": 1.0, "delay": 11.0, "spice_delay": 10.0, "error": 0.1,
             "side": {}, "from_path": {}}
    result = {"start": "a", "end": "y", "edge": "rise", "sta_delay": 12.0, "spice_delay": 10.0, "error": 0.2,
              "passed": False, "stages": [stage]}
    with pytest.raises(AmquellError) as raised:
        paths.gate([{"library": "lib", "corner": "tt", "long": result}])
    said = str(raised.value)
    assert "a (rise) to y" in said and "STA 12.000 ps, ngspice 10.000 ps" in said and "u1" in said


def test_gate_passes_a_path_within_bound():
    result = {"passed": True}
    paths.gate([{"library": "lib", "corner": "tt", "long": result}])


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


@pytest.mark.parametrize("path, net, level, message", [
    (TWO_STAGES, "a", 1, r"u2 \(NAND2xp33_ASAP7_75t_R\) A rise to Y fall: side input B from the path settles at 0 "
                         r"and STA's group holds B=1"),
    (RISING, "a", 1, r"u2 \(NAND2xp33_ASAP7_75t_R\) A fall to Y rise: side input B from the path, before its own "
                     r"edge, sets Y at 1 ahead of A, so Y has no rise of its own at A's edge"),
    (RISING, "n1", 0, r"u2 \(NAND2xp33_ASAP7_75t_R\) A fall to Y rise: at the side levels of STA's group, Y is not "
                      r"at 0 before A switches")])
def test_side_input_from_the_path_that_leaves_no_edge_fails(library, tmp_path, path, net, level, message):
    """u2/B on the start net: falling, it holds Y high; rising, it pulls Y low before A falls and lets it rise.
    The last case gives B=0, a level that does not sensitize A."""
    design = verilog.read(_written(tmp_path, DESIGN.read_text().replace(".B(b)", f".B({net})")), "inv_nand")
    with pytest.raises(AmquellError, match=message):
        paths.circuit(path, design, library, _ports_of(library), [{}, {"B": level}], 2.88)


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


# the netlist reader

def test_netlist_reads_ports_and_instances(design):
    assert design.inputs == ["a", "b"] and design.outputs == ["y"]
    assert design.pin_net("u2", "A") == design.pin_net("u1", "Y") == "n1"


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(".B(b)", ".B b"), "named connection"),
    (lambda text: text.replace("  wire n1;", "  always @(a) n1 = a;"), "not understood"),
    (lambda text: text.replace("endmodule", ""), "no endmodule"),
    (lambda text: text.replace("module inv_nand", "module other"), "no module inv_nand"),
])
def test_netlist_refuses_what_it_cannot_read(tmp_path, change, message):
    (tmp_path / "bad.v").write_text(change(DESIGN.read_text()))
    with pytest.raises(AmquellError, match=message):
        verilog.read(tmp_path / "bad.v", "inv_nand")


def test_netlist_takes_constants(tmp_path):
    text = DESIGN.read_text().replace("  wire n1;", "  wire n1;\n  wire [2:0] t;\n  assign t = 3'h5;").replace(
        ".B(b)", ".B(1'b1)")
    (tmp_path / "tied.v").write_text(text)
    design = verilog.read(tmp_path / "tied.v", "inv_nand")
    assert [design.net(f"t[{bit}]") for bit in (2, 1, 0)] == ["1'b1", "1'b0", "1'b1"]
    assert design.pin_net("u2", "B") == "1'b1"


def test_netlist_missing_fails(tmp_path):
    with pytest.raises(AmquellError, match="does not exist"):
        verilog.read(tmp_path / "none.v", "inv_nand")


def test_netlist_follows_assigns(tmp_path):
    text = DESIGN.read_text().replace(".Y(y)", ".Y(n2)").replace("  wire n1;", "  wire n1;\n  wire n2;\n"
                                                                             "  assign y = n2;")
    (tmp_path / "assign.v").write_text(text)
    design = verilog.read(tmp_path / "assign.v", "inv_nand")
    assert design.net("y") == design.pin_net("u2", "Y") == "n2"


def test_netlist_follows_a_concatenated_assign(tmp_path):
    text = DESIGN.read_text().replace(".Y(y)", ".Y(n2[1])").replace(
        "  wire n1;", "  wire n1;\n  wire [1:0] n2;\n  assign { y, n2[0] } = { n2[1], a };")
    (tmp_path / "concatenated.v").write_text(text)
    design = verilog.read(tmp_path / "concatenated.v", "inv_nand")
    assert design.net("y") == "n2[1]" and design.net("n2[0]") == "a"


def test_netlist_refuses_an_assign_of_unequal_widths(tmp_path):
    text = DESIGN.read_text().replace("  wire n1;", "  wire n1;\n  wire [1:0] n2;\n  assign { y, n2[0] } = n2;\n"
                                                   "  assign n2 = { a, b, n1 };")
    (tmp_path / "widths.v").write_text(text)
    with pytest.raises(AmquellError, match="2 bits are given 3"):
        verilog.read(tmp_path / "widths.v", "inv_nand")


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


@needs_sta
def test_comparator_has_no_three_stage_worst_path(tmp_path):
    _, _, found = _sample_paths("comparator8", tmp_path)
    longest, short = paths.pick(found, "comparator8")
    assert sorted(len(path.stages) for path in found) == [6, 7, 8]
    assert (longest.start, longest.end, len(longest.stages)) == ("b[7]", "less", 7) and short is None


@needs_sta
@pytest.mark.parametrize("slower, passed", [(1.05, True), (1.2, False)])
def test_design_without_a_three_stage_path_is_gated_on_its_long_path(cfg, tmp_path, monkeypatch, slower, passed):
    """ngspice stands in as STA's stage delays divided by a factor, so the gate sees +5 % or +20 %."""
    def simulated(path, *rest):
        times = [0.0]
        for stage in path.stages:
            times.append(times[-1] + stage.delay / slower)
        return times

    monkeypatch.setattr(paths, "simulate", simulated)
    config, build = _sample_run(cfg, tmp_path, "comparator8")
    if passed:
        paths.run(config, build, "test")
    else:
        with pytest.raises(AmquellError, match=r"missed the 10% bound:\nsample_r_tt at tt: b\[7\] \(fall\) to less"):
            paths.run(config, build, "test")
    summary = (build / "paths" / "summary.txt").read_text()
    assert "three-stage path (a figure): none, no endpoint's worst path has 3 stages" in summary
    assert f"long path {'pass' if passed else 'MISS'}: b[7] (fall) to less, 7 stages" in summary
    report = json.loads((build / "paths" / "report.json").read_text())
    assert report["paths"][0]["three"] is None
    assert report["paths"][0]["long"]["error"] == pytest.approx(slower - 1)


@needs_sta
def test_multiplier_long_path_is_not_sensitized_past_its_reconvergent_stage(tmp_path):
    """_104_/B rises from the path before _104_/C falls, so MAJIxp5's Y falls early and rises back: a glitch."""
    library, design, found = _sample_paths("multiplier4", tmp_path)
    longest, _ = paths.pick(found, "multiplier4")
    groups = [paths.chosen_group(library.cell(stage.cell), stage)[0] for stage in longest.stages]
    sides = [paths.side_levels(library.cell(stage.cell), group) for stage, group in zip(longest.stages, groups)]
    moving = paths.from_path(longest, design, sides)
    assert [(number, stage.instance, stage.input, moved)
            for number, (stage, moved) in enumerate(zip(longest.stages, moving), 1) if moved] == [
        (8, "_104_", "C", {"B": 4})]
    assert sides[7] == {"A": 0, "B": 1}
    with pytest.raises(AmquellError, match=r"_104_ \(MAJIxp5_ASAP7_75t_R\) C fall to Y rise: side input B from the "
                                           r"path, before its own edge, sets Y at 1 ahead of C"):
        paths.circuit(longest, design, library, _ports_of(library), sides, SETTINGS.output_load_ff)


@pytest.mark.ngspice
@needs_sta
@pytest.mark.parametrize("top", [
    "comparator8",
    pytest.param("multiplier4", marks=pytest.mark.xfail(strict=True, raises=AmquellError, reason=(
        "the long path, a[1] rising to product[7] (347.777 ps in STA), is not sensitized at MAJIxp5 _104_: its "
        "side input B rises from the path before C falls, so Y falls early and rises back, no edge to time")))])
def test_whole_flow_at_tt_on_a_design_of_our_own(cfg, tmp_path, top):
    config, build = _sample_run(cfg, tmp_path, top)
    try:
        result = paths.run(config, build, "test")[0]
    except AmquellError as error:
        assert re.match(rf"{top} with sample_r_tt at tt, long path \S+ \((rise|fall)\) to ", str(error))
        raise
    assert result["long"]["passed"] and result["three"] is None
    summary = (build / "paths" / "summary.txt").read_text()
    assert f"{paths.describe(result['long'])}\n" in summary
