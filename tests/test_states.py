import pytest

from amquell import AmquellError, kit, states

pytestmark = pytest.mark.ngspice


@pytest.fixture(scope="module")
def analysed(cfg, cells, tmp_path_factory):
    corner = cfg.corner("tt")
    found = {}
    for name in ("INVx1_ASAP7_75t_R", "NAND2xp33_ASAP7_75t_R"):
        found[name] = states.analyse(cells(name), corner, kit.model_path(cfg, corner),
                                     tmp_path_factory.mktemp(name), kit.osdi_path(cfg), 0.027, 0.034)
    return found


def strikes_of(found, state):
    return {(s.net, s.kind) for s in found.strikes if s.state == state}


def test_inverter(analysed):
    found = analysed["INVx1_ASAP7_75t_R"]
    assert found.functions == {"Y": "!A"}
    assert [(a.input, a.output, a.sense, a.side) for a in found.arcs] == [("A", "Y", "negative_unate", {})]
    assert strikes_of(found, {"A": 0}) == {("Y", "nmos_drain")}
    assert strikes_of(found, {"A": 1}) == {("Y", "pmos_drain")}


def test_nand(analysed):
    found = analysed["NAND2xp33_ASAP7_75t_R"]
    assert found.functions == {"Y": "!(A * B)"}
    assert {(a.input, a.sense, tuple(a.side.items())) for a in found.arcs} == {
        ("A", "negative_unate", (("B", 1),)), ("B", "negative_unate", (("A", 1),))}
    assert found.cones["Y"] == {"A", "B", "Y", "6"}


def test_nand_on_device_drain_is_struck(analysed):
    # with the NMOS next to Y on and the one next to VSS off, Y still has a reverse-biased n+ drain
    found = analysed["NAND2xp33_ASAP7_75t_R"]
    assert strikes_of(found, {"A": 0, "B": 1}) == {("Y", "nmos_drain"), ("6", "nmos_drain")}
    strike = next(s for s in found.strikes if s.state == {"A": 0, "B": 1} and s.net == "Y")
    assert strike.device == "NM1"


def test_nand_low_output_pmos(analysed):
    found = analysed["NAND2xp33_ASAP7_75t_R"]
    strike = next(s for s in found.strikes if s.state == {"A": 1, "B": 1})
    assert (strike.net, strike.kind) == ("Y", "pmos_drain")
    # both PMOS drains sit on the one diffusion of Y between the gates: 1 fin, counted once
    assert strike.area_um2 == pytest.approx(0.027 * 0.034)


@pytest.mark.parametrize("table, expected", [
    ([1, 0], "!A"), ([0, 1], "A"), ([1, 1, 1, 0], "!(A * B)"), ([0, 1, 1, 0], "(!A * B) + (A * !B)"),
    ([0, 0, 0, 0], "0"), ([1, 1, 1, 1], "1")])
def test_function_string(table, expected):
    inputs = ["A", "B"][:len(table).bit_length() - 1]
    assert states.function_string(inputs, table) == expected


def test_parse_label_round_trip():
    state = {"A": 0, "B": 1}
    assert states.parse_label(states.label(state), ["A", "B"]) == state
    assert list(states.parse_label("B=1 A=0", ["A", "B"])) == ["A", "B"]


@pytest.mark.parametrize("text, message", [
    ("A=0", "leaves out B"), ("A=0 B=2", "'B=2' is not one input"), ("A=0 A=1 B=0", "'A=1' is not one input"),
    ("A=0 C=1 B=0", "'C=1' is not one input"), ("A0 B=1", "'A0' is not one input")])
def test_parse_label_refuses(text, message):
    with pytest.raises(AmquellError, match=message):
        states.parse_label(text, ["A", "B"])
