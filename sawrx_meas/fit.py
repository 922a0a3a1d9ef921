"""Fitting the receiver model's parameters to transistor figures."""

from .waves import MeasureError

EDGES = ("rise", "fall")
TIME_CONSTANTS = {"rise": "rise_time_constant", "fall": "fall_time_constant"}
CAPACITANCES = {"rise": "rise_capacitance", "fall": "fall_capacitance"}


class FitError(MeasureError):
    """A fit that found no answer within its count of runs."""


def delay_terms(delays):
    """Split {overdrive: delay} at two overdrives into (slope, fixed), so that delay = slope / overdrive + fixed."""
    if len(delays) != 2:
        raise FitError(f"delays at {len(delays)} overdrives, two expected")
    (low, low_delay), (high, high_delay) = sorted(delays.items())
    if not 0 < low < high:
        raise FitError(f"overdrives {low} and {high} V are not two positive values")
    slope = (low_delay - high_delay) / (1 / low - 1 / high)
    return slope, high_delay - slope / high


def gm_line(gm_by_supply, nominal=3.3):
    """Least-squares line through {VDDIO: gm}, as (gm at nominal, slope as a share per volt)."""
    if len(gm_by_supply) < 2 or len(set(gm_by_supply)) < 2:
        raise FitError("gm is needed at two supplies at least")
    if min(gm_by_supply.values()) <= 0:
        raise FitError("a gm reading is not positive")
    supplies = list(gm_by_supply)
    mean_supply = sum(supplies) / len(supplies)
    mean_gm = sum(gm_by_supply.values()) / len(supplies)
    spread = sum((supply - mean_supply) ** 2 for supply in supplies)
    gradient = sum((supply - mean_supply) * (gm - mean_gm) for supply, gm in gm_by_supply.items()) / spread
    at_nominal = mean_gm + gradient * (nominal - mean_supply)
    return at_nominal, gradient / at_nominal


def fit_delays(run, transistor, start, count=8, tolerance=0.005, first_gain=0.3):
    """Solve each edge's preamp capacitance and time constant for the transistor delays.

    run(parameters) returns the model's {"rise": {overdrive: s}, "fall": {...}} at the same two
    overdrives as transistor. first_gain is the first guess of the fixed part's change
    for a unit change of the time constant. An edge's capacitance scales the part of its delay in 1/overdrive,
    and its time constant sets the fixed part by a secant step. Returns (parameters, model delays, runs).
    """
    targets = {edge: delay_terms(transistor[edge]) for edge in EDGES}
    for edge, (slope, _) in targets.items():
        if slope <= 0:
            raise FitError(f"the transistor's {edge} delay does not fall with overdrive (slope {slope:.3g} s V)")
    scale = max(max(transistor[edge].values()) for edge in EDGES)
    parameters = dict(start)
    previous = {}
    for runs in range(1, count + 1):
        delays = run(parameters)
        terms = {edge: delay_terms(delays[edge]) for edge in EDGES}
        for edge, (slope, _) in terms.items():
            if slope <= 0:
                raise FitError(f"the model's {edge} delay does not fall with overdrive (slope {slope:.3g} s V)")
        slope_error = max(abs(terms[edge][0] / targets[edge][0] - 1) for edge in EDGES)
        fixed_error = max(abs(terms[edge][1] - targets[edge][1]) / scale for edge in EDGES)
        if slope_error < tolerance and fixed_error < tolerance:
            return parameters, delays, runs

        # The first guess of the gain stands until a secant is known.
        following = dict(parameters)
        for edge in EDGES:
            (slope, fixed), (target_slope, target_fixed) = terms[edge], targets[edge]
            following[CAPACITANCES[edge]] = parameters[CAPACITANCES[edge]] * target_slope / slope
            key = TIME_CONSTANTS[edge]
            gain = first_gain
            if key in previous:
                last_value, last_fixed = previous[key]
                if abs(parameters[key] - last_value) > 1e-6 * parameters[key]:
                    secant = (fixed - last_fixed) / (parameters[key] - last_value)
                    if secant > 0:
                        gain = secant
            previous[key] = (parameters[key], fixed)
            step = (target_fixed - fixed) / gain
            following[key] = min(max(parameters[key] + step, parameters[key] / 4), parameters[key] * 4)
        parameters = following
    raise FitError(f"the delays did not fit within {count} model runs "
                   f"(slope off by {slope_error:.2%}, fixed part by {fixed_error:.2%} of the delay)")


def fit_one(run, target, first, count=8, tolerance=0.005, falling=False):
    """Solve run(x) = target for a positive x that run increases (or decreases, if falling),
    by a proportional step and then secants.

    Returns (x, run(x), runs).
    """
    if target <= 0 or first <= 0:
        raise FitError("the target and the first guess must be positive")
    points = []
    value = first
    for runs in range(1, count + 1):
        result = run(value)
        if abs(result - target) < tolerance * target:
            return value, result, runs
        points.append((value, result))
        if len(points) == 1 or points[-1][1] == points[-2][1]:
            ratio = result / target if falling else target / result
            following = value * ratio if result > 0 else value * 2
        else:
            (x0, y0), (x1, y1) = points[-2], points[-1]
            following = x1 + (target - y1) * (x1 - x0) / (y1 - y0)
        value = min(max(following, value / 4), value * 4)
    raise FitError(f"no fit within {count} model runs: {result:.4g} against {target:.4g}")
