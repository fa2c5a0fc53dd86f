import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import amplitude  # noqa: E402
from waveform import MeasureError  # noqa: E402


def driven(frequency, steps, c0, points=100, cycles=60, drifts=None):
    """A driven bench whose circuit has a known impedance at each step: (current, gate vpp, R, CL).

    drifts gives, for each step, how far R moves per second, reaching its listed value at the step's end."""
    omega = 2 * math.pi * frequency
    columns = {name: [] for name in ("time", "v(carrier)", "v(envelope)", "v(xi)", "v(xo)")}
    count = 0
    for number, (current, vpp, resistance, load) in enumerate(steps):
        rate = drifts[number] if drifts else 0.0
        end = (count + cycles * points - 1) / (frequency * points)
        for _ in range(cycles * points):
            moment = count / (frequency * points)
            count += 1
            circuit = complex(resistance + rate * (moment - end), -1 / (omega * load))
            total = 1 / (1 / circuit + 1j * omega * c0)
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


def test_amplitude_without_a_fine_bracket_fails():
    shifted = [(current, vpp, resistance - 60.0, load) for current, vpp, resistance, load in FINE]
    with pytest.raises(MeasureError, match="bracket"):
        amplitude.figures(driven(25e6, STEPS, 3e-12), driven(25e6, shifted, 3e-12), 60.0, 3e-12, READ_S)


def test_amplitude_refuses_fine_steps_too_far_apart():
    wide = [(current, 0.600 + 2 * (vpp - 0.600), resistance, load) for current, vpp, resistance, load in FINE]
    with pytest.raises(MeasureError, match="0.03 Vpp apart"):
        amplitude.figures(driven(25e6, STEPS, 3e-12), driven(25e6, wide, 3e-12), 60.0, 3e-12, READ_S)


def test_amplitude_needs_two_fine_levels():
    with pytest.raises(MeasureError, match="fewer than 2"):
        amplitude.figures(driven(25e6, STEPS, 3e-12), driven(25e6, FINE[:1], 3e-12), 60.0, 3e-12, READ_S)


def test_amplitude_needs_a_search_level():
    empty = driven(25e6, [(0.0, 0.45, -200.0, 8.0e-12)], 3e-12)
    with pytest.raises(MeasureError, match="no search level"):
        amplitude.figures(empty, driven(25e6, FINE, 3e-12), 60.0, 3e-12, READ_S)


def test_amplitude_needs_its_vectors():
    columns = driven(25e6, FINE, 3e-12)
    del columns["v(xo)"]
    with pytest.raises(MeasureError, match="no vector"):
        amplitude.figures(driven(25e6, STEPS, 3e-12), columns, 60.0, 3e-12, READ_S)


@pytest.mark.parametrize("rate", [0.5 / READ_S, -0.8 / READ_S])
def test_amplitude_reads_the_drift_of_each_fine_level(rate):
    # With C0 = 0 the bench reads |Rneg| as minus the circuit's resistance, so R rising by
    # rate * READ_S over the window is |Rneg| falling by as much
    result = amplitude.figures(driven(25e6, STEPS, 0.0), driven(25e6, FINE, 0.0, drifts=[0.0, rate, 0.0]), 108.0,
                               0.0, READ_S)
    assert result["fine2_drift_ohm"] == pytest.approx(-rate * READ_S, abs=0.03)
    assert result["fine1_drift_ohm"] == pytest.approx(0.0, abs=0.03)
    assert result["fine3_drift_ohm"] == pytest.approx(0.0, abs=0.03)
    assert result["fine_levels"] == 3 and result["search_levels"] == 3


@pytest.mark.parametrize("drifts, moving", [([0.0, 0.0, 3.0 / READ_S], "fine3"), ([3.0 / READ_S, 0.0, 0.0], "fine1")])
def test_amplitude_refuses_a_level_still_moving(drifts, moving):
    # 3 ohm over the window against 2% of 108 ohm, 2.16 ohm
    with pytest.raises(MeasureError, match=f"{moving} .* not settled"):
        amplitude.figures(driven(25e6, STEPS, 0.0), driven(25e6, FINE, 0.0, drifts=drifts), 108.0, 0.0, READ_S)


def test_amplitude_passes_a_drift_just_under_the_limit():
    result = amplitude.figures(driven(25e6, STEPS, 0.0), driven(25e6, FINE, 0.0, drifts=[0.0, -2.0 / READ_S, 0.0]),
                               108.0, 0.0, READ_S)
    assert result["fine2_drift_ohm"] == pytest.approx(2.0, abs=0.03)


def test_amplitude_needs_its_files(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("target_ohm = 60\nc0_pf = 3\nread_s = 8e-07\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="cannot read"):
        amplitude.main(["coarse.raw", "fine.raw"])


def test_amplitude_needs_the_deck_figures(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("target_ohm = 60\nc0_pf = 3\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="read_s"):
        amplitude.main(["coarse.raw", "fine.raw"])


def test_cycle_rneg_on_uneven_steps():
    # Quadrature ten times the in-phase part, sampled at T/60 on one half of each cycle and at the
    # bench's longest step, T/25, on the other, as the squarer's edges make ngspice do
    frequency, current, resistance, reactance = 25e6, 1e-3, 60.0, -600.0
    omega = 2 * math.pi * frequency
    time, across = [], []
    for cycle in range(20):
        for phase in [index / 60 for index in range(30)] + [0.5 + index / 25 for index in range(13)]:
            moment = (cycle + phase) / frequency
            time.append(moment)
            across.append(current * (-resistance * math.sin(omega * moment) + reactance * math.cos(omega * moment)))
    points = amplitude.cycle_rneg(time, across, current, frequency, 0.0, 19 / frequency)
    assert len(points) == 19
    assert all(value == pytest.approx(resistance, rel=5e-3) for _, value in points)
