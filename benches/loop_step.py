"""Envelope of the regulated crystal after a step of the reference current, and how far it rings."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import MeasureError, column, envelope, print_figures, read_log_figures, read_raw, run  # noqa: E402

# The envelope must hold within this share over the cycles before the step
BEFORE_CYCLES = 200
DRIFT_SHARE = 0.005

# The step must move the envelope by at least this share, or there is nothing to read
LEAST_PEAK_SHARE = 0.002

# The final level is the mean over this last share of the cycles after the step
FINAL_SHARE = 0.125


def mean(values):
    return sum(values) / len(values)


def figures(time, gate, step_at):
    rises, amplitudes = envelope(time, gate, least_cycles=BEFORE_CYCLES)
    before = [amplitude for moment, amplitude in zip(rises, amplitudes) if moment < step_at]
    after = [(moment, amplitude) for moment, amplitude in zip(rises, amplitudes) if moment >= step_at]
    if len(before) < BEFORE_CYCLES:
        raise MeasureError(f"{len(before)} cycles before the step, fewer than {BEFORE_CYCLES}")
    if len(after) < 8 / FINAL_SHARE:
        raise MeasureError(f"{len(after)} cycles after the step, too few to read a final level")

    window = before[-BEFORE_CYCLES:]
    level = mean(window)
    half = len(window) // 2
    drift = abs(mean(window[half:]) - mean(window[:half])) / level
    if drift > DRIFT_SHARE:
        raise MeasureError(f"the envelope still drifts by {100 * drift:.3g}% before the step")

    final = mean([amplitude for _, amplitude in after[-round(len(after) * FINAL_SHARE):]])
    deviations = [amplitude - final for _, amplitude in after]
    peak_index = max(range(len(deviations)), key=lambda index: abs(deviations[index]))
    peak = deviations[peak_index]
    if abs(peak) < LEAST_PEAK_SHARE * level:
        raise MeasureError(f"the step moved the envelope by {100 * abs(peak) / level:.3g}%, too little to read")
    opposite = [-value if peak > 0 else value for value in deviations[peak_index:]]
    return {
        "vpp_before_v": level,
        "peak_pct": 100 * (final + peak - level) / level,
        "peak_us": 1e6 * (after[peak_index][0] - step_at),
        "final_pct": 100 * (final - level) / level,
        "ring_pct": 100 * max(0.0, max(opposite)) / abs(peak),
    }


def main(arguments):
    if len(arguments) != 1:
        raise MeasureError("usage: loop_step.py FILE.raw (in $SIGNOFF_DIR)")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    logged = read_log_figures(os.path.join(folder, "run.log"))
    if "step_at_s" not in logged:
        raise MeasureError("the deck printed no step_at_s")
    columns = read_raw(os.path.join(folder, arguments[0]))
    time = next(iter(columns.values()))
    print_figures(figures(time, column(columns, "v(xi)"), logged["step_at_s"]))


if __name__ == "__main__":
    run(main)
