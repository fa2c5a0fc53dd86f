import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import system  # noqa: E402
import waveform  # noqa: E402
from waveform import MeasureError  # noqa: E402

# Ripple window of 110 cycles at 25 MHz
WINDOW = 4.4e-6

# The trapezoidal rule's lowering at T/300, in ppm
LOWERING_300 = -1e6 * (2 * math.pi / 300) ** 2 / 12


def read(columns, crystal_hz, window, vdd=1.8):
    """The system figures with the reference step placed at the end of the data, so that the ripple
    window ends there and no loop response is read."""
    ready = next((moment for moment, level in zip(columns["time"], columns["v(clock_ready)"]) if level > vdd / 2), 0.0)
    return system.figures(columns, vdd, crystal_hz, window, columns["time"][-1] - ready - 2e-9)


def running(frequency, ready_at, duty=0.45, vdd=1.8, supply=-100e-6, points=300, cycles=200, ripple=0.0, drift=0.0):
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
        scale = 1 + ripple / 2 * math.sin(2 * math.pi * moment / (22 * period)) + drift * moment / (cycles * period)
        columns["v(xi)"].append(0.55 + 0.3 * scale * math.sin(omega * moment))
        columns["v(xo)"].append(0.55 - 0.3 * math.sin(omega * moment))
        columns["v(clock_ready)"].append(vdd if moment > ready_at else 0.0)
        columns["i(vsupply)"].append(supply)
    return columns


def test_system_figures():
    result = read(running(25e6, 1e-6, ripple=0.04), 25e6 * (1 + 100e-6), WINDOW)
    assert result["duty_pct"] == pytest.approx(45.0, abs=0.1)
    assert result["freq_raw_ppm"] == pytest.approx(-100.0, abs=0.5)
    assert result["integrator_ppm"] == pytest.approx(LOWERING_300, rel=1e-3)
    assert result["freq_error_ppm"] == pytest.approx(-100.0 - LOWERING_300, abs=0.5)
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
    assert read(columns, 25e6, WINDOW)["duty_pct"] == pytest.approx(45.0, abs=0.1)


def test_system_without_clock_ready_fails():
    with pytest.raises(MeasureError, match="never rose"):
        read(running(25e6, 1.0), 25e6, WINDOW)


def test_system_ready_before_the_data_fails():
    with pytest.raises(MeasureError, match="already high"):
        read(running(25e6, -1.0), 25e6, WINDOW)


def test_system_refuses_coarse_steps():
    with pytest.raises(MeasureError, match="T/100"):
        read(running(25e6, 1e-6, points=80), 25e6, WINDOW)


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
    result = read(columns, 25e6, WINDOW)
    assert result["freq_raw_ppm"] == pytest.approx(50.0, abs=0.5)
    assert result["freq_error_ppm"] == pytest.approx(50.0 - LOWERING_300, abs=0.5)
    assert result["duty_pct"] == pytest.approx(45.0, abs=0.2)


def test_system_fine_stretch_may_start_a_step_late():
    columns = stretched([(25, 50, 25e6), (1, 50, 25e6), (150, 300, 25e6), (50, 50, 25e6)])
    assert read(columns, 25e6, WINDOW)["freq_raw_ppm"] == pytest.approx(0.0, abs=0.5)


def test_system_fine_stretch_starting_late_fails():
    columns = stretched([(25, 50, 25e6), (3, 50, 25e6), (150, 300, 25e6), (50, 50, 25e6)])
    with pytest.raises(MeasureError, match="within two periods"):
        read(columns, 25e6, WINDOW)


def test_system_short_fine_stretch_fails():
    columns = stretched([(25, 50, 25e6), (100, 300, 25e6), (100, 50, 25e6)])
    with pytest.raises(MeasureError, match="under 121 cycles"):
        read(columns, 25e6, WINDOW)


def test_system_ripple_reads_only_the_late_window():
    columns = running(25e6, 1e-6, cycles=300)
    for index, moment in enumerate(columns["time"]):
        if moment < 6e-6:
            columns["v(xi)"][index] = 0.55 + 1.2 * (columns["v(xi)"][index] - 0.55)
    result = read(columns, 25e6, WINDOW)
    assert result["ripple_pct"] == pytest.approx(0.0, abs=0.05)
    assert result["vpp_v"] == pytest.approx(0.6, rel=1e-3)


def test_system_trend_counts_in_the_ripple():
    result = read(running(25e6, 1e-6, drift=0.1), 25e6, WINDOW)
    share = 0.1 * 110 / 200 / 1.077
    assert result["trend_pct"] == pytest.approx(100 * share, rel=0.05)
    assert result["ripple_pct"] == pytest.approx(100 * share, rel=0.05)


def test_system_ripple_window_longer_than_the_data_fails():
    with pytest.raises(MeasureError, match="does not fit"):
        read(running(25e6, 1e-6), 25e6, 7.5e-6)


def test_system_ripple_window_too_few_cycles_fails():
    with pytest.raises(MeasureError, match="fewer than 100"):
        read(running(25e6, 1e-6), 25e6, 2e-6)


def test_system_cycle_amplitude_of_a_coarse_sine():
    frequency = 10e6
    time = [index / (frequency * 23) for index in range(23 * 12)]
    values = [0.5 + 0.35 * math.sin(2 * math.pi * frequency * moment + 0.3) for moment in time]
    _, amplitudes = waveform.cycle_amplitudes(time, values, least_cycles=5)
    assert all(amplitude == pytest.approx(0.7, rel=2e-3) for amplitude in amplitudes)


def test_system_trend_span_of_a_ramp():
    places = [index * 1e-6 for index in range(50)]
    assert waveform.trend_span(places, [1 + 0.02 * place / places[-1] for place in places]) == pytest.approx(0.02, rel=1e-6)


def test_system_trend_span_of_a_bend_in_either_direction():
    places = [index * 1e-6 for index in range(41)]
    for sign in (1, -1):
        values = [1 + sign * 0.03 * (1 - ((place - 20e-6) / 20e-6) ** 2) for place in places]
        assert waveform.trend_span(places, values) == pytest.approx(0.03, rel=1e-6)


def test_system_trend_span_of_two_times_fails():
    with pytest.raises(MeasureError, match="singular"):
        waveform.trend_span([0.0, 0.0, 1e-6, 1e-6], [1.0, 1.0, 1.1, 1.1])


def resonator(frequency, steps, cycles=200, vdd=1.8, ready_at=0.5e-6):
    """A resonator at frequency integrated by the trapezoidal rule, stepping through steps (in periods)
    in turn, with a clock squared from its zero crossings. Each step turns the state by 2 atan(w h / 2)."""
    omega = 2 * math.pi * frequency
    columns = {name: [] for name in ("time", "v(clk)", "v(xi)", "v(xo)", "v(clock_ready)", "i(vsupply)")}
    moment, sine, cosine, number = 0.0, 0.0, -1.0, 0
    while moment < cycles / frequency:
        columns["time"].append(moment)
        columns["v(clk)"].append(vdd * min(1.0, max(0.0, 0.5 - 10 * cosine)))
        columns["v(xi)"].append(0.55 - 0.3 * cosine)
        columns["v(xo)"].append(0.55 + 0.3 * cosine)
        columns["v(clock_ready)"].append(vdd if moment >= ready_at else 0.0)
        columns["i(vsupply)"].append(-100e-6)
        step = steps[number % len(steps)] / frequency
        half = omega * step / 2
        sine, cosine = (((1 - half * half) * sine + 2 * half * cosine) / (1 + half * half),
                        ((1 - half * half) * cosine - 2 * half * sine) / (1 + half * half))
        moment += step
        number += 1
    return columns


def lowering_ppm(steps):
    """The time-weighted (w h)^2/12 of a repeating list of steps (in periods), in ppm."""
    return -1e6 * sum(step * (2 * math.pi * step) ** 2 / 12 for step in steps) / sum(steps)


def test_system_integrator_share_of_even_steps():
    time = [index / (25e6 * 300) for index in range(3001)]
    share = system.integrator_share(time, time[0], time[-1], 25e6)
    assert 1e6 * share == pytest.approx(LOWERING_300, rel=1e-9)


def test_system_integrator_share_weights_steps_by_their_time():
    period = 1 / 25e6
    for order in ((1 / 280, 1 / 320), (1 / 320, 1 / 280)):
        time = [0.0]
        for number in range(40):
            time.append(time[-1] + order[number // 20] * period)
        share = system.integrator_share(time, time[0], time[-1], 25e6)
        assert 1e6 * share == pytest.approx(lowering_ppm((1 / 280,) * 20 + (1 / 320,) * 20), rel=1e-9)


def test_system_integrator_share_counts_part_steps_at_the_ends():
    period = 1 / 25e6
    time = [0.0, period / 300, period / 300 + period / 100, period / 300 + period / 100 + period / 300]
    share = system.integrator_share(time, period / 600, time[-1] - period / 600, 25e6)
    expected = (period / 300 * (2 * math.pi / 300) ** 2 + period / 100 * (2 * math.pi / 100) ** 2) / (period / 300 + period / 100)
    assert share == pytest.approx(-expected / 12, rel=1e-9)


def test_system_removes_the_integrators_lowering():
    steps = (1 / 280, 1 / 320, 1 / 300, 1 / 290)
    result = read(resonator(25e6, steps), 25e6, WINDOW)
    assert result["integrator_ppm"] == pytest.approx(lowering_ppm(steps), rel=2e-3)
    assert result["freq_raw_ppm"] == pytest.approx(lowering_ppm(steps), abs=0.3)
    assert result["freq_error_ppm"] == pytest.approx(0.0, abs=0.3)


def test_system_integrator_share_has_the_sign_of_a_lowering():
    steps = (1 / 260, 1 / 320)
    result = read(resonator(25e6 * (1 + 80e-6), steps), 25e6, WINDOW)
    assert result["integrator_ppm"] < -30
    assert result["freq_raw_ppm"] == pytest.approx(80.0 + lowering_ppm(steps), abs=0.3)
    assert result["freq_error_ppm"] == pytest.approx(80.0, abs=0.3)


def test_system_integrator_share_of_a_repeated_time_fails():
    columns = running(25e6, 1e-6)
    place = 300 * 40
    for values in columns.values():
        values.insert(place, values[place])
    with pytest.raises(MeasureError, match="stands still"):
        read(columns, 25e6, WINDOW)


def test_system_integrator_share_of_garbled_input_fails():
    time = [0.0, 1e-9, 2e-9, 1.5e-9, 3e-9]
    with pytest.raises(MeasureError, match="steps back"):
        system.integrator_share(time, 0.0, 3e-9, 25e6)
    with pytest.raises(MeasureError, match="not inside"):
        system.integrator_share([0.0, 1e-9, 2e-9], 0.0, 3e-9, 25e6)
    with pytest.raises(MeasureError, match="not inside"):
        system.integrator_share([0.0, 1e-9, 2e-9], 1e-9, 1e-9, 25e6)
    with pytest.raises(MeasureError, match="frequency"):
        system.integrator_share([0.0, 1e-9, 2e-9], 0.0, 2e-9, float("nan"))


def test_system_reads_the_loop_after_the_reference_step():
    frequency, zeta, omega_n = 1e6, 0.6, 2 * math.pi * 20e3
    columns = running(frequency, 5e-6, cycles=400)
    decay, ring = zeta * omega_n, omega_n * math.sqrt(1 - zeta * zeta)
    step_at = 205e-6
    for index, moment in enumerate(columns["time"]):
        wobble = 1e-3 * math.sin(2.3 * int(moment * frequency))
        since = moment - step_at
        response = 0.0 if since < 0 else 0.05 * (1 - math.exp(-decay * since) * (math.cos(ring * since)
                                                                                 + decay / ring * math.sin(ring * since)))
        columns["v(xi)"][index] = 0.55 + 0.3 * (1 + wobble + response) * math.sin(2 * math.pi * frequency * moment)
    result = system.figures(columns, 1.8, frequency, 150e-6, 200e-6)
    assert result["damping"] == pytest.approx(zeta, rel=0.05)
    assert result["phase_margin_deg"] == pytest.approx(59.2, abs=2.5)
    assert result["step_pct"] == pytest.approx(5.0, abs=0.2)
    assert result["window_periods"] == pytest.approx(150e-6 / result["crossover_period_us"] * 1e6, rel=1e-9)
    assert result["drift_share"] < 0.2
    assert result["duty_pct"] == pytest.approx(45.0, abs=0.1)
