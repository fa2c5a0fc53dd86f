import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import handover  # noqa: E402
import quiet  # noqa: E402
from waveform import MeasureError  # noqa: E402


def quiet_run(edges, high_start, points=20000, span=10e-6):
    """10 us of data: CLK makes `edges` rising edges, the supply draws 100 uA with 300 uA for 2 us
    from high_start, and CLOCK_READY has a 0.1 V bump at the same time."""
    columns = {name: [] for name in ("time", "v(clk)", "v(clock_ready)", "i(vsupply)")}
    for index in range(points + 1):
        moment = span * index / points
        phase = (moment * edges / span + 0.75) % 1.0 if edges else 0.0
        busy = high_start <= moment < high_start + 2e-6
        columns["time"].append(moment)
        columns["v(clk)"].append(1.8 if phase >= 0.5 else 0.0)
        columns["v(clock_ready)"].append(0.1 if busy else 0.0)
        columns["i(vsupply)"].append(-300e-6 if busy else -100e-6)
    return columns


@pytest.mark.parametrize("high_start", [1e-6, 7e-6])
def test_quiet_reads_the_worst_window_early_or_late(high_start):
    result = quiet.figures(quiet_run(0, high_start), 1.8)
    assert result["clock_edges"] == 0
    assert result["ready_max_v"] == pytest.approx(0.1)
    assert result["supply_ua"] == pytest.approx(140, rel=2e-3)
    assert result["supply_max_ua"] == pytest.approx(300, rel=2e-3)


def test_quiet_counts_clock_edges():
    assert quiet.figures(quiet_run(25, 1e-6), 1.8)["clock_edges"] == 25


def test_quiet_needs_the_supply():
    columns = quiet_run(0, 1e-6)
    del columns["i(vsupply)"]
    with pytest.raises(MeasureError, match="no vector"):
        quiet.figures(columns, 1.8)


def test_quiet_needs_two_windows():
    with pytest.raises(MeasureError, match="under two windows"):
        quiet.figures(quiet_run(0, 0.2e-6, points=100, span=1.5e-6), 1.8)


def level(moment, edges):
    """1.8 V after each odd-numbered edge time in `edges`, 0 V after each even one, 0 V before the first."""
    return 1.8 if sum(moment >= edge for edge in edges) % 2 else 0.0


def handover_run(ready, flag, boost, vpp_late, duty=0.4, span=60e-6, frequency=1e6, points=100):
    """A whole-circuit run at 1 MHz: logic levels that switch at the given times, a clock of the given
    duty, and a gate sine of 0.3 Vpp that becomes vpp_late at 35 us."""
    columns = {name: [] for name in ("time", "v(clock_ready)", "v(xtop.amp_ok)", "v(xtop.boost0)", "v(clk)", "v(xi)")}
    for index in range(int(span * frequency * points) + 1):
        moment = index / (frequency * points)
        phase = (moment * frequency + 0.001) % 1.0
        vpp = vpp_late if moment >= 35e-6 else 0.3
        columns["time"].append(moment)
        columns["v(clock_ready)"].append(level(moment, ready))
        columns["v(xtop.amp_ok)"].append(level(moment, flag))
        columns["v(xtop.boost0)"].append(level(moment, boost))
        columns["v(clk)"].append(1.8 if phase < duty else 0.0)
        columns["v(xi)"].append(0.6 + vpp / 2 * math.sin(2 * math.pi * frequency * moment))
    return columns


def test_handover_reads_one_clean_handover():
    result = handover.figures(handover_run([20e-6], [5e-6], [1e-6, 18e-6], 0.5), 1.8)
    assert (result["ready_rises"], result["ready_drops"], result["flag_rises"], result["boost_returns"]) == (1, 0, 1, 0)
    assert result["first_ready_us"] == pytest.approx(20, abs=0.01)
    assert result["last_ready_us"] == pytest.approx(20, abs=0.01)
    assert result["clock_duty_pct"] == pytest.approx(40, abs=0.2)
    assert result["clock_hz"] == pytest.approx(1e6, rel=1e-4)
    assert result["final_vpp_v"] == pytest.approx(0.5, rel=2e-3)


def test_handover_reads_a_drop_and_a_return():
    run = handover_run([20e-6, 30e-6, 45e-6], [5e-6, 30e-6, 32e-6], [1e-6, 18e-6, 30e-6, 43e-6], 0.2, duty=0.6)
    result = handover.figures(run, 1.8)
    assert (result["ready_rises"], result["ready_drops"], result["flag_rises"], result["boost_returns"]) == (2, 1, 2, 1)
    assert result["first_ready_us"] == pytest.approx(20, abs=0.01)
    assert result["last_ready_us"] == pytest.approx(45, abs=0.01)
    assert result["clock_duty_pct"] == pytest.approx(60, abs=0.2)
    assert result["final_vpp_v"] == pytest.approx(0.2, rel=2e-3)


def test_handover_without_ready_gives_no_clock():
    result = handover.figures(handover_run([], [], [1e-6], 0.5), 1.8)
    assert (result["ready_rises"], result["boost_returns"]) == (0, 0)
    assert "first_ready_us" not in result and "clock_duty_pct" not in result


def test_handover_ends_with_ready_low_gives_no_clock():
    result = handover.figures(handover_run([20e-6, 40e-6], [5e-6], [1e-6, 18e-6, 40e-6], 0.5), 1.8)
    assert (result["ready_rises"], result["ready_drops"], result["boost_returns"]) == (1, 1, 1)
    assert "clock_duty_pct" not in result


def test_handover_refuses_ready_high_at_the_start():
    with pytest.raises(MeasureError, match="already high"):
        handover.figures(handover_run([0.0], [], [], 0.5), 1.8)


def test_handover_needs_the_flag():
    run = handover_run([20e-6], [5e-6], [1e-6, 18e-6], 0.5)
    del run["v(xtop.amp_ok)"]
    with pytest.raises(MeasureError):
        handover.figures(run, 1.8)


def test_handover_refuses_a_clock_short_of_the_rails():
    run = handover_run([20e-6], [5e-6], [1e-6, 18e-6], 0.5)
    run["v(clk)"] = [0.5 * value for value in run["v(clk)"]]
    with pytest.raises(MeasureError, match="rail to rail"):
        handover.figures(run, 1.8)
