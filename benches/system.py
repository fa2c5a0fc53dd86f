"""Figures of the whole oscillator from CLOCK_READY on: frequency error, duty, envelope ripple, power and the loop step."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop_step  # noqa: E402
from waveform import MeasureError, average, clock, column, crossings, cycle_amplitudes, read_log_figures, read_raw, run, supply_volts  # noqa: E402


# Cycles of the fine stretch after CLOCK_READY over which the frequency is read, and its longest
# step as a share of the period. The integrator's share is taken out, so T/100 serves.
FINE_CYCLES = 120
FINE_DIVISION = 100

# Cycles that the ripple window must hold
RIPPLE_CYCLES = 100

# The approach after the handover is fitted from this long after CLOCK_READY
APPROACH_SKIP_S = 2e-6


def fine_stretch(time, crystal_hz):
    """First and last index of the longest stretch of steps of T/FINE_DIVISION or less that begins
    within two periods of the start. The steps just after the fine window opens may still be longer."""
    longest = 1.001 / (FINE_DIVISION * crystal_hz)
    best, first = (0, 0), None
    for index in range(len(time) - 1):
        if time[index + 1] - time[index] <= longest:
            if first is None:
                if time[index] - time[0] > 2 / crystal_hz:
                    break
                first = index
            if index + 1 - first > best[1] - best[0]:
                best = (first, index + 1)
        else:
            first = None
    if best[1] == best[0]:
        raise MeasureError(f"no step of T/{FINE_DIVISION} or less within two periods of CLOCK_READY")
    return best


def integrator_share(time, start, end, frequency):
    """Fractional shift of a resonance at frequency that the trapezoidal rule makes over the steps
    from start to end: each step h lowers it by (w h)^2/12, weighted by the time it covers."""
    if not frequency > 0:
        raise MeasureError(f"a frequency of {frequency} Hz")
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"the span {start:.6g} to {end:.6g} s is not inside the steps")
    omega = 2 * math.pi * frequency
    weighted = 0.0
    for before, after in zip(time, time[1:]):
        step = after - before
        if not step > 0:
            raise MeasureError(f"the time steps back or stands still at {before:.9g} s")
        covered = min(after, end) - max(before, start)
        if covered > 0:
            weighted += covered * (omega * step) ** 2 / 12
    return -weighted / (end - start)


def figures(columns, vdd, crystal_hz, ripple_window_s, step_after_s):
    time = next(iter(columns.values()))
    ready = column(columns, "v(clock_ready)")
    rises = crossings(time, ready, vdd / 2, "rise")
    if ready[0] > vdd / 2:
        raise MeasureError("CLOCK_READY is already high where the saved data starts")
    if not rises:
        raise MeasureError("CLOCK_READY never rose")
    start = rises[0]
    inside = [index for index, moment in enumerate(time) if moment >= start]
    window = {name: [values[index] for index in inside] for name, values in columns.items()}
    window_time = [time[index] for index in inside]
    clock_levels = column(window, "v(clk)")

    first, last = fine_stretch(window_time, crystal_hz)
    fine_time, fine_clock = window_time[first:last + 1], clock_levels[first:last + 1]
    if (fine_time[-1] - fine_time[0]) * crystal_hz < FINE_CYCLES + 1:
        raise MeasureError(f"steps of T/{FINE_DIVISION} or less hold for {(fine_time[-1] - fine_time[0]) * 1e6:.3g} us after "
                           f"CLOCK_READY, under {FINE_CYCLES + 1} cycles")
    result = {"freq_hz": clock(fine_time, fine_clock, vdd, least_cycles=FINE_CYCLES)["freq_hz"]}
    edges = crossings(fine_time, fine_clock, vdd / 2, "rise")
    lowering = integrator_share(fine_time, edges[0], edges[-1], result["freq_hz"])
    result["integrator_ppm"] = 1e6 * lowering
    result["freq_raw_ppm"] = 1e6 * (result["freq_hz"] / crystal_hz - 1)
    result["freq_error_ppm"] = 1e6 * (result["freq_hz"] / (1 + lowering) / crystal_hz - 1)
    # Envelope and power over the settled window before the reference step
    step_at = start + step_after_s
    settled_from = step_at - ripple_window_s
    if not ripple_window_s > 0 or settled_from < start or step_at > window_time[-1]:
        raise MeasureError(f"a ripple window of {ripple_window_s * 1e6:.4g} us before a step {step_after_s * 1e6:.4g} us "
                           f"after CLOCK_READY does not fit in {(window_time[-1] - start) * 1e6:.4g} us of data")
    before = [index for index, moment in enumerate(window_time) if moment <= step_at]
    result["duty_pct"] = clock([window_time[index] for index in before], [clock_levels[index] for index in before], vdd,
                               least_cycles=20)["duty_pct"]
    cycle_starts, amplitudes = cycle_amplitudes(window_time, column(window, "v(xi)"), least_cycles=RIPPLE_CYCLES)
    if sum(1 for moment in cycle_starts if settled_from <= moment < step_at) < RIPPLE_CYCLES:
        raise MeasureError(f"fewer than {RIPPLE_CYCLES} cycles in the ripple window")
    level, result["ripple_pct"], result["trend_pct"], spread = loop_step.settled(cycle_starts, amplitudes, step_at,
                                                                                  ripple_window_s)
    result["vpp_v"] = level
    edges = [edge for edge in crossings(window_time, clock_levels, vdd / 2, "rise") if settled_from <= edge <= step_at]
    if len(edges) < 2:
        raise MeasureError("no whole clock cycle in the ripple window")
    supply = average(window_time, column(window, "i(vsupply)"), edges[0], edges[-1])
    result["power_uw"] = -1e6 * vdd * supply

    # Loop response to the reference step. A response that cannot be read leaves its figures out,
    # so that their rows fail while the others are still judged.
    try:
        loop = loop_step.step_response(cycle_starts, amplitudes, step_at, level, spread)
        left = loop_step.approach_left(cycle_starts, amplitudes, start + APPROACH_SKIP_S, step_at, ripple_window_s,
                                       loop["damping"], 1e3 * loop["natural_krad_s"])
    except MeasureError as error:
        print(f"no loop figures: {error}")
    else:
        result.update(loop)
        result["window_periods"] = ripple_window_s / (1e-6 * loop["crossover_period_us"])
        result["drift_pct"] = left
        result["drift_share"] = left / result["ripple_pct"]
    result["ready_us"] = 1e6 * start
    result["ready_drops"] = len(crossings(window_time, column(window, "v(clock_ready)"), vdd / 2, "fall"))
    return result


def main(arguments):
    if len(arguments) != 1:
        raise MeasureError("usage: system.py FILE.raw (in $SIGNOFF_DIR), with SIGNOFF_VDD set")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = supply_volts()
    logged = read_log_figures(os.path.join(folder, "run.log"))
    for name in ("crystal_hz", "ripple_window_s", "step_after_s"):
        if name not in logged:
            raise MeasureError(f"the deck printed no {name}")
    result = figures(read_raw(os.path.join(folder, arguments[0])), vdd, logged["crystal_hz"], logged["ripple_window_s"],
                     logged["step_after_s"])
    for name in ("freq_error_ppm", "freq_raw_ppm", "integrator_ppm", "duty_pct", "ripple_pct", "trend_pct", "drift_pct",
                 "power_uw", "vpp_v", "ready_us", "ready_drops", "step_pct", "step_to_noise", "damping", "crossover_krad_s",
                 "crossover_period_us", "phase_margin_deg", "window_periods", "drift_share"):
        if name in result:
            print(f"{name} = {result[name]:.6g}")


if __name__ == "__main__":
    run(main)
