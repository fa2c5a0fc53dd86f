"""Figures of the whole oscillator from CLOCK_READY on: frequency error, duty, envelope ripple and power."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import MeasureError, average, clock, column, crossings, envelope, read_log_figures, read_raw, ripple, run, supply_volts  # noqa: E402


# Cycles of the fine stretch after CLOCK_READY over which the frequency is read
FINE_CYCLES = 120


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


def figures(columns, vdd, crystal_hz):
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

    first, last = fine_stretch(window_time, crystal_hz)
    fine_time, fine_clock = window_time[first:last + 1], column(window, "v(clk)")[first:last + 1]
    if (fine_time[-1] - fine_time[0]) * crystal_hz < FINE_CYCLES + 1:
        raise MeasureError(f"steps of T/250 or less hold for {(fine_time[-1] - fine_time[0]) * 1e6:.3g} us after "
                           f"CLOCK_READY, under {FINE_CYCLES + 1} cycles")
    result = {"freq_hz": clock(fine_time, fine_clock, vdd, least_cycles=FINE_CYCLES)["freq_hz"]}
    result["freq_error_ppm"] = 1e6 * (result["freq_hz"] / crystal_hz - 1)
    result["duty_pct"] = clock(window_time, column(window, "v(clk)"), vdd, least_cycles=20)["duty_pct"]
    _, amplitudes = envelope(window_time, column(window, "v(xi)"), least_cycles=20)
    result["ripple_pct"] = ripple(amplitudes)
    result["vpp_v"] = sum(amplitudes) / len(amplitudes)
    edges = crossings(window_time, column(window, "v(clk)"), vdd / 2, "rise")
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
    if "crystal_hz" not in logged:
        raise MeasureError("the deck printed no crystal_hz")
    result = figures(read_raw(os.path.join(folder, arguments[0])), vdd, logged["crystal_hz"])
    for name in ("freq_error_ppm", "duty_pct", "ripple_pct", "power_uw", "vpp_v", "ready_us", "ready_drops"):
        print(f"{name} = {result[name]:.6g}")


if __name__ == "__main__":
    run(main)
