import json
import math

import pytest

from amquell import AmquellError, config, diffusion, netlist, ser, states
from conftest import ROOT

ROWS = ROOT / "tests" / "cases" / "diffusions" / "rows.sp"
FIN_PITCH_UM, DIFFUSION_UM = 0.027, 0.034
FIN_AREA = FIN_PITCH_UM * DIFFUSION_UM
SETTINGS = config.SerSettings(True, {"nmos_drain": 1.0, "pmos_drain": 1.2}, 1.0)


def on_net(found, net, polarity="nmos"):
    return sorted((d.nfin, sorted(d.terminals)) for d in found if d.net == net and d.polarity == polarity)


def area(cell, state, levels, net, kind):
    (strike,) = [s for s in states.strikes(cell, state, levels, FIN_PITCH_UM, DIFFUSION_UM)
                 if (s.net, s.kind) == (net, kind)]
    return strike.area_um2


# kit cells

def test_kit_gate_pitch(cells):
    assert cells("NAND2xp33_ASAP7_75t_R").gate_pitch_um == pytest.approx(0.054, abs=1e-9)


def test_nand2_net_6_is_one_diffusion(cells):
    nand = cells("NAND2xp33_ASAP7_75t_R")
    assert on_net(diffusion.find(nand), "6") == [(2, [("NM0", "drain"), ("NM1", "source")])]
    levels = {"A": 0, "B": 1, "Y": 1, "6": 1}
    # two fins once, where the sum over terminals gave four
    assert area(nand, {"A": 0, "B": 1}, levels, "6", "nmos_drain") == pytest.approx(2 * FIN_AREA, rel=1e-12)
    assert area(nand, {"A": 0, "B": 1}, levels, "Y", "nmos_drain") == pytest.approx(2 * FIN_AREA, rel=1e-12)


def test_nand2_pmos_output_is_one_diffusion(cells):
    # a free pair of fingers: VDD takes both ends, so Y is the one diffusion between the gates
    nand = cells("NAND2xp33_ASAP7_75t_R")
    assert on_net(diffusion.find(nand), "Y", "pmos") == [(1, [("NM2", "drain"), ("NM3", "source")])]
    levels = {"A": 1, "B": 1, "Y": 0, "6": 0}
    assert area(nand, {"A": 1, "B": 1}, levels, "Y", "pmos_drain") == pytest.approx(FIN_AREA, rel=1e-12)


def test_bufx8_output_alternates_along_the_row(cells):
    buffer = cells("BUFx8_ASAP7_75t_R")
    found = diffusion.find(buffer)
    assert on_net(found, "Y") == [(3, [(f"NM{n}", "drain"), (f"NM{n + 1}", "drain")]) for n in (2, 4, 6, 8)]
    assert [d.net for d in found if d.polarity == "nmos"] == ["VSS", "4"] + ["VSS", "Y"] * 4 + ["VSS"]

    # the PMOS fingers of two and three fins differ in $Y, yet share one row
    assert [d.net for d in found if d.polarity == "pmos"] == ["VDD", "4"] + ["VDD", "Y"] * 4 + ["VDD"]
    high = area(buffer, {"A": 1}, {"A": 1, "4": 0, "Y": 1}, "Y", "nmos_drain")
    low = area(buffer, {"A": 0}, {"A": 0, "4": 1, "Y": 0}, "Y", "pmos_drain")
    assert f"{high:.4g}" == f"{low:.4g}" == "0.01102"


def test_fax1_nets_10_and_11_hold_two_diffusions(cells):
    found = diffusion.find(cells("FAx1_ASAP7_75t_R"))
    assert on_net(found, "10") == [(3, [("NM10", "drain"), ("NM11", "source")]),
                                   (3, [("NM8", "drain"), ("NM9", "source")])]
    assert on_net(found, "11", "pmos") == [(3, [("NM20", "drain"), ("NM21", "source")]),
                                           (3, [("NM22", "drain"), ("NM23", "source")])]


def test_inverter_drain_is_unshared(cells):
    inverter = cells("INVx1_ASAP7_75t_R")
    found = diffusion.find(inverter)
    assert on_net(found, "Y") == [(3, [("NM0", "drain")])]
    assert on_net(found, "Y", "pmos") == [(3, [("NM1", "drain")])]

    # the committed inverter case holds the same area
    plan = json.loads((ROOT / "tests" / "cases" / "cell_inv1_r_tt" / "states.json").read_text())
    committed = {sweep["area_um2"] for sweep in plan["sweeps"]}
    assert committed == {area(inverter, {"A": 0}, {"A": 0, "Y": 1}, "Y", "nmos_drain"),
                         area(inverter, {"A": 1}, {"A": 1, "Y": 0}, "Y", "pmos_drain")}


# made-up rows

def made_up(cell):
    return diffusion.find(netlist.read(ROWS, cell))


@pytest.mark.parametrize("cell", ["FINGERS_RISING", "FINGERS_FALLING"])
def test_free_fingers_put_the_rail_at_the_ends(cell):
    # fins 2, 3, 3, 2 along $X: VSS, Y, VSS, Y, VSS, each shared diffusion taking its larger device
    found = made_up(cell)
    assert [(d.net, d.nfin) for d in found] == [("VSS", 2), ("Y", 3), ("VSS", 3), ("Y", 3), ("VSS", 2)]


def test_free_fingers_without_a_rail_start_on_the_first_net_by_name():
    assert [d.net for d in made_up("NO_RAIL")] == ["P", "Q", "P"]


@pytest.mark.parametrize("cell, nets", [("FIXED_LEFT", ["Z", "VSS", "Y", "VSS", "Y"]),
                                        ("FIXED_RIGHT", ["Y", "VSS", "Y", "VSS", "Z"])])
def test_a_fixed_end_sets_the_fingers(cell, nets):
    assert [d.net for d in made_up(cell)] == nets


def test_pitch_tolerance():
    found = made_up("PITCH")
    # 1.9 nm past the pitch still shares, 2.1 nm past does not
    assert on_net(found, "N") == [(3, [("NM0", "drain"), ("NM1", "source")])]
    assert on_net(found, "K") == [(3, [("NM2", "drain")]), (3, [("NM3", "source")])]


def test_rows_are_fins_that_overlap():
    found = made_up("ROWS")
    # NMOS fins from 27 to 108 nm and from 108 nm up only touch, so the NMOS pair is two rows
    assert on_net(found, "N") == [(3, [("NM0", "drain")]), (3, [("NM1", "source")])]
    assert on_net(found, "P", "pmos") == [(3, [("NM2", "drain"), ("NM3", "source")])]


@pytest.mark.parametrize("cell, shared", [("OVERLAP_IN", True), ("OVERLAP_OUT", False)])
def test_row_overlap_limit(cell, shared):
    # fins of 27 to 108 nm against fins from 106.9 nm up (1.1 nm in common) and from 107.1 nm up (0.9 nm)
    together = [(3, [("NM0", "drain"), ("NM1", "source")])]
    apart = [(3, [("NM0", "drain")]), (3, [("NM1", "source")])]
    assert on_net(made_up(cell), "N") == (together if shared else apart)


def test_neighbours_with_no_net_in_common_fail():
    with pytest.raises(AmquellError, match="APART: devices NM0 and NM1 sit one gate pitch apart with no diffusion"):
        made_up("APART")


def test_nets_that_cannot_alternate_fail():
    with pytest.raises(AmquellError, match="CLASH: the nmos devices NM0, NM1, NM2 .* do not alternate"):
        made_up("CLASH")


# device lines

def broken(tmp_path, old, new):
    text = ROWS.read_text()
    assert text.count(old) == 1
    path = tmp_path / "rows.sp"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("nfin=3 $X=0.1269 $Y=0.027", "nfin=3 $Y=0.027", r"PITCH: device M1 has no \$X position"),
    ("nfin=3 $X=0.233\n+ $Y=0.027", "nfin=3 $X=0.233", r"FIXED_RIGHT: device M3 has no \$Y position"),
    ("$X=0.3561", "$X=0.35.61", r"PITCH: device M3 has a garbled \$X position '0.35.61'"),
    ("$X=0.3 $Y", "$X= $Y", r"PITCH: device M2 has a garbled \$X position ''"),
    ("$X=0.125 $Y=0.108", "$X=0.125 $Y=nan", r"ROWS: device M1 has a garbled \$Y position 'nan'"),
    ("nfin=2 $X=0.071 $Y=0.027\nM1", "nfin=2 $X=0.071 $X=0.072 $Y=0.027\nM1",
     r"FINGERS_RISING: device M0 has two \$X positions"),
    ("M1 Q A P VSS nmos_rvt L=2e-08 W=8.1e-08", "M1 Q A P VSS nmos_rvt L=2e-08", "NO_RAIL: device M1 has no W"),
    ("M1 Q A P VSS nmos_rvt L=2e-08 W=8.1e-08", "M1 Q A P VSS nmos_rvt L=2e-08 W=8.1e-0x",
     "NO_RAIL: device M1 has a garbled W '8.1e-0x'")])
def test_device_line_without_a_placement_fails(tmp_path, old, new, message):
    path = broken(tmp_path, old, new)
    # the pitch is read over every cell of the file, so a broken line fails the read of any cell
    for cell in ("FINGERS_RISING", "PITCH"):
        with pytest.raises(AmquellError, match=message):
            netlist.read(path, cell)


# relative SER of NAND2xp33 R tt

# charges at dexp tau 5 ps and physerd tau1 5 ps, fanout 1, from the sample summary of run 2026-12-20.ec94c9e
# (doc/generated/sample.rst), with each node's levels as the operating points give them
NAND_NODES = [
    ({"A": 0, "B": 0}, {"A": 0, "B": 0, "Y": 1, "6": 0}, "Y", "nmos_drain", 0.780, 1.470),
    ({"A": 0, "B": 1}, {"A": 0, "B": 1, "Y": 1, "6": 1}, "6", "nmos_drain", 0.567, 0.990),
    ({"A": 0, "B": 1}, {"A": 0, "B": 1, "Y": 1, "6": 1}, "Y", "nmos_drain", 0.561, 0.995),
    ({"A": 1, "B": 0}, {"A": 1, "B": 0, "Y": 1, "6": 0}, "Y", "nmos_drain", 0.539, 0.953),
    ({"A": 1, "B": 1}, {"A": 1, "B": 1, "Y": 0, "6": 0}, "Y", "pmos_drain", 0.670, 1.223)]
FINS_BEFORE = {("6", "nmos_drain"): 4, ("Y", "nmos_drain"): 2, ("Y", "pmos_drain"): 2}


def nand_rows(nand, before=False):
    rows = []
    for state, levels, net, kind, dexp, physerd in NAND_NODES:
        found = FINS_BEFORE[net, kind] * FIN_AREA if before else area(nand, state, levels, net, kind)
        for pulse, charge in (("dexp", dexp), ("physerd", physerd)):
            rows.append({"state": states.label(state), "node": net, "strike": kind, "output": "Y", "pulse": pulse,
                         "status": "searched", "area_um2": found, "charges": {"q_t5_f1": charge}})
    return rows


def nand_ser(rows):
    return {point.pulse: point for point in ser.cell_ser("NAND2xp33_ASAP7_75t_R", rows, 4, SETTINGS, 0.01).points}


def test_nand2_net_6_by_hand(cells):
    (row,) = [row for row in nand_rows(cells("NAND2xp33_ASAP7_75t_R"))
              if row["node"] == "6" and row["pulse"] == "dexp"]
    # a quarter of the states, 2 fins of 27 by 34 nm, 0.567 fC at Qs 1.0 fC
    hand = 0.25 * 0.001836 * math.exp(-0.567 / 1.0)
    assert f"{hand:.4g}" == "0.0002604"
    assert f"{nand_ser([row])['dexp'].nmos_drain:.4g}" == "0.0002604"


def test_nand2_ser_before_and_after(cells):
    nand = cells("NAND2xp33_ASAP7_75t_R")
    figures = {}
    for label, before in (("before", True), ("after", False)):
        for pulse, point in nand_ser(nand_rows(nand, before)).items():
            figures[label, pulse] = [f"{getattr(point, part):.4g}" for part in ("nmos_drain", "pmos_drain", "total")]

    # before: the sample's SER table from rounded charges, within the last figure of its 1.524e-3 total
    assert figures["before", "dexp"] == ["0.001261", "0.0002626", "0.001523"]
    assert figures["before", "physerd"] == ["0.0007933", "0.0001657", "0.000959"]
    assert figures["after", "dexp"] == ["0.001", "0.0001313", "0.001132"]
    assert figures["after", "physerd"] == ["0.0006228", "8.283e-05", "0.0007056"]
