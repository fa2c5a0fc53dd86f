import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import amplitude  # noqa: E402
from waveform import MeasureError  # noqa: E402


def driven(frequency, steps, c0, points=100, cycles=60):
    """A driven bench whose circuit has a known impedance at each step: (current, gate vpp, R, CL)."""
    omega = 2 * math.pi * frequency
    columns = {name: [] for name in ("time", "v(carrier)", "v(envelope)", "v(xi)", "v(xo)")}
    count = 0
    for current, vpp, resistance, load in steps:
        circuit = complex(resistance, -1 / (omega * load))
        total = 1 / (1 / circuit + 1j * omega * c0)
        for _ in range(cycles * points):
            moment = count / (frequency * points)
            count += 1
            across = current * (total.real * math.sin(omega * moment) + total.imag * math.cos(omega * moment))
            sample(columns, omega, moment, current, vpp, across)
    return columns


def sample(columns, omega, moment, current, vpp, across):
    """One time point of the driven bench's saved vectors."""
    gate = 0.55 + vpp / 2 * math.sin(omega * moment + 0.3)
    columns["time"].append(moment)
    columns["v(carrier)"].append(math.sin(omega * moment))
    columns["v(envelope)"].append(current)
    columns["v(xi)"].append(gate)
    columns["v(xo)"].append(gate - across)


def magnitude_with_c0(frequency, resistance, load, c0):
    omega = 2 * math.pi * frequency
    return -(1 / (1 / complex(resistance, -1 / (omega * load)) + 1j * omega * c0)).real


STEPS = [(0.5e-3, 0.45, -200.0, 8.0e-12), (0.7e-3, 0.60, -90.0, 8.1e-12), (0.9e-3, 0.75, -30.0, 8.2e-12)]
FINE = [(0.66e-3, 0.585, -130.0, 8.05e-12), (0.68e-3, 0.600, -108.0, 8.10e-12), (0.70e-3, 0.615, -85.0, 8.15e-12)]
READ_S = 20 / 25e6


def magnitudes(frequency, steps, c0):
    return [magnitude_with_c0(frequency, resistance, load, c0) for _, _, resistance, load in steps]


@pytest.mark.parametrize("order", [1, -1])
def test_amplitude_finds_the_coarse_crossing(order):
    result = amplitude.figures(driven(25e6, STEPS[::order], 3e-12), driven(25e6, FINE[::order], 3e-12), 60.0, 3e-12,
                               READ_S)
    first, second, _ = magnitudes(25e6, STEPS, 3e-12)
    assert first > 60.0 > second
    assert result["vpp_coarse_v"] == pytest.approx(0.45 + (60.0 - first) / (second - first) * 0.15, rel=2e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_amplitude_finds_the_fine_crossing(order):
    result = amplitude.figures(driven(25e6, STEPS, 3e-12), driven(25e6, FINE[::order], 3e-12), 60.0, 3e-12, READ_S)
    low, high, _ = magnitudes(25e6, FINE, 3e-12)
    assert low > 60.0 > high
    share = (60.0 - low) / (high - low)
    assert result["vpp_v"] == pytest.approx(0.585 + share * 0.015, rel=2e-3)
    assert result["cload_run_pf"] == pytest.approx(8.05 + share * 0.05, rel=2e-3)
    assert result["freq_hz"] == pytest.approx(25e6, rel=1e-6)
    current = 0.66e-3 + share * 0.02e-3
    assert result["drive_uw"] == pytest.approx(1e6 * current ** 2 * 60 / 2, rel=5e-3)
    assert result["fine_gap_v"] == pytest.approx(0.015, rel=2e-3)
    assert result["fine_slope_ohm_per_v"] == pytest.approx((low - high) / 0.015, rel=5e-3)


def test_amplitude_reads_each_fine_step():
    result = amplitude.figures(driven(10e6, STEPS, 2e-12), driven(10e6, FINE, 2e-12), 75.0, 2e-12, READ_S)
    assert result["fine1_vpp"] == pytest.approx(0.585, rel=1e-3)
    assert result["fine1_rneg"] == pytest.approx(magnitude_with_c0(10e6, -130.0, 8.05e-12, 2e-12), rel=1e-3)
    assert result["fine3_rneg"] == pytest.approx(magnitude_with_c0(10e6, -85.0, 8.15e-12, 2e-12), rel=1e-3)


def test_amplitude_without_a_coarse_bracket_fails():
    with pytest.raises(MeasureError, match="bracket"):
        amplitude.figures(driven(25e6, STEPS, 3e-12), driven(25e6, FINE, 3e-12), 5.0, 3e-12, READ_S)


def test_amplitude_without_a_fine_bracket_fails():
    shifted = [(current, vpp, resistance - 60.0, load) for current, vpp, resistance, load in FINE]
    with pytest.raises(MeasureError, match="bracket"):
        amplitude.figures(driven(25e6, STEPS, 3e-12), driven(25e6, shifted, 3e-12), 60.0, 3e-12, READ_S)


def test_amplitude_refuses_fine_steps_too_far_apart():
    wide = [(current, 0.600 + 2 * (vpp - 0.600), resistance, load) for current, vpp, resistance, load in FINE]
    with pytest.raises(MeasureError, match="0.03 Vpp apart"):
        amplitude.figures(driven(25e6, STEPS, 3e-12), driven(25e6, wide, 3e-12), 60.0, 3e-12, READ_S)


def test_amplitude_needs_three_coarse_steps():
    with pytest.raises(MeasureError, match="fewer than 3"):
        amplitude.figures(driven(25e6, STEPS[:2], 3e-12), driven(25e6, FINE, 3e-12), 60.0, 3e-12, READ_S)


def test_amplitude_needs_its_vectors():
    columns = driven(25e6, FINE, 3e-12)
    del columns["v(xo)"]
    with pytest.raises(MeasureError, match="no vector"):
        amplitude.figures(driven(25e6, STEPS, 3e-12), columns, 60.0, 3e-12, READ_S)


def looped(frequency, tau, finals=(60.0, 100.0, 140.0, 180.0, 220.0), hold=60e-6, points=50):
    """A fine run of the three FINE steps, then a staircase of long levels down in amplitude, over
    which |Rneg| follows a first-order lag of tau towards each level's final value. With c0 = 0 the
    bench reads |Rneg| as minus the circuit's resistance."""
    omega = 2 * math.pi * frequency
    reactance = -1 / (omega * 8.1e-12)
    columns = {name: [] for name in ("time", "v(carrier)", "v(envelope)", "v(xi)", "v(xo)")}
    levels = [(current, vpp, -resistance, 60 / frequency, None) for current, vpp, resistance, _ in FINE]
    levels += [(0.70e-3 - 0.02e-3 * number, 0.620 - 0.015 * number, final, hold, tau) for number, final in enumerate(finals)]
    count, value = 0, -FINE[-1][2]
    for current, vpp, final, length, lag in levels:
        start = value
        for index in range(round(length * frequency * points)):
            moment = count / (frequency * points)
            count += 1
            since = index / (frequency * points)
            value = final if lag is None else final + (start - final) * math.exp(-since / lag)
            across = current * (-value * math.sin(omega * moment) + reactance * math.cos(omega * moment))
            sample(columns, omega, moment, current, vpp, across)
    return columns


def loop_figures(columns, frequency=10e6, c1=5e-15):
    return amplitude.figures(driven(frequency, STEPS, 0.0), columns, 120.0, 0.0, 20 / frequency, c1, True)


@pytest.mark.parametrize("tau", [10e-6, 20e-6])
def test_amplitude_loop_reads_a_first_order_lag(tau):
    result = loop_figures(looped(10e6, tau))
    l1 = 1 / ((2 * math.pi * 10e6) ** 2 * 5e-15)
    slope = (140.0 - 100.0) / 0.015
    settled = 0.605 - 0.5 * 0.015
    crossover = settled * slope / (2 * l1)
    assert result["loop2_rneg"] == pytest.approx(100.0, abs=0.5)
    assert result["loop3_rneg"] == pytest.approx(140.0, abs=0.5)
    assert result["vpp_settled_v"] == pytest.approx(settled, abs=5e-4)
    assert result["slope_ohm_per_v"] == pytest.approx(slope, rel=0.01)
    assert result["tau_us"] == pytest.approx(1e6 * tau, rel=0.03)
    assert result["crossover_krad_s"] == pytest.approx(1e-3 * crossover, rel=0.01)
    assert result["phase_margin_deg"] == pytest.approx(90 - math.degrees(math.atan(crossover * tau)), abs=0.5)


@pytest.mark.parametrize("finals", [(60.0, 70.0, 80.0, 90.0, 100.0), (150.0, 160.0, 170.0, 180.0, 190.0)])
def test_amplitude_loop_levels_must_bracket(finals):
    with pytest.raises(MeasureError, match="bracket R1 once settled"):
        loop_figures(looped(10e6, 10e-6, finals))


def test_amplitude_loop_needs_c1():
    with pytest.raises(MeasureError, match="C1"):
        loop_figures(looped(10e6, 10e-6), c1=None)


def test_amplitude_loop_refuses_a_rising_rneg():
    with pytest.raises(MeasureError, match="does not fall"):
        loop_figures(looped(10e6, 10e-6, (220.0, 180.0, 140.0, 100.0, 60.0)))


def test_amplitude_loop_refuses_a_level_still_drifting():
    with pytest.raises(MeasureError, match="still drifts"):
        loop_figures(looped(10e6, 400e-6))


def test_amplitude_loop_needs_its_long_levels():
    with pytest.raises(MeasureError):
        loop_figures(driven(10e6, FINE, 0.0))
