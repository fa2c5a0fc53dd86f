"""Regulated amplitude from a driven bench: the gate amplitude at which the settled |Rneg| equals R1."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import MeasureError, column, crossing, crossings, envelope, print_figures, read_log_figures, read_raw, run  # noqa: E402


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


def figures(columns, target_ohm, c0_farad, settle_share=0.75):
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
    for begin, end, current in plateaus(time, column(columns, "v(envelope)"), 20 / frequency):
        if current <= 0:
            continue
        voltage, vpp = step(time, across, gate, frequency, begin + settle_share * (end - begin), end)
        impedance = voltage / current
        without_c0 = 1 / (1 / impedance - 1j * omega * c0_farad)
        steps.append({"current": current, "vpp": vpp, "rneg": -impedance.real,
                      "cload_pf": -1e12 / (omega * without_c0.imag)})
    if len(steps) < 3:
        raise MeasureError(f"{len(steps)} drive steps, fewer than 3")
    vpp = crossing([(one["vpp"], one["rneg"]) for one in steps], target_ohm)
    result = {"vpp_v": vpp, "freq_hz": frequency}
    ordered = sorted(steps, key=lambda one: one["vpp"])
    for low, high in zip(ordered, ordered[1:]):
        if low["vpp"] <= vpp <= high["vpp"]:
            share = (vpp - low["vpp"]) / (high["vpp"] - low["vpp"])
            current = low["current"] + share * (high["current"] - low["current"])
            result["cload_run_pf"] = low["cload_pf"] + share * (high["cload_pf"] - low["cload_pf"])
            result["drive_uw"] = 1e6 * current ** 2 * target_ohm / 2
            break
    for number, one in enumerate(steps, 1):
        result[f"step{number}_vpp"] = one["vpp"]
        result[f"step{number}_rneg"] = one["rneg"]
        result[f"step{number}_cload_pf"] = one["cload_pf"]
    return result


def main(arguments):
    if len(arguments) != 1:
        raise MeasureError("usage: amplitude.py FILE.raw (in $SIGNOFF_DIR)")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    logged = read_log_figures(os.path.join(folder, "run.log"))
    missing = [name for name in ("target_ohm", "c0_pf") if name not in logged]
    if missing:
        raise MeasureError(f"the deck printed no {', '.join(missing)}")
    result = figures(read_raw(os.path.join(folder, arguments[0])), logged["target_ohm"], logged["c0_pf"] * 1e-12)
    print_figures(result)


if __name__ == "__main__":
    run(main)
