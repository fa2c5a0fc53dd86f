"""Figures of the whole oscillator from CLOCK_READY on: frequency error, duty, envelope ripple and power."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import MeasureError, average, clock, column, crossings, cycle_starts, interpolate, read_log_figures, read_raw, run, supply_volts  # noqa: E402


# Cycles of the fine stretch after CLOCK_READY over which the frequency is read
FINE_CYCLES = 120

# Cycles that the ripple window must hold
RIPPLE_CYCLES = 100


def fine_stretch(time, crystal_hz):
    """First and last index of the longest stretch of steps of T/250 or less that begins within two
    periods of the start. The steps just after the fine window opens may still be longer."""
    longest = 1.001 / (250 * crystal_hz)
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
        raise MeasureError("no step of T/250 or less within two periods of CLOCK_READY")
    return best


def cycle_amplitudes(time, values, least_cycles=5):
    """Start and peak-to-peak fundamental of each whole cycle, cut at rising crossings of the mean.

    A sine of the cycle's own period and an offset are fitted to the cycle's samples by
    least squares, each sample weighted by the time it stands for. A pure sine is then read exactly
    however the steps fall, where the highest and lowest sample or a trapezoidal Fourier sum move by
    (w h)^2/12 with the place of a coarse step near the crest."""
    rises = cycle_starts(time, values, least_cycles)
    amplitudes, index = [], 0
    for start, end in zip(rises, rises[1:]):
        while time[index] <= start:
            index += 1
        first = index
        while index < len(time) and time[index] < end:
            index += 1
        if index - first < 8:
            raise MeasureError(f"the cycle at {start:.6g} s holds {index - first} points")
        period = end - start
        moments = [start] + time[first:index] + [end]
        levels = [interpolate(time, values, start)] + values[first:index] + [interpolate(time, values, end)]
        weights = [(moments[min(number + 1, len(moments) - 1)] - moments[max(number - 1, 0)]) / 2
                   for number in range(len(moments))]
        normal = [[0.0] * 3 for _ in range(3)]
        right = [0.0] * 3
        for moment, level, weight in zip(moments, levels, weights):
            phase = 2 * math.pi * (moment - start) / period
            basis = (1.0, math.sin(phase), math.cos(phase))
            for row in range(3):
                right[row] += weight * basis[row] * level
                for place in range(3):
                    normal[row][place] += weight * basis[row] * basis[place]
        _, sine, cosine = solve(normal, right)
        amplitudes.append(2 * math.hypot(sine, cosine))
    return rises[:-1], amplitudes


def solve(matrix, right):
    """Gaussian elimination with partial pivoting; a singular matrix raises MeasureError."""
    size = len(right)
    rows = [list(matrix[row]) + [right[row]] for row in range(size)]
    scale = max(abs(value) for row in matrix for value in row)
    for pivot in range(size):
        best = max(range(pivot, size), key=lambda row: abs(rows[row][pivot]))
        if not abs(rows[best][pivot]) > 1e-12 * scale:
            raise MeasureError("a singular fit")
        rows[pivot], rows[best] = rows[best], rows[pivot]
        for row in range(pivot + 1, size):
            share = rows[row][pivot] / rows[pivot][pivot]
            for place in range(pivot, size + 1):
                rows[row][place] -= share * rows[pivot][place]
    answer = [0.0] * size
    for row in reversed(range(size)):
        answer[row] = (rows[row][size] - sum(rows[row][place] * answer[place] for place in range(row + 1, size))) / rows[row][row]
    return answer


def trend_span(times, values):
    """How far a least-squares quadratic through the points moves over their span."""
    low, high = times[0], times[-1]
    if not high > low:
        raise MeasureError("the points share one time")
    centre, half = (low + high) / 2, (high - low) / 2
    places = [(moment - centre) / half for moment in times]
    sums = [sum(place ** power for place in places) for power in range(5)]
    normal = [[sums[row + power] for power in range(3)] for row in range(3)]
    right = [sum(value * place ** row for value, place in zip(values, places)) for row in range(3)]
    constant, linear, square = solve(normal, right)
    places = [-1.0, 1.0]
    if square != 0 and -1 < -linear / (2 * square) < 1:
        places.append(-linear / (2 * square))
    fitted = [constant + linear * place + square * place * place for place in places]
    return max(fitted) - min(fitted)


def settled_ripple(times, amplitudes, start):
    """Ripple (%) of the envelope from start on, peak to peak over mean, its mean, and the span (%) of a
    quadratic trend through it.

    The envelope after CLOCK_READY settles from the handover for a few of the amplitude loop's time
    constants. What is left of that drift in the window counts whole in the ripple, and the trend
    span says how much of the ripple it is."""
    window = [(moment, amplitude) for moment, amplitude in zip(times, amplitudes) if moment >= start]
    if len(window) < RIPPLE_CYCLES:
        raise MeasureError(f"{len(window)} cycles in the ripple window, fewer than {RIPPLE_CYCLES}")
    moments = [moment for moment, _ in window]
    levels = [amplitude for _, amplitude in window]
    mean = sum(levels) / len(levels)
    if not mean > 0:
        raise MeasureError("the envelope is flat at zero")
    return 100 * (max(levels) - min(levels)) / mean, mean, 100 * trend_span(moments, levels) / mean


def figures(columns, vdd, crystal_hz, ripple_window_s):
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
        raise MeasureError(f"steps of T/250 or less hold for {(fine_time[-1] - fine_time[0]) * 1e6:.3g} us after "
                           f"CLOCK_READY, under {FINE_CYCLES + 1} cycles")
    result = {"freq_hz": clock(fine_time, fine_clock, vdd, least_cycles=FINE_CYCLES)["freq_hz"]}
    result["freq_error_ppm"] = 1e6 * (result["freq_hz"] / crystal_hz - 1)
    result["duty_pct"] = clock(window_time, clock_levels, vdd, least_cycles=20)["duty_pct"]

    # Envelope and power over the settled window at the end of the run
    settled_from = window_time[-1] - ripple_window_s
    if not ripple_window_s > 0 or settled_from < start:
        raise MeasureError(f"a ripple window of {ripple_window_s * 1e6:.4g} us does not fit after CLOCK_READY "
                           f"({(window_time[-1] - start) * 1e6:.4g} us of data)")
    cycle_starts, amplitudes = cycle_amplitudes(window_time, column(window, "v(xi)"), least_cycles=RIPPLE_CYCLES)
    result["ripple_pct"], result["vpp_v"], result["drift_pct"] = settled_ripple(cycle_starts, amplitudes,
                                                                                  settled_from)
    edges = [edge for edge in crossings(window_time, clock_levels, vdd / 2, "rise") if edge >= settled_from]
    if len(edges) < 2:
        raise MeasureError("no whole clock cycle in the ripple window")
    supply = average(window_time, column(window, "i(vsupply)"), edges[0], edges[-1])
    result["power_uw"] = -1e6 * vdd * supply
    result["ready_us"] = 1e6 * start
    result["ready_drops"] = len(crossings(window_time, column(window, "v(clock_ready)"), vdd / 2, "fall"))
    return result


def main(arguments):
    if len(arguments) != 1:
        raise MeasureError("usage: system.py FILE.raw (in $SIGNOFF_DIR), with SIGNOFF_VDD set")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = supply_volts()
    logged = read_log_figures(os.path.join(folder, "run.log"))
    for name in ("crystal_hz", "ripple_window_s"):
        if name not in logged:
            raise MeasureError(f"the deck printed no {name}")
    result = figures(read_raw(os.path.join(folder, arguments[0])), vdd, logged["crystal_hz"], logged["ripple_window_s"])
    for name in ("freq_error_ppm", "duty_pct", "ripple_pct", "drift_pct", "power_uw", "vpp_v", "ready_us", "ready_drops"):
        print(f"{name} = {result[name]:.6g}")


if __name__ == "__main__":
    run(main)
