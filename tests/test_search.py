import dataclasses

import pytest

from amquell import AmquellError, kit, search, spice

SWEEP = search.Sweep("INVx1_ASAP7_75t_R", {"A": 0}, "Y", "nmos_drain", "NM0", "N_M0_d", "Y", 1, "dexp")
POINT = "amquell-point fanout=1 tau=5E-12 result=flip qcrit=1.05E-15 lower=1.04E-15 runs=2 bisections=0"
RUNS = ["transient q=9E-14 flip=1 tlast=6E-12 tend=1.05E-10", "transient q=1.05E-15 flip=1 tlast=9E-12 tend=1.05E-10"]


def parse(lines):
    return search.parse("\n".join(lines), SWEEP, (1,), [5.0], [92.1])


def test_parse_point():
    result = parse(RUNS + [POINT, "amquell-done"])
    assert result.charges() == {"q_t5_f1": pytest.approx(1.05)}
    assert result.transients == 2


def test_parse_garbled_line():
    with pytest.raises(AmquellError, match="garbled"):
        parse(RUNS + [POINT.replace("qcrit=1.05E-15", "qcrit=1.05E-15x"), "amquell-done"])


@pytest.mark.parametrize("drop", [POINT, "amquell-done"])
def test_parse_missing_line(drop):
    with pytest.raises(AmquellError, match="INVx1_ASAP7_75t_R nmos_drain on net Y"):
        parse([line for line in RUNS + [POINT, "amquell-done"] if line != drop])


def test_parse_aborted_names_node_state_charge():
    with pytest.raises(AmquellError, match=r"aborted.*net Y.*A=0.*charge 50 fC"):
        parse(["amquell-aborted fanout=1 tau=3E-12 q=5E-14 tlast=1.1E-11"])


def test_parse_limit():
    with pytest.raises(AmquellError, match="bisection limit"):
        parse(["amquell-limit fanout=1 tau=5E-12 reason=bisection q=1E-15"])


def test_parse_count_mismatch():
    with pytest.raises(AmquellError, match="transient count"):
        parse(RUNS[:1] + [POINT, "amquell-done"])


def test_met_stop_is_not_an_error():
    text = "1 : condition met: stop  when v(y) < 0.35\ndoAnalyses: Too many iterations without convergence\n"
    assert spice.errors(text) == []
    assert spice.errors("doAnalyses: Too many iterations without convergence\n")


def run_point(cfg, cells, folder, corner_name, state, level, tau, **limits):
    corner = cfg.corner(corner_name)
    spec = dataclasses.replace(cfg.pulses[0], axis_values=(tau,))
    bounds = dataclasses.replace(cfg.search, **limits)
    sweep = dataclasses.replace(SWEEP, state=state, output_level=level)
    inverter = cells("INVx1_ASAP7_75t_R")
    return search.run_sweep(sweep, inverter, inverter, corner, kit.model_path(cfg, corner), kit.osdi_path(cfg),
                            spec, (1,), bounds, folder)


@pytest.mark.ngspice
def test_aborted_transient_fails_with_node_named(cfg, cells, tmp_path):
    # 200 fC pulled out of the low output stalls ngspice at ff before the window ends
    with pytest.raises(AmquellError, match=r"aborted.*net Y \(node N_M0_d\) at A=1.*charge 200 fC"):
        run_point(cfg, cells, tmp_path, "ff", {"A": 1}, 0, 3.0, charge_ceiling_fc=200.0, current_ceiling_ma=1000.0)


@pytest.mark.ngspice
def test_bisection_limit(cfg, cells, tmp_path):
    done = run_point(cfg, cells, tmp_path / "free", "tt", {"A": 0}, 1, 5.0)
    needed = done.points[0].bisections
    assert needed >= 2
    exact = run_point(cfg, cells, tmp_path / "exact", "tt", {"A": 0}, 1, 5.0, bisection_steps=needed)
    assert exact.points[0].charge_fc == done.points[0].charge_fc
    with pytest.raises(AmquellError, match="bisection limit"):
        run_point(cfg, cells, tmp_path / "short", "tt", {"A": 0}, 1, 5.0, bisection_steps=needed - 1)


@pytest.mark.ngspice
def test_fanout_slope_against_input_capacitance(cfg, cells, tmp_path):
    # at the shortest pulse each added INVx1 costs about its input capacitance times VDD/2
    from amquell import timing

    corner = cfg.corner("tt")
    inverter = cells("INVx1_ASAP7_75t_R")
    spec = dataclasses.replace(cfg.pulses[0], axis_values=(cfg.pulses[0].axis_values[0],))
    result = search.run_sweep(SWEEP, inverter, inverter, corner, kit.model_path(cfg, corner), kit.osdi_path(cfg),
                              spec, (1, 2), cfg.search, tmp_path / "sweep")
    first, second = (p.charge_fc for p in result.points)
    capacitance = timing.pin_capacitance(inverter, "A", corner, cfg, tmp_path / "pin", 5.76, {})["capacitance"]
    slope = (second - first) / (capacitance * corner.vdd / 2)
    assert 0.7 <= slope <= 1.3, f"slope {slope:.3f}: {first:.4g} and {second:.4g} fC, C_in {capacitance:.4g} fF"


def test_three_term_sweep_deck(cfg, cells):
    corner = cfg.corner("tt")
    spec = cfg.pulse("physerd")
    inverter = cells("INVx1_ASAP7_75t_R")
    sweep = dataclasses.replace(SWEEP, pulse="physerd")
    deck, ceilings = search.sweep_deck(sweep, inverter, inverter.cell, corner, "models.pm", spec, (1, 2), cfg.search)
    assert ".param fanout=1 q=1e-15 td=5e-12 tau1=5e-12 tau2=2e-12 tau3=20e-12 a3=1" in deck
    assert "bstrike strike 0 i = time > td ? q/(tau1-tau2+a3*tau3)" in deck
    assert "alterparam tau1 = $&tau" in deck
    # tau3 = 20 ps sets the window up to tau1 = 20 ps: 5 + 10 * 20 + 50 ps
    assert "compose windows values 255e-12 255e-12 255e-12 555e-12 1055e-12 2055e-12 0" in deck
    # the bracket peaks at 1.2076 at tau1 = 5 ps, so 1.25 mA * 23 ps / 1.2076 = 23.81 fC; the 200 fC ceiling never binds
    assert ceilings[0] == pytest.approx(23.81, rel=1e-3)
    assert ceilings == sorted(ceilings) and ceilings[-1] < 200.0
