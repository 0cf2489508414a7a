import os
import subprocess
import sys
from pathlib import Path

import pytest

from amquell import AmquellError, ngspice

CASES = Path(__file__).resolve().parent / "cases"


def test_wrong_library_path(tmp_path):
    with pytest.raises(AmquellError, match="cannot load ngspice's shared library .*nokit"):
        ngspice.Simulator(tmp_path / "nokit" / "libngspice.so")


def test_no_ngspice_on_path(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(AmquellError, match="ngspice is not on PATH"):
        ngspice.library_path()


def test_spiceinit_in_working_folder_is_refused(tmp_path, monkeypatch):
    (tmp_path / ".spiceinit").write_text("set num_threads=4\n")
    monkeypatch.chdir(tmp_path)
    with pytest.raises(AmquellError, match=r"\.spiceinit would be read"):
        ngspice.Simulator(ngspice.library_path())


@pytest.mark.ngspice
def test_deck_with_unknown_model_fails():
    with pytest.raises(AmquellError, match=r"ngspice failed on 'source .*unknown_model.sp'.*\n.*\n.*modelname"):
        ngspice.simulator().load(CASES / "unknown_model.sp")


@pytest.mark.ngspice
def test_missing_deck_fails(tmp_path):
    with pytest.raises(AmquellError, match="does not exist"):
        ngspice.simulator().load(tmp_path / "none.sp")


@pytest.mark.ngspice
def test_divider_reads_back():
    simulator = ngspice.simulator()
    simulator.load(CASES / "divider.sp")
    simulator.command("op")
    assert simulator.vector("b") == [pytest.approx(0.25)]
    simulator.command("alterparam top = 1k")
    simulator.command("reset")
    simulator.command("op")
    assert simulator.vector("b") == [pytest.approx(0.5)]


@pytest.mark.ngspice
@pytest.mark.parametrize("stops, node", [
    (["stop when v(b) > 0.5", "stop when v(c) > 0.3"], "b"), (["stop when v(c) > 0.3", "stop when v(b) > 0.5"], "b"),
    (["stop when v(b) > 0.9", "stop when v(c) > 0.3"], "c"), (["stop when v(b) > 0.5 when v(c) > 0.3"], "both")])
def test_separate_stops_act_as_either_one(stops, node):
    # the strike transient stops on the output's crossing or the struck net's exit, whichever comes first
    simulator = ngspice.simulator()
    simulator.load(CASES / "two_stops.sp")
    simulator.command("reset")
    for stop in stops:
        simulator.command(stop)
    simulator.command("tran 0.01n 10n")
    simulator.command("delete all")
    b, c = simulator.vector("b")[-1], simulator.vector("c")[-1]
    simulator.command("destroy all")
    assert {"b": b > 0.5 and c < 0.3, "c": c > 0.3 and b < 0.9, "both": b > 0.5 and c > 0.3}[node], (b, c)


@pytest.mark.ngspice
@pytest.mark.parametrize("expression, name, message", [
    ("let complex = sqrt(-1)", "complex", "holds no real values"),
    ("let infinite = log(0)", "infinite", "not finite"),
    ("echo no vector made", "never_made", "has no vector 'never_made'"),
])
def test_garbled_value_read_back_fails(expression, name, message):
    simulator = ngspice.simulator()
    simulator.load(CASES / "divider.sp")
    simulator.output(expression)
    with pytest.raises(AmquellError, match=message):
        simulator.vector(name)


@pytest.mark.ngspice
def test_one_library_a_process():
    simulator = ngspice.simulator()
    assert ngspice.simulator() is simulator
    with pytest.raises(AmquellError, match="already runs ngspice"):
        ngspice.simulator(Path("/opt/nokit/libngspice.so"))


@pytest.mark.ngspice
def test_error_line_of_a_command_fails():
    with pytest.raises(AmquellError, match="ngspice failed on 'let x = 1/0'"):
        ngspice.simulator().command("let x = 1/0")


@pytest.mark.ngspice
def test_ngspice_stopping_itself_fails_every_later_command(tmp_path):
    # a stop ends the library for the process, so it runs in a process of its own
    root = Path(__file__).resolve().parent.parent
    result = subprocess.run([sys.executable, str(CASES / "ngspice_stops.py")], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120, env=dict(os.environ, PYTHONPATH=str(root)))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["refused quit ngspice stopped itself with status 0 on 'quit':",
                                          "refused echo after ngspice stopped itself with status 0:"]
