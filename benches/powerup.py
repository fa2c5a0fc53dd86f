"""Settling of the self-biased nodes after the supply ramp and after a late enable, and CLOCK_READY held low."""

import bisect
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import MeasureError, column, print_figures, read_log_figures, read_raw, run, settle  # noqa: E402

BAND_V = 0.005
NODES = ("v(xi)", "v(xtop.xsquarer.gate)")


def period_average(time, values, period):
    """Each sample replaced by the mean over the period that ends at it (or since the first sample)."""
    if period <= 0:
        raise MeasureError(f"an averaging period of {period:g} s")
    integral = [0.0]
    for index in range(1, len(time)):
        integral.append(integral[-1] + 0.5 * (values[index] + values[index - 1]) * (time[index] - time[index - 1]))

    def integral_at(moment):
        upper = min(max(bisect.bisect_right(time, moment), 1), len(time) - 1)
        share = (moment - time[upper - 1]) / (time[upper] - time[upper - 1])
        return integral[upper - 1] + share * (integral[upper] - integral[upper - 1])

    averaged = []
    for index, moment in enumerate(time):
        begin = max(time[0], moment - period)
        if moment <= begin:
            averaged.append(values[index])
        else:
            averaged.append((integral[index] - integral_at(begin)) / (moment - begin))
    return averaged


def data_end(columns, stop):
    """The stop time, or the last sample where ngspice ends the data a rounding short of it."""
    last = next(iter(columns.values()))[-1]
    return last if 0 < stop - last <= 1e-9 * stop else stop


def figures(columns, phases, period=None):
    """phases: (name, start, end) for each case, the start being the supply or enable edge.

    With a period, each node is averaged over the crystal's period before its settling is read,
    so that an oscillation starting up is not taken for a moving bias.
    """
    time = next(iter(columns.values()))
    result, worst = {}, None
    for name, start, end in phases:
        for node in NODES:
            values = column(columns, node)
            if period is not None:
                values = period_average(time, values, period)
            took = settle(time, values, start, end, BAND_V)
            label = f"{name}_{node[2:-1].split('.')[-1]}_us"
            result[label] = 1e6 * took
            if worst is None or took > worst:
                worst = took
    result["settle_us"] = 1e6 * worst
    result["ready_max_v"] = max(column(columns, "v(clock_ready)"))
    return result


def main(arguments):
    if len(arguments) != 1:
        raise MeasureError("usage: powerup.py FILE.raw (in $SIGNOFF_DIR)")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    logged = read_log_figures(os.path.join(folder, "run.log"))
    missing = [name for name in ("disable_s", "enable_s", "stop_s", "period_s") if name not in logged]
    if missing:
        raise MeasureError(f"the deck printed no {', '.join(missing)}")
    columns = read_raw(os.path.join(folder, arguments[0]))
    phases = [("supply", 0.0, logged["disable_s"]), ("enable", logged["enable_s"], data_end(columns, logged["stop_s"]))]
    print_figures(figures(columns, phases, logged["period_s"]))


if __name__ == "__main__":
    run(main)
