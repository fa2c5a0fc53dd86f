"""Regulated amplitude from a driven bench: the gate amplitude at which |Rneg| equals R1, and the amplitude loop's margin."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import MeasureError, column, crossing, crossings, envelope, print_figures, read_log_figures, read_raw, run  # noqa: E402

# Two fine steps at most this far apart (V peak to peak) must bracket R1
FINE_GAP_V = 0.02

# The fine run of a loop run ends on this many long levels, fitted from LOOP_SKIP_S after their
# start, once the regulator's filter has settled
LOOP_LEVELS = 5
LOOP_SKIP_S = 3e-6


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
    """(middle, |Rneg|) of each whole cycle from begin to end, against the drive current's amplitude."""
    period = 1 / frequency
    omega = 2 * math.pi * frequency
    count = math.floor((end - begin) / period + 1e-9)
    sums = [0.0] * count
    stop = begin + count * period
    for index in range(1, len(time)):
        low, high = max(time[index - 1], begin), min(time[index], stop)
        if high <= low:
            continue
        first = min(int((low - begin) / period), count - 1)
        last = min(int((high - begin) / period), count - 1)
        for cycle in range(first, last + 1):
            left, right = max(low, begin + cycle * period), min(high, begin + (cycle + 1) * period)
            if right <= left:
                continue
            middle = (left + right) / 2
            share = (middle - time[index - 1]) / (time[index] - time[index - 1])
            value = across[index - 1] + share * (across[index] - across[index - 1])
            sums[cycle] += value * math.sin(omega * middle) * (right - left)
    return [(begin + (cycle + 0.5) * period, -2 * total / period / current) for cycle, total in enumerate(sums)]


def settling(points, start):
    """R_final, C and tau of R(t) = R_final + C exp(-(t - start) / tau), least squares, tau on a grid.

    The grid reaches four times the span; a best tau over twice the span means the level was still
    drifting rather than settling, and the fit fails."""
    span = points[-1][0] - start
    if len(points) < 20 or span <= 0:
        raise MeasureError("too few cycles to fit a settling level")
    best = None
    for number in range(241):
        tau = 0.05 * span * 80 ** (number / 240)
        basis = [math.exp(-(moment - start) / tau) for moment, _ in points]
        values = [value for _, value in points]
        count, mean_basis, mean_value = len(points), sum(basis) / len(points), sum(values) / len(points)
        spread = sum((one - mean_basis) ** 2 for one in basis)
        if spread <= 0:
            continue
        slope = sum((one - mean_basis) * (value - mean_value) for one, value in zip(basis, values)) / spread
        final = mean_value - slope * mean_basis
        error = sum((final + slope * one - value) ** 2 for one, value in zip(basis, values))
        if best is None or error < best[0]:
            best = (error, final, slope, tau)
    _, final, amplitude, tau = best
    if tau > 2 * span:
        raise MeasureError(f"|Rneg| still drifts {span * 1e6:.3g} us into a loop level (tau about {tau * 1e6:.3g} us)")
    return final, amplitude, tau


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


def settled(time, across, frequency, level, leftover=None):
    """The level's cycle-by-cycle |Rneg|, less the leftover settling of the level before it, and its fit."""
    points = cycle_rneg(time, across, level["current"], frequency, level["begin"], level["end"])
    if leftover is not None:
        amplitude, start, tau = leftover
        points = [(moment, value - amplitude * math.exp(-(moment - start) / tau)) for moment, value in points]
    final, amplitude, tau = settling([one for one in points if one[0] > level["begin"] + LOOP_SKIP_S], level["begin"])
    return points, final, amplitude, tau


def loop(time, across, frequency, levels, target_ohm, c1_farad):
    """Settled amplitude and loop margin from a staircase of long levels, in the order run.

    The crystal's envelope A obeys dA/dt = A (|Rneg| - R1) / (2 L1). About the regulated amplitude A0
    an excess dR gives dA/dt = A0 dR / (2 L1), an integrator, and dR = -S H(s) dA, with S the settled
    slope of |Rneg| against amplitude and H(s) the circuit's own response, H(0) = 1. The loop gain
    is then w_c H(s) / s with w_c = A0 S / (2 L1), and for a lag H = 1 / (1 + s tau) the margin is
    90 degrees less atan(w_c tau). We take tau as the area over the normalised step response between
    the two levels around R1, which is exact for a first-order lag and close to it while w_c tau is
    small. Each level still carries the settling of the one before, which is fitted and taken off.
    """
    l1 = 1 / ((2 * math.pi * frequency) ** 2 * c1_farad)
    fits, leftover = [], None
    for level in levels:
        points, final, amplitude, tau = settled(time, across, frequency, level, leftover)
        fits.append({"points": points, "final": final, "left": amplitude, "tau": tau, **level})
        leftover = (amplitude, level["begin"], tau)

    pairs = [(earlier, later) for earlier, later in zip(fits, fits[1:])
             if (earlier["final"] - target_ohm) * (later["final"] - target_ohm) <= 0]
    if not pairs:
        raise MeasureError("no two loop levels bracket R1 once settled: "
                           + ", ".join(f"{one['vpp']:.4g}:{one['final']:.4g}" for one in fits))
    before, after = pairs[0]
    slope = (before["final"] - after["final"]) / (after["vpp"] - before["vpp"])
    if not slope > 0:
        raise MeasureError(f"settled |Rneg| does not fall with amplitude: {before['vpp']:.4g}:{before['final']:.4g} "
                           f"then {after['vpp']:.4g}:{after['final']:.4g}")

    change = before["final"] - after["final"]
    period = 1 / frequency
    tail = after["left"] * math.exp(-(after["end"] - after["begin"]) / after["tau"]) * after["tau"]
    tau = (sum((value - after["final"]) * period for _, value in after["points"]) + tail) / change
    share = (target_ohm - before["final"]) / (after["final"] - before["final"])
    amplitude = before["vpp"] + share * (after["vpp"] - before["vpp"])
    crossover = amplitude * slope / (2 * l1)
    return {
        "vpp_settled_v": amplitude,
        "slope_ohm_per_v": slope,
        "tau_us": 1e6 * tau,
        "settle_tau_us": 1e6 * after["tau"],
        "crossover_krad_s": 1e-3 * crossover,
        "phase_margin_deg": 90 - math.degrees(math.atan(crossover * tau)),
        **{f"loop{number}_vpp": one["vpp"] for number, one in enumerate(fits, 1)},
        **{f"loop{number}_rneg": one["final"] for number, one in enumerate(fits, 1)},
    }


def figures(coarse, fine, target_ohm, c0_farad, read_s, c1_farad=None, loop_step=False):
    _, coarse_steps, _ = read_steps(coarse, target_ohm, c0_farad, read_s)
    if len(coarse_steps) < 3:
        raise MeasureError(f"{len(coarse_steps)} coarse drive steps, fewer than 3")
    result = {"vpp_coarse_v": crossing([(one["vpp"], one["rneg"]) for one in coarse_steps], target_ohm)}

    frequency, fine_steps, across = read_steps(fine, target_ohm, c0_farad, read_s)
    loop_levels = fine_steps[-LOOP_LEVELS:] if loop_step else []
    fine_steps = fine_steps[:len(fine_steps) - len(loop_levels)]
    if len(fine_steps) < 2:
        raise MeasureError(f"{len(fine_steps)} fine drive steps, fewer than 2")
    low, high, share = bracket(fine_steps, target_ohm, FINE_GAP_V)
    current = low["current"] + share * (high["current"] - low["current"])
    result.update({
        "vpp_v": low["vpp"] + share * (high["vpp"] - low["vpp"]),
        "freq_hz": frequency,
        "cload_run_pf": low["cload_pf"] + share * (high["cload_pf"] - low["cload_pf"]),
        "drive_uw": 1e6 * current ** 2 * target_ohm / 2,
        "fine_gap_v": high["vpp"] - low["vpp"],
        "fine_slope_ohm_per_v": (low["rneg"] - high["rneg"]) / (high["vpp"] - low["vpp"]),
    })
    for number, one in enumerate(fine_steps, 1):
        result[f"fine{number}_vpp"] = one["vpp"]
        result[f"fine{number}_rneg"] = one["rneg"]

    if loop_step:
        if c1_farad is None or not c1_farad > 0:
            raise MeasureError("the loop figures need the crystal's C1")
        if len(loop_levels) < LOOP_LEVELS or min(one["end"] - one["begin"] for one in loop_levels) < 4 * LOOP_SKIP_S:
            raise MeasureError(f"the fine run does not end on {LOOP_LEVELS} long loop levels")
        result.update(loop(next(iter(fine.values())), across, frequency, loop_levels, target_ohm, c1_farad))
    return result


def main(arguments):
    if len(arguments) != 2:
        raise MeasureError("usage: amplitude.py COARSE.raw FINE.raw (in $SIGNOFF_DIR)")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    logged = read_log_figures(os.path.join(folder, "run.log"))
    missing = [name for name in ("target_ohm", "c0_pf", "c1_ff", "read_s", "loop_step") if name not in logged]
    if missing:
        raise MeasureError(f"the deck printed no {', '.join(missing)}")
    coarse, fine = (read_raw(os.path.join(folder, name)) for name in arguments)
    result = figures(coarse, fine, logged["target_ohm"], logged["c0_pf"] * 1e-12, logged["read_s"],
                     logged["c1_ff"] * 1e-15, logged["loop_step"] > 0)
    print_figures(result)


if __name__ == "__main__":
    run(main)
