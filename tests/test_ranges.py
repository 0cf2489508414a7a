import dataclasses
import json
import math

import pytest

from amquell import AmquellError, cli, config, netlist, ranges
from conftest import ROOT

TT = ("7nm_TT.pm", 25.0, 0.7)


def volts(count, start=0.0, step=-0.001):
    return [start + step * k for k in range(count)]


# the peak

def test_turn_over_inside_the_sweep():
    currents = [1.0, 2.0, 3.0, 2.5, 2.0]
    assert ranges.peak(volts(5), currents, "case") == (pytest.approx(-0.002), True)


def test_no_turn_over_keeps_the_end_of_the_span():
    assert ranges.peak(volts(4, 0.7, 0.001), [1.0, 1.5, 1.7, 1.8], "case") == (pytest.approx(0.703), False)


def test_flat_top_gives_its_first_point():
    assert ranges.peak(volts(6), [1.0, 2.0, 3.0, 3.0, 3.0, 2.0], "case")[0] == pytest.approx(-0.002)


@pytest.mark.parametrize("currents, at", [([1.0, 2.0, 3.0, 2.9, 1.0], -0.002), ([1.0, 2.9, 3.0, 2.0, 1.0], -0.002),
                                          ([1.0, 2.0, 3.0, 3.0000001, 1.0], -0.003),
                                          ([1.0, 2.0, 3.0000001, 3.0, 1.0], -0.002)])
def test_unequal_neighbours_in_both_orders(currents, at):
    assert ranges.peak(volts(5), currents, "case") == (pytest.approx(at), True)


def test_first_local_peak_is_taken_before_a_later_rise():
    # the NMOS drain current reverses past a gate of about 3.4 V as gate current takes over
    assert ranges.peak(volts(6), [1.0, 2.0, 1.5, 1.0, 4.0, 5.0], "case") == (pytest.approx(-0.001), True)


def test_downward_sweep_of_a_pmos_gate():
    found = ranges.peak(volts(5, 0.0, -0.5), [1.0, 1.2, 1.3, 1.31, 1.32], "case")
    assert found == (pytest.approx(-2.0), False)


@pytest.mark.parametrize("voltages, currents, message", [
    (volts(4), [1.0, 2.0, math.nan, 1.0], "not a finite number"),
    (volts(4), [1.0, 2.0, math.inf, 1.0], "not a finite number"),
    ([0.0, -0.001, math.nan, -0.003], [1.0, 2.0, 3.0, 1.0], "not a finite number"),
    (volts(2), [1.0, 2.0], "fewer than the 3"),
    ([], [], "fewer than the 3"),
    (volts(3), [1.0, 2.0], "3 voltages against 2 currents"),
    ([0.0, -0.001, -0.001, -0.002], [1.0, 2.0, 3.0, 1.0], "does not move one way"),
    ([0.0, -0.001, 0.0, -0.002], [1.0, 2.0, 3.0, 1.0], "does not move one way"),
    (volts(4), [0.0, 1.0, 2.0, 1.0], "no on-current at the rail"),
    (volts(4), [-1.0, 1.0, 2.0, 1.0], "no on-current at the rail"),
    (volts(4), [2.0, 2.0, 3.0, 1.0], "does not rise from the rail"),
    (volts(4), [2.0, 1.9, 3.0, 1.0], "does not rise from the rail")])
def test_bad_curve_fails_by_name(voltages, currents, message):
    with pytest.raises(AmquellError, match=rf"sweep X: .*{message}"):
        ranges.peak(voltages, currents, "sweep X")


@pytest.mark.parametrize("swept, ramped, good", [((-0.517, True), (-0.516, True), True),
                                                 ((-0.517, True), (-0.518, True), True),
                                                 ((-0.517, True), (-0.5159999, True), False),
                                                 ((-0.517, True), (-0.5180001, True), False),
                                                 ((-3.0, False), (-3.0, False), True),
                                                 ((-3.0, False), (-2.9995, True), False),
                                                 ((-2.9995, True), (-3.0, False), False)])
def test_ramp_within_the_step_of_the_sweep(swept, ramped, good):
    found = ranges.disagreement(ranges.Curve((), (), *swept), ranges.Curve((), (), *ramped))
    assert (found is None) == good, found


# the wrdata file

def test_curve_read_with_the_sense_of_each_polarity(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep v(s_nmos_rvt) i(vd_nmos_rvt)\n 0 0 -7.1e-05\n -0.001 -0.001 -7.2e-05\n")
    assert ranges.read_curve(path, "nmos", "case") == ([0.0, -0.001], [7.1e-05, 7.2e-05])
    assert ranges.read_curve(path, "pmos", "case")[1] == [-7.1e-05, -7.2e-05]


@pytest.mark.parametrize("text, message", [(None, "wrote no sweep.txt"), (" v-sweep v i\n", "holds no point"),
                                           (" v-sweep v i\n 0 0 1e-5\n 0 x 1e-5\n", "line 3 is not three numbers"),
                                           (" v-sweep v i\n 0 0\n", "line 2 is not three numbers")])
def test_bad_sweep_file_fails_by_name(tmp_path, text, message):
    path = tmp_path / "sweep.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(AmquellError, match=rf"range sweep of nmos_rvt: .*{message}"):
        ranges.read_curve(path, "nmos", "range sweep of nmos_rvt")


# the record

def limits(nmos_diffusion=-0.52, nmos_gate=1.2, pmos_diffusion=1.37, pmos_gate=-3.0):
    return {"nmos_rvt": {"nmos_diffusion": {"limit_v": nmos_diffusion, "turned": True},
                         "nmos_gate": {"limit_v": nmos_gate, "turned": True}},
            "pmos_rvt": {"pmos_diffusion": {"limit_v": pmos_diffusion, "turned": True},
                         "pmos_gate": {"limit_v": pmos_gate, "turned": False}}}


def record(**given):
    return {"generator": ranges.GENERATOR, "run": "test", "step_mv": 1.0, "flavour": "R",
            "points": [{"models": "7nm_TT.pm", "temp": 25, "vdd": 0.7, "cards": limits(**given)},
                       {"models": "7nm_TT.pm", "temp": 25, "vdd": 0.5, "cards": limits(nmos_diffusion=-0.72)}]}


@pytest.fixture
def written(tmp_path):
    def write(data):
        path = tmp_path / "R.json"
        path.write_text(json.dumps(data) if isinstance(data, dict) else data)
        return path
    return write


def test_record_read(written):
    found = ranges.load(written(record()))
    assert found.flavour == "R" and found.run == "test" and found.step_mv == 1.0
    assert found.limit("nmos_rvt", "nmos_diffusion", *TT) == -0.52
    assert found.limit("nmos_rvt", "nmos_diffusion", "7nm_TT.pm", 25, 0.5) == -0.72
    assert found.limit("pmos_rvt", "pmos_gate", *TT) == -3.0


def test_supply_matched_to_a_microvolt(written):
    found = ranges.load(written(record()))
    assert found.limit("nmos_rvt", "nmos_diffusion", "7nm_TT.pm", 25, 0.7 + 0.9e-6) == -0.52
    with pytest.raises(AmquellError, match=r"R\.json: no range at 7nm_TT\.pm, 25 C, 0\.700002 V"):
        found.limit("nmos_rvt", "nmos_diffusion", "7nm_TT.pm", 25, 0.700002)


@pytest.mark.parametrize("key, message", [(("7nm_SS.pm", 25, 0.7), "no range at 7nm_SS.pm, 25 C, 0.7 V"),
                                          (("7nm_TT.pm", 100, 0.7), "no range at 7nm_TT.pm, 100 C, 0.7 V"),
                                          (("7nm_TT.pm", 25, 0.6), "no range at 7nm_TT.pm, 25 C, 0.6 V")])
def test_missing_point_fails_with_its_key(written, key, message):
    path = written(record())
    with pytest.raises(AmquellError, match=rf"{path.name}: {message}"):
        ranges.load(path).limit("nmos_rvt", "nmos_diffusion", *key)


def test_missing_card_or_kind_fails(written):
    found = ranges.load(written(record()))
    with pytest.raises(AmquellError, match="no card nmos_lvt"):
        found.limit("nmos_lvt", "nmos_diffusion", *TT)
    with pytest.raises(AmquellError, match="nmos_rvt has no pmos_gate limit"):
        found.limit("nmos_rvt", "pmos_gate", *TT)


def test_missing_record_fails_by_name(tmp_path):
    with pytest.raises(AmquellError, match=r"nokit\.json does not exist"):
        ranges.load(tmp_path / "nokit.json")


def test_garbled_record_fails_by_name(written):
    with pytest.raises(AmquellError, match=r"R\.json: not a JSON record"):
        ranges.load(written('{"generator": "amquell ranges", "points": [{'))


def without(data, *keys):
    table = data
    for key in keys[:-1]:
        table = table[key]
    del table[keys[-1]]
    return data


@pytest.mark.parametrize("keys, message", [(("run",), "no run"), (("step_mv",), "no step_mv"),
                                           (("points",), "no points"), (("points", 0, "vdd"), "point 0: no vdd"),
                                           (("points", 0, "cards"), "25 C, 0.7 V: no cards"),
                                           (("points", 1, "cards", "nmos_rvt", "nmos_gate", "turned"),
                                            "0.5 V, nmos_rvt nmos_gate: no turned")])
def test_missing_key_fails_by_name(written, keys, message):
    path = written(without(record(), *keys))
    with pytest.raises(AmquellError, match=rf"{path.name}.*{message}"):
        ranges.load(path)


@pytest.mark.parametrize("change, message", [
    (lambda d: d.update(step_mv="1"), "step_mv must be a positive number"),
    (lambda d: d.update(step_mv=0), "step_mv must be a positive number"),
    (lambda d: d.update(flavour="nokit"), "flavour must be one of"),
    (lambda d: d.update(points=[]), "points must be a list"),
    (lambda d: d["points"][0].update(vdd=True), "vdd must be a positive number"),
    (lambda d: d["points"][0]["cards"]["nmos_rvt"]["nmos_gate"].update(limit_v="1.2"), "limit_v must be a number"),
    (lambda d: d["points"][0]["cards"]["nmos_rvt"]["nmos_gate"].update(limit_v=math.nan), "limit_v must be a number"),
    (lambda d: d["points"][0]["cards"]["nmos_rvt"]["nmos_gate"].update(turned=1), "turned must be true or false"),
    (lambda d: d["points"][0]["cards"]["nmos_rvt"].update(nmos_drain={}), "unknown kind nmos_drain"),
    (lambda d: d["points"][0]["cards"]["nmos_rvt"].update(pmos_gate={"limit_v": -3.0, "turned": False}),
     "nmos_rvt cannot have a pmos_gate limit"),
    (lambda d: d["points"].append(dict(d["points"][0], vdd=0.7000001)), "recorded twice")])
def test_wrong_type_fails_by_name(written, change, message):
    data = record()
    change(data)
    path = written(data)
    with pytest.raises(AmquellError, match=rf"{path.name}.*{message}"):
        ranges.load(path)


@pytest.mark.parametrize("kind, value, good", [("nmos_diffusion", 0.0, False), ("nmos_diffusion", -0.001, True),
                                               ("pmos_gate", 0.0, False), ("pmos_gate", -0.001, True),
                                               ("nmos_gate", 0.7, False), ("nmos_gate", 0.701, True),
                                               ("pmos_diffusion", 0.7, False), ("pmos_diffusion", 0.701, True)])
def test_limit_on_the_wrong_side_of_its_rail_fails(written, kind, value, good):
    path = written(record(**{kind: value}))
    if good:
        assert ranges.load(path).limit(f"{kind[:4]}_rvt", kind, *TT) == value
    else:
        with pytest.raises(AmquellError, match=rf"{path.name}.*{kind}: limit .* does not lie (below VSS|above VDD)"):
            ranges.load(path)


# nets

def test_net_range_takes_the_least_excursion_on_each_side(written):
    held = {("nmos_rvt", "nmos_diffusion"), ("nmos_rvt", "nmos_gate"), ("pmos_rvt", "pmos_diffusion"),
            ("pmos_rvt", "pmos_gate")}
    found = ranges.load(written(record(nmos_diffusion=-0.5, pmos_gate=-0.6, pmos_diffusion=1.37, nmos_gate=1.2)))
    assert ranges.net_range(found, held, *TT) == (-0.5, 1.2)
    found = ranges.load(written(record(nmos_diffusion=-0.6, pmos_gate=-0.5, pmos_diffusion=1.2, nmos_gate=1.37)))
    assert ranges.net_range(found, held, *TT) == (-0.5, 1.2)


def test_net_range_with_a_side_without_a_terminal(written):
    found = ranges.load(written(record()))
    assert ranges.net_range(found, {("nmos_rvt", "nmos_diffusion")}, *TT) == (-0.52, None)
    assert ranges.net_range(found, {("nmos_rvt", "nmos_gate"), ("pmos_rvt", "pmos_diffusion")}, *TT) == (None, 1.2)
    assert ranges.net_range(found, {("nmos_rvt", "nmos_gate"), ("pmos_rvt", "pmos_gate")}, *TT) == (-3.0, 1.2)
    assert ranges.net_range(found, set(), *TT) == (None, None)


def test_net_range_at_another_supply(written):
    found = ranges.load(written(record()))
    assert ranges.net_range(found, {("nmos_rvt", "nmos_diffusion")}, "7nm_TT.pm", 25, 0.5) == (-0.72, None)


def device(name, polarity, drain, gate, source):
    return netlist.Device(name, polarity, "d", "g", "s", "b", f"{polarity}_rvt", 2,
                          {"drain": drain, "gate": gate, "source": source, "bulk": "VSS"})


def test_terminals_of_a_net():
    cell = netlist.Netlist("nokit", ["VSS", "VDD", "A", "Y"], ["A"], ["Y"],
                           [device("NM0", "nmos", "6", "A", "VSS"), device("NM1", "nmos", "Y", "B", "6"),
                            device("NM2", "pmos", "Y", "6", "VDD")], {}, "")
    assert ranges.terminals(cell, "6") == {("nmos_rvt", "nmos_diffusion"), ("pmos_rvt", "pmos_gate")}
    assert ranges.terminals(cell, "Y") == {("nmos_rvt", "nmos_diffusion"), ("pmos_rvt", "pmos_diffusion")}
    assert ranges.terminals(cell, "B") == {("nmos_rvt", "nmos_gate")}
    with pytest.raises(AmquellError, match="nokit: net 7 holds no device terminal"):
        ranges.terminals(cell, "7")


def test_terminals_of_the_kit_netlist(cells):
    nand = cells("NAND2xp33_ASAP7_75t_R")
    assert ranges.terminals(nand, "6") == {("nmos_rvt", "nmos_diffusion")}
    assert ranges.terminals(nand, "A") == {("nmos_rvt", "nmos_gate"), ("pmos_rvt", "pmos_gate")}
    assert ranges.terminals(cells("INVx1_ASAP7_75t_SL"), "Y") == {("nmos_slvt", "nmos_diffusion"),
                                                                  ("pmos_slvt", "pmos_diffusion")}


# cards

def test_cards_of_each_flavour_read_from_its_netlist(cfg):
    for flavour, suffix in (("R", "rvt"), ("L", "lvt"), ("SL", "slvt")):
        chosen = dataclasses.replace(cfg, cells=[f"INVx1_ASAP7_75t_{flavour}", f"NAND2xp33_ASAP7_75t_{flavour}"])
        assert ranges.cards(chosen, flavour) == [ranges.Card(f"nmos_{suffix}", "nmos", "2e-08"),
                                                 ranges.Card(f"pmos_{suffix}", "pmos", "2e-08")]
    with pytest.raises(AmquellError, match="holds no cell of flavour L"):
        ranges.cards(dataclasses.replace(cfg, cells=["INVx1_ASAP7_75t_R"]), "L")


def made_up_cell(name, lines):
    devices = [device(line.split()[0], line.split()[5][:4], "Y", "A", "VSS") for line in lines]
    return netlist.Netlist(name, [], [], [], devices, {}, "\n".join(lines))


def test_card_with_two_lengths_fails(cfg, monkeypatch):
    given = {"INVx1_ASAP7_75t_R": ["NM0 a b VSS VSS nmos_rvt L=2e-08 nfin=3"],
             "NAND2xp33_ASAP7_75t_R": ["NM0 a b VSS VSS nmos_rvt L=2e-08 nfin=2",
                                       "NM1 a b c VSS nmos_rvt L=3e-08 nfin=2"]}
    monkeypatch.setattr(ranges.kit, "load_cell", lambda config, name: made_up_cell(name, given[name]))
    chosen = dataclasses.replace(cfg, cells=list(given))
    with pytest.raises(AmquellError, match="NAND2xp33_ASAP7_75t_R: NM1 uses nmos_rvt with L=3e-08, where another"):
        ranges.cards(chosen, "R")
    given["NAND2xp33_ASAP7_75t_R"][1] = "NM1 a b c VSS nmos_rvt nfin=2"
    with pytest.raises(AmquellError, match="NAND2xp33_ASAP7_75t_R: device NM1 gives no L"):
        ranges.cards(chosen, "R")


# the committed records

def test_points_of_the_configuration(cfg):
    found = ranges.points(cfg)
    assert len(found) == 9
    assert [(p.models, p.temp, p.vdd) for p in found if p.models == "7nm_TT.pm"] == [
        ("7nm_TT.pm", 25.0, vdd) for vdd in (0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8)]
    assert {(p.models, p.temp, p.vdd) for p in found} >= {("7nm_FF.pm", 0.0, 0.77), ("7nm_SS.pm", 100.0, 0.63)}


def test_record_path(cfg, config_with, tmp_path):
    assert ranges.record_path(cfg, "SL") == ROOT / "ranges" / "SL.json"
    relative = config.load(config_with("records", '"ranges/{flavour}.json"'))
    assert ranges.record_path(relative, "SL") == tmp_path / "ranges" / "SL.json"
    given = config.load(config_with("records", f'"{tmp_path}/{{flavour}}.json"'))
    assert ranges.record_path(given, "L") == tmp_path / "L.json"
    for value in ('"ranges/R.json"', "3"):
        with pytest.raises(AmquellError, match=r"\[ranges\] records must be a path with \{flavour\}"):
            ranges.record_path(config.load(config_with("records", value)), "R")
    with pytest.raises(AmquellError, match="flavour 'nokit'"):
        ranges.record_path(cfg, "nokit")


def test_record_of_another_flavour_is_refused(cfg, config_with, tmp_path):
    (tmp_path / "L.json").write_text((ROOT / "ranges" / "R.json").read_text())
    given = config.load(config_with("records", f'"{tmp_path}/{{flavour}}.json"'))
    with pytest.raises(AmquellError, match=r"L\.json: holds flavour R, not L"):
        ranges.load_flavour(given, "L")


@pytest.mark.parametrize("flavour", ["R", "L", "SL"])
def test_committed_record_holds_every_point_card_and_kind(cfg, cells, flavour):
    found = ranges.load_flavour(cfg, flavour)
    models = {device.model: device.polarity for device in cells(f"INVx1_ASAP7_75t_{flavour}").devices}
    assert found.step_mv == ranges.STEP_MV
    for point in ranges.points(cfg):
        for card, polarity in models.items():
            for kind in ranges.kinds_of(polarity):
                found.limit(card, kind, point.models, point.temp, point.vdd)


def test_ranges_command_refuses_an_unknown_flavour(capsys):
    assert cli.main(["--config", str(ROOT / "amquell.toml"), "ranges", "R", "nokit"]) == 1
    assert "flavour nokit is not one of R, L, SL" in capsys.readouterr().err


@pytest.mark.parametrize("profile", ["typical_r", "sample"])
def test_ranges_command_refuses_a_profile(capsys, profile):
    assert cli.main(["--config", str(ROOT / "amquell.toml"), "--profile", profile, "ranges"]) == 1
    assert "run them without a profile" in capsys.readouterr().err


def test_ranges_command_parses_without_a_flavour():
    assert cli.parser_of().parse_args(["ranges"]).flavours == []


# ngspice

@pytest.fixture(scope="module")
def rvt():
    return [ranges.Card("nmos_rvt", "nmos", "2e-08"), ranges.Card("pmos_rvt", "pmos", "2e-08")]


@pytest.mark.ngspice
def test_nmos_diffusion_limit_at_tt(cfg, rvt, tmp_path):
    found = ranges.sweep(cfg, "R", rvt, ranges.Point(*TT), tmp_path)
    nmos = found["nmos_rvt"]["nmos_diffusion"]
    assert nmos.turned and nmos.limit_v == pytest.approx(-0.52, abs=0.01)
    assert nmos.limit_v == ranges.load_flavour(cfg, "R").limit("nmos_rvt", "nmos_diffusion", *TT)
    assert found["nmos_rvt"]["nmos_gate"].limit_v == pytest.approx(1.20, abs=0.01)


@pytest.mark.ngspice
@pytest.mark.parametrize("card, kind", [(0, "nmos_diffusion"), (0, "nmos_gate"), (1, "pmos_diffusion"),
                                        (1, "pmos_gate")])
def test_ramp_peak_agrees_with_the_sweep_within_its_step(cfg, rvt, tmp_path, card, kind):
    recorded = ranges.load_flavour(cfg, "R")
    swept = ranges.Curve((), (), recorded.limit(rvt[card].name, kind, *TT), True)
    ramped = ranges.ramp(cfg, "R", rvt[card], kind, ranges.Point(*TT), tmp_path)
    print(f"{kind}: ramp peak {ramped.limit_v:.5f} V against the recorded {swept.limit_v:.3f} V")
    assert ranges.disagreement(swept, ramped) is None
