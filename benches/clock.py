"""Duty and frequency of the squared clock that a deck wrote with wrdata."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import MeasureError, clock, column, read_wrdata  # noqa: E402


def main(arguments):
    if len(arguments) != 1:
        raise MeasureError("usage: clock.py FILE (in $SIGNOFF_DIR), with SIGNOFF_VDD set")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_VDD is not set to a number") from None
    columns = read_wrdata(os.path.join(folder, arguments[0]))
    figures = clock(next(iter(columns.values())), column(columns, "v(clk)"), vdd)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"Error: {error}")
        sys.exit(1)
