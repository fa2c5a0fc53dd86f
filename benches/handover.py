"""What the sequence does with a weak crystal: CLOCK_READY edges, boost returns and the clock after the last rise."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import MeasureError, clock, column, crossings, envelope, print_figures, read_raw, run, supply_volts  # noqa: E402

# The settled gate amplitude is the mean over this last stretch
TAIL_S = 10e-6


def figures(columns, vdd):
    time = next(iter(columns.values()))
    ready = column(columns, "v(clock_ready)")
    if ready[0] > vdd / 2:
        raise MeasureError("CLOCK_READY is already high where the saved data starts")
    if time[-1] - time[0] < 2 * TAIL_S:
        raise MeasureError(f"the data spans {time[-1] - time[0]:.3g} s, under twice the settling stretch")
    rises = crossings(time, ready, vdd / 2, "rise")
    falls = crossings(time, ready, vdd / 2, "fall")
    flags = crossings(time, column(columns, "v(xtop.amp_ok)"), vdd / 2, "rise")
    boosts = crossings(time, column(columns, "v(xtop.boost0)"), vdd / 2, "rise")
    gate = column(columns, "v(xi)")
    tail = [index for index, moment in enumerate(time) if moment >= time[-1] - TAIL_S]
    _, amplitudes = envelope([time[index] for index in tail], [gate[index] for index in tail])
    result = {
        "ready_rises": len(rises),
        "ready_drops": len(falls),
        "flag_rises": len(flags),
        "boost_returns": len([moment for moment in boosts if rises and moment > rises[0]]),
        "final_vpp_v": sum(amplitudes) / len(amplitudes),
    }
    if rises:
        result["first_ready_us"] = 1e6 * rises[0]
        result["last_ready_us"] = 1e6 * rises[-1]
    if rises and rises[-1] > (falls[-1] if falls else 0):
        output = column(columns, "v(clk)")
        after = [index for index, moment in enumerate(time) if moment >= rises[-1]]
        clean = clock([time[index] for index in after], [output[index] for index in after], vdd)
        result["clock_duty_pct"] = clean["duty_pct"]
        result["clock_hz"] = clean["freq_hz"]
    return result


def main(arguments):
    if len(arguments) != 1:
        raise MeasureError("usage: handover.py FILE.raw (in $SIGNOFF_DIR), with SIGNOFF_VDD set")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print_figures(figures(read_raw(os.path.join(folder, arguments[0])), supply_volts()))


if __name__ == "__main__":
    run(main)
