import dataclasses
import re
import subprocess
from pathlib import Path

import numpy
import pytest
from liberty.parser import parse_liberty

from amquell import AmquellError, config, edge, kit, liberty, spice, timing
from amquell.states import Arc
from conftest import HEADER, standalone

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CELL = "INVx1_ASAP7_75t_R"
ARC = Arc("A", "Y", "negative_unate", {})
SLEWS = (5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0)


@pytest.fixture(scope="module")
def recorded(cfg):
    cfg = dataclasses.replace(cfg, timing=dataclasses.replace(cfg.timing, edge="recorded"))
    return {name: edge.waveforms(cfg, CELL, name) for name in ("tt", "ff", "ss")}


def copy_of_edges(tmp_path, corner="tt", change=None):
    text = (ROOT / "edges" / f"{corner}.csv").read_text()
    path = tmp_path / f"{corner}.csv"
    path.write_text(change(text) if change else text)
    return path


# the committed tables

@pytest.mark.parametrize("corner", ["tt", "ff", "ss"])
def test_scaled_edge_spans_the_slew_from_10_to_90_percent(recorded, corner):
    for direction, wave in recorded[corner].items():
        for slew in SLEWS + (7.5, 240.0, 300.0):
            assert wave.between(slew, 0.1, 0.9) == pytest.approx(slew, rel=0.01), (direction, slew)


def test_edges_are_read_on_the_kits_waveform_slews(recorded):
    assert recorded["tt"]["rise"].slews == SLEWS


def test_ss_edge_is_slower_than_the_least_index_slew(cfg, header_of):
    """The pre-driver cannot make 5 ps at ss, so the table is a scaled shape, not the edge itself."""
    edges = edge.read(ROOT / "edges" / "ss.csv", cfg.corner("ss"))
    assert min(edges.ten_ninety(d, header_of("ss")) for d in timing.EDGES) > SLEWS[0]


@pytest.fixture(scope="module")
def header_of(cfg):
    return lambda corner: kit.shipped_header(cfg, CELL, corner)


def test_rise_and_fall_differ(recorded):
    rise, fall = recorded["tt"]["rise"], recorded["tt"]["fall"]
    assert rise.name != fall.name
    assert rise.name.endswith(":rise") and fall.name.endswith(":fall")
    assert max(abs(a - b) for a, b in zip(rise.at(80.0), fall.at(80.0))) > 1.0


def test_missing_table_is_named(cfg, tmp_path):
    with pytest.raises(AmquellError, match=re.escape(str(tmp_path / "tt.csv"))):
        edge.read(tmp_path / "tt.csv", cfg.corner("tt"))


@pytest.mark.parametrize("change, says", [
    (lambda text: text.replace("0.5,", "0.5;", 1), "line"),
    (lambda text: text.replace("0.5,", "half,", 1), "line"),
    (lambda text: re.sub(r"\n1,[^\n]*", "", text), "from 0 to 1"),
    (lambda text: text.replace("share,rise_ps,fall_ps", "share,fall_ps,rise_ps"), "columns"),
    (lambda text: re.sub(r"# vdd: .*", "# vdd: 0.71", text), "vdd"),
    (lambda text: re.sub(r"# models: .*", "# models: 7nm_FF.pm", text), "models"),
    (lambda text: re.sub(r"# corner: .*\n", "", text), "corner"),
    (lambda text: text.split("share,")[0], "rows"),
])
def test_garbled_table_fails_with_its_name(cfg, tmp_path, change, says):
    path = copy_of_edges(tmp_path, change=change)
    with pytest.raises(AmquellError, match=re.escape(str(path))) as error:
        edge.read(path, cfg.corner("tt"))
    assert says in str(error.value)


def test_times_out_of_order_fail(cfg, tmp_path):
    def swap(text):
        lines = text.splitlines()
        first = next(k for k, line in enumerate(lines) if line.startswith("0.1,"))
        lines[first], lines[first + 1] = lines[first + 1].replace("0.15,", "0.1,"), lines[first].replace("0.1,", "0.15,")
        return "\n".join(lines) + "\n"
    with pytest.raises(AmquellError, match="rise times must rise strictly"):
        edge.read(copy_of_edges(tmp_path, change=swap), cfg.corner("tt"))


def test_table_of_another_corner_is_refused(cfg):
    with pytest.raises(AmquellError, match="corner"):
        edge.read(ROOT / "edges" / "ff.csv", cfg.corner("tt"))


@pytest.mark.ngspice
def test_recorded_edge_against_a_second_reading(cfg, cells, header_of, tmp_path):
    """The pre-driver deck again, read by its saved waveform at the recorded crossing times."""
    corner = cfg.corner("tt")
    edges = edge.read(ROOT / "edges" / "tt.csv", corner)
    text, _ = edge.deck(cells(CELL), corner, cfg, edges.shares)
    text = re.sub(r"^meas tran .*\n", "", text, flags=re.M)
    text = text.replace("destroy all", "wrdata wave v(edge)\ndestroy all", 1)
    spice.prepare(tmp_path, kit.osdi_path(cfg), cells(CELL).text)
    spice.run(tmp_path, text, "again.sp")
    data = numpy.loadtxt(tmp_path / "wave")
    times, volts = data[:, 0] * 1e12, data[:, 1]

    # the rising run comes first, so its crossing at half swing lands at half of VDD, and the falling edge's does not
    at_half_rise = numpy.interp(edges.time("rise", 0.5), times, volts)
    at_half_fall = numpy.interp(edges.time("fall", 0.5), times, volts)
    assert at_half_rise == pytest.approx(corner.vdd / 2, abs=0.002 * corner.vdd)
    assert abs(at_half_fall - corner.vdd / 2) > 0.02 * corner.vdd
    assert numpy.interp(edges.time("rise", 0.9), times, volts) == pytest.approx(0.9 * corner.vdd, abs=0.002)


# the table that the library writes and the deck reads

def test_waveform_rows_are_printed_values(recorded):
    for wave in recorded["tt"].values():
        for row in wave.values:
            assert row[0] == 0 and all(float(liberty.number(value)) == value for value in row)


def test_off_index_slew_interpolates_each_share(recorded):
    wave = recorded["tt"]["fall"]
    low, high = wave.at(160.0), wave.at(320.0)
    assert wave.at(200.0) == pytest.approx([a + 0.25 * (b - a) for a, b in zip(low, high)])

    # past the last index slew, the last interval carries on
    assert wave.at(400.0) == pytest.approx([b + 0.5 * (b - a) for a, b in zip(low, high)])


def test_ramp_waveform_is_todays_deck_line(header_of):
    found = timing.levels(header_of("tt"), 0.7)
    for direction in timing.EDGES:
        wave = edge.ramp(direction, SLEWS, header_of("tt"), f"amquell_ramp:{direction}")
        for slew in SLEWS + (7.5, 240.0, 13.75):
            run = timing.Run(0, slew, 1.0, direction, timing.flip(direction))
            line, settled, length = timing.source(run, dataclasses.replace(found, edges={direction: wave}), 0.7)
            ramp = found.ramp(slew, direction)
            assert line == timing._ramp(direction, timing.START_PS, ramp, 0.7)
            assert timing._number(settled) == timing._number(timing.START_PS + ramp)
            assert timing._number(length) == timing._number(ramp)


class Captured(Exception):
    pass


def deck_of(monkeypatch, cfg, cells, header, waves, tmp_path):
    def capture(folder, deck, name, allow=(), check=True):
        raise Captured(deck)
    monkeypatch.setattr(spice, "run", capture)
    found = timing.levels(header, 0.7, waves)
    with pytest.raises(Captured) as deck:
        timing.simulate(cells(CELL), ARC, cfg.corner("tt"), cfg, tmp_path, [(80.0, 1.44)], found)
    return str(deck.value)


def test_falling_input_is_driven_by_the_falling_waveform(monkeypatch, cfg, cells, header_of, recorded, tmp_path):
    waves = recorded["tt"]
    deck = deck_of(monkeypatch, cfg, cells, header_of("tt"), waves, tmp_path)
    lines = [line for line in deck.splitlines() if line.startswith("alter @vin[pwl]")]
    assert len(lines) == 2
    for line, direction in zip(lines, timing.EDGES):
        points = [float(v.rstrip("p")) for v in line.split("= [")[1].split("]")[0].split()]
        times = [t - timing.START_PS for t in points[2::2]]
        assert times == pytest.approx(waves[direction].at(80.0), abs=1e-6)
        if direction == "fall":
            assert points[1] == pytest.approx(0.7) and points[-1] == pytest.approx(0)

    swapped = deck_of(monkeypatch, cfg, cells, header_of("tt"), {"rise": waves["fall"], "fall": waves["rise"]},
                      tmp_path)
    fall_line = [line for line in swapped.splitlines() if line.startswith("alter @vin[pwl]")][1]
    assert fall_line != lines[1]


def test_merged_library_gives_back_the_slew(recorded, tmp_path):
    waves = {direction: wave.liberty() for direction, wave in recorded["ss"].items()}
    sources = []
    for cell in ("INVx1_ASAP7_75t_R", "NAND2xp33_ASAP7_75t_R"):
        arc = {"input": "A", "output": "Y", "sense": "negative_unate", "side": {}, "when": "", "sdf_cond": "",
               "index_1": [5, 80, 320], "index_2": [0.36, 2.88],
               **{table: [[1 + i + j for j in range(2)] for i in range(3)] for table in liberty.TABLES}}
        result = {"cell": cell, "flavour": "R", "corner": {"name": "ss", "vdd": 0.63, "temp": 100.0},
                  "area_um2": 0.05, "inputs": ["A"], "outputs": ["Y"], "functions": {"Y": "!A"},
                  "pins": {"A": {"capacitance": 0.5, "rise_capacitance": 0.5, "fall_capacitance": 0.5}},
                  "arcs": [arc], "least": {}, "waveforms": waves}
        path = tmp_path / f"{cell}.lib"
        liberty.write_cell(path, result, HEADER, ["test"])
        sources.append(path)
    merged = tmp_path / "merged.lib"
    merged.write_text(liberty.merge("merged", sources))

    library = parse_liberty(merged.read_text())
    groups = library.get_groups("normalized_driver_waveform")
    assert sorted(str(g["driver_waveform_name"]).strip('"') for g in groups) == sorted(w["name"] for w in waves.values())
    for group in groups:
        slews = [float(v) for v in str(group["index_1"][0]).strip('"').split(",")]
        shares = [float(v) for v in str(group["index_2"][0]).strip('"').split(",")]
        for slew, row in zip(slews, group.get_array("values")):
            spent = numpy.interp(0.9, shares, row) - numpy.interp(0.1, shares, row)
            assert spent == pytest.approx(slew, rel=0.01)
    for cell in library.get_groups("cell"):
        pin = cell.get_groups("pin", "A")[0]
        assert str(pin["driver_waveform_rise"]).strip('"') == waves["rise"]["name"]
        assert str(pin["driver_waveform_fall"]).strip('"') == waves["fall"]["name"]

    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {merged}\nexit\n")
    said = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True)
    assert said.returncode == 0 and not re.search(r"warning|error", said.stdout + said.stderr, re.I), said.stdout


# configuration

def test_edge_kind_is_checked(config_with):
    with pytest.raises(AmquellError, match="edge must be one of recorded, ramp"):
        config.load(config_with("edge", '"pwl"'))


def test_edges_path_must_name_the_corner(config_with):
    with pytest.raises(AmquellError, match="corner"):
        config.load(config_with("edges", '"edges/all.csv"'))


def test_profile_chooses_the_edge():
    assert config.load(ROOT / "amquell.toml", "edge_ramp").timing.edge == "ramp"
    assert config.load(ROOT / "amquell.toml", "edge_recorded").timing.edge == "recorded"


def test_recorded_edges_enter_the_run_id(tmp_path):
    folder = tmp_path / "edges"
    folder.mkdir()
    for corner in ("tt", "ff", "ss"):
        (folder / f"{corner}.csv").write_text((ROOT / "edges" / f"{corner}.csv").read_text())
    text = standalone((ROOT / "amquell.toml").read_text()).replace(f"{ROOT}/edges/", f"{folder}/")
    text = text.replace('timing_index = "index/', f'timing_index = "{ROOT}/index/')
    path = tmp_path / "copy.toml"
    path.write_text(text)
    before = config.load(path, "edge_recorded").digest
    (folder / "ss.csv").write_text((folder / "ss.csv").read_text().replace("0.5,", "0.5000001,", 1))
    assert config.load(path, "edge_recorded").digest != before
    assert config.load(path, "edge_ramp").digest == config.load(path, "edge_ramp").digest


def test_kit_waveform_slews_must_agree(cfg, monkeypatch, tmp_path):
    text = (CASES / "two_waveform_indexes.lib").read_text()
    path = tmp_path / "nokit.lib"
    path.write_text(text)
    monkeypatch.setattr(kit, "shipped_library", lambda config, cell, corner: path)
    with pytest.raises(AmquellError, match="2 slew indexes"):
        kit.shipped_waveform_slews(cfg, CELL, "tt")


@pytest.mark.ngspice
def test_ramp_gives_the_sample_values_of_5547451_to_the_printed_digit(cfg, cells, header_of, tmp_path):
    """INVx1 A to Y at tt from the cell file of run 2026-12-20.5547451.b1b076cafb, made before driver waveforms."""
    library = parse_liberty((CASES / "ramp_5547451" / "INVx1_ASAP7_75t_R.tt.lib").read_text())
    timing_group = library.get_groups("cell")[0].get_groups("pin", "Y")[0].get_groups("timing")[0]
    templates = {t.args[0]: t for t in library.get_groups("lu_table_template")}

    def axis(group, key):
        return [float(v) for v in str(group[key][0]).strip('"').split(",")]

    printed = {}
    for table in liberty.TABLES:
        group = timing_group.get_groups(table)[0]
        template = templates[group.args[0]]
        values = [[liberty.number(v) for v in row] for row in group.get_array("values")]
        printed[table] = (axis(template, "index_1"), axis(template, "index_2"), values)

    slews, loads, _ = printed["cell_rise"]
    picked = ((0, 0), (len(slews) - 1, 0), (len(slews) - 1, len(loads) - 1))
    ramps = {direction: edge.ramp(direction, SLEWS, header_of("tt"), f"amquell_ramp:{direction}")
             for direction in timing.EDGES}
    grid = timing.characterise_arc(cells(CELL), ARC, "tt", cfg, tmp_path, [slews[0], slews[-1]],
                                   [loads[0], loads[-1]], header_of("tt"), ramps)
    for table, (_, _, values) in printed.items():
        for i, j in picked:
            ours = grid[table][0 if i == 0 else 1][0 if j == 0 else 1]
            assert liberty.number(ours) == values[i][j], (table, slews[i], loads[j])


def test_waveform_lookup_by_hand_off_the_grid_in_both_axes():
    wave = edge.Waveform("made_up:rise", (10.0, 20.0, 40.0), (0.0, 0.5, 1.0),
                         ((0.0, 3.0, 11.0), (0.0, 7.0, 19.0), (0.0, 13.0, 41.0)))

    # slew 30 lies in the last interval, half way: shares at 0, 10 and 30 ps
    assert wave.at(30.0) == pytest.approx([0.0, 10.0, 30.0])

    # share 0.25 lies half way to 10 ps, share 0.75 half way from 10 to 30 ps
    assert wave.between(30.0, 0.25, 0.75) == pytest.approx(20.0 - 5.0)
    assert wave.between(15.0, 0.0, 1.0) == pytest.approx(15.0)
    with pytest.raises(AmquellError, match="outside 0 to 1"):
        wave.between(15.0, 0.0, 1.5)


def test_recorded_shares_out_of_order_fail(monkeypatch, cfg, cells, header_of, tmp_path):
    shares = edge.shares_for(header_of("tt"))
    times = {"rise": [10.0 + k for k in range(len(shares))], "fall": [10.0 + k for k in range(len(shares))]}
    times["fall"][5], times["fall"][6] = times["fall"][6], times["fall"][5]
    said = "\n".join(f"{direction}_{k} = {value * 1e-12:.6e}" for direction, values in times.items()
                     for k, value in enumerate(values))
    monkeypatch.setattr(spice, "run", lambda folder, deck, name, allow=(), check=True: said)
    with pytest.raises(AmquellError, match="the fall edge does not pass its shares in order"):
        edge.record(cells(CELL), cfg.corner("tt"), cfg, tmp_path, header_of("tt"))

    times["fall"][5], times["fall"][6] = times["fall"][6], times["fall"][5]
    said = "\n".join(f"{direction}_{k} = {value * 1e-12:.6e}" for direction, values in times.items()
                     for k, value in enumerate(values))
    monkeypatch.setattr(spice, "run", lambda folder, deck, name, allow=(), check=True: said)
    found = edge.record(cells(CELL), cfg.corner("tt"), cfg, tmp_path, header_of("tt")).times
    assert all(found[direction] == pytest.approx(times[direction]) for direction in timing.EDGES)


def test_thresholds_off_the_recorded_shares_fail(cfg, header_of):
    edges = edge.read(ROOT / "edges" / "tt.csv", cfg.corner("tt"))
    with pytest.raises(AmquellError, match="no share 0.12"):
        edges.ten_ninety("rise", dict(header_of("tt"), slew_lower_threshold_pct_rise=12))
