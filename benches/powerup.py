"""Settling of the self-biased nodes after the supply ramp and after a late enable, and CLOCK_READY held low."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import MeasureError, column, print_figures, read_log_figures, read_raw, run, settle  # noqa: E402

BAND_V = 0.005
NODES = ("v(xi)", "v(xtop.xsquarer.gate)")


def figures(columns, phases):
    """phases: (name, start, end) for each case, the start being the supply or enable edge."""
    time = next(iter(columns.values()))
    result, worst = {}, None
    for name, start, end in phases:
        for node in NODES:
            took = settle(time, column(columns, node), start, end, BAND_V)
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
    missing = [name for name in ("disable_s", "enable_s", "stop_s") if name not in logged]
    if missing:
        raise MeasureError(f"the deck printed no {', '.join(missing)}")
    columns = read_raw(os.path.join(folder, arguments[0]))
    phases = [("supply", 0.0, logged["disable_s"]), ("enable", logged["enable_s"], logged["stop_s"])]
    print_figures(figures(columns, phases))


if __name__ == "__main__":
    run(main)
