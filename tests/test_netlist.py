import pytest

from amquell import AmquellError, config, kit, netlist


def test_inverter_nets(cells):
    inverter = cells("INVx1_ASAP7_75t_R")
    assert sorted(inverter.nets) == ["A", "Y"]
    assert inverter.inputs == ["A"] and inverter.outputs == ["Y"]


def test_nand_nets(cells):
    nand = cells("NAND2xp33_ASAP7_75t_R")
    assert sorted(nand.nets) == ["6", "A", "B", "Y"]
    terminals = {d.name: d.nets for d in nand.devices}
    assert terminals["NM0"]["drain"] == "6" and terminals["NM1"]["source"] == "6"
    assert terminals["NM0"]["source"] == "VSS"


def test_ready_for_ngspice(cells):
    text = cells("INVx1_ASAP7_75t_R").text
    assert "\nNM0 " in text and "\nM0 " not in text
    assert " W=" not in text and "$" not in text


def test_low_resistors_raised(cells):
    text = cells("INVx1_ASAP7_75t_R").text
    values = [float(line.split()[3]) for line in text.splitlines() if line[:1] in "rR" and len(line.split()) > 3]
    assert values and min(values) == pytest.approx(0.05)


def test_first_port_taken_in_fails(tmp_path, cfg):
    source = kit.netlist_path(cfg, "R").read_text()
    start = source.index(".subckt PM_INVx1_ASAP7_75t_R%A")
    end = source.index(".ends", source.index(".subckt INVx1_ASAP7_75t_R ")) + 5
    # the R1 fault: the capacitor ground taken in as a node of the net
    broken = source[start:end].replace("x_PM_INVx1_ASAP7_75t_R%A vss A", "x_PM_INVx1_ASAP7_75t_R%A vss vss A")
    broken = broken.replace(".subckt PM_INVx1_ASAP7_75t_R%A vss 22", ".subckt PM_INVx1_ASAP7_75t_R%A vss 0 22")
    path = tmp_path / "cells.sp"
    path.write_text(broken)
    with pytest.raises(AmquellError, match="holds the rail"):
        netlist.read(path, "INVx1_ASAP7_75t_R")


def test_missing_netlist(tmp_path):
    with pytest.raises(AmquellError, match="does not exist"):
        netlist.read(tmp_path / "none.sp", "INVx1_ASAP7_75t_R")


def test_missing_cell(cfg):
    with pytest.raises(AmquellError, match="NOCELL_ASAP7_75t_R is not in"):
        netlist.read(kit.netlist_path(cfg, "R"), "NOCELL_ASAP7_75t_R")


def test_bad_cell_name():
    with pytest.raises(AmquellError, match="not an ASAP7"):
        config.split_name("INVx1_nokit")
