import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import startup  # noqa: E402
from waveform import MeasureError  # noqa: E402


def growing(tau, rise_at, start_amplitude=1e-6, points=50, length=None):
    """A start-up record: the bias settles, the arm closes and the envelope grows with tau."""
    fs = startup.CRYSTAL["fs"]
    columns = {name: [] for name in ("time", "v(xi)", "v(xo)", "v(xtop.xsquarer.gate)", "v(clock_ready)")}
    step = 1 / (fs * points)
    kick_end = startup.CONNECT_S + startup.KICK_S
    for index in range(int((length or rise_at + 2e-6) / step)):
        moment = index * step
        bias = 0.6 * (1 - math.exp(-moment / 3e-6))
        amplitude = 0.0 if moment < kick_end else start_amplitude / 2 * math.exp((moment - kick_end) / tau)
        signal = amplitude * math.sin(2 * math.pi * fs * moment)
        columns["time"].append(moment)
        columns["v(xi)"].append(bias + signal)
        columns["v(xo)"].append(bias - signal)
        columns["v(xtop.xsquarer.gate)"].append(0.8 * (1 - math.exp(-moment / 2e-6)))
        columns["v(clock_ready)"].append(1.8 if moment > rise_at else 0.0)
    return columns


def rneg_for(tau):
    fs, c1, r1 = startup.CRYSTAL["fs"], startup.CRYSTAL["c1"], startup.CRYSTAL["r1"]
    l1 = 1 / ((2 * math.pi * fs) ** 2 * c1)
    return 2 * l1 / tau + r1


def test_startup_growth_matches_its_ac_figure():
    tau = 10e-6
    result = startup.figures(growing(tau, startup.CONNECT_S + 80e-6), rneg_for(tau), 1.8)
    assert result["tau_us"] == pytest.approx(10.0, rel=0.01)
    assert result["efold_error_pct"] < 1.0
    assert result["start_uv"] == pytest.approx(1.0, rel=0.05)
    assert result["ready_ms"] == pytest.approx(1e3 * (result["settle_us"] * 1e-6 + 80e-6), rel=1e-3)


def test_startup_flags_a_growth_off_by_two():
    tau = 10e-6
    slow = startup.figures(growing(tau, startup.CONNECT_S + 80e-6), rneg_for(2 * tau), 1.8)
    assert slow["efold_error_pct"] == pytest.approx(50.0, rel=0.02)
    fast = startup.figures(growing(tau, startup.CONNECT_S + 80e-6), rneg_for(tau / 2), 1.8)
    assert fast["efold_error_pct"] == pytest.approx(100.0, rel=0.02)


def test_startup_refuses_coarse_steps_in_the_checked_efolds():
    with pytest.raises(MeasureError, match="a step of 2 ns"):
        startup.figures(growing(10e-6, startup.CONNECT_S + 80e-6, points=20), rneg_for(10e-6), 1.8)


def test_startup_without_clock_ready_fails():
    columns = growing(10e-6, 1.0, length=startup.CONNECT_S + 60e-6)
    with pytest.raises(MeasureError, match="did not rise"):
        startup.figures(columns, rneg_for(10e-6), 1.8)
