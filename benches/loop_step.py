"""The amplitude loop's envelope, settled and after a step of the reference current: ripple, drift and phase margin."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import MeasureError, column, cycle_amplitudes, print_figures, read_log_figures, read_raw, run, solve, trend_span  # noqa: E402

# The step must move the envelope by this many times its cycle-to-cycle noise
LEAST_STEP_TO_NOISE = 10

# The settled drift over the ripple window must stay under this share of the ripple
DRIFT_SHARE = 0.2

# Cycles averaged into one point of the fit
BIN_CYCLES = 4

# The first stretch after the step carries the reference's own settling and is left out of the fit
SKIP_S = 2e-6

# Rates of the fit's grid, against the span of the fitted stretch
GRID_POINTS = 48
LOWEST_RATE, HIGHEST_RATE = 0.3, 300.0


def noise(amplitudes):
    """Cycle-to-cycle noise of an envelope: the spread of its first differences over the square root of two."""
    if len(amplitudes) < 10:
        raise MeasureError(f"{len(amplitudes)} cycles are too few for the envelope's noise")
    steps = [later - earlier for earlier, later in zip(amplitudes, amplitudes[1:])]
    mean = sum(steps) / len(steps)
    return math.sqrt(sum((one - mean) ** 2 for one in steps) / (len(steps) - 1) / 2)


def binned(times, amplitudes, start):
    """(time, mean) of each run of BIN_CYCLES cycles from start on, time measured from start."""
    points = [(moment - start, amplitude) for moment, amplitude in zip(times, amplitudes) if moment >= start]
    return [(sum(moment for moment, _ in points[index:index + BIN_CYCLES]) / BIN_CYCLES,
             sum(value for _, value in points[index:index + BIN_CYCLES]) / BIN_CYCLES)
            for index in range(0, len(points) - BIN_CYCLES + 1, BIN_CYCLES)]


def least_squares(values, columns):
    """Coefficients and squared error of the best sum of the columns through the values."""
    size = len(columns)
    normal = [[sum(one * other for one, other in zip(columns[row], columns[place])) for place in range(size)]
              for row in range(size)]
    right = [sum(one * value for one, value in zip(columns[row], values)) for row in range(size)]
    try:
        weights = solve(normal, right)
    except MeasureError:
        return None, math.inf
    error = sum((sum(weight * column[index] for weight, column in zip(weights, columns)) - value) ** 2
                for index, value in enumerate(values))
    return weights, error


def response_error(times, values, ringing, first, second):
    """Squared error and final level of the best response with these two rates.

    Ringing: final + exp(-first t) (b cos(second t) + c sin(second t)). Otherwise two real poles:
    final + b exp(-first t) + c exp(-second t)."""
    ones = [1.0] * len(times)
    if ringing:
        falling = [math.exp(-first * moment) for moment in times]
        columns = [ones, [one * math.cos(second * moment) for one, moment in zip(falling, times)],
                   [one * math.sin(second * moment) for one, moment in zip(falling, times)]]
    else:
        columns = [ones, [math.exp(-first * moment) for moment in times],
                   [math.exp(-second * moment) for moment in times]]
    weights, error = least_squares(values, columns)
    return error, None if weights is None else weights[0]


def poles(ringing, first, second):
    """(zeta, omega_n) of the two closed-loop poles behind a response's rates."""
    if ringing:
        omega = math.hypot(first, second)
        return first / omega, omega
    omega = math.sqrt(first * second)
    return (first + second) / (2 * omega), omega


def fit_poles(points):
    """Closed-loop poles of the response: (zeta, omega_n, final) of the best second-order fit.

    Both shapes of response_error are tried on a logarithmic grid of rates, and the best is then
    refined on a grid eight times finer around it."""
    if len(points) < 12:
        raise MeasureError(f"{len(points)} points after the step are too few to fit")
    times = [moment for moment, _ in points]
    values = [value for _, value in points]
    span = times[-1] - times[0]
    if not span > 0:
        raise MeasureError("the points after the step share one time")
    ratio = (HIGHEST_RATE / LOWEST_RATE) ** (1 / (GRID_POINTS - 1))
    rates = [LOWEST_RATE / span * ratio ** index for index in range(GRID_POINTS)]
    trials = [(True, first, second) for first in rates for second in rates]
    trials += [(False, first, second) for number, first in enumerate(rates) for second in rates[number + 1:]]
    best = min(trials, key=lambda trial: response_error(times, values, *trial)[0])
    ringing, first, second = best
    fine = [ratio ** (step / 8) for step in range(-8, 9)]
    trials = [(ringing, first * one, second * other) for one in fine for other in fine
              if ringing or first * one < second * other]
    best = min(trials, key=lambda trial: response_error(times, values, *trial)[0])
    error, final = response_error(times, values, *best)
    if final is None or not math.isfinite(error):
        raise MeasureError("no second-order response fits the envelope after the step")
    return (*poles(*best), final)


def margin(zeta, omega_n):
    """Phase margin (degrees) and crossover (rad/s) of the loop w_c / (s (1 + s tau)) with these closed-loop poles."""
    if not zeta > 0 or not omega_n > 0:
        raise MeasureError(f"a damping of {zeta:.3g} at {omega_n:.3g} rad/s is no stable loop")
    root = math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)
    return math.degrees(math.atan2(2 * zeta, root)), omega_n * root


def window_cycles(starts, amplitudes, begin, end):
    """(start, amplitude) of the whole cycles that lie between begin and end."""
    return [(moment, amplitude) for moment, following, amplitude in zip(starts, starts[1:], amplitudes)
            if moment >= begin and following <= end]


def settled(starts, amplitudes, step_at, window_s):
    """Mean, ripple (%), trend (%) and cycle-to-cycle noise of the envelope over the window before the step."""
    if step_at - window_s < starts[0]:
        raise MeasureError(f"a window of {window_s * 1e6:.3g} us does not fit before the step")
    cycles = window_cycles(starts, amplitudes, step_at - window_s, step_at)
    if len(cycles) < 10:
        raise MeasureError(f"{len(cycles)} whole cycles in the window before the step")
    levels = [amplitude for _, amplitude in cycles]
    level = sum(levels) / len(levels)
    if not level > 0:
        raise MeasureError("the envelope is flat at zero")
    drift = 100 * trend_span([moment for moment, _ in cycles], levels) / level
    return level, 100 * (max(levels) - min(levels)) / level, drift, noise(levels)


def step_response(starts, amplitudes, step_at, level, spread):
    """Step, damping, crossover and phase margin of the loop from the envelope after the step."""
    after = [(moment, amplitude) for moment, amplitude in zip(starts, amplitudes) if moment >= step_at + SKIP_S]
    points = binned([moment for moment, _ in after], [amplitude for _, amplitude in after], step_at)
    zeta, omega_n, final = fit_poles(points)
    change = final - level
    if abs(change) < LEAST_STEP_TO_NOISE * spread:
        raise MeasureError(f"the step moved the envelope by {abs(change) * 1e3:.3g} mV, under "
                           f"{LEAST_STEP_TO_NOISE} times its noise of {spread * 1e3:.3g} mV")
    phase_margin, crossover = margin(zeta, omega_n)
    return {
        "step_pct": 100 * change / level,
        "step_to_noise": abs(change) / spread,
        "damping": zeta,
        "crossover_krad_s": 1e-3 * crossover,
        "crossover_period_us": 1e6 * 2 * math.pi / crossover,
        "natural_krad_s": 1e-3 * omega_n,
        "phase_margin_deg": phase_margin,
    }


def approach_left(starts, amplitudes, begin, step_at, window_s, zeta, omega_n):
    """How far (%) the loop's own approach still moves the envelope over the window before the step.

    The envelope from begin to the step is fitted with the closed-loop poles that the step gave,
    and the change of the fitted transient over the window is what is left of the approach.
    Cycle-to-cycle wander, which no pole explains, stays out of it."""
    cycles = window_cycles(starts, amplitudes, begin, step_at)
    points = binned([moment for moment, _ in cycles], [amplitude for _, amplitude in cycles], begin)
    if len(points) < 12:
        raise MeasureError(f"{len(points)} points between {begin * 1e6:.4g} us and the step are too few to fit")
    times = [moment for moment, _ in points]
    values = [value for _, value in points]
    if zeta < 1:
        decay, ring = zeta * omega_n, omega_n * math.sqrt(1 - zeta * zeta)
        shapes = [lambda t: math.exp(-decay * t) * math.cos(ring * t), lambda t: math.exp(-decay * t) * math.sin(ring * t)]
    elif zeta - 1 < 1e-3:
        shapes = [lambda t: math.exp(-omega_n * t), lambda t: t * math.exp(-omega_n * t)]
    else:
        root = math.sqrt(zeta * zeta - 1)
        slow, fast = omega_n * (zeta - root), omega_n * (zeta + root)
        shapes = [lambda t: math.exp(-slow * t), lambda t: math.exp(-fast * t)]
    weights, _ = least_squares(values, [[1.0] * len(times)] + [[shape(t) for t in times] for shape in shapes])
    if weights is None:
        raise MeasureError("the approach before the step cannot be fitted")
    inside = [moment - begin for moment, _ in cycles if moment >= step_at - window_s]
    left = [sum(weight * shape(t) for weight, shape in zip(weights[1:], shapes)) for t in inside]
    return 100 * (max(left) - min(left)) / weights[0]


def loop_figures(starts, amplitudes, step_at, window_s, begin):
    """Settled envelope over the window before the step, the loop's response after it, and how the
    window compares with the crossover period and the approach's drift with the ripple."""
    level, ripple, trend, spread = settled(starts, amplitudes, step_at, window_s)
    result = {"vpp_v": level, "ripple_pct": ripple, "trend_pct": trend, "noise_pct": 100 * spread / level}
    result.update(step_response(starts, amplitudes, step_at, level, spread))
    result["window_periods"] = window_s / (1e-6 * result["crossover_period_us"])
    result["drift_pct"] = approach_left(starts, amplitudes, begin, step_at, window_s, result["damping"],
                                        1e3 * result["natural_krad_s"])
    result["drift_share"] = result["drift_pct"] / ripple if ripple > 0 else math.inf
    return result


def figures(time, gate, step_at, window_s):
    starts, amplitudes = cycle_amplitudes(time, gate, least_cycles=50)
    result = loop_figures(starts, amplitudes, step_at, window_s, max(starts[0], step_at - 2 * window_s))
    if result["window_periods"] < 1:
        raise MeasureError(f"the ripple window of {window_s * 1e6:.3g} us is shorter than the loop's crossover "
                           f"period of {result['crossover_period_us']:.3g} us")
    if result["drift_share"] > DRIFT_SHARE:
        raise MeasureError(f"the envelope still drifts by {result['drift_pct']:.3g}% over the ripple window, over "
                           f"a fifth of its {result['ripple_pct']:.3g}% ripple")
    return result


def main(arguments):
    if len(arguments) != 1:
        raise MeasureError("usage: loop_step.py FILE.raw (in $SIGNOFF_DIR)")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    logged = read_log_figures(os.path.join(folder, "run.log"))
    missing = [name for name in ("step_at_s", "ripple_window_s") if name not in logged]
    if missing:
        raise MeasureError(f"the deck printed no {', '.join(missing)}")
    columns = read_raw(os.path.join(folder, arguments[0]))
    time = next(iter(columns.values()))
    print_figures(figures(time, column(columns, "v(xi)"), logged["step_at_s"], logged["ripple_window_s"]))


if __name__ == "__main__":
    run(main)
