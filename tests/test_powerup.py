import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import powerup  # noqa: E402
from waveform import MeasureError  # noqa: E402

PERIOD = 40e-9
PHASES = [("supply", 0.0, 150e-6), ("enable", 200e-6, 300e-6)]


def starting(settle_tau, growth_tau, step=4e-9, stop=300e-6):
    """Nodes that settle to 0.6 V with settle_tau while a 25 MHz oscillation grows from 1 uV with growth_tau.

    The oscillation stops growing at 20 mV, as a regulated one would.
    """
    columns = {name: [] for name in ("time", "v(xi)", "v(xtop.xsquarer.gate)", "v(clock_ready)")}
    for index in range(round(stop / step) + 1):
        moment = index * step
        edge = 0.0 if moment <= 150e-6 + step / 2 else 200e-6
        since = moment - edge
        off = 150e-6 + step / 2 < moment < 200e-6
        bias = 0.0 if off else 0.6 * (1 - math.exp(-since / settle_tau))
        amplitude = 0.0 if off else min(1e-6 * math.exp(since / growth_tau), 0.02)
        ripple = amplitude * math.sin(2 * math.pi * moment / PERIOD)
        columns["time"].append(moment)
        columns["v(xi)"].append(bias + ripple)
        columns["v(xtop.xsquarer.gate)"].append(bias)
        columns["v(clock_ready)"].append(0.0)
    return columns


def test_average_takes_out_the_period():
    time = [index * 1e-9 for index in range(400)]
    values = [0.5 + 0.1 * math.sin(2 * math.pi * moment / PERIOD) for moment in time]
    averaged = powerup.period_average(time, values, PERIOD)
    assert max(abs(value - 0.5) for value in averaged[80:]) < 1e-3


def test_average_follows_a_ramp_half_a_period_late():
    time = [index * 1e-9 for index in range(400)]
    averaged = powerup.period_average(time, [1e6 * moment for moment in time], PERIOD)
    assert averaged[200] == pytest.approx(1e6 * (200e-9 - PERIOD / 2), rel=1e-6)


def test_oscillation_starting_is_not_a_moving_bias():
    # The oscillation reaches 5 mV about 85 us after each edge, inside both windows.
    columns = starting(2e-6, 10e-6)
    with pytest.raises(MeasureError, match="not settled"):
        powerup.figures(columns, PHASES)
    result = powerup.figures(columns, PHASES, PERIOD)
    assert result["settle_us"] == pytest.approx(2 * math.log(0.6 / 0.005), abs=0.1)


def test_settling_still_read_through_the_average():
    result = powerup.figures(starting(8e-6, 1.0), PHASES, PERIOD)
    assert result["settle_us"] == pytest.approx(8 * math.log(0.6 / 0.005), abs=0.2)


def test_bad_period_fails():
    with pytest.raises(MeasureError, match="period"):
        powerup.period_average([0.0, 1e-9], [0.0, 0.0], 0.0)


def settling(time_constants, stop=300e-6, step=0.2e-6):
    """Power-up records whose nodes settle exponentially with the given time constants."""
    (supply_xi, supply_gate), (enable_xi, enable_gate) = time_constants
    columns = {name: [] for name in ("time", "v(xi)", "v(xtop.xsquarer.gate)", "v(clock_ready)")}
    for index in range(int(stop / step) + 1):
        moment = index * step
        if moment <= 150e-6:
            xi = 0.6 * (1 - math.exp(-moment / supply_xi))
            gate = 0.6 * (1 - math.exp(-moment / supply_gate))
        elif moment < 200e-6:
            xi = gate = 0.0
        else:
            xi = 0.6 * (1 - math.exp(-(moment - 200e-6) / enable_xi))
            gate = 0.6 * (1 - math.exp(-(moment - 200e-6) / enable_gate))
        columns["time"].append(moment)
        columns["v(xi)"].append(xi)
        columns["v(xtop.xsquarer.gate)"].append(gate)
        columns["v(clock_ready)"].append(0.0)
    return columns


@pytest.mark.parametrize("constants, slowest", [
    (((2e-6, 1e-6), (4e-6, 1e-6)), 4e-6),
    (((4e-6, 1e-6), (2e-6, 1e-6)), 4e-6),
    (((1e-6, 5e-6), (1e-6, 2e-6)), 5e-6),
])
def test_powerup_takes_the_slowest_node(constants, slowest):
    result = powerup.figures(settling(constants), PHASES)
    # A node comes within 5 mV of 0.6 V once 0.6 exp(-t / tau) = 5 mV.
    assert result["settle_us"] == pytest.approx(1e6 * slowest * math.log(0.6 / 0.005), abs=0.3)


def test_powerup_reports_clock_ready():
    columns = settling(((2e-6, 1e-6), (2e-6, 1e-6)))
    columns["v(clock_ready)"][100] = 1.8
    assert powerup.figures(columns, PHASES)["ready_max_v"] == pytest.approx(1.8)


def test_powerup_unsettled_node_fails():
    with pytest.raises(MeasureError, match="not settled"):
        powerup.figures(settling(((2e-6, 1e-6), (60e-6, 1e-6))), PHASES)


def test_powerup_needs_the_squarer_node():
    columns = settling(((2e-6, 1e-6), (2e-6, 1e-6)))
    del columns["v(xtop.xsquarer.gate)"]
    with pytest.raises(MeasureError, match="no vector"):
        powerup.figures(columns, PHASES)


def test_data_end_takes_a_rounding_short_stop():
    columns = {"time": [0.0, 1e-4, 0.00019999999999999998]}
    assert powerup.data_end(columns, 2e-4) == columns["time"][-1]


def test_data_end_keeps_a_stop_past_the_data():
    columns = {"time": [0.0, 1e-4, 1.9e-4]}
    assert powerup.data_end(columns, 2e-4) == 2e-4
    with pytest.raises(MeasureError, match="outside the data"):
        powerup.figures(dict(settling(((2e-6, 1e-6), (4e-6, 1e-6)), stop=190e-6)), [("enable", 0.0, 2e-4)])
