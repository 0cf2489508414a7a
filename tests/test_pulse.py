import math

import pytest

from amquell import AmquellError, pulse


def current(t, tau_rise, tau_fall):
    return (math.exp(-t / tau_fall) - math.exp(-t / tau_rise)) / (tau_fall - tau_rise)


def test_peak_against_a_sampled_pulse():
    sampled = max(current(step * 0.001, 2.0, 5.0) for step in range(1, 20000))
    assert pulse.peak_fraction(2.0, 5.0) == pytest.approx(sampled, rel=1e-6)


@pytest.mark.parametrize("tau_fall, charge, current_ma, expected", [
    # 10 mA at the peak of a 2/5 ps pulse carries 92.1 fC; at 200 ps the charge ceiling is the lesser
    (5.0, 200.0, 10.0, 10.0 / 0.108574), (200.0, 200.0, 10.0, 200.0), (5.0, 50.0, 10.0, 50.0)])
def test_ceiling(tau_fall, charge, current_ma, expected):
    assert pulse.ceiling_fc(2.0, tau_fall, charge, current_ma) == pytest.approx(expected, rel=1e-4)


def test_window_one_step_short_fails():
    needed = pulse.window_ps(5.0, 2.0, 20.0)
    assert needed == pytest.approx(255.0)
    pulse.check_window("dexp", needed, 5.0, 2.0, 20.0)
    with pytest.raises(AmquellError, match="dexp.*shorter"):
        pulse.check_window("dexp", needed - 0.01, 5.0, 2.0, 20.0)


def test_source_integral_is_the_charge():
    # the EXP amplitude Q/(tau_fall - tau_rise) over the bracket integrates to Q
    line = pulse.exp_source("istrike", "strike", "0", "q", "td", "taur", "tauf")
    assert line == "istrike strike 0 EXP(0 {q/(tauf-taur)} {td} {taur} {td} {tauf})"
    step, total = 0.005, 0.0
    for n in range(1, 40000):
        total += current(n * step, 2.0, 5.0) * step
    assert total == pytest.approx(1.0, rel=1e-3)
