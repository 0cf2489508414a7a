import math
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad

from amquell import AmquellError, config, pulse
from conftest import standalone

ROOT_CONFIG = Path(__file__).resolve().parent.parent / "amquell.toml"
DEXP = {"tau_rise_ps": 2.0, "tau_fall_ps": 5.0}
THREE = {"tau1_ps": 50.0, "tau2_ps": 2.0, "tau3_ps": 20.0, "a": 1.0}


def current(t, tau_rise, tau_fall):
    return (math.exp(-t / tau_fall) - math.exp(-t / tau_rise)) / (tau_fall - tau_rise)


def three_term(t, tau1, tau2, tau3, a):
    return math.exp(-t / tau1) - math.exp(-t / tau2) + a * math.exp(-t / tau3)


def test_peak_against_a_sampled_pulse():
    sampled = max(current(step * 0.001, 2.0, 5.0) for step in range(1, 20000))
    assert pulse.peak_fraction("double_exponential", DEXP) == pytest.approx(sampled, rel=1e-6)


def test_three_term_peak_against_a_sampled_pulse():
    sampled = max(three_term(step * 0.001, 50.0, 2.0, 20.0, 1.0) for step in range(0, 100000)) / 68.0
    assert pulse.peak_fraction("three_term", THREE) == pytest.approx(sampled, rel=1e-6)


def test_three_term_peak_at_the_strike():
    # a large, fast prompt term falls from the strike on, so the peak is a at t = 0
    constants = dict(THREE, a=5.0, tau3_ps=1.0)
    assert pulse.peak_fraction("three_term", constants) == pytest.approx(5.0 / (48.0 + 5.0), rel=1e-9)


@pytest.mark.parametrize("tau_fall, charge, current_ma, expected", [
    # 10 mA at the peak of a 2/5 ps pulse carries 92.1 fC; at 200 ps the charge ceiling is the lesser
    (5.0, 200.0, 10.0, 10.0 / 0.108574), (200.0, 200.0, 10.0, 200.0), (5.0, 50.0, 10.0, 50.0)])
def test_ceiling(tau_fall, charge, current_ma, expected):
    constants = dict(DEXP, tau_fall_ps=tau_fall)
    assert pulse.ceiling_fc("double_exponential", constants, charge, current_ma) == pytest.approx(expected, rel=1e-4)


def test_window_one_step_short_fails():
    needed = pulse.window_ps(5.0, "double_exponential", dict(DEXP, tau_fall_ps=20.0))
    assert needed == pytest.approx(255.0)
    pulse.check_window("dexp", needed, 5.0, "double_exponential", dict(DEXP, tau_fall_ps=20.0))
    with pytest.raises(AmquellError, match="dexp.*shorter"):
        pulse.check_window("dexp", needed - 0.01, 5.0, "double_exponential", dict(DEXP, tau_fall_ps=20.0))


def test_three_term_window_follows_the_slowest_constant():
    # at tau1 = 5 ps the slowest constant is tau3
    constants = dict(THREE, tau1_ps=5.0)
    assert pulse.window_ps(5.0, "three_term", constants) == pytest.approx(5.0 + 200.0 + 50.0)
    with pytest.raises(AmquellError, match="physerd.*shorter"):
        pulse.check_window("physerd", 254.99, 5.0, "three_term", constants)


def test_source_lines():
    assert (pulse.source("double_exponential", "strike", "0")
            == "istrike strike 0 EXP(0 {q/(tauf-taur)} {td} {taur} {td} {tauf})")
    line = pulse.source("three_term", "vdd", "strike")
    assert line.startswith("bstrike vdd strike i = time > td ? q/(tau1-tau2+a3*tau3) * (")
    assert pulse.deck_params("three_term", THREE) == "tau1=50e-12 tau2=2e-12 tau3=20e-12 a3=1"


def test_exp_amplitude_integrates_to_the_charge():
    # the EXP amplitude Q/(tau_fall - tau_rise) over the bracket integrates to Q
    step, total = 0.005, 0.0
    for n in range(1, 40000):
        total += current(n * step, 2.0, 5.0) * step
    assert total == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("constants", [THREE, {"tau1_ps": 7.0, "tau2_ps": 3.0, "tau3_ps": 41.0, "a": 0.3},
                                       {"tau1_ps": 1.0, "tau2_ps": 2.0, "tau3_ps": 4.0, "a": 0.5}])
def test_three_term_integral_is_the_normalisation(constants):
    values = [constants[key] for key in ("tau1_ps", "tau2_ps", "tau3_ps", "a")]
    integral, _ = quad(lambda t: three_term(t, *values), 0, math.inf, limit=200)
    expected = values[0] - values[1] + values[3] * values[2]
    assert pulse.normalisation_ps("three_term", constants) == pytest.approx(expected, rel=1e-12)
    assert integral == pytest.approx(expected, rel=1e-7)


@pytest.mark.parametrize("tau1, factor", [(200.0, 218.0 / 178.0), (5.0, 23.0 / -17.0), (22.0, math.inf)])
def test_printed_form_factor(tau1, factor):
    constants = {"tau1_ps": tau1, "tau2_ps": 2.0, "tau3_ps": 20.0, "a": 1.0}
    assert pulse.printed_factor(constants) == pytest.approx(factor)


def test_three_term_sign_limit_at_zero():
    # with tau1 > tau2 the bracket starts at a, so any negative a changes the sign at the strike
    pulse.check("physerd", "three_term", dict(THREE, a=0.0))
    with pytest.raises(AmquellError, match="physerd.*changes sign"):
        pulse.check("physerd", "three_term", dict(THREE, a=-1e-9))


def test_three_term_sign_limit_with_a_fast_tau1():
    # tau 1, 2, 4 ps: (exp(-t/2) - exp(-t)) exp(t/4) peaks at t = 2 ln 3 with 2 / (3 sqrt 3)
    least = 2.0 / (3.0 * math.sqrt(3.0))
    constants = {"tau1_ps": 1.0, "tau2_ps": 2.0, "tau3_ps": 4.0}
    pulse.check("fast", "three_term", dict(constants, a=least * (1 + 1e-6)))
    with pytest.raises(AmquellError, match="'fast'.*changes sign"):
        pulse.check("fast", "three_term", dict(constants, a=least * (1 - 1e-6)))


def test_three_term_negative_tail_is_refused():
    # a slow negative term wins beyond every sample
    with pytest.raises(AmquellError, match="changes sign"):
        pulse.check("tail", "three_term", {"tau1_ps": 5.0, "tau2_ps": 2.0, "tau3_ps": 5000.0, "a": -1e-4})


def test_zero_normalisation_is_refused():
    with pytest.raises(AmquellError, match=r"'zero'.*N = 0 ps is not positive"):
        pulse.check("zero", "three_term", {"tau1_ps": 5.0, "tau2_ps": 2.0, "tau3_ps": 20.0, "a": -0.15})


def test_bracket_sign_by_hand():
    bracket = pulse.bracket("three_term", THREE)
    times = np.array([0.0, 1.0, 100.0])
    expected = [three_term(t, 50.0, 2.0, 20.0, 1.0) for t in times]
    assert bracket(times) == pytest.approx(expected)


def write_config(tmp_path, **entry):
    """The default configuration with its pulse specs replaced by one."""
    text = standalone(ROOT_CONFIG.read_text()).replace('pulses = ["dexp"]', f'pulses = ["{entry["name"]}"]', 1)
    lines = [f"{key} = {value!r}".replace("'", '"') for key, value in entry.items()]
    path = tmp_path / "pulse.toml"
    path.write_text(text.split("[[pulse]]")[0] + "[[pulse]]\n" + "\n".join(lines) + "\n\n[load]" + text.split("[load]")[1])
    return path


PHYSERD = {"name": "physerd", "form": "three_term", "tau1_ps": [5, 10, 20, 50, 100, 200], "tau2_ps": 2.0,
           "tau3_ps": 20.0, "a": 1.0, "delay_ps": 5.0}


def test_default_three_term_spec(cfg):
    spec = cfg.pulse("physerd")
    assert spec.form == "three_term" and spec.axis == "tau1_ps"
    for value in spec.axis_values:
        constants = spec.at(value)
        assert constants["a"] * constants["tau3_ps"] >= 0.1 * (constants["tau1_ps"] - constants["tau2_ps"])


def test_configured_window_one_step_short(tmp_path):
    assert config.load(write_config(tmp_path, **PHYSERD, window_ps=2055.0)).pulse("physerd").window_ps(5.0) == 2055.0
    with pytest.raises(AmquellError, match="physerd.*shorter.*tau1_ps 200"):
        config.load(write_config(tmp_path, **PHYSERD, window_ps=2054.99))


@pytest.mark.parametrize("change, message", [
    ({"a": -0.01}, "changes sign"),
    ({"tau4_ps": 3.0}, "'tau4_ps' is not a constant of form three_term"),
    ({"a": [0.5, 1.0], "tau1_ps": 50.0}, "table axis 'a' is not a time constant"),
    ({"tau1_ps": [10, 5]}, "must rise strictly"),
    ({"form": "nokit"}, "form 'nokit' is not built"),
    ({"tau3_ps": "slow"}, "'slow' is not a number"),
])
def test_bad_spec_is_named(tmp_path, change, message):
    with pytest.raises(AmquellError, match=message):
        config.load(write_config(tmp_path, **dict(PHYSERD, **change)))


def test_double_exponential_fall_must_exceed_rise(tmp_path):
    # tau_fall = tau_rise gives N = 0, and a shorter tau_fall a current of the wrong sign throughout
    entry = {"name": "dexp", "form": "double_exponential", "tau_rise_ps": 2.0, "tau_fall_ps": [2.0, 5.0]}
    with pytest.raises(AmquellError, match="'dexp'.*N = 0 ps is not positive"):
        config.load(write_config(tmp_path, **entry))
    with pytest.raises(AmquellError, match="'dexp'.*N = -0.5 ps is not positive"):
        config.load(write_config(tmp_path, **dict(entry, tau_fall_ps=[1.5, 5.0])))
    config.load(write_config(tmp_path, **dict(entry, tau_fall_ps=[2.01, 5.0])))


@pytest.mark.parametrize("tau3, fastest", [(20.0, 1.0), (0.5, 0.5)])
def test_fastest_constant_over_the_axis(tmp_path, tau3, fastest):
    entry = dict(PHYSERD, tau1_ps=50.0, tau2_ps=[1.0, 3.0], tau3_ps=tau3)
    assert config.load(write_config(tmp_path, **entry)).pulse("physerd").fastest_ps() == fastest
