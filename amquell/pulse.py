import math

from amquell import AmquellError


def peak_fraction(tau_rise_ps, tau_fall_ps):
    """Peak current of the double exponential per unit charge, in 1/ps."""
    t_peak = math.log(tau_fall_ps / tau_rise_ps) * tau_rise_ps * tau_fall_ps / (tau_fall_ps - tau_rise_ps)
    return (math.exp(-t_peak / tau_fall_ps) - math.exp(-t_peak / tau_rise_ps)) / (tau_fall_ps - tau_rise_ps)


def ceiling_fc(tau_rise_ps, tau_fall_ps, charge_ceiling_fc, current_ceiling_ma):
    """The lesser of the charge ceiling and the charge whose peak current is the current ceiling."""
    # 1 mA over 1 ps carries 1 fC
    by_current = current_ceiling_ma / peak_fraction(tau_rise_ps, tau_fall_ps)
    return min(charge_ceiling_fc, by_current)


def window_ps(delay_ps, tau_rise_ps, tau_fall_ps):
    return delay_ps + 10 * max(tau_rise_ps, tau_fall_ps) + 50


def check_window(name, window, delay_ps, tau_rise_ps, tau_fall_ps):
    needed = window_ps(delay_ps, tau_rise_ps, tau_fall_ps)
    if window < needed:
        raise AmquellError(f"pulse '{name}': window {window:g} ps is shorter than td + 10*tau + 50 ps = {needed:g} ps")


def exp_source(name, node_from, node_to, charge, delay, tau_rise, tau_fall):
    """ngspice EXP current source; arguments are SPICE expressions in coulombs and seconds."""
    amplitude = f"{{{charge}/({tau_fall}-{tau_rise})}}"
    return f"{name} {node_from} {node_to} EXP(0 {amplitude} {{{delay}}} {{{tau_rise}}} {{{delay}}} {{{tau_fall}}})"
