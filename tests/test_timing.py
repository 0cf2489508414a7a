import re
from pathlib import Path

import pytest

from amquell import AmquellError, kit, spice, timing
from amquell.config import TimingSettings
from amquell.states import Arc

CASES = Path(__file__).resolve().parent / "cases"
CELL = "INVx1_ASAP7_75t_R"
ARC = Arc("A", "Y", "negative_unate", {})
SLEWS = (10.0, 40.0)
LOADS = (0.72, 2.88)
EPSILON_0 = 8.854e-12


@pytest.fixture(scope="module")
def corner(cfg):
    return cfg.corner("tt")


@pytest.fixture(scope="module")
def inverter(cells):
    return cells(CELL)


@pytest.fixture(scope="module")
def header(cfg):
    return kit.shipped_header(cfg, CELL, "tt")


@pytest.fixture(scope="module")
def grid(cfg, corner, inverter, header, tmp_path_factory):
    return timing.characterise_arc(inverter, ARC, corner, cfg, tmp_path_factory.mktemp("grid"),
                                   SLEWS, LOADS, header)


# small grid

@pytest.mark.ngspice
def test_grid_shape_and_trends(grid):
    assert grid["index_1"] == list(SLEWS) and grid["index_2"] == list(LOADS)
    for table in timing.TABLES:
        values = grid[table]
        assert len(values) == len(SLEWS) and all(len(row) == len(LOADS) for row in values)
        assert all(value > 0 for row in values for value in row), table
        assert all(row[0] < row[1] for row in values), f"{table} does not grow with load"
    for table in ("cell_rise", "cell_fall"):
        assert grid[table][0][0] < grid[table][1][0], f"{table} does not grow with slew"


def _independent_delays(cfg, corner, inverter, folder, slew, load):
    """Three inverters on pulse sources: input rise, input fall, and a rise whose whole ramp is the slew."""
    template = spice.DeckTemplate((CASES / "inverter_hand_delay.sp").read_text())
    deck = template.substitute(models=kit.model_path(cfg, corner), temp=f"{corner.temp:g}", vdd=corner.vdd,
                               half=corner.vdd / 2, ramp=slew / 0.8, slew=slew, load=load, cell=CELL)
    spice.prepare(folder, kit.osdi_path(cfg), inverter.text)
    output = spice.run(folder, deck, "hand.sp")
    found = dict(re.findall(r"^(hand_\w+)\s*=\s*(\S+)", output, re.M))
    assert set(found) == {"hand_rise", "hand_fall", "hand_short"}, output[-800:]
    return {name: float(value) * 1e12 for name, value in found.items()}


@pytest.mark.ngspice
def test_delay_matches_hand_deck(cfg, corner, inverter, grid, tmp_path):
    hand = _independent_delays(cfg, corner, inverter, tmp_path, SLEWS[1], LOADS[0])
    ours = grid["cell_fall"][1][0]

    # input rise gives the inverter's cell_fall; the other edge and a ramp of slew rather than slew/0.8 both differ
    assert ours == pytest.approx(hand["hand_rise"], rel=0.01)
    assert abs(ours - hand["hand_fall"]) > 0.01 * ours
    assert abs(ours - hand["hand_short"]) > 0.01 * ours
    assert grid["cell_rise"][1][0] == pytest.approx(hand["hand_fall"], rel=0.01)


# measure lines

def _lines(values):
    return "\n".join(f"{name}            =  {value} targ=  1.0e-10 trig=  9.0e-11" for name, value in values.items())


GOOD = {"r0_cell_fall": "1.25e-11", "r0_fall_transition": "2.0e-11",
        "r1_cell_rise": "1.5e-11", "r1_rise_transition": "2.5e-11"}


def test_measures_read_in_ps(inverter, header, corner):
    runs = timing.plan(ARC, [(10.0, 0.72)])
    found = timing.levels(header, corner.vdd)
    results = timing.collect(_lines(GOOD), runs, inverter, ARC, found)
    assert results[(10.0, 0.72)] == pytest.approx({"cell_fall": 12.5, "fall_transition": 20.0,
                                                   "cell_rise": 15.0, "rise_transition": 25.0})


def test_long_measure_name():
    text = "r100_fall_transition=  1.186410e-11 targ=  2.576245e-11 trig=  1.389834e-11"
    assert timing.read_measures(text, {"r100_fall_transition": "point"}, "cell") == {"r100_fall_transition": 1.18641e-11}


@pytest.mark.parametrize("text", [
    _lines({name: value for name, value in GOOD.items() if name != "r0_cell_fall"}) + "\nr0_cell_fall failed",
    _lines({name: value for name, value in GOOD.items() if name != "r0_cell_fall"}),
    _lines({**GOOD, "r0_cell_fall": "1.2.5e-11"}),
    _lines({**GOOD, "r0_cell_fall": "nan"}),
])
def test_bad_measure_names_the_arc(inverter, header, corner, text):
    runs = timing.plan(ARC, [(10.0, 0.72)])
    found = timing.levels(header, corner.vdd)
    point = re.escape(f"{CELL} arc A -> Y (no side inputs): cell_fall, input rise, slew 10 ps, load 0.72 fF")
    with pytest.raises(AmquellError, match=point):
        timing.collect(text, runs, inverter, ARC, found)


@pytest.mark.ngspice
def test_short_window_fails(cfg, corner, inverter, header, tmp_path, monkeypatch):
    monkeypatch.setattr(timing, "SETTLE_PS", 1.0)
    monkeypatch.setattr(timing, "SETTLE_PS_PER_FF", 0.0)
    with pytest.raises(AmquellError, match=r"input (rise|fall), slew 10 ps, load 2.88 fF: ngspice said"):
        timing.characterise_arc(inverter, ARC, corner, cfg, tmp_path, [10.0], [2.88], header)


# pin capacitance

def _model_number(text, name):
    return float(re.search(rf"\b{name}\s*=\s*([-+0-9.eE]+)", text).group(1))


def _hand_capacitance(cfg, corner, inverter):
    """Oxide over every fin on A, extracted wire capacitance on A, and the A-Y coupling twice over for Miller."""
    models = kit.model_path(cfg, corner).read_text()
    eot, hfin, tfin = (_model_number(models, name) for name in ("eot", "hfin", "tfin"))
    length = _model_number(inverter.text, "L")
    fins = sum(device.nfin for device in inverter.devices if device.nets["gate"] == "A")
    gate = fins * (2 * hfin + tfin) * length * 3.9 * EPSILON_0 / eot * 1e15

    wires = coupling = 0.0
    block = None
    for line in inverter.text.splitlines():
        words = line.split()
        if words and words[0] == ".subckt":
            block = words[1]
        elif words and words[0][0] in "cC":
            value = float(words[3].rstrip("fF"))
            nodes = {words[1].lower(), words[2].lower()}
            if block.endswith("%A"):
                wires += value
            elif nodes & inverter.nets["A"] and nodes & inverter.nets["Y"]:
                coupling += value
    assert gate > 0 and wires > 0 and coupling > 0
    return gate + wires + 2 * coupling


@pytest.mark.ngspice
def test_pin_capacitance(cfg, corner, inverter, tmp_path):
    loads = kit.shipped_index(cfg, CELL, "tt")["Y"]["A"]["cell_rise"][1]
    found = timing.pin_capacitance(inverter, "A", corner, cfg, tmp_path, loads[len(loads) // 2], {})
    hand = _hand_capacitance(cfg, corner, inverter)
    assert set(found) == {"capacitance", "rise_capacitance", "fall_capacitance"}
    assert found["rise_capacitance"] > 0 and found["fall_capacitance"] > 0
    assert found["capacitance"] == pytest.approx((found["rise_capacitance"] + found["fall_capacitance"]) / 2)
    assert 0.8 < found["capacitance"] / hand < 1.25, (found, hand)


# refinement

@pytest.mark.ngspice
def test_strict_refinement_adds_points(cfg, corner, inverter, header, grid, tmp_path):
    strict = TimingSettings(refine_pct=0.01, refine_ps=0.001, refine_passes=1)
    refined, record = timing.refine_grid(inverter, ARC, corner, cfg, tmp_path, SLEWS, LOADS, header, strict)

    assert set(SLEWS) <= set(refined["index_1"]) and set(LOADS) <= set(refined["index_2"])
    assert record["added_index_1"] == [pytest.approx(25.0)]
    assert record["added_index_2"] == [pytest.approx(1.8)]
    assert len(refined["index_1"]) == 3 and len(refined["index_2"]) == 3
    assert record["misses_left"] is True and len(record["passes"]) == 1
    assert record["passes"][0]["worst_ps"]["ps"] > 0.001

    # kit points keep the values of the plain grid
    for table in timing.TABLES:
        for row, slew in enumerate(SLEWS):
            for column, load in enumerate(LOADS):
                kept = refined[table][refined["index_1"].index(slew)][refined["index_2"].index(load)]
                assert kept == grid[table][row][column]


@pytest.mark.ngspice
def test_loose_refinement_adds_nothing(cfg, corner, inverter, header, tmp_path):
    loose = TimingSettings(refine_pct=50.0, refine_ps=50.0, refine_passes=2)
    refined, record = timing.refine_grid(inverter, ARC, corner, cfg, tmp_path, SLEWS, LOADS, header, loose)
    assert refined["index_1"] == list(SLEWS) and refined["index_2"] == list(LOADS)
    assert record["misses_left"] is False and len(record["passes"]) == 1
    assert record["added_index_1"] == record["added_index_2"] == []


# a given index

GIVEN_SLEWS = (10.0, 25.0, 40.0)


def test_given_grid_runs_its_points_and_no_check(cfg, corner, inverter, header, tmp_path, fake_simulate):
    tables, record = timing.given_grid(inverter, ARC, corner, cfg, tmp_path, GIVEN_SLEWS, LOADS, SLEWS, LOADS, header)
    assert fake_simulate == [[(slew, load) for slew in GIVEN_SLEWS for load in LOADS]]
    assert tables["index_1"] == list(GIVEN_SLEWS) and len(tables["cell_rise"]) == 3
    assert record == {"passes": [], "misses_left": None, "added_index_1": [25.0], "added_index_2": [], "simulated": 6}


def test_refinement_on_the_same_grid_runs_checks(cfg, corner, inverter, header, tmp_path, fake_simulate):
    # against the test above: the refinement of the same kit grid runs its check points as well
    timing.refine_grid(inverter, ARC, corner, cfg, tmp_path, GIVEN_SLEWS, LOADS, header,
                       TimingSettings(refine_pct=5.0, refine_ps=2.0, refine_passes=2))
    assert sum(len(points) for points in fake_simulate) == 6 + 9


def test_given_grid_refuses_to_drop_a_kit_point(cfg, corner, inverter, header, tmp_path, fake_simulate):
    with pytest.raises(AmquellError, match=re.escape(f"{CELL} arc A -> Y (no side inputs): the given index leaves out")):
        timing.given_grid(inverter, ARC, corner, cfg, tmp_path, (10.0, 25.0), LOADS, SLEWS, LOADS, header)
    assert fake_simulate == []


@pytest.mark.ngspice
def test_given_grid_in_ngspice(cfg, corner, inverter, header, grid, tmp_path):
    tables, record = timing.given_grid(inverter, ARC, corner, cfg, tmp_path, GIVEN_SLEWS, LOADS, SLEWS, LOADS, header)
    deck = (tmp_path / "grid" / "arc.sp").read_text()
    assert len(re.findall(r"^tran ", deck, re.M)) == 2 * 6 and record["simulated"] == 6
    for table in timing.TABLES:
        assert [tables[table][0], tables[table][2]] == grid[table]


# the operating point that settled far outside the rails

MAJORITY = "MAJIxp5_ASAP7_75t_R"
MAJORITY_ARC = Arc("B", "Y", "negative_unate", {"A": 1, "C": 0})


@pytest.mark.ngspice
def test_majority_at_ss_from_a_high_input(cfg, cells, tmp_path):
    # without noopiter the operating point put Y at -5.9e15 V at A=1 B=1 C=0, so every input fall of this arc failed
    # its measures and the fall capacitance of B read 5.7e19 fF (run 2026-12-20.a1b6cb4.3702495210)
    corner = cfg.corner("ss")
    majority = cells(MAJORITY)
    header = kit.shipped_header(cfg, MAJORITY, "ss")
    found = timing.characterise_arc(majority, MAJORITY_ARC, corner, cfg, tmp_path / "arc", [5.0], [0.36], header)
    assert 5 < found["cell_rise"][0][0] < 100 and 5 < found["rise_transition"][0][0] < 100

    load = kit.shipped_index(cfg, MAJORITY, "ss")["Y"]["B"]["cell_rise"][1][3]
    pin = timing.pin_capacitance(majority, "B", corner, cfg, tmp_path / "pin", load, {"A": 1, "C": 0})
    assert 0.5 < pin["fall_capacitance"] / pin["rise_capacitance"] < 2, pin
