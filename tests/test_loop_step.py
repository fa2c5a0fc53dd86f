import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import loop_step  # noqa: E402
from waveform import MeasureError  # noqa: E402

FREQUENCY = 1e6
STEP_AT = 300e-6
WINDOW = 200e-6
LEVEL = 0.6


def wobble(cycle):
    """A fixed, repeatable envelope noise of about 0.3 mV, with no trend."""
    return 3e-4 * math.sin(2.3 * cycle) * math.cos(0.7 * cycle * cycle)


def response(zeta, omega_n, since):
    """Unit step response of two closed-loop poles."""
    if zeta < 1:
        decay, ring = zeta * omega_n, omega_n * math.sqrt(1 - zeta * zeta)
        return 1 - math.exp(-decay * since) * (math.cos(ring * since) + decay / ring * math.sin(ring * since))
    root = math.sqrt(zeta * zeta - 1)
    slow, fast = omega_n * (zeta - root), omega_n * (zeta + root)
    return 1 - (fast * math.exp(-slow * since) - slow * math.exp(-fast * since)) / (fast - slow)


def regulated(zeta, omega_n, change, drift=0.0, stop=900e-6, points=16, approach=0.0, wander=0.0):
    """Gate sine whose envelope holds at LEVEL (drifting by `drift` over the run before the step, or
    still approaching it from `approach` below through the same poles from time zero, with a slow
    wander), then moves by `change` through the given closed-loop poles."""
    time, gate = [], []
    for index in range(int(stop * FREQUENCY * points)):
        moment = index / (FREQUENCY * points)
        cycle = int(moment * FREQUENCY)
        amplitude = LEVEL * (1 + drift * min(moment, STEP_AT) / STEP_AT) + wobble(cycle)
        amplitude -= approach * (1 - response(zeta, omega_n, moment))
        amplitude += wander * math.sin(2 * math.pi * moment / 170e-6)
        if moment >= STEP_AT:
            amplitude += change * response(zeta, omega_n, moment - STEP_AT)
        time.append(moment)
        gate.append(0.5 + amplitude / 2 * math.sin(2 * math.pi * FREQUENCY * moment))
    return time, gate


def expected_margin(zeta):
    root = math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)
    return math.degrees(math.atan(2 * zeta / root))


def test_margin_of_known_loops():
    # A loop w_c / (s (1 + s tau)) with w_c tau = 1 has zeta = 0.5 and 51.8 degrees
    assert loop_step.margin(0.5, 1.0)[0] == pytest.approx(51.83, abs=0.01)
    assert loop_step.margin(1 / math.sqrt(2), 1.0)[0] == pytest.approx(65.53, abs=0.01)
    with pytest.raises(MeasureError):
        loop_step.margin(-0.1, 1.0)


@pytest.mark.parametrize("zeta, ring_hz", [(0.4, 8e3), (0.7, 8e3), (1.5, 20e3)])
def test_fit_reads_the_damping(zeta, ring_hz):
    omega_n = 2 * math.pi * ring_hz
    result = loop_step.figures(*regulated(zeta, omega_n, 0.03), STEP_AT, WINDOW)
    if zeta < 1:
        assert result["damping"] == pytest.approx(zeta, rel=0.05)
    assert result["phase_margin_deg"] == pytest.approx(expected_margin(zeta), abs=2.5)
    assert result["step_pct"] == pytest.approx(5.0, abs=0.1)
    assert result["vpp_v"] == pytest.approx(LEVEL, rel=1e-3)


@pytest.mark.parametrize("change", [0.03, -0.03])
def test_fit_reads_either_sign(change):
    result = loop_step.figures(*regulated(0.6, 2 * math.pi * 8e3, change), STEP_AT, WINDOW)
    assert result["step_pct"] == pytest.approx(100 * change / LEVEL, abs=0.1)
    assert result["damping"] == pytest.approx(0.6, rel=0.05)


def test_crossover_follows_the_loop_speed():
    slow = loop_step.figures(*regulated(0.6, 2 * math.pi * 9e3, 0.03), STEP_AT, WINDOW)
    fast = loop_step.figures(*regulated(0.6, 2 * math.pi * 18e3, 0.03), STEP_AT, WINDOW)
    assert fast["crossover_krad_s"] / slow["crossover_krad_s"] == pytest.approx(2.0, rel=0.05)


def test_ripple_is_the_window_spread():
    result = loop_step.figures(*regulated(0.6, 2 * math.pi * 8e3, 0.03), STEP_AT, WINDOW)
    assert result["ripple_pct"] == pytest.approx(100 * 6e-4 / LEVEL, rel=0.25)
    assert result["drift_pct"] < result["ripple_pct"] / 5


def test_refuses_a_step_lost_in_the_noise():
    with pytest.raises(MeasureError, match="noise"):
        loop_step.figures(*regulated(0.6, 2 * math.pi * 8e3, 0.001), STEP_AT, WINDOW)


def test_refuses_a_window_shorter_than_the_crossover_period():
    with pytest.raises(MeasureError, match="crossover period"):
        loop_step.figures(*regulated(0.6, 2 * math.pi * 8e3, 0.03), STEP_AT, 60e-6)


def test_refuses_an_unsettled_approach():
    # Zeta 0.4 at 8 kHz decays with 50 us, so 2% left at zero is still about 0.06% at the window
    with pytest.raises(MeasureError, match="drifts"):
        loop_step.figures(*regulated(0.4, 2 * math.pi * 8e3, 0.03, approach=0.2 * LEVEL), STEP_AT, WINDOW)


def test_approach_left_in_either_direction():
    zeta, omega_n = 0.4, 2 * math.pi * 8e3
    times = [STEP_AT - WINDOW + index * 1e-6 for index in range(int(WINDOW * 1e6))]
    left = [1 - response(zeta, omega_n, moment) for moment in times]
    for approach in (0.02 * LEVEL, -0.02 * LEVEL):
        gate = regulated(zeta, omega_n, 0.03, approach=approach)
        result = loop_step.loop_figures(*loop_step.cycle_amplitudes(*gate, 50), STEP_AT, WINDOW, 0.0)
        assert result["drift_pct"] == pytest.approx(100 * 0.02 * (max(left) - min(left)), rel=0.1)


def test_wander_is_not_an_approach():
    result = loop_step.figures(*regulated(0.6, 2 * math.pi * 8e3, 0.03, wander=6e-4), STEP_AT, WINDOW)
    assert result["trend_pct"] > 0.05
    assert result["drift_share"] < 0.2


def test_refuses_a_run_that_ends_at_the_step():
    time, gate = regulated(0.6, 2 * math.pi * 8e3, 0.03)
    cut = [index for index, moment in enumerate(time) if moment < STEP_AT + 5e-6]
    with pytest.raises(MeasureError):
        loop_step.figures([time[index] for index in cut], [gate[index] for index in cut], STEP_AT, WINDOW)


def test_main_refuses_a_log_without_its_window(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("step_at_s = 3e-4\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="ripple_window_s"):
        loop_step.main(["loop_step.raw"])
