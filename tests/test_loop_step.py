import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import loop_step  # noqa: E402
from waveform import MeasureError  # noqa: E402

FREQUENCY = 1e6
STEP_AT = 300e-6


def regulated(peak, decay, ring_hz, drift=0.0, final=0.0, stop=900e-6, points=20):
    """Gate sine of 0.6 Vpp that drifts by `drift` over the run before the step, then jumps by `peak`
    and settles to `final` with the given decay and ringing."""
    time, gate = [], []
    for index in range(int(stop * FREQUENCY * points)):
        moment = index / (FREQUENCY * points)
        if moment < STEP_AT:
            amplitude = 0.6 * (1 + drift * moment / STEP_AT)
        else:
            since = moment - STEP_AT
            amplitude = 0.6 + final + peak * math.exp(-decay * since) * math.cos(2 * math.pi * ring_hz * since)
        time.append(moment)
        gate.append(0.6 + amplitude / 2 * math.sin(2 * math.pi * FREQUENCY * moment))
    return time, gate


def test_loop_step_without_ringing():
    result = loop_step.figures(*regulated(0.03, 1 / 40e-6, 0.0), STEP_AT)
    assert result["vpp_before_v"] == pytest.approx(0.6, rel=1e-3)
    assert result["peak_pct"] == pytest.approx(5.0, abs=0.2)
    assert result["ring_pct"] == pytest.approx(0.0, abs=0.5)
    assert result["peak_us"] < 3


@pytest.mark.parametrize("peak", [0.03, -0.03])
def test_loop_step_reads_the_ringing_either_way(peak):
    ring_hz, decay = 5e3, 2.4e4
    omega = 2 * math.pi * ring_hz
    trough = (math.pi - math.atan(decay / omega)) / omega
    ratio = math.exp(-decay * trough) * abs(math.cos(omega * trough))
    result = loop_step.figures(*regulated(peak, decay, ring_hz), STEP_AT)
    assert result["ring_pct"] == pytest.approx(100 * ratio, abs=1)
    assert result["peak_pct"] == pytest.approx(100 * peak / 0.6, abs=0.2)


def test_loop_step_reads_the_final_shift():
    result = loop_step.figures(*regulated(0.03, 1 / 40e-6, 0.0, final=0.012), STEP_AT)
    assert result["final_pct"] == pytest.approx(2.0, abs=0.1)
    assert result["peak_pct"] == pytest.approx(7.0, abs=0.2)


def test_loop_step_refuses_a_drifting_start():
    with pytest.raises(MeasureError, match="drifts"):
        loop_step.figures(*regulated(0.03, 1 / 40e-6, 0.0, drift=0.05), STEP_AT)


def test_loop_step_refuses_a_step_that_moves_nothing():
    with pytest.raises(MeasureError, match="too little"):
        loop_step.figures(*regulated(0.0003, 1 / 40e-6, 0.0), STEP_AT)


def test_loop_step_needs_cycles_before_the_step():
    with pytest.raises(MeasureError, match="before the step"):
        loop_step.figures(*regulated(0.03, 1 / 40e-6, 0.0), 100e-6)


def test_loop_step_needs_the_gate(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("frequency_hz = 1e6\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="step_at_s"):
        loop_step.main(["loop_step.raw"])
