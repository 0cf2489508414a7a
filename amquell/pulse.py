import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import minimize_scalar

from amquell import AmquellError


@dataclass(frozen=True)
class Form:
    keys: tuple
    times: tuple
    params: dict


FORMS = {
    "double_exponential": Form(("tau_rise_ps", "tau_fall_ps"), ("tau_rise_ps", "tau_fall_ps"),
                               {"tau_rise_ps": "taur", "tau_fall_ps": "tauf"}),
    "three_term": Form(("tau1_ps", "tau2_ps", "tau3_ps", "a"), ("tau1_ps", "tau2_ps", "tau3_ps"),
                       {"tau1_ps": "tau1", "tau2_ps": "tau2", "tau3_ps": "tau3", "a": "a3"}),
}

# samples of the bracket per sign check, over ten times the slowest constant
SHAPE_SAMPLES = 4001


def form_of(name, form):
    if form not in FORMS:
        raise AmquellError(f"pulse '{name}': form '{form}' is not built (known: {', '.join(FORMS)})")
    return FORMS[form]


def terms(form, constants):
    """The bracket as (weight, time constant) pairs: a sum of weight * exp(-t / tau)."""
    if form == "double_exponential":
        return [(1.0, constants["tau_fall_ps"]), (-1.0, constants["tau_rise_ps"])]
    return [(1.0, constants["tau1_ps"]), (-1.0, constants["tau2_ps"]), (constants["a"], constants["tau3_ps"])]


def bracket(form, constants):
    """The current shape before normalisation, as a function of ps after the strike."""
    pairs = terms(form, constants)
    return lambda t: sum(weight * np.exp(-t / tau) for weight, tau in pairs)


def normalisation_ps(form, constants):
    """Integral of the bracket over t >= 0, in ps: each exp(-t / tau) integrates to tau."""
    return sum(weight * tau for weight, tau in terms(form, constants))


def printed_factor(constants):
    """Charge delivered over Q when N is taken as printed in the PHYSERD paper, tau1 - tau2 - a*tau3."""
    printed = constants["tau1_ps"] - constants["tau2_ps"] - constants["a"] * constants["tau3_ps"]
    if printed == 0:
        return math.inf
    return normalisation_ps("three_term", constants) / printed


def slowest_ps(form, constants):
    return max(constants[key] for key in FORMS[form].times)


def fastest_ps(form, constants):
    return min(constants[key] for key in FORMS[form].times)


def _extreme(function, span, sign):
    """Greatest of sign * function on [0, span]: a dense sample, then Brent's method beside the best sample."""
    times = np.linspace(0.0, span, SHAPE_SAMPLES)
    values = sign * function(times)
    best = int(np.argmax(values))
    found = float(values[best])
    low, high = times[max(best - 1, 0)], times[min(best + 1, len(times) - 1)]
    if high > low:
        refined = minimize_scalar(lambda t: -sign * function(t), bounds=(low, high), method="bounded",
                                  options={"xatol": 1e-9 * span})
        found = max(found, -float(refined.fun))
    return sign * found


def least_bracket(form, constants):
    """Least value of the bracket on t >= 0, with the sign of its far tail when that is negative."""
    function = bracket(form, constants)
    least = _extreme(function, 10 * slowest_ps(form, constants), -1)

    # the slowest exponential decides the sign beyond the sampled span
    weights = {}
    for weight, tau in terms(form, constants):
        weights[tau] = weights.get(tau, 0.0) + weight
    tail = next((weights[tau] for tau in sorted(weights, reverse=True) if weights[tau] != 0), 0.0)
    return min(least, tail) if tail < 0 else least


def check(name, form, constants):
    """Refuse a shape whose normalisation is not positive or whose current changes sign on t >= 0."""
    spec = form_of(name, form)
    missing = [key for key in spec.keys if key not in constants]
    if missing:
        raise AmquellError(f"pulse '{name}': form {form} needs {', '.join(missing)}")
    if any(constants[key] <= 0 for key in spec.times):
        raise AmquellError(f"pulse '{name}': every time constant must be positive")
    shown = ", ".join(f"{key} {constants[key]:g}" for key in spec.keys)
    normalisation = normalisation_ps(form, constants)
    if normalisation <= 0:
        raise AmquellError(f"pulse '{name}': normalisation N = {normalisation:g} ps is not positive ({shown})")
    least = least_bracket(form, constants)
    if least < 0:
        raise AmquellError(f"pulse '{name}': the current changes sign, its bracket falls to {least:.3g} ({shown})")


def peak_fraction(form, constants):
    """Peak current per unit charge, in 1/ps."""
    if form == "double_exponential":
        rise, fall = constants["tau_rise_ps"], constants["tau_fall_ps"]
        t_peak = math.log(fall / rise) * rise * fall / (fall - rise)
        return (math.exp(-t_peak / fall) - math.exp(-t_peak / rise)) / (fall - rise)
    peak = _extreme(bracket(form, constants), 10 * slowest_ps(form, constants), 1)
    return peak / normalisation_ps(form, constants)


def ceiling_fc(form, constants, charge_ceiling_fc, current_ceiling_ma):
    """The lesser of the charge ceiling and the charge whose peak current is the current ceiling."""
    # 1 mA over 1 ps carries 1 fC
    by_current = current_ceiling_ma / peak_fraction(form, constants)
    return min(charge_ceiling_fc, by_current)


def window_ps(delay_ps, form, constants):
    """Least simulated window: at least 99.99 % of the charge has arrived by its end."""
    return delay_ps + 10 * slowest_ps(form, constants) + 50


def check_window(name, window, delay_ps, form, constants):
    needed = window_ps(delay_ps, form, constants)
    if window < needed:
        raise AmquellError(f"pulse '{name}': window {window:g} ps is shorter than td + 10*tau + 50 ps = {needed:g} ps "
                           f"at {', '.join(f'{k} {constants[k]:g}' for k in FORMS[form].times)}")


def deck_params(form, constants):
    """The shape's .param assignments; time constants in seconds."""
    spec = FORMS[form]
    words = []
    for key in spec.keys:
        value = constants[key]
        words.append(f"{spec.params[key]}={value:g}e-12" if key in spec.times else f"{spec.params[key]}={value:g}")
    return " ".join(words)


def source(form, node_from, node_to):
    """Current source from node_from to node_to carrying the charge q after the delay td."""
    if form == "double_exponential":
        return f"istrike {node_from} {node_to} EXP(0 {{q/(tauf-taur)}} {{td}} {{taur}} {{td}} {{tauf}})"
    if form == "three_term":
        # N is the integral of the bracket; the PHYSERD paper prints tau1 - tau2 - a*tau3
        normalisation = "(tau1-tau2+a3*tau3)"
        shape = "exp(-(time-td)/tau1) - exp(-(time-td)/tau2) + a3*exp(-(time-td)/tau3)"
        return f"bstrike {node_from} {node_to} i = time > td ? q/{normalisation} * ({shape}) : 0"
    raise AmquellError(f"form '{form}' has no source")
