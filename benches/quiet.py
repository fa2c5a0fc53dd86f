"""Figures of a whole-oscillator run that must not start: CLOCK_READY, clock edges and supply current."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import MeasureError, average, column, crossings, print_figures, read_raw, run, supply_volts  # noqa: E402

# Supply current is judged in windows this long, so that single switching spikes do not count
WINDOW_S = 1e-6


def figures(columns, vdd):
    time = next(iter(columns.values()))
    if time[-1] - time[0] < 2 * WINDOW_S:
        raise MeasureError(f"the data spans {time[-1] - time[0]:.3g} s, under two windows")
    supply = column(columns, "i(vsupply)")
    means, start = [], time[0]
    while start + WINDOW_S <= time[-1]:
        means.append(-average(time, supply, start, start + WINDOW_S))
        start += WINDOW_S
    return {
        "ready_max_v": max(column(columns, "v(clock_ready)")),
        "clock_edges": len(crossings(time, column(columns, "v(clk)"), vdd / 2, "rise")),
        "supply_ua": 1e6 * -average(time, supply, time[0], time[-1]),
        "supply_max_ua": 1e6 * max(means),
    }


def main(arguments):
    if len(arguments) != 1:
        raise MeasureError("usage: quiet.py FILE.raw (in $SIGNOFF_DIR), with SIGNOFF_VDD set")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = supply_volts()
    print_figures(figures(read_raw(os.path.join(folder, arguments[0])), vdd))


if __name__ == "__main__":
    run(main)
