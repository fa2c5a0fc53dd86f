import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import amplitude  # noqa: E402
import handover  # noqa: E402
import quiet  # noqa: E402
import system  # noqa: E402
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
            gate = 0.55 + vpp / 2 * math.sin(omega * moment + 0.3)
            columns["time"].append(moment)
            columns["v(carrier)"].append(math.sin(omega * moment))
            columns["v(envelope)"].append(current)
            columns["v(xi)"].append(gate)
            columns["v(xo)"].append(gate - across)
    return columns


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
            gate = 0.55 + vpp / 2 * math.sin(omega * moment + 0.3)
            columns["time"].append(moment)
            columns["v(carrier)"].append(math.sin(omega * moment))
            columns["v(envelope)"].append(current)
            columns["v(xi)"].append(gate)
            columns["v(xo)"].append(gate - across)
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


def running(frequency, ready_at, duty=0.45, vdd=1.8, supply=-100e-6, points=300, cycles=200, ripple=0.0):
    omega = 2 * math.pi * frequency
    period = 1 / frequency
    columns = {name: [] for name in ("time", "v(clk)", "v(xi)", "v(xo)", "v(clock_ready)", "i(vsupply)")}
    for index in range(cycles * points):
        moment = index * period / points
        phase = (moment % period) / period
        edge = 0.01
        if phase < edge:
            level = phase / edge
        elif phase < duty:
            level = 1.0
        elif phase < duty + edge:
            level = 1 - (phase - duty) / edge
        else:
            level = 0.0
        columns["time"].append(moment)
        columns["v(clk)"].append(vdd * level)
        scale = 1 + ripple / 2 * math.sin(2 * math.pi * moment / (40 * period))
        columns["v(xi)"].append(0.55 + 0.3 * scale * math.sin(omega * moment))
        columns["v(xo)"].append(0.55 - 0.3 * math.sin(omega * moment))
        columns["v(clock_ready)"].append(vdd if moment > ready_at else 0.0)
        columns["i(vsupply)"].append(supply)
    return columns


def test_system_figures():
    result = system.figures(running(25e6, 1e-6, ripple=0.04), 1.8, 25e6 * (1 + 100e-6))
    assert result["duty_pct"] == pytest.approx(45.0, abs=0.1)
    assert result["freq_error_ppm"] == pytest.approx(-100.0, abs=0.5)
    assert result["power_uw"] == pytest.approx(180.0, rel=1e-6)
    assert result["ripple_pct"] == pytest.approx(4.0, abs=0.3)
    assert result["vpp_v"] == pytest.approx(0.6, rel=0.02)
    assert result["ready_us"] == pytest.approx(1.0, abs=0.01)
    assert result["ready_drops"] == 0


def test_system_counts_from_clock_ready_only():
    columns = running(25e6, 4e-6, cycles=300)
    for index, moment in enumerate(columns["time"]):
        if moment < 4e-6:
            columns["v(clk)"][index] = 0.9
    assert system.figures(columns, 1.8, 25e6)["duty_pct"] == pytest.approx(45.0, abs=0.1)


def test_system_without_clock_ready_fails():
    with pytest.raises(MeasureError, match="never rose"):
        system.figures(running(25e6, 1.0), 1.8, 25e6)


def test_system_ready_before_the_data_fails():
    with pytest.raises(MeasureError, match="already high"):
        system.figures(running(25e6, -1.0), 1.8, 25e6)


def test_system_refuses_coarse_steps():
    with pytest.raises(MeasureError, match="T/250"):
        system.figures(running(25e6, 1e-6, points=200), 1.8, 25e6)


def trapezoid(phase, duty=0.45, edge=0.01):
    """A clock of unit swing whose edges are centred on phase 0 and on the duty."""
    if phase < edge / 2:
        return 0.5 + phase / edge
    if phase < duty - edge / 2:
        return 1.0
    if phase < duty + edge / 2:
        return 0.5 - (phase - duty) / edge
    if phase < 1 - edge / 2:
        return 0.0
    return (phase - 1 + edge / 2) / edge


def stretched(segments, vdd=1.8, ready_at=1e-6):
    """A clock and gate sine made of (cycles, points a cycle, frequency) segments; CLOCK_READY rises at ready_at."""
    columns = {name: [] for name in ("time", "v(clk)", "v(xi)", "v(xo)", "v(clock_ready)", "i(vsupply)")}
    moment, phase = 0.0, 0.0
    for cycles, points, frequency in segments:
        for _ in range(cycles * points):
            columns["time"].append(moment)
            columns["v(clk)"].append(vdd * trapezoid(phase))
            columns["v(xi)"].append(0.55 + 0.3 * math.sin(2 * math.pi * phase))
            columns["v(xo)"].append(0.55 - 0.3 * math.sin(2 * math.pi * phase))
            columns["v(clock_ready)"].append(vdd if moment >= ready_at else 0.0)
            columns["i(vsupply)"].append(-100e-6)
            moment += 1 / (frequency * points)
            phase = (phase + 1 / points) % 1.0
    return columns


def test_system_reads_the_frequency_from_the_fine_stretch_only():
    columns = stretched([(25, 50, 25e6), (150, 300, 25e6 * (1 + 50e-6)), (100, 50, 25e6 * (1 + 500e-6))])
    result = system.figures(columns, 1.8, 25e6)
    assert result["freq_error_ppm"] == pytest.approx(50.0, abs=0.5)
    assert result["duty_pct"] == pytest.approx(45.0, abs=0.2)


def test_system_fine_stretch_may_start_a_step_late():
    columns = stretched([(25, 50, 25e6), (1, 50, 25e6), (150, 300, 25e6), (50, 50, 25e6)])
    assert system.figures(columns, 1.8, 25e6)["freq_error_ppm"] == pytest.approx(0.0, abs=0.5)


def test_system_fine_stretch_starting_late_fails():
    columns = stretched([(25, 50, 25e6), (3, 50, 25e6), (150, 300, 25e6), (50, 50, 25e6)])
    with pytest.raises(MeasureError, match="within two periods"):
        system.figures(columns, 1.8, 25e6)


def test_system_short_fine_stretch_fails():
    columns = stretched([(25, 50, 25e6), (100, 300, 25e6), (100, 50, 25e6)])
    with pytest.raises(MeasureError, match="under 121 cycles"):
        system.figures(columns, 1.8, 25e6)


import powerup  # noqa: E402
import startup  # noqa: E402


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


PHASES = [("supply", 0.0, 150e-6), ("enable", 200e-6, 300e-6)]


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
