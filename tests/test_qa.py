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
