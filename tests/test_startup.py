import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import startup  # noqa: E402
from waveform import MeasureError  # noqa: E402

FS = startup.CRYSTAL["fs"]
TAU = 10e-6
READY = startup.CONNECT_S + 80e-6


def growing(tau=TAU, rise_at=READY, start=1e-6, points=50, length=None):
    """A start-up record: the bias settles, the arm closes and the envelope grows with tau from start at the gate."""
    columns = {name: [] for name in ("time", "v(xi)", "v(xo)", "v(xtop.xsquarer.gate)", "v(clock_ready)")}
    step = 1 / (FS * points)
    kick_end = startup.CONNECT_S + startup.KICK_S
    for index in range(int((length or rise_at + 2e-6) / step)):
        moment = index * step
        bias = 0.6 * (1 - math.exp(-moment / 3e-6))
        amplitude = 0.0 if moment < kick_end else start / 2 * math.exp((moment - kick_end) / tau)
        signal = amplitude * math.sin(2 * math.pi * FS * moment)
        columns["time"].append(moment)
        columns["v(xi)"].append(bias + signal)
        columns["v(xo)"].append(bias - signal)
        columns["v(xtop.xsquarer.gate)"].append(0.8 * (1 - math.exp(-moment / 2e-6)))
        columns["v(clock_ready)"].append(1.8 if moment > rise_at else 0.0)
    return columns


def rneg_for(tau):
    return 2 * startup.motional_inductance() / tau + startup.CRYSTAL["r1"]


def test_growth_matches_its_ac_figure():
    result = startup.figures(growing(), rneg_for(TAU), 1.8)
    assert result["tau_us"] == pytest.approx(10.0, rel=0.01)
    assert result["tau_ac_us"] == pytest.approx(10.0, rel=1e-6)
    assert result["efold_error_pct"] < 1.0
    assert result["start_uv"] == pytest.approx(1.0, rel=0.03)
    final = 0.6 * math.exp(-startup.CONNECT_S / 3e-6)
    assert result["settle_us"] == pytest.approx(3 * math.log(0.6 / (startup.BAND_V + final)) - 1, rel=0.01)
    assert result["ready_ms"] == pytest.approx(1e3 * (result["settle_us"] * 1e-6 + 80e-6), rel=1e-3)


def test_growth_off_by_two_is_flagged():
    fast = startup.figures(growing(rise_at=startup.CONNECT_S + 150e-6), rneg_for(2 * TAU), 1.8)
    assert fast["efold_error_pct"] == pytest.approx(50.0, rel=0.02)
    with pytest.raises(MeasureError, match="short of 5"):
        startup.figures(growing(), rneg_for(TAU / 2), 1.8)


def test_growth_a_few_percent_off_reads_true():
    result = startup.figures(growing(tau=1.04 * TAU), rneg_for(TAU), 1.8)
    assert result["efold_error_pct"] == pytest.approx(4.0, abs=0.5)


@pytest.mark.parametrize("start", [0.7e-6, 1.4e-6])
def test_start_outside_its_band_fails(start):
    with pytest.raises(MeasureError, match="the start is"):
        startup.figures(growing(start=start), rneg_for(TAU), 1.8)


def test_coarse_steps_in_the_checked_efolds_fail():
    with pytest.raises(MeasureError, match="a step of 2 ns"):
        startup.figures(growing(points=20), rneg_for(TAU), 1.8)


def test_missing_clock_ready_fails():
    columns = growing(rise_at=1.0, length=startup.CONNECT_S + 60e-6)
    with pytest.raises(MeasureError, match="did not rise"):
        startup.figures(columns, rneg_for(TAU), 1.8)


def test_clock_ready_inside_the_fine_window_fails():
    with pytest.raises(MeasureError, match="inside the fine window"):
        startup.figures(growing(rise_at=startup.CONNECT_S + 40e-6), rneg_for(TAU), 1.8)


def test_missing_vector_fails():
    columns = growing()
    del columns["v(xtop.xsquarer.gate)"]
    with pytest.raises(MeasureError, match="no vector"):
        startup.figures(columns, rneg_for(TAU), 1.8)


def test_negative_resistance_below_r1_fails():
    with pytest.raises(MeasureError, match="not above R1"):
        startup.ac_time_constant(startup.CRYSTAL["r1"] * 0.9)


def test_kick_builds_the_start():
    """The sine burst, run through an uncharged motional arm with the circuit's net negative resistance."""
    gate_ohm, rneg = 270.0, 450.0
    inductance, capacitance = startup.motional_inductance(), startup.CRYSTAL["c1"]
    volts = startup.kick_volts(gate_ohm, rneg)
    omega = 2 * math.pi * FS
    net = startup.CRYSTAL["r1"] - rneg

    def slope(moment, current, charge):
        emf = volts * math.sin(omega * moment)
        return (emf - net * current - charge / capacitance) / inductance, current

    current = charge = moment = 0.0
    steps = 400 * round(startup.KICK_S * FS)
    step = startup.KICK_S / steps
    for _ in range(steps):
        k1 = slope(moment, current, charge)
        k2 = slope(moment + step / 2, current + step / 2 * k1[0], charge + step / 2 * k1[1])
        k3 = slope(moment + step / 2, current + step / 2 * k2[0], charge + step / 2 * k2[1])
        k4 = slope(moment + step, current + step * k3[0], charge + step * k3[1])
        current += step / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0])
        charge += step / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1])
        moment += step
    peak = math.hypot(current, omega * charge)
    assert 2 * peak * gate_ohm == pytest.approx(startup.START_V, rel=0.02)


def test_kick_is_whole_sine_periods():
    """A sine burst of whole periods ends at zero, so the kick leaves no step on the arm."""
    periods = startup.KICK_S * FS
    assert periods == pytest.approx(round(periods), abs=1e-9)
    assert round(periods) >= 1
    assert "sin(2*pi*{fs}*(time-{connect}))" in startup.TRAN_DECK
