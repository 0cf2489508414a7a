from pathlib import Path

import pytest

from amquell import cli

ROOT_CONFIG = str(Path(__file__).resolve().parent.parent / "amquell.toml")


@pytest.mark.parametrize("argv, message", [
    (["--config", "none.toml", "plan"], "none.toml does not exist"),
    (["--config", ROOT_CONFIG, "states", "NOCELL_ASAP7_75t_R", "tt"], "not in the configuration"),
    (["--config", ROOT_CONFIG, "states", "INVx1_ASAP7_75t_R", "hot"], "corner 'hot' is not in"),
    (["--config", ROOT_CONFIG, "--profile", "nokit", "plan"], "no [profile.nokit]"),
])
def test_bad_input_is_named(argv, message, capsys):
    assert cli.main(argv) == 1
    assert message in capsys.readouterr().err


def test_sweep_before_states_is_named(capsys, tmp_path):
    argv = ["--config", ROOT_CONFIG, "--build", str(tmp_path), "sweep", "INVx1_ASAP7_75t_R", "tt", "0"]
    assert cli.main(argv) == 1
    assert "states.json is missing" in capsys.readouterr().err


def test_plan_lists_every_cell_and_corner(capsys):
    assert cli.main(["--config", ROOT_CONFIG, "--profile", "sample", "plan"]) == 0
    text = capsys.readouterr().out
    assert "INVx1_ASAP7_75t_R.mk" in text and "NAND2xp33_ASAP7_75t_R.mk" in text
    assert "build/lib/tt/amquell_asap7sc7p5t_R_tt.lib" in text


@pytest.mark.parametrize("extra, message", [
    (["--state", "A=1", "--pulse", "nokit"], "pulse 'nokit' is not in"),
    (["--state", "B=1", "--pulse", "physerd"], "'B=1' is not one input of A"),
])
def test_node_bad_input_is_named(extra, message, capsys, tmp_path):
    argv = ["--config", ROOT_CONFIG, "--build", str(tmp_path), "node", "INVx1_ASAP7_75t_R", "tt", "--net", "Y",
            "--strike", "nmos_drain"] + extra
    assert cli.main(argv) == 1
    assert message in capsys.readouterr().err


@pytest.mark.ngspice
def test_node_without_that_strike_is_named(capsys, tmp_path):
    # at A=1 the inverter's output is low, so it takes a pmos_drain strike, never an nmos_drain one
    argv = ["--config", ROOT_CONFIG, "--build", str(tmp_path), "node", "INVx1_ASAP7_75t_R", "tt", "--net", "Y",
            "--state", "A=1", "--strike", "nmos_drain", "--pulse", "physerd"]
    assert cli.main(argv) == 1
    assert "net Y takes no nmos_drain strike at A=1" in capsys.readouterr().err
