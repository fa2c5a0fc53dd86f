"""Regulated amplitude from a driven bench: the gate amplitude at which the settled |Rneg| equals R1."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import MeasureError, column, crossings, envelope, print_figures, read_log_figures, read_raw, run  # noqa: E402

# Two fine steps at most this far apart (V peak to peak) must bracket R1
FINE_GAP_V = 0.02

# A fine level whose |Rneg| moves by more than this share of R1 over its read window is not settled
DRIFT_SHARE = 0.02


def plateaus(time, levels, least):
    """(start, end, level) of each stretch over which the drive amplitude holds, at least `least` long."""
    found, start = [], 0
    for index in range(1, len(levels) + 1):
        if index == len(levels) or abs(levels[index] - levels[start]) > 1e-9 * max(abs(levels[start]), 1e-12):
            if time[index - 1] - time[start] >= least:
                found.append((time[start], time[index - 1], levels[start]))
            start = index
    return found


def step(time, across, gate, frequency, begin, end):
    """Complex amplitude of the pin voltage against sin(wt), and the gate's peak-to-peak, over whole cycles."""
    period = 1 / frequency
    cycles = math.floor((end - begin) / period)
    if cycles < 5:
        raise MeasureError(f"a step window of {end - begin:.3g} s holds under 5 cycles")
    start = end - cycles * period
    omega = 2 * math.pi * frequency
    sine = cosine = 0.0
    for index in range(1, len(time)):
        low, high = max(time[index - 1], start), min(time[index], end)
        if high <= low:
            continue
        middle = (low + high) / 2
        share = (middle - time[index - 1]) / (time[index] - time[index - 1])
        value = across[index - 1] + share * (across[index] - across[index - 1])
        sine += value * math.sin(omega * middle) * (high - low)
        cosine += value * math.cos(omega * middle) * (high - low)
    length = cycles * period
    inside = [index for index, moment in enumerate(time) if start <= moment <= end]
    _, amplitudes = envelope([time[index] for index in inside], [gate[index] for index in inside], least_cycles=3)
    return complex(2 * sine / length, 2 * cosine / length), sum(amplitudes) / len(amplitudes)


def cycle_rneg(time, across, current, frequency, begin, end):
    """(middle, |Rneg|) of each whole cycle from begin to end, against the drive current's amplitude.

    The pin voltage is taken as straight between samples and integrated against sin(wt) exactly, so
    that the uneven steps of the run do not leak the much larger quadrature part into |Rneg|."""
    period = 1 / frequency
    omega = 2 * math.pi * frequency
    count = math.floor((end - begin) / period + 1e-9)
    sums = [0.0] * count
    stop = begin + count * period

    def primitive(moment, offset, slope):
        return -(offset + slope * moment) * math.cos(omega * moment) / omega + slope * math.sin(omega * moment) / omega ** 2

    for index in range(1, len(time)):
        low, high = max(time[index - 1], begin), min(time[index], stop)
        if high <= low:
            continue
        slope = (across[index] - across[index - 1]) / (time[index] - time[index - 1])
        offset = across[index - 1] - slope * time[index - 1]
        first = min(int((low - begin) / period), count - 1)
        last = min(int((high - begin) / period), count - 1)
        for cycle in range(first, last + 1):
            left, right = max(low, begin + cycle * period), min(high, begin + (cycle + 1) * period)
            if right > left:
                sums[cycle] += primitive(right, offset, slope) - primitive(left, offset, slope)
    return [(begin + (cycle + 0.5) * period, -2 * total / period / current) for cycle, total in enumerate(sums)]


def read_steps(columns, target_ohm, c0_farad, read_s):
    """Frequency and one reading per drive level: current, gate vpp, |Rneg| and running load."""
    time = next(iter(columns.values()))
    carrier = column(columns, "v(carrier)")
    rises = crossings(time, carrier, 0.0, "rise")
    if len(rises) < 10:
        raise MeasureError("the carrier has under ten cycles")
    frequency = (len(rises) - 1) / (rises[-1] - rises[0])
    omega = 2 * math.pi * frequency
    across = [high - low for high, low in zip(column(columns, "v(xi)"), column(columns, "v(xo)"))]
    gate = column(columns, "v(xi)")
    steps = []
    for begin, end, current in plateaus(time, column(columns, "v(envelope)"), read_s):
        if current <= 0:
            continue
        voltage, vpp = step(time, across, gate, frequency, end - read_s, end)
        impedance = voltage / current
        without_c0 = 1 / (1 / impedance - 1j * omega * c0_farad)
        steps.append({"current": current, "vpp": vpp, "rneg": -impedance.real, "begin": begin, "end": end,
                      "cload_pf": -1e12 / (omega * without_c0.imag)})
    return frequency, steps, across


def bracket(steps, target_ohm, widest=None):
    """The two steps, adjacent in amplitude, between which |Rneg| crosses target_ohm, and the share of the way."""
    ordered = sorted(steps, key=lambda one: one["vpp"])
    for low, high in zip(ordered, ordered[1:]):
        if (low["rneg"] - target_ohm) * (high["rneg"] - target_ohm) <= 0 and low["rneg"] != high["rneg"]:
            if widest is not None and high["vpp"] - low["vpp"] > widest:
                raise MeasureError(f"the fine steps around R1 lie {high['vpp'] - low['vpp']:.4g} Vpp apart, over "
                                   f"{widest:g}: " + ", ".join(f"{one['vpp']:.4g}:{one['rneg']:.4g}" for one in ordered))
            return low, high, (target_ohm - low["rneg"]) / (high["rneg"] - low["rneg"])
    raise MeasureError(f"no two steps bracket {target_ohm:g} ohm: " + ", ".join(f"{one['vpp']:.4g}:{one['rneg']:.4g}" for one in ordered))


def drift(time, across, frequency, level, read_s):
    """How far the level's |Rneg| moved over one read window: the mean of its cycles in the read
    window less the mean over the window before it. A ripple of about a window's period, which
    the regulator shows at some corners, falls out of the two means where a line through one
    window would follow it."""
    if level["end"] - 2 * read_s < level["begin"]:
        raise MeasureError(f"a fine level of {level['end'] - level['begin']:.3g} s is shorter than two read windows")
    points = cycle_rneg(time, across, level["current"], frequency, level["end"] - 2 * read_s, level["end"])
    half = len(points) // 2
    if half < 5:
        raise MeasureError(f"a read window of {read_s:.3g} s holds under 5 cycles")
    earlier, later = points[:half], points[half:]
    return sum(value for _, value in later) / len(later) - sum(value for _, value in earlier) / len(earlier)


def figures(search, fine, target_ohm, c0_farad, read_s):
    _, search_steps, _ = read_steps(search, target_ohm, c0_farad, read_s)
    if not search_steps:
        raise MeasureError("no search level")

    frequency, fine_steps, across = read_steps(fine, target_ohm, c0_farad, read_s)
    if len(fine_steps) < 2:
        raise MeasureError(f"{len(fine_steps)} fine levels, fewer than 2")
    time = next(iter(fine.values()))
    limit = DRIFT_SHARE * target_ohm
    for number, one in enumerate(fine_steps, 1):
        one["drift"] = drift(time, across, frequency, one, read_s)
        if abs(one["drift"]) > limit:
            raise MeasureError(f"fine{number} ({one['vpp']:.4g} Vpp) moved {one['drift']:+.3g} ohm over its "
                               f"{read_s * 1e6:.3g} us read window, more than {limit:.3g} ohm: not settled")
    low, high, share = bracket(fine_steps, target_ohm, FINE_GAP_V)
    current = low["current"] + share * (high["current"] - low["current"])
    result = {
        "vpp_v": low["vpp"] + share * (high["vpp"] - low["vpp"]),
        "freq_hz": frequency,
        "cload_run_pf": low["cload_pf"] + share * (high["cload_pf"] - low["cload_pf"]),
        "drive_uw": 1e6 * current ** 2 * target_ohm / 2,
        "fine_gap_v": high["vpp"] - low["vpp"],
        "fine_slope_ohm_per_v": (low["rneg"] - high["rneg"]) / (high["vpp"] - low["vpp"]),
        "search_levels": len(search_steps),
        "fine_levels": len(fine_steps),
    }
    for number, one in enumerate(fine_steps, 1):
        result[f"fine{number}_vpp"] = one["vpp"]
        result[f"fine{number}_rneg"] = one["rneg"]
        result[f"fine{number}_drift_ohm"] = one["drift"]
    return result


def main(arguments):
    if len(arguments) != 2:
        raise MeasureError("usage: amplitude.py SEARCH.raw FINE.raw (in $SIGNOFF_DIR)")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    logged = read_log_figures(os.path.join(folder, "run.log"))
    missing = [name for name in ("target_ohm", "c0_pf", "read_s") if name not in logged]
    if missing:
        raise MeasureError(f"the deck printed no {', '.join(missing)}")
    search, fine = (read_raw(os.path.join(folder, name)) for name in arguments)
    result = figures(search, fine, logged["target_ohm"], logged["c0_pf"] * 1e-12, logged["read_s"])
    print_figures(result)


if __name__ == "__main__":
    run(main)
