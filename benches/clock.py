"""Duty and frequency of the squared clock that a deck wrote with wrdata."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import MeasureError, clock, column, print_figures, read_wrdata, run, supply_volts  # noqa: E402


def main(arguments):
    if len(arguments) != 1:
        raise MeasureError("usage: clock.py FILE (in $SIGNOFF_DIR), with SIGNOFF_VDD set")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = supply_volts()
    columns = read_wrdata(os.path.join(folder, arguments[0]))
    figures = clock(next(iter(columns.values())), column(columns, "v(clk)"), vdd)
    print_figures(figures)


if __name__ == "__main__":
    run(main)
