"""Start-up logic's self-checking testbench in Icarus, around the model at its typical parameters."""

import os
import re
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import MeasureError, run  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ("benches/logic_bench.sv", "rtl/haaxo_control.sv", "model/haaxo_model.sv")
PARAMETERS = "model/typical.parameters"
COUNTS = ("failures", "unknown_outputs")
# The model steps on for as long as any part runs, so each part is a simulation of its own
PARTS = ("logic_bench_model", "logic_bench_direct")
SHOWN = 100


def parse_counts(text, returncode):
    """The bench's counts, from its output and exit code. A crash, a missing or a garbled count fails."""
    if returncode != 0:
        raise MeasureError(f"the simulation stopped with exit code {returncode}")
    counts = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        name = name.strip()
        if name not in COUNTS:
            continue
        if not equals or not re.fullmatch(r"\s*\d+\s*", value):
            raise MeasureError(f"garbled count line: {line.strip()!r}")
        if name in counts:
            raise MeasureError(f"{name} is printed twice")
        counts[name] = int(value)
    missing = [name for name in COUNTS if name not in counts]
    if missing:
        raise MeasureError(f"the bench printed no {' or '.join(missing)}")
    return counts


def simulate(folder, top):
    """Compiles and runs one part of the bench in folder, and returns its output and exit code."""
    program = os.path.join(folder, f"{top}.vvp")
    build = subprocess.run(["iverilog", "-g2012", "-o", program, "-s", top, *SOURCES],
                           cwd=ROOT, capture_output=True, text=True)
    if build.returncode != 0:
        raise MeasureError(f"iverilog failed:\n{build.stderr.strip()}")
    log_path = os.path.join(folder, f"{top}.log")
    with open(log_path, "w") as log:
        result = subprocess.run(["vvp", "-n", program, f"+parameters={os.path.join(ROOT, PARAMETERS)}"],
                                cwd=folder, stdout=log, stderr=subprocess.STDOUT, text=True)
    with open(log_path) as log:
        return log.read(), result.returncode


def main(arguments):
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_bench."))
    totals = dict.fromkeys(COUNTS, 0)
    for top in PARTS:
        text, returncode = simulate(folder, top)
        findings = [line for line in text.splitlines() if line.startswith(("FAILED", "UNKNOWN"))]
        for line in findings[:SHOWN]:
            print(line)
        if len(findings) > SHOWN:
            print(f"{len(findings) - SHOWN} more in {os.path.join(folder, top + '.log')}")
        for name, count in parse_counts(text, returncode).items():
            totals[name] += count
    for name in COUNTS:
        print(f"{name} = {totals[name]}")


if __name__ == "__main__":
    run(main)
