import math
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
BENCHES = os.path.join(HERE, "..", "benches")
sys.path.insert(0, BENCHES)

import waveform  # noqa: E402
from waveform import MeasureError  # noqa: E402


def square(frequency, duty, cycles, vdd=1.8, edge=0.2e-9, points=400):
    """A trapezoidal clock whose edges are centred on the duty's crossings."""
    period = 1 / frequency
    time, values = [], []
    for index in range(cycles * points + 1):
        moment = index * period / points
        phase = (moment / period) % 1 * period
        high = duty * period
        if phase < edge / 2:
            level = 0.5 + phase / edge
        elif phase < high - edge / 2:
            level = 1.0
        elif phase < high + edge / 2:
            level = 0.5 - (phase - high) / edge
        elif phase < period - edge / 2:
            level = 0.0
        else:
            level = (phase - period + edge / 2) / edge
        time.append(moment + 1e-9)
        values.append(vdd * level)
    return time, values


def test_clock_known_duty_and_frequency():
    time, values = square(25e6, 0.40, 30)
    figures = waveform.clock(time, values, 1.8)
    assert figures["duty_pct"] == pytest.approx(40.0, abs=0.05)
    assert figures["freq_hz"] == pytest.approx(25e6, rel=1e-6)


def test_clock_swapped_polarity_gives_the_other_duty():
    time, values = square(10e6, 0.40, 30)
    inverted = [1.8 - value for value in values]
    assert waveform.clock(time, inverted, 1.8)["duty_pct"] == pytest.approx(60.0, abs=0.05)


def test_clock_needs_full_swing():
    time, values = square(25e6, 0.5, 30)
    with pytest.raises(MeasureError, match="rail to rail"):
        waveform.clock(time, [0.4 + value / 4 for value in values], 1.8)


def test_clock_needs_cycles():
    time, values = square(25e6, 0.5, 3)
    with pytest.raises(MeasureError, match="rising edges"):
        waveform.clock(time, values, 1.8)


def test_crossings_interpolate_between_points():
    time = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 0.0, 1.0]
    assert waveform.crossings(time, values, 0.25, "rise") == pytest.approx([0.25, 2.25])
    assert waveform.crossings(time, values, 0.25, "fall") == pytest.approx([1.75])
    with pytest.raises(MeasureError):
        waveform.crossings(time, values, 0.25, "both")


def sine(frequency, amplitude, cycles, offset=0.55, points=200, modulation=0.0, modulation_cycles=10):
    time, values = [], []
    for index in range(cycles * points):
        moment = index / (frequency * points)
        envelope = amplitude * (1 + modulation * math.sin(2 * math.pi * moment * frequency / modulation_cycles))
        time.append(moment)
        values.append(offset + envelope / 2 * math.sin(2 * math.pi * frequency * moment))
    return time, values


def test_envelope_of_a_steady_sine():
    time, values = sine(25e6, 0.6, 40)
    _, amplitudes = waveform.envelope(time, values)
    assert len(amplitudes) == 38
    assert sum(amplitudes) / len(amplitudes) == pytest.approx(0.6, rel=1e-3)
    assert waveform.ripple(amplitudes) < 0.1


def test_ripple_of_a_modulated_sine():
    # 5% modulation swings the envelope from 0.95 to 1.05 of its mean: 10% peak to peak.
    time, values = sine(10e6, 0.6, 100, modulation=0.05, modulation_cycles=20)
    _, amplitudes = waveform.envelope(time, values)
    assert waveform.ripple(amplitudes) == pytest.approx(10.0, abs=0.6)


def test_ripple_needs_cycles():
    with pytest.raises(MeasureError):
        waveform.ripple([])
    with pytest.raises(MeasureError):
        waveform.envelope([0.0, 1.0], [0.0, 1.0])


def test_average_of_a_ramp_and_its_window():
    time = [index * 0.1 for index in range(11)]
    values = [2 * moment for moment in time]
    assert waveform.average(time, values, 0.25, 0.75) == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        waveform.average(time, values, 0.5, 1.5)


@pytest.mark.parametrize("order", [1, -1])
def test_crossing_in_either_order(order):
    steps = [(0.5, 180.0), (0.6, 90.0), (0.7, 20.0)][::order]
    assert waveform.crossing(steps, 60.0) == pytest.approx(0.6 + 30 / 70 * 0.1)


@pytest.mark.parametrize("order", [1, -1])
def test_crossing_of_a_rising_curve_in_either_order(order):
    steps = [(0.4, 1.0), (0.5, 3.0), (0.6, 9.0)][::order]
    assert waveform.crossing(steps, 6.0) == pytest.approx(0.55)


def test_crossing_not_bracketed():
    with pytest.raises(MeasureError, match="brackets"):
        waveform.crossing([(0.5, 180.0), (0.6, 120.0)], 60.0)
    with pytest.raises(MeasureError):
        waveform.crossing([(0.5, 180.0)], 60.0)


def test_growth_of_a_known_envelope():
    times = [index * 10e-6 for index in range(10)]
    amplitudes = [1e-6 * math.exp(moment / 48e-6) for moment in times]
    assert waveform.growth(times, amplitudes) == pytest.approx(48e-6, rel=1e-9)


def test_growth_refuses_a_decay():
    times = [index * 10e-6 for index in range(10)]
    with pytest.raises(MeasureError, match="does not grow"):
        waveform.growth(times, [math.exp(-moment / 48e-6) for moment in times])


def write(path, text):
    with open(path, "w") as handle:
        handle.write(text)
    return str(path)


def test_read_wrdata(tmp_path):
    columns = waveform.read_wrdata(write(tmp_path / "data.txt", " time v(clk)\n 0 0\n 1e-9 1.8\n"))
    assert waveform.column(columns, "V(CLK)") == [0.0, 1.8]


@pytest.mark.parametrize("text, words", [
    ("", "no data"),
    ("0 0\n1 1\n", "header"),
    ("time v(clk)\n0 0\n1 x\n", "not numbers"),
    ("time v(clk)\n0 0\n1\n", "fields"),
    ("time v(clk)\n1 0\n0 1\n", "backwards"),
])
def test_read_wrdata_refuses_garbled_files(tmp_path, text, words):
    with pytest.raises(MeasureError, match=words):
        waveform.read_wrdata(write(tmp_path / "data.txt", text))


def test_read_wrdata_reads_a_restarting_scale_when_asked(tmp_path):
    text = " v-sweep i(vxi)\n 0.1 -1e-6\n 0.2 -2e-6\n 0.1 -3e-6\n"
    columns = waveform.read_wrdata(write(tmp_path / "data.txt", text), rising=False)
    assert waveform.column(columns, "i(vxi)") == [-1e-6, -2e-6, -3e-6]
    with pytest.raises(MeasureError, match="backwards"):
        waveform.read_wrdata(write(tmp_path / "data.txt", text))


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        waveform.read_wrdata(str(tmp_path / "absent.txt"))


def test_read_log_figures(tmp_path):
    path = write(tmp_path / "run.log", "vpp_step1 = 6.1e-01\nnoise line\nrneg_step1    = -1.5e+02\n")
    assert waveform.read_log_figures(path) == {"vpp_step1": 0.61, "rneg_step1": -150.0}


def run_script(script, tmp_path, arguments, vdd="1.8"):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=vdd)
    return subprocess.run([sys.executable, os.path.join(BENCHES, script), *arguments], env=environment,
                          capture_output=True, text=True)


def test_clock_script_prints_figures(tmp_path):
    time, values = square(25e6, 0.45, 25)
    write(tmp_path / "clock.txt", "time v(clk)\n" + "".join(f"{t:.12e} {v:.6e}\n" for t, v in zip(time, values)))
    done = run_script("clock.py", tmp_path, ["clock.txt"])
    assert done.returncode == 0, done.stdout
    figures = dict(line.split(" = ") for line in done.stdout.split("\n") if " = " in line)
    assert float(figures["duty_pct"]) == pytest.approx(45.0, abs=0.05)
    assert float(figures["freq_hz"]) == pytest.approx(25e6, rel=1e-6)


def test_clock_script_fails_on_a_missing_file(tmp_path):
    done = run_script("clock.py", tmp_path, ["absent.txt"])
    assert done.returncode != 0
    assert done.stdout.startswith("Error:")
