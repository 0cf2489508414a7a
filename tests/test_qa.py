import dataclasses
import json
import math

import pytest

from amquell import AmquellError, qa


def lines(spec, delivered):
    text = [f"amquell-charge value={v:g}E-12 delivered={q:.6g}E-15 tend=1E-10" for v, q in zip(spec.axis_values, delivered)]
    return "\n".join(text + ["amquell-done"])


@pytest.fixture
def spec(cfg):
    return dataclasses.replace(cfg.pulse("physerd"), axis_values=(5.0, 200.0))


@pytest.mark.parametrize("ratio, passed", [(1.0049, True), (1.0051, False), (0.9951, True), (0.9949, False)])
def test_pulse_charge_bound(spec, ratio, passed):
    findings = qa.judge_pulse_charge(spec, lines(spec, [1.0, ratio]), 1.0)
    assert [f.passed for f in findings] == [True, passed]
    assert findings[1].figure == pytest.approx(ratio)


def test_pulse_charge_scales_with_the_probe_charge(spec):
    # 7.667 fC delivered for 1 fC is what N = tau1 - tau2 gives at tau1 = 5 ps
    findings = qa.judge_pulse_charge(spec, lines(spec, [7.667, 2.0]), 1.0)
    assert not findings[0].passed and findings[0].figure == pytest.approx(7.667)
    assert [f.passed for f in qa.judge_pulse_charge(spec, lines(spec, [2.0, 2.0]), 2.0)] == [True, True]


def test_missing_measure_fails(spec):
    text = lines(spec, [1.0, 1.0]).replace("amquell-charge value=200E-12", "something else")
    findings = qa.judge_pulse_charge(spec, text, 1.0)
    assert findings[0].passed and not findings[1].passed
    assert findings[1].note == "no measured integral" and findings[1].figure is None


def test_garbled_measure_fails(spec):
    text = lines(spec, [1.0, 1.0]).replace("delivered=1E-15", "delivered=$&delivered", 1)
    findings = qa.judge_pulse_charge(spec, text, 1.0)
    assert not findings[0].passed and "garbled" in findings[0].note


def test_run_that_ends_early_fails(spec):
    findings = qa.judge_pulse_charge(spec, lines(spec, [1.0, 1.0]).replace("amquell-done", ""), 1.0)
    assert not findings[-1].passed and findings[-1].note == "charge run ended early"


def test_report(tmp_path, spec):
    findings = qa.judge_pulse_charge(spec, lines(spec, [1.0, 1.2]), 1.0)
    qa.write_report(tmp_path, findings, "run0")
    with pytest.raises(AmquellError, match=r"^pulse charge missed: physerd tau1_ps 200: 1.2 fC of 1 fC$"):
        qa.refuse_misses(findings)
    qa.refuse_misses(findings[:1])
    assert json.loads((tmp_path / "report.json").read_text())["findings"][1]["passed"] is False
    assert "2 items, 1 missed" in (tmp_path / "summary.txt").read_text()
    with pytest.raises(AmquellError, match="no rule"):
        qa.write_report(tmp_path, [], "run0")


def delivered_by_hand(spec, value):
    """Share of Q that the bracket delivers between the strike and the window end."""
    constants = spec.at(value)
    span = spec.window_ps(value) - spec.delay_ps
    if spec.form == "double_exponential":
        rise, fall = constants["tau_rise_ps"], constants["tau_fall_ps"]
        left = fall * math.exp(-span / fall) - rise * math.exp(-span / rise)
        return 1 - left / (fall - rise)
    tau1, tau2, tau3, a = (constants[k] for k in ("tau1_ps", "tau2_ps", "tau3_ps", "a"))
    left = tau1 * math.exp(-span / tau1) - tau2 * math.exp(-span / tau2) + a * tau3 * math.exp(-span / tau3)
    return 1 - left / (tau1 - tau2 + a * tau3)


@pytest.mark.ngspice
@pytest.mark.parametrize("name", ["dexp", "physerd"])
def test_charge_run_against_hand_calculation(cfg, tmp_path, name):
    spec = cfg.pulse(name)
    findings = qa.pulse_charge(spec, tmp_path / name)
    assert len(findings) == len(spec.axis_values) and all(f.passed for f in findings)
    for finding, value in zip(findings, spec.axis_values):
        assert finding.figure == pytest.approx(delivered_by_hand(spec, value), abs=3e-4), finding.line()


def test_echoed_axis_value_is_matched_to_six_digits(spec):
    spec = dataclasses.replace(spec, axis_values=(12.345678, 200.0))
    text = "amquell-charge value=1.23457E-11 delivered=1E-15 tend=1E-10\n" + lines(spec, [1.0, 1.0]).split("\n", 1)[1]
    assert [f.passed for f in qa.judge_pulse_charge(spec, text, 1.0)] == [True, True]
    text = text.replace("value=1.23457E-11", "value=1.23E-11")
    assert [f.passed for f in qa.judge_pulse_charge(spec, text, 1.0)] == [False, True]


# C_in * VDD/2 = 1 fC, so the slope is the charge difference in fC
@pytest.mark.parametrize("second, passed", [(1.6999, False), (1.7001, True), (2.2999, True), (2.3001, False)])
def test_fanout_slope_bounds(second, passed):
    finding = qa.judge_fanout_slope("node", 1.0, second, 2.0, 1.0)
    assert finding.passed is passed and finding.figure == pytest.approx(second - 1.0)


def test_fanout_slope_hand_calculation():
    # INVx1 R tt, run 41367de: (1.271 - 1.047) / (0.6151 fF * 0.70 V / 2) = 1.040
    finding = qa.judge_fanout_slope("node", 1.047, 1.271, 0.6151, 0.70)
    assert finding.figure == pytest.approx(1.0405, abs=1e-3) and finding.passed
    # swapped fanouts give the opposite sign, a miss
    assert not qa.judge_fanout_slope("node", 1.271, 1.047, 0.6151, 0.70).passed


@pytest.mark.parametrize("first, second, capacitance, note", [
    ("no_flip", 1.2, 0.6, "fanout 1 gave 'no_flip'"),
    (1.0, None, 0.6, "fanout 2 gave None"),
    (1.0, 1.2, None, "no input capacitance"),
    (1.0, 1.2, 0.0, "no input capacitance"),
    (1.0, True, 0.6, "fanout 2 gave True"),
])
def test_fanout_slope_without_figures_fails(first, second, capacitance, note):
    finding = qa.judge_fanout_slope("node", first, second, capacitance, 0.7)
    assert not finding.passed and finding.figure is None and note in finding.note


def test_flip_present():
    assert qa.judge_flip_present("node", {"q_t5_f1": 1.0, "q_t5_f2": 1.2}).passed
    missed = qa.judge_flip_present("node", {"q_t5_f1": 1.0, "q_t5_f2": "no_flip"})
    assert not missed.passed and missed.figure == 1 and "q_t5_f2" in missed.note


@pytest.mark.parametrize("charges, note", [({}, "no grid point"), ({"q_t5_f1": "1.0x"}, "not a charge"),
                                           ({"q_t5_f1": -1.0}, "not a charge")])
def test_flip_present_without_figures_fails(charges, note):
    finding = qa.judge_flip_present("node", charges)
    assert not finding.passed and note in finding.note


def test_shortest_pulse_in_either_order(cfg):
    dexp, physerd = cfg.pulse("dexp"), cfg.pulse("physerd")
    assert qa.shortest_pulse([dexp, physerd]) is dexp
    assert qa.shortest_pulse([physerd, dexp]) is dexp
    # physerd's slowest constant at its first point is tau3 = 20 ps; a dexp from 30 ps is slower
    slow = dataclasses.replace(dexp, axis_values=(30.0, 40.0))
    assert qa.shortest_pulse([slow, physerd]) is physerd
    assert qa.shortest_pulse([physerd, slow]) is physerd
    with pytest.raises(AmquellError, match="no pulse spec"):
        qa.shortest_pulse([])


def test_named_sweep():
    plan = {"cell": "NAND2xp33_ASAP7_75t_R", "sweeps": [
        {"state": {"A": 1, "B": 0}, "net": "Y", "strike": "nmos_drain", "output": "Y", "pulse": "dexp",
         "status": "searched"},
        {"state": {"A": 1, "B": 0}, "net": "6", "strike": "pmos_drain", "output": "Y", "pulse": "dexp",
         "status": "no_path"}]}
    assert qa.named_sweep(plan, {"A": 1, "B": 0}, "Y", "nmos_drain", "dexp") == 0
    with pytest.raises(AmquellError, match="no nmos_drain strike on output net Y at A=0 B=0 with pulse dexp"):
        qa.named_sweep(plan, {"A": 0, "B": 0}, "Y", "nmos_drain", "dexp")
    plan["sweeps"][0]["status"] = "no_path"
    with pytest.raises(AmquellError, match="no_path"):
        qa.named_sweep(plan, {"A": 1, "B": 0}, "Y", "nmos_drain", "dexp")
