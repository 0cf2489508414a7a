import dataclasses
import json
import math
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from amquell import AmquellError, config, qa, search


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


def test_flip_present_counts_out_of_range_as_not_flipping():
    # the planted sign fault pushes INVx1 Y past the NMOS gate limit of its loads before any flip
    missed = qa.judge_flip_present("node", {"q_t5_f1": "out_of_range", "q_t5_f2": "no_flip", "q_t10_f1": 1.2})
    assert not missed.passed and missed.figure == 2
    assert missed.note == "no_flip at q_t5_f2; out_of_range at q_t5_f1"


@pytest.mark.parametrize("charges, note", [({}, "no grid point"), ({"q_t5_f1": "1.0x"}, "not a charge"),
                                           ({"q_t5_f1": -1.0}, "not a charge"), ({"q_t5_f1": "failed"}, "not a charge")])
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


# the slope rule's own charges

class Thresholds:
    """run(charge, fanout) of a node that flips from a charge per fanout; each call is recorded."""

    def __init__(self, thresholds, stops=()):
        self.thresholds, self.stops, self.calls = thresholds, stops, []

    def __call__(self, charge, fanout):
        self.calls.append((fanout, charge))
        if charge in self.stops:
            return search.Transient(charge, False, 3.0, 105.0)
        flipped = charge >= self.thresholds[fanout]
        return search.Transient(charge, flipped, 9.0 if flipped else 105.0, 105.0)


def flips_at(threshold, calls):
    def flips(charge):
        calls.append(charge)
        return charge >= threshold
    return flips


@pytest.mark.parametrize("threshold", [0.9901, 0.995, 0.9999])
def test_bisection_to_a_tenth_of_a_percent(threshold):
    calls = []
    low, high = qa.bisect(flips_at(threshold, calls), 0.99, 1.0, "fanout 1")
    assert low < threshold <= high and high / low <= 1.001
    # both ends, then four bisections of a 1 % bracket
    assert calls[:2] == [0.99, 1.0] and len(calls) == 6


def test_bisection_limit_by_count():
    # a 1 % bracket needs exactly four bisections
    assert qa.bisect(flips_at(0.995, []), 0.99, 1.0, "fanout 1", bisections=4)[1] / 0.995 <= 1.001
    calls = []
    with pytest.raises(AmquellError, match="fanout 1: 3 bisections left .* wider than 1.001"):
        qa.bisect(flips_at(0.995, calls), 0.99, 1.0, "fanout 1", bisections=3)
    assert len(calls) == 5


@pytest.mark.parametrize("threshold, message, runs", [
    (0.98, "fanout 2: the table's lower end 0.99 fC flips", 1),
    (1.01, "fanout 2: the table's charge 1 fC does not flip", 2),
])
def test_bisection_refuses_a_bracket_that_disagrees(threshold, message, runs):
    calls = []
    with pytest.raises(AmquellError, match=message):
        qa.bisect(flips_at(threshold, calls), 0.99, 1.0, "fanout 2")
    # no search around the table's bracket
    assert len(calls) == runs


def points_of(first, second, width=1.01):
    return {1: {"fanout": 1, "lower_fc": first / width, "charge_fc": first},
            2: {"fanout": 2, "lower_fc": second / width, "charge_fc": second}}


def measured(points, thresholds, capacitance=2.0, vdd=1.0, stops=()):
    run = Thresholds(thresholds, stops)
    return qa.measured_fanout_slope("node", points, capacitance, vdd, lambda: run), run


def test_measured_slope_from_the_table_brackets():
    # INVx1 R tt: thresholds inside the table's 1 % brackets at 1.047 and 1.271 fC
    finding, run = measured(points_of(1.047, 1.271), {1: 1.0431, 2: 1.2665}, 0.6151, 0.70)
    first = min(q for f, q in run.calls if f == 1 and q >= 1.0431)
    second = min(q for f, q in run.calls if f == 2 and q >= 1.2665)
    assert first / 1.0431 <= 1.001 and second / 1.2665 <= 1.001
    assert finding.passed and finding.figure == pytest.approx((second - first) / (0.6151 * 0.35))
    assert finding.note.startswith(f"{first:.4g} and {second:.4g} fC")
    assert f"in {len(run.calls)} transients" in finding.note and "table 1.047 and 1.271 fC" in finding.note
    # fanout 1 is measured first, each from its own table ends
    assert run.calls[0] == (1, 1.047 / 1.01) and run.calls[1] == (1, 1.047)
    assert len(run.calls) == 12


# a bracket narrower than the resolution is only confirmed, so the measured charge is the table's
@pytest.mark.parametrize("second, passed", [(1.6999, False), (1.7001, True), (2.2999, True), (2.3001, False)])
def test_measured_slope_band(second, passed):
    finding, run = measured(points_of(1.0, second, 1.0005), {1: 1.0, 2: second})
    assert finding.passed is passed and finding.figure == pytest.approx(second - 1.0)
    assert len(run.calls) == 4


def test_measured_slope_in_both_orders():
    finding, _ = measured(points_of(1.0, 2.0, 1.0005), {1: 1.0, 2: 2.0})
    assert finding.passed and finding.figure == pytest.approx(1.0)
    finding, _ = measured(points_of(2.0, 1.0, 1.0005), {1: 2.0, 2: 1.0})
    assert not finding.passed and finding.figure == pytest.approx(-1.0)


@pytest.mark.parametrize("record, note", [
    (None, "fanout 2 has no table point"),
    ({"fanout": 2, "charge_fc": 2.0}, "lower None, charge 2.0"),
    ({"fanout": 2, "lower_fc": None, "charge_fc": "no_flip"}, "lower None, charge 'no_flip'"),
    ({"fanout": 2, "lower_fc": 2.0, "charge_fc": 1.99}, "lower 2.0, charge 1.99"),
    ({"fanout": 2, "lower_fc": "1.98", "charge_fc": 2.0}, "lower '1.98', charge 2.0"),
    ({"fanout": 2, "lower_fc": True, "charge_fc": 2.0}, "lower True, charge 2.0"),
    ({"fanout": 2, "lower_fc": -1.0, "charge_fc": 2.0}, "lower -1.0, charge 2.0"),
    ({"fanout": 2, "lower_fc": float("nan"), "charge_fc": 2.0}, "lower nan, charge 2.0"),
    ({"fanout": 2, "lower_fc": 1.98, "charge_fc": float("inf")}, "lower 1.98, charge inf"),
])
def test_measured_slope_without_a_bracket_fails(record, note):
    points = points_of(1.0, 2.0)
    if record is None:
        del points[2]
    else:
        points[2] = record
    started = []
    finding = qa.measured_fanout_slope("node", points, 2.0, 1.0, lambda: started.append(1))
    assert not finding.passed and finding.figure is None and note in finding.note
    # nothing is loaded or run for an input that is not whole
    assert not started and finding.note.endswith("(0 transients)")


def test_measured_slope_without_capacitance_fails():
    started = []
    finding = qa.measured_fanout_slope("node", points_of(1.0, 2.0), None, 1.0, lambda: started.append(1))
    assert not finding.passed and "no input capacitance of INVx1" in finding.note and not started


def test_measured_slope_with_a_bracket_that_disagrees_fails():
    # fanout 2 flips below the table's lower end
    finding, run = measured(points_of(1.0, 2.0), {1: 0.995, 2: 1.9})
    assert not finding.passed and finding.figure is None
    assert finding.note == f"fanout 2: the table's lower end {2.0 / 1.01:.6g} fC flips ({len(run.calls)} transients)"


def test_measured_slope_with_a_stopped_transient_fails():
    finding, run = measured(points_of(1.0, 2.0), {1: 0.995, 2: 1.99}, stops=(2.0,))
    assert not finding.passed and finding.figure is None
    assert finding.note.startswith("transient stopped at 3 ps before its window end 105 ps: fanout 2, charge 2 fC")
    assert run.calls[-1] == (2, 2.0)


def test_measured_slope_that_cannot_load_fails():
    def start():
        raise AmquellError("device models nokit.osdi do not exist")
    finding = qa.measured_fanout_slope("node", points_of(1.0, 2.0), 2.0, 1.0, start)
    assert not finding.passed and finding.note == "device models nokit.osdi do not exist (0 transients)"


@pytest.mark.ngspice
def test_slope_charges_against_fixed_charges(cfg, tmp_path, capsys):
    # BUFx8 R tt at its named node, where the 1 % of the table moves the slope by 0.64
    from amquell import cli, probe, states

    named, spec = cfg.named["BUFx8"], qa.shortest_pulse(cfg.pulses)
    analysed = probe.Analysed(cfg, "BUFx8_ASAP7_75t_R", "tt", tmp_path / "cell")
    state = states.parse_label(named.state, analysed.cell.inputs)
    strike = next(s for s in analysed.found.strikes
                  if s.state == state and s.net == named.net and s.kind == named.strike)
    sweep = analysed.sweep(strike, named.net, spec.name)
    first = dataclasses.replace(spec, axis_values=spec.axis_values[:1])
    table = analysed.run(sweep, first, qa.SLOPE_FANOUTS, cfg.search, tmp_path / "table")
    points = {p.fanout: search.point_record(p) for p in table.points}

    runs = []

    def start():
        run = qa.slope_strikes(sweep, analysed.cell, analysed.load, analysed.corner, analysed.models, analysed.osdi,
                               spec, cfg.search, tmp_path / "slope", analysed.ranges)

        def recorded(charge, fanout):
            transient = run(charge, fanout)
            runs.append((fanout, charge, transient.flipped))
            return transient
        return recorded

    # C_in of INVx1 R tt, 0.6151 fF, from the pin run of run 41367de; the verdict is not judged here
    finding = qa.measured_fanout_slope("BUFx8", points, 0.6151, 0.70, start)
    with capsys.disabled():
        print(f"\nBUFx8 R tt Y A=1: table {table.transients} transients, {finding.line()}")
    assert finding.figure is not None, finding.note

    # the second path: the fixed-charge runs of the command line, just below and at each measured charge
    for fanout in qa.SLOPE_FANOUTS:
        charge = min(q for f, q, flipped in runs if f == fanout and flipped)
        assert max(q for f, q, flipped in runs if f == fanout and not flipped) * qa.SLOPE_RESOLUTION >= charge
        argv = ["--config", str(cfg.path), "--build", str(tmp_path / "fixed"), "charges", "BUFx8_ASAP7_75t_R", "tt",
                "--net", named.net, "--state", named.state, "--strike", named.strike, "--pulse", spec.name,
                "--taus", f"{spec.axis_values[0]:g}", "--fanouts", str(fanout),
                "--charges", f"{charge / qa.SLOPE_RESOLUTION:.12g},{charge:.12g}"]
        assert cli.main(argv) == 0
        line = capsys.readouterr().out.splitlines()[-1]
        assert [mark[-1] for mark in line.split(": ", 1)[1].split()] == [".", "F"], line


# the rules on the written cell files

@pytest.mark.parametrize("written, charges, passed", [
    ("1.045", ["1.045", "1.532", "no_flip"], True),
    ("1.045", ["out_of_range", "1.045", "1.532"], True),
    ("1.04493", ["1.532", "1.045"], True),
    ("1.045", ["1.532", "1.044"], False),
    ("1.045", ["1.044", "1.532"], False),
    ("1.044", ["1.045", "1.532"], False),
    ("1.532", ["1.045", "1.532"], False),
])
def test_least_value(written, charges, passed):
    found = qa.judge_least_value("INVx1_ASAP7_75t_R tt Y", written, charges)
    assert found.passed is passed


@pytest.mark.parametrize("written, charges, note", [
    (None, ["1.045"], "no critical_charge_min"),
    ("1.045", ["no_flip", "failed", "out_of_range"], "no charge in the CSV"),
    ("1.045", ["1.o45"], "is not a number"),
    ("one", ["1.045"], "is not a number"),
])
def test_least_value_without_figures_fails(written, charges, note):
    found = qa.judge_least_value("INVx1_ASAP7_75t_R tt Y", written, charges)
    assert not found.passed and note in found.note


@pytest.mark.parametrize("size, passed", [(51200, False), (51199, True)])
def test_file_size_at_the_writers_limit(tmp_path, size, passed):
    path = tmp_path / "INVx1_ASAP7_75t_R.qcrit.csv"
    path.write_bytes(b"x" * size)
    found = qa.judge_file_size("INVx1_ASAP7_75t_R tt qcrit.csv", path)
    assert qa.FILE_SIZE_LIMIT == 50 * 1024 and found.passed is passed and found.figure == size


def test_missing_file_fails_with_its_name(tmp_path):
    found = qa.judge_file_size("INVx1_ASAP7_75t_R tt ser.csv", tmp_path / "INVx1_ASAP7_75t_R.ser.csv")
    assert not found.passed and "INVx1_ASAP7_75t_R.ser.csv is missing" in found.note


@pytest.mark.parametrize("temp, marked, passed", [
    (125, False, True), (126, False, False), (-41, False, False), (-40, False, True),
    (126, True, True), (-41, True, True), (25, True, False),
])
def test_temperature(temp, marked, passed):
    assert qa.judge_temperature("INVx1_ASAP7_75t_R hot lib", temp, marked).passed is passed


EXPECTED = Path(__file__).resolve().parent / "cases" / "cell_inv1_r_tt" / "expected"
CELL = "INVx1_ASAP7_75t_R"


def written_case(tmp_path, lib=lambda text: text, table=lambda text: text):
    library, charges = tmp_path / f"{CELL}.lib", tmp_path / f"{CELL}.qcrit.csv"
    library.write_text(lib((EXPECTED / f"{CELL}.lib").read_text()))
    charges.write_text(table((EXPECTED / f"{CELL}.qcrit.csv").read_text()))
    return library, charges


def test_least_value_of_the_written_case(tmp_path):
    found = qa.least_value_findings(CELL, "tt", *written_case(tmp_path), listed=False)
    assert [(f.item, f.passed) for f in found] == [(f"{CELL} tt Y", True)]


def test_least_value_one_digit_lower_in_the_csv(tmp_path):
    library, charges = written_case(tmp_path, table=lambda text: text.replace(",1.532,", ",1.044,", 1))
    (found,) = qa.least_value_findings(CELL, "tt", library, charges, listed=False)
    assert not found.passed and not found.listed and "CSV least 1.044" in found.note
    (found,) = qa.least_value_findings(CELL, "tt", library, charges, listed=True)
    assert not found.passed and found.listed


@pytest.mark.parametrize("edit, note", [
    (lambda text: text.replace("critical_charge_min : 1.045;", ""), "no critical_charge_min"),
    (lambda text: text.replace("cell (INVx1_ASAP7_75t_R)", "cell (BUFx8_ASAP7_75t_R)"), "has no cell"),
    (lambda text: text[:len(text) // 2], "end of file"),
])
def test_least_value_of_a_garbled_library_fails(tmp_path, edit, note):
    (found,) = qa.least_value_findings(CELL, "tt", *written_case(tmp_path, lib=edit), listed=False)
    assert not found.passed and note in found.note


def test_least_value_without_a_csv_fails(tmp_path):
    library, charges = written_case(tmp_path)
    charges.unlink()
    (found,) = qa.least_value_findings(CELL, "tt", library, charges, listed=False)
    assert not found.passed and "does not exist" in found.note


@pytest.mark.parametrize("temp, extrapolated", [("25", "no"), ("126", "yes")])
def test_written_temperature_of_a_csv(tmp_path, temp, extrapolated):
    _, charges = written_case(tmp_path, table=lambda text: text.replace(
        "temp=25 extrapolated=no", f"temp={temp} extrapolated={extrapolated}"))
    assert qa.written_temperature(charges) == (float(temp), extrapolated == "yes")


def test_written_temperature_of_a_library(tmp_path):
    library, _ = written_case(tmp_path)
    assert qa.written_temperature(library) == (25.0, False)
    library, _ = written_case(tmp_path, lib=lambda text: text.replace(
        "nom_temperature : 25;", "nom_temperature : 150;").replace(
        "25 C;", "150 C; extrapolated: temperature outside -40 to 125 C;"))
    assert qa.written_temperature(library) == (150.0, True)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("extrapolated=no", "extrapolated=maybe"), "neither yes nor no"),
    (lambda text: text.replace("temp=25", "temp=warm"), "is not a number"),
    (lambda text: text.replace("temp=25 ", ""), "shared fields missing: temp"),
])
def test_written_temperature_of_a_garbled_csv_fails(tmp_path, edit, message):
    _, charges = written_case(tmp_path, table=edit)
    with pytest.raises(AmquellError, match=message):
        qa.written_temperature(charges)


def test_cell_files_of_the_case(cfg, tmp_path):
    folder = tmp_path / "cells" / "R" / "tt"
    folder.mkdir(parents=True)
    # the default configuration sweeps the supply at tt, so the case has its supply CSV too
    suffixes = qa.CHARGE_FILES + ("supply.csv",)
    for suffix in suffixes:
        (folder / f"{CELL}.{suffix}").write_text((EXPECTED / f"{CELL}.{suffix}").read_text())
    found = qa.cell_file_findings(cfg, tmp_path, CELL, "tt", set())
    assert [(f.rule, f.item.split()[-1], f.passed) for f in found] == (
        [("file size", suffix, True) for suffix in suffixes] + [("temperature", suffix, True) for suffix in suffixes]
        + [("least value", "Y", True)])

    (folder / f"{CELL}.ser.csv").unlink()
    missed = {(f.rule, f.item) for f in qa.cell_file_findings(cfg, tmp_path, CELL, "tt", set()) if not f.passed}
    assert missed == {("file size", f"{CELL} tt ser.csv"), ("temperature", f"{CELL} tt ser.csv")}


# trends

@pytest.mark.parametrize("second, sign", [(1.01, 0), (1.0102, 1), (1 / 1.01, 0), (1 / 1.0102, -1), (1.0, 0)])
def test_trend_sign_just_past_the_resolution(second, sign):
    assert qa.trend_sign(1.0, second, 1.01) == sign


def sequence(charges, x=(1, 2, 4, 8)):
    return {"pulse": "dexp", "state": "A=0", "node": "Y", "strike": "nmos_drain", "tau_ps": 5.0,
            "points": list(zip(x, charges))}


@pytest.mark.parametrize("charges, counts, against", [
    ([1.0, 1.5, 2.0, 3.0], "3 rise, 0 fall, 0 flat", []),
    ([3.0, 2.0, 1.5, 1.0], "0 rise, 3 fall, 0 flat", ["falls"] * 3),
    ([2.0, 2.01, 2.0, 2.01], "0 rise, 0 fall, 3 flat", ["flat within 1.01"] * 3),
])
def test_trend_of_a_rising_falling_and_flat_sequence(charges, counts, against):
    for points in (charges, charges[::-1]):
        x = (1, 2, 4, 8) if points is charges else (8, 4, 2, 1)
        summary, *rest = qa.trend_of("fanout trend", f"{CELL} tt Y", [sequence(points, x)], "fanout", "", 1.01)
        assert f"3 intervals over fanout: {counts} within 1.01; 0 left out" in summary.note
        assert [finding.note.rpartition(", ")[2] for finding in rest] == against
        assert all(not finding.judged and finding.passed is None for finding in [summary, *rest])


def test_trend_against_the_thesis_names_its_figures():
    _, falls = qa.trend_of("supply trend", f"{CELL} tt Y", [sequence([1.2, 1.1], (0.6, 0.65))], "VDD", " V", 1.01)
    assert falls.note == "dexp A=0 node Y nmos_drain, constant 5 ps: VDD 0.6 to 0.65 V, 1.2 to 1.1 fC, falls"
    assert falls.figure == pytest.approx(1.1 / 1.2)


def test_trend_leaves_out_an_interval_without_a_charge():
    summary, skipped = qa.trend_of("supply trend", f"{CELL} tt Y",
                                   [sequence([1.0, "failed", 1.3, 1.4], (0.5, 0.55, 0.6, 0.65))], "VDD", " V", 1.01)
    assert "1 intervals over VDD: 1 rise" in summary.note and "2 left out" in summary.note
    assert skipped.note.endswith("left out VDD 0.5 to 0.55 V (failed at 0.55 V); VDD 0.55 to 0.6 V (failed at 0.55 V)")


def test_findings_are_counted_apart_and_fail_no_gate(tmp_path):
    findings = [qa.Finding("least value", f"{CELL} tt Y", 1.0, "Liberty = CSV least", True),
                *qa.trend_of("fanout trend", f"{CELL} tt Y", [sequence([2.0, 1.0])], "fanout", "", 1.01)]
    qa.refuse_misses(findings)
    qa.write_report(tmp_path, findings, "run0")
    text = (tmp_path / "summary.txt").read_text()
    assert "1 items, 0 missed, 0 of them listed in signoff/pending; 2 trend findings, not judged" in text
    assert text.count(" finding  ") == 2
    with pytest.raises(AmquellError, match="no rule"):
        qa.write_report(tmp_path, findings[1:], "run0")


def test_trend_findings_of_the_case(cfg, tmp_path):
    folder = tmp_path / "cells" / "R" / "tt"
    folder.mkdir(parents=True)
    result = json.loads((EXPECTED / f"{CELL}.json").read_text())
    result.pop("supply", None)
    (folder / f"{CELL}.json").write_text(json.dumps(result))
    cfg = dataclasses.replace(cfg, datasheet=None)
    fanout, supply = qa.trend_findings(cfg, tmp_path, CELL, "tt")
    assert fanout.note.startswith("96 intervals over fanout: 96 rise, 0 fall") and not fanout.judged
    assert "no [datasheet] table" in supply.note and not supply.judged

    # where the configuration asks for a supply sweep, a cell file without it is a miss
    asked = dataclasses.replace(cfg, datasheet=config.DatasheetSettings("tt", (0.5, 0.7), 4))
    *_, missing = qa.trend_findings(asked, tmp_path, CELL, "tt")
    assert missing.judged and missing.passed is False and "holds no supply record" in missing.note

    (folder / f"{CELL}.json").unlink()
    (missed,) = qa.trend_findings(cfg, tmp_path, CELL, "tt")
    assert missed.judged and missed.passed is False and f"{CELL}.json is missing" in missed.note


# named-node misses on the pending list

BUFFER = "BUFx8_ASAP7_75t_R"


def named_miss(cell, corner, rule="flip present"):
    return qa.Finding(rule, f"{cell} {corner} Y nmos_drain dexp", 8.0, "every point flips", False, "no_flip at q_t5_f8")


@pytest.mark.parametrize("order", [1, -1])
def test_miss_listed_by_its_item_row_alone(order):
    pending = {f"qa:flip_present:{BUFFER}/ff"}
    judged = [(BUFFER, "ff"), (CELL, "tt")][::order]
    found = {(cell, corner): qa.listed_by_item([named_miss(cell, corner)], cell, corner, pending)[0]
             for cell, corner in judged}
    assert found[(BUFFER, "ff")].listed and found[(CELL, "tt")].listed is False
    assert found[(BUFFER, "ff")].note.endswith(f"listed in signoff/pending as qa:flip_present:{BUFFER}/ff")
    with pytest.raises(AmquellError) as raised:
        qa.refuse_misses(list(found.values()))
    assert str(raised.value) == f"flip present missed: {CELL} tt Y nmos_drain dexp: no_flip at q_t5_f8"


@pytest.mark.parametrize("cell, corner, rule", [(BUFFER, "tt", "flip present"), ("BUFx8_ASAP7_75t_L", "ff",
                                                                                   "flip present"),
                                                (BUFFER, "ff", "fanout slope")])
def test_item_row_lists_no_other_corner_flavour_or_rule(cell, corner, rule):
    (found,) = qa.listed_by_item([named_miss(cell, corner, rule)], cell, corner, {f"qa:flip_present:{BUFFER}/ff"})
    assert not found.listed


def test_item_row_leaves_a_pass_as_it_was():
    passed = qa.Finding("flip present", f"{BUFFER} ff", 0.0, "every point flips", True, "30 points")
    assert qa.listed_by_item([passed], BUFFER, "ff", {f"qa:flip_present:{BUFFER}/ff"}) == [passed]


@pytest.mark.parametrize("row", ["qa:flip_present", "qa:fanout_slope", f"qa:flip_present:{BUFFER}",
                                 "qa:flip_present:*/ff", f"qa:flip_present:{BUFFER}/*", f"qa:flip_present:{BUFFER}/ff/x",
                                 f"qa:flip_present:{BUFFER}/ff:dexp"])
def test_row_of_no_one_item_lists_nothing_and_misses(row):
    for cell, corner in ((BUFFER, "ff"), (CELL, "tt")):
        (found,) = qa.listed_by_item([named_miss(cell, corner, row.split(":")[1].replace("_", " "))], cell, corner,
                                     {row})
        assert not found.listed
    (found,) = qa.pending_findings({row, "liberty:FAx1_ASAP7_75t_R/*/present", "qa:mapping/tt/x"})
    assert found.passed is False and found.item == "signoff/pending" and row in found.note


def test_pending_list_of_item_rows_only():
    assert qa.pending_findings({f"qa:flip_present:{BUFFER}/ff", f"qa:fanout_slope:{CELL}/tt",
                                "liberty:FAx1_ASAP7_75t_R/*/present", "search:ideal_source"}) == []
    (found,) = qa.pending_findings({"qa:playback"})
    assert found.rule == "playback" and not found.passed


def test_the_pending_list_keys_its_qa_miss_to_its_item():
    pending = qa.pending_rows(qa.PENDING)
    assert f"qa:flip_present:{BUFFER}/ff" in pending and "qa:flip_present" not in pending
    assert qa.pending_findings(pending) == []
    row = next(line for line in qa.PENDING.read_text().splitlines()
               if line.startswith(f"amquell:qa:flip_present:{BUFFER}/ff "))
    assert "8 of 30 grid points are no_flip" in row and "2026-12-20.1b3de25.75746593d3" in row


def test_qa_run_lists_only_the_item_row(cfg, tmp_path, monkeypatch):
    # the rules of a run_r build stubbed: BUFx8 at ff misses flip present, and INVx1 at tt too where planted
    def named(cfg, build, cell, corner):
        missing = (cell, corner) in planted
        return [named_miss(cell, corner) if missing else
                qa.Finding("flip present", f"{cell} {corner}", 0.0, "every point flips", True)]
    for name in ("cell_file_findings", "playback_findings"):
        monkeypatch.setattr(qa, name, lambda *args: [])
    monkeypatch.setattr(qa, "trend_findings", lambda *args: [])
    monkeypatch.setattr(qa, "pulse_charge", lambda spec, folder: [])
    monkeypatch.setattr(qa, "named_findings", named)
    run_r = config.load(cfg.path, "run_r")

    planted = {(BUFFER, "ff")}
    qa.run(run_r, tmp_path)
    summary = (tmp_path / "qa" / "summary.txt").read_text()
    assert "18 items, 1 missed, 1 of them listed in signoff/pending" in summary

    planted = {(BUFFER, "ff"), (CELL, "tt")}
    with pytest.raises(AmquellError, match=rf"^flip present missed: {CELL} tt Y nmos_drain dexp"):
        qa.run(run_r, tmp_path)

    # the row of the rule alone, as the pending list held it, lists neither and misses itself
    pending = tmp_path / "pending"
    pending.write_text(qa.PENDING.read_text().replace(f"amquell:qa:flip_present:{BUFFER}/ff ",
                                                      "amquell:qa:flip_present "))
    monkeypatch.setattr(qa, "PENDING", pending)
    planted = {(BUFFER, "ff")}
    with pytest.raises(AmquellError) as raised:
        qa.run(run_r, tmp_path)
    assert str(raised.value).splitlines() == [
        "flip present missed: signoff/pending: row qa:flip_present names no one cell and corner, so it lists nothing",
        f"flip present missed: {BUFFER} ff Y nmos_drain dexp: no_flip at q_t5_f8"]


ROOT = Path(__file__).resolve().parent.parent
FAULT = "flip present missed: INVx1_ASAP7_75t_R tt Y A=0 nmos_drain dexp"


@pytest.mark.ngspice
@pytest.mark.parametrize("keyed", [False, True])
def test_planted_sign_fault_fails_node_check_with_the_pending_list(tmp_path, keyed):
    # the [[fault]] sign_wrong_state of signoff/sample.toml: the patch in a copy of the project, then make node-check
    copy = tmp_path / "project"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".git", ".venv", "build", "__pycache__", "*.egg-info",
                                                              ".pytest_cache"))
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(ROOT / "tests" / "faults" / "sign_wrong_state.patch")],
                   cwd=copy, check=True, timeout=60)
    assert (copy / "signoff" / "pending").read_text() == qa.PENDING.read_text()

    # rows keyed to the planted miss itself, which node-check must not read either
    if keyed:
        with (copy / "signoff" / "pending").open("a") as pending:
            pending.write(f"amquell:qa:flip_present:{CELL}/tt    planted by this test\n"
                          f"amquell:qa:fanout_slope:{CELL}/tt    planted by this test\n")

    # the copy's own amquell runs, because python -m puts the working folder first
    venv = ROOT / ".venv"
    environment = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "PYTHONPATH")}
    done = subprocess.run(["make", "--no-print-directory", "node-check", f"VENV={venv}", "-o", f"{venv}/.done"],
                          cwd=copy, capture_output=True, text=True, timeout=900, env=environment)
    printed = done.stdout + done.stderr
    assert done.returncode != 0, printed
    assert FAULT in printed and "fanout slope missed" in printed, printed
    assert "listed" not in printed, printed
