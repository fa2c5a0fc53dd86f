import math
import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import model  # noqa: E402
from waveform import MeasureError  # noqa: E402

VDD = 1.8


# Block-run extraction

def test_unit_current_is_the_boost_difference_over_its_units():
    assert model.unit_currents([90e-6, 80e-6], [10e-6, 20e-6], 8) == pytest.approx([10e-6, 7.5e-6])
    with pytest.raises(MeasureError):
        model.unit_currents([1.0], [1.0, 2.0], 8)


def test_drain_current_takes_back_the_units_and_the_resistor():
    # Two gate points, one drain row: In = units u - i(vxi) - i(vxo)
    table = model.drain_currents([1e-6, -2e-6], [-50e-6, 100e-6], [10e-6], 20, 2, 1)
    assert table == [pytest.approx([249e-6, 102e-6])]
    with pytest.raises(MeasureError):
        model.drain_currents([1e-6], [1e-6], [10e-6], 20, 2, 1)


def test_bias_resistance_from_the_gate_pin_current():
    gates, drains = [0.2, 0.6, 1.0], [0.3, 0.9]
    current = [-(gate - drain) / 250e3 for drain in drains for gate in gates]
    assert model.bias_resistance(gates, drains, current) == pytest.approx(250e3)
    with pytest.raises(MeasureError):
        model.bias_resistance(gates, drains, [-one for one in current])


def admittance_to_impedance(y11, y12, y21, y22):
    determinant = y11 * y22 - y12 * y21
    return [[y22 / determinant, -y12 / determinant], [-y21 / determinant, y11 / determinant]]


def test_pin_capacitances_from_the_impedance_matrix():
    omega = 2 * math.pi * 25e6
    xi, xo, bridge, gm = 16e-12, 17e-12, 80e-15, 3e-3
    impedance = admittance_to_impedance(1j * omega * (xi + bridge) + 4e-6, -1j * omega * bridge - 4e-6,
                                        gm - 1j * omega * bridge - 4e-6, 1j * omega * (xo + bridge) + 4e-6 + 1e-5)
    found = model.pin_capacitances(impedance, 25e6)
    assert found["pin_capacitance_xi"] == pytest.approx(xi, rel=1e-9)
    assert found["pin_capacitance_xo"] == pytest.approx(xo, rel=1e-9)
    assert found["bridge_capacitance"] == pytest.approx(bridge, rel=1e-9)


def test_pin_capacitances_fail_on_a_singular_or_inverted_matrix():
    with pytest.raises(MeasureError):
        model.pin_capacitances([[1j, 1j], [1j, 1j]], 25e6)
    omega = 2 * math.pi * 25e6
    with pytest.raises(MeasureError):
        model.pin_capacitances(admittance_to_impedance(1j * omega * 1e-12, 1j * omega * 1e-13, 1j * omega * 1e-13,
                                                       1j * omega * 1e-12), 25e6)


PBIAS = [0.80, 0.75, 0.70, 0.65, 0.60]
UNIT = [1e-6, 3e-6, 5.5e-6, 8e-6, 10e-6]


def test_share_map_reads_pbias_both_ways():
    pairs = model.share_map(PBIAS, UNIT, 10e-6)
    assert model.share_at(pairs, 0.60) == pytest.approx(1.0)
    assert model.share_at(pairs, 0.725) == pytest.approx(0.425)
    assert model.share_at(pairs, 0.9) == pytest.approx(0.1)
    assert model.pbias_at(pairs, 0.425) == pytest.approx(0.725)
    with pytest.raises(MeasureError):
        model.pbias_at(pairs, 0.05)


def test_share_map_that_does_not_fall_fails():
    with pytest.raises(MeasureError):
        model.share_map(PBIAS, list(reversed(UNIT)), 10e-6)
    with pytest.raises(MeasureError):
        model.share_map(PBIAS, UNIT, 0.0)


def true_share(vpp):
    """A steep cut between 0.55 and 0.65 Vpp."""
    return min(1.0, max(0.2, 1 - 8 * (vpp - 0.55)))


def ramp_run(lag, rise=0.34, fall=0.12, frequency=25e6, rise_rate=0.07e6, fall_rate=0.14e6, first=0.2, turn=None):
    """Columns of a regulator ramp whose share and flag follow the gate amplitude lag late."""
    pairs = model.share_map(PBIAS, UNIT, 10e-6)
    turn = turn or (0.62 - first) / rise_rate + lag
    top = first + rise_rate * turn
    end = turn + top / fall_rate + lag + 0.5e-6
    step = 1 / (10 * frequency)
    columns = {"time": [], "v(xcore.pbias)": [], "v(amp_ok)": [], "v(envelope)": []}

    def vpp(moment):
        if moment <= turn:
            return first + rise_rate * max(0.0, moment)
        return max(0.0, top - fall_rate * (moment - turn))

    flag = 0.0
    for index in range(int(end / step)):
        moment = index * step
        seen = vpp(moment - lag) if moment >= lag else 0.0
        if seen > rise:
            flag = VDD
        elif seen < fall:
            flag = 0.0
        columns["time"].append(moment)
        columns["v(envelope)"].append(vpp(moment) / 2)
        columns["v(xcore.pbias)"].append(model.pbias_at(pairs, true_share(seen)) + 0.002 * math.sin(
            2 * math.pi * frequency * moment))
        columns["v(amp_ok)"].append(flag)
    return columns, pairs


@pytest.mark.parametrize("lag", [1.0e-6, 2.0e-6])
def test_regulator_ramp_gives_the_lag_the_share_and_the_flag(lag):
    columns, pairs = ramp_run(lag)
    found = model.regulator_figures(columns, pairs, 25e6, 0.0, VDD)
    assert found["regulator_delay"] == pytest.approx(lag, rel=0.05)
    assert found["flag_rise_vpp"] == pytest.approx(0.34, abs=0.01)
    assert found["flag_fall_vpp"] == pytest.approx(0.12, abs=0.01)
    table = dict(found["table"])
    for amplitude, value in found["table"]:
        if 0.45 < amplitude < 0.6:
            assert value == pytest.approx(true_share(amplitude), abs=0.03)
    assert min(table.values()) < 0.5


def test_regulator_ramp_without_a_cut_or_a_flag_fails():
    columns, pairs = ramp_run(1e-6)
    flat = dict(columns, **{"v(xcore.pbias)": [0.6] * len(columns["time"])})
    with pytest.raises(MeasureError):
        model.regulator_figures(flat, pairs, 25e6, 0.0, VDD)
    stuck = dict(columns, **{"v(amp_ok)": [0.0] * len(columns["time"])})
    with pytest.raises(MeasureError):
        model.regulator_figures(stuck, pairs, 25e6, 0.0, VDD)


def powerup_run(delay=4e-6, rise=1e-6, settle_at=6e-6, enable=1e-6):
    pairs = model.share_map(PBIAS, UNIT, 10e-6)
    columns = {"time": [], "v(xi)": [], "v(xcore.pbias)": [], "v(bias_ok)": []}
    for index in range(3000):
        moment = index * 10e-9
        after = max(0.0, moment - enable)
        share = 1 - math.exp(-after / rise) if moment > enable else 0.0
        columns["time"].append(moment)
        columns["v(xi)"].append(0.67 if moment > settle_at else 0.67 * (moment / settle_at) ** 2)
        columns["v(xcore.pbias)"].append(model.pbias_at(pairs, max(0.1, share)) if share > 0.1 else 1.2)
        columns["v(bias_ok)"].append(VDD if moment > enable + delay else 0.0)
    return columns, pairs


@pytest.mark.parametrize("settle_at, release", [(9e-6, 8e-6), (3e-6, 5e-6)])
def test_powerup_gives_bias_ok_delay_rise_time_and_release(settle_at, release):
    columns, pairs = powerup_run(settle_at=settle_at)
    found = model.powerup_figures(columns, pairs, 1e-6, VDD)
    assert found["bias_ok_delay"] == pytest.approx(4e-6, abs=20e-9)
    assert found["bias_rise_time"] == pytest.approx(1e-6, rel=0.05)
    # The pins' own settling, or a microsecond past bias_ok and the boost step, whichever is later
    assert found["arm_release_time"] == pytest.approx(release, abs=0.1e-6)


def test_powerup_without_bias_ok_fails():
    columns, pairs = powerup_run()
    columns["v(bias_ok)"] = [0.0] * len(columns["time"])
    with pytest.raises(MeasureError):
        model.powerup_figures(columns, pairs, 1e-6, VDD)


def squarer_run(full_from, frequency=25e6, quiet=1e-6, end=3e-6, top=0.4):
    columns = {"time": [], "v(clk)": []}
    step = 1 / (40 * frequency)
    for index in range(int(end / step)):
        moment = index * step
        vpp = top * (moment - quiet) / (end - quiet) if moment > quiet else 0.0
        swing = 1.0 if vpp >= full_from else 0.3
        high = math.sin(2 * math.pi * frequency * moment) > 0
        columns["time"].append(moment)
        columns["v(clk)"].append(VDD / 2 + (VDD / 2 * swing if high else -VDD / 2 * swing))
    return columns


@pytest.mark.parametrize("full_from", [0.05, 0.2])
def test_squarer_limit_is_where_every_cycle_swings(full_from):
    found = model.squarer_figure(squarer_run(full_from), 25e6, 1e-6, 3e-6, 0.4, VDD)
    # A bound from above, at most two cycles of the ramp (0.008 Vpp each) past the answer
    assert full_from <= found <= full_from + 0.016


def test_squarer_that_never_swings_fails():
    with pytest.raises(MeasureError):
        model.squarer_figure(squarer_run(1.0), 25e6, 1e-6, 3e-6, 0.4, VDD)


# Model output and its figures

def test_parameter_file_round_trip_and_garbled_lines(tmp_path):
    path = tmp_path / "one.parameters"
    model.write_parameters(str(path), {"a": 1.5e-12, "b": 3}, "test")
    assert path.read_text().startswith("# test\n")
    assert model.read_parameters(str(path)) == {"a": 1.5e-12, "b": 3.0}
    path.write_text("a 1\nb\n")
    with pytest.raises(MeasureError):
        model.read_parameters(str(path))
    path.write_text("a one\n")
    with pytest.raises(MeasureError):
        model.read_parameters(str(path))


def test_model_output_is_read_and_a_missing_ready_fails():
    found = model.read_output("clock_ready_s = 5.3e-04\nstep_at_s = 7.8e-04\n")
    assert found == {"clock_ready_s": 5.3e-4, "step_at_s": 7.8e-4}
    with pytest.raises(MeasureError):
        model.read_output("clock_ready_s = none\nlimit_s = 4e-3\n")
    with pytest.raises(MeasureError):
        model.read_output("step_at_s = 1e-3\n")
    with pytest.raises(MeasureError):
        model.read_output("clock_ready_s = soon\n")


def envelope_rows(tau=20e-6, start=1e-6, release=4e-6, frequency=25e6, cycles=3000):
    rows = []
    for number in range(cycles):
        moment = (number + 1) / frequency
        arm = start * math.exp((moment - release) / tau) if moment > release else 0.0
        rows.append([moment, 1e4 * arm, arm, 36, 0, 0])
    return rows


def write_rows(path, rows):
    with open(path, "w") as handle:
        handle.write("time_s gate_vpp_v arm_peak_a units amp_ok clock_ready\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9g}" for value in row) + "\n")


def test_envelope_file_is_read(tmp_path):
    path = tmp_path / "model.envelope"
    rows = envelope_rows(cycles=20)
    write_rows(path, rows)
    assert model.read_envelope(str(path))[5] == pytest.approx(rows[5])


@pytest.mark.parametrize("text", ["", "time_s gate_vpp_v arm_peak_a units amp_ok clock_ready\n1 2 3 4 5\n1 2 3 4 5\n",
                                  "time gate\n1 2\n3 4\n",
                                  "time_s gate_vpp_v arm_peak_a units amp_ok clock_ready\n2 1 1 1 0 0\n1 1 1 1 0 0\n",
                                  "time_s gate_vpp_v arm_peak_a units amp_ok clock_ready\n1 x 1 1 0 0\n2 1 1 1 0 0\n"])
def test_garbled_envelope_fails(tmp_path, text):
    path = tmp_path / "model.envelope"
    path.write_text(text)
    with pytest.raises(MeasureError):
        model.read_envelope(str(path))


@pytest.mark.parametrize("tau", [10e-6, 20e-6])
def test_early_growth_reads_the_arm_time_constant(tau):
    assert model.early_growth(envelope_rows(tau=tau, cycles=4000), 4e-6) == pytest.approx(tau, rel=1e-3)


def test_growth_without_a_start_fails():
    with pytest.raises(MeasureError):
        model.early_growth(envelope_rows(cycles=50), 4e-6)


def step_response(before=0.6, after=0.63, overshoot=0.1, step_at=100e-6, frequency=1e6, cycles=600, decay=20e-6):
    """An underdamped step of the envelope whose first peak passes the final level by overshoot of the excursion."""
    times, values = [], []
    if overshoot > 0:
        damping = -math.log(overshoot) / math.hypot(math.pi, math.log(overshoot))
        ringing = math.pi / decay
        natural = ringing / math.sqrt(1 - damping ** 2)
    for number in range(cycles):
        moment = number / frequency
        elapsed = moment - step_at
        if elapsed < 0:
            value = before
        elif overshoot > 0:
            value = before + (after - before) * (1 - math.exp(-damping * natural * elapsed) * (
                math.cos(ringing * elapsed) + damping / math.sqrt(1 - damping ** 2) * math.sin(ringing * elapsed)))
        else:
            value = before + (after - before) * (1 - math.exp(-elapsed / decay))
        times.append(moment)
        values.append(value)
    return times, values


@pytest.mark.parametrize("before, after", [(0.6, 0.63), (0.63, 0.6)])
def test_overshoot_is_a_share_of_the_excursion_either_way(before, after):
    times, values = step_response(before, after, overshoot=0.1)
    found, level, final = model.overshoot(times, values, 100e-6, 60e-6)
    assert found == pytest.approx(10, abs=0.5)
    assert level == pytest.approx(before)
    assert final == pytest.approx(after, rel=1e-3)


def test_overshoot_reads_its_level_only_from_the_settled_window():
    times, values = step_response(0.6, 0.63, overshoot=0.1)
    # A start-up ramp ahead of the settled window must not move the level
    values = [0.1 + 0.5 * moment / 40e-6 if moment < 40e-6 else value for moment, value in zip(times, values)]
    found, level, _ = model.overshoot(times, values, 100e-6, 60e-6)
    assert level == pytest.approx(0.6)
    assert found == pytest.approx(10, abs=0.5)


def test_no_overshoot_reads_zero_and_no_step_fails():
    times, values = step_response(overshoot=0)
    assert model.overshoot(times, values, 100e-6, 60e-6)[0] == pytest.approx(0, abs=0.01)
    with pytest.raises(MeasureError):
        model.overshoot(times, [0.6] * len(times), 100e-6, 60e-6)


def test_settled_level_and_its_drift():
    rows = [[number * 1e-6, 0.6 + 1e-4 * number, 1e-3, 36, 1, 1] for number in range(200)]
    level, drift = model.settled_level(rows, 0.0, 200e-6, 1)
    assert level == pytest.approx(0.6 + 1e-4 * 179.5, rel=1e-3)
    assert drift > 0
    with pytest.raises(MeasureError):
        model.settled_level(rows, 0.0, 10e-6, 1)


def test_drive_levels_hold_their_shares_on_whole_periods():
    points, end = model.drive_levels(1e-3, 25e6)
    levels = sorted({round(value, 12) for _, value in points if value > 0})
    assert levels == pytest.approx([0.93e-3, 1.0e-3, 1.07e-3])
    period = 1 / 25e6
    assert (end - 0.25 * period) / period == pytest.approx(round((end - 0.25 * period) / period), abs=1e-6)
    assert end == pytest.approx(0.25 * period + model.SETTLE_S + 2 * model.LEVEL_S, abs=period)


# The model in Icarus

def motional_inductance(frequency, capacitance):
    return 1 / ((2 * math.pi * frequency) ** 2 * capacitance)


def linear_parameters(gm, path, unit=10e-6, flag_rise=10.0):
    """A parameter file of a linear transconductor with no regulation."""
    gates = [0.1 * index for index in range(15)]
    drains = [0.2 * index for index in range(10)]
    figures = {"units_base": 11, "units_range": 17, "units_boost": 8, "pin_capacitance_xi": 16e-12,
               "pin_capacitance_xo": 16e-12, "bridge_capacitance": 80e-15, "bias_resistance": 250e3,
               "gate_first": 0.0, "gate_step": 0.1, "gate_count": len(gates), "drain_first": 0.0, "drain_step": 0.2,
               "drain_count": len(drains), "share_count": 2, "share_step": 1.0, "share_0": 1.0, "share_1": 1.0,
               "regulator_delay": 1e-6, "flag_rise_vpp": flag_rise, "flag_fall_vpp": flag_rise / 2,
               "bias_ok_delay": 1e-6, "bias_rise_time": 0.2e-6, "arm_release_time": 20e-6, "squarer_vpp": 0.01}
    for drain in range(len(drains)):
        for gate, volts in enumerate(gates):
            figures[f"drain_current_{gate}_{drain}"] = gm * (volts - 0.5)
    for drain in range(len(drains)):
        figures[f"unit_current_{drain}"] = unit
    model.write_parameters(path, figures, "linear transconductor for tests")
    return figures


def compile_bench(folder, bench):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    image = os.path.join(folder, "bench.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", image, bench, os.path.join(ROOT, "model", "haaxo_model.sv"),
                    os.path.join(ROOT, "rtl", "haaxo_control.sv")], check=True)
    return image


def run_vvp(image, *arguments):
    done = subprocess.run(["vvp", "-n", image] + list(arguments), capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout + done.stderr


def test_lossless_arm_keeps_its_energy(tmp_path):
    path = str(tmp_path / "lossless.parameters")
    figures = linear_parameters(0.0, path, unit=0.0)
    figures["bias_resistance"] = 1e30
    figures["arm_release_time"] = 0.1e-6
    model.write_parameters(path, figures, "lossless")
    image = compile_bench(str(tmp_path), os.path.join(HERE, "cases", "model_energy_bench.sv"))
    code, output = run_vvp(image, f"+parameters={path}")
    assert code == 0, output
    found = {name: float(value) for name, value in (line.split(" = ") for line in output.splitlines() if " = " in line)}
    assert found["steps"] >= 1e5
    assert found["energy_end"] == pytest.approx(found["energy_start"], rel=1e-6)
    assert found["current_peak_end"] == pytest.approx(found["current_peak_start"], rel=1e-3)


def pierce_rneg(gm, figures, c0, frequency):
    """|Rneg| across the pins of the linear amplifier with its pin capacitances, C0 and bias resistor."""
    omega = 2 * math.pi * frequency
    conductance = 1 / figures["bias_resistance"]
    bridge = figures["bridge_capacitance"] + c0
    y11 = conductance + 1j * omega * (figures["pin_capacitance_xi"] + bridge)
    y12 = -conductance - 1j * omega * bridge
    y21 = gm - conductance - 1j * omega * bridge
    y22 = conductance + 1j * omega * (figures["pin_capacitance_xo"] + bridge)
    determinant = y11 * y22 - y12 * y21
    gate = (y22 + y12) / determinant
    drain = (-y21 - y11) / determinant
    return -(gate - drain).real


def test_linear_amplifier_grows_with_its_time_constant(tmp_path):
    gm, frequency, capacitance, resistance, c0 = 3e-3, 25e6, 5e-15, 60.0, 3e-12
    path = str(tmp_path / "linear.parameters")
    figures = linear_parameters(gm, path)
    image = model.compile_model(str(tmp_path))
    envelope = str(tmp_path / "linear.envelope")
    crystal = {"fs": frequency, "c1": capacitance, "r1": resistance, "c0": c0, "range": 1}
    with pytest.raises(MeasureError):
        model.run_model(image, path, crystal, envelope, 150e-6)
    rows = model.read_envelope(envelope)
    rneg = pierce_rneg(gm, figures, c0, frequency)
    expected = 2 * motional_inductance(frequency, capacitance) / (rneg - resistance)
    assert model.early_growth(rows, figures["arm_release_time"]) == pytest.approx(expected, rel=0.03)


def test_model_stops_on_a_missing_or_garbled_parameter(tmp_path):
    image = compile_bench(str(tmp_path), os.path.join(HERE, "cases", "model_energy_bench.sv"))
    path = tmp_path / "broken.parameters"
    linear_parameters(1e-3, str(path))
    text = path.read_text()
    path.write_text(text.replace("regulator_delay 1e-06\n", ""))
    code, output = run_vvp(image, f"+parameters={path}")
    assert "no regulator_delay" in output and (code != 0 or "FATAL" in output)
    path.write_text(text.replace("regulator_delay 1e-06\n", "regulator_delay 1e-06 us\n"))
    code, output = run_vvp(image, f"+parameters={path}")
    assert "is not 'name value'" in output
    code, output = run_vvp(image, f"+parameters={tmp_path / 'none.parameters'}")
    assert "cannot open" in output


def driven_steps(order):
    levels = [{"current": 1.07e-3, "vpp": 0.69, "rneg": 34.6}, {"current": 0.93e-3, "vpp": 0.59, "rneg": 105.9},
              {"current": 1.0e-3, "vpp": 0.64, "rneg": 67.0}]
    return [levels[index] for index in order]


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 0, 2)])
def test_driven_levels_bracket_r1_in_any_order(order):
    low, high, share = model.bracket(driven_steps(order), 60.0)
    assert low["vpp"] + share * (high["vpp"] - low["vpp"]) == pytest.approx(0.64 + 0.05 * 7.0 / 32.4)


def test_driven_levels_that_miss_r1_fail():
    with pytest.raises(MeasureError):
        model.bracket(driven_steps((0, 1, 2)), 20.0)
    with pytest.raises(MeasureError):
        model.bracket(driven_steps((0, 1, 2)), 150.0)


def flag_run(fall=0.24, lag=2e-6, hold=4e-6, start=0.4, rate=0.02e6, rise_at=2e-6):
    """A slow ramp down whose flag falls lag after the gate passes fall."""
    columns = {"time": [], "v(amp_ok)": [], "v(envelope)": []}
    step = 4e-9
    for index in range(int(30e-6 / step)):
        moment = index * step
        vpp = max(0.0, start - rate * max(0.0, moment - hold))
        seen = max(0.0, start - rate * max(0.0, moment - lag - hold))
        up = rise_at <= moment and seen > fall
        columns["time"].append(moment)
        columns["v(envelope)"].append(vpp / 2)
        columns["v(amp_ok)"].append(VDD if up else 0.0)
    return columns


def test_flag_fall_is_read_where_the_flag_falls():
    assert model.flag_fall(flag_run(fall=0.24, lag=2e-6), 4e-6, VDD) == pytest.approx(0.20, abs=0.002)
    assert model.flag_fall(flag_run(fall=0.24, lag=2e-6, rate=0.01e6), 4e-6, VDD) == pytest.approx(0.22, abs=0.002)


@pytest.mark.parametrize("fall, lag", [(0.18, 2e-6), (0.26, 4e-6), (0.24, 3.4e-6)])
def test_settled_fall_takes_the_flags_own_lag_off(fall, lag):
    fast = model.flag_fall(flag_run(fall=fall, lag=lag), 4e-6, VDD)
    slow = model.flag_fall(flag_run(fall=fall, lag=lag, rate=0.01e6), 4e-6, VDD)
    settled, found = model.settled_fall(fast, slow, 0.02e6)
    assert settled == pytest.approx(fall, abs=0.002)
    assert found == pytest.approx(lag, rel=0.02)


def test_settled_fall_with_the_ramps_swapped_fails():
    fast = model.flag_fall(flag_run(fall=0.24, lag=3e-6), 4e-6, VDD)
    slow = model.flag_fall(flag_run(fall=0.24, lag=3e-6, rate=0.01e6), 4e-6, VDD)
    with pytest.raises(MeasureError, match="lag"):
        model.settled_fall(slow, fast, 0.02e6)
    with pytest.raises(MeasureError, match="lag"):
        model.settled_fall(fast, fast, 0.02e6)
    with pytest.raises(MeasureError, match="lag"):
        model.settled_fall(0.0, 0.3, 0.02e6)


def test_flag_that_never_rose_or_never_fell_fails():
    with pytest.raises(MeasureError):
        model.flag_fall(flag_run(rise_at=5e-6), 4e-6, VDD)
    with pytest.raises(MeasureError):
        model.flag_fall(flag_run(fall=-1.0), 4e-6, VDD)


# Records of a crystal that never reaches CLOCK_READY

def test_a_missing_ready_is_told_apart_from_a_failed_run():
    with pytest.raises(model.NotReady, match="4 ms"):
        model.read_output("clock_ready_s = none\nlimit_s = 4e-3\n")
    for text in ("step_at_s = 1e-3\n", "clock_ready_s = soon\n"):
        with pytest.raises(MeasureError) as raised:
            model.read_output(text)
        assert not isinstance(raised.value, model.NotReady)


def compressing_rows(level, flags=(), cycles=4000, frequency=25e6, tau=10e-6):
    """Envelope rows that grow to level and stay there, with amp_ok high inside each (first, last) cycle pair."""
    rows = []
    for number in range(cycles):
        moment = (number + 1) / frequency
        high = any(first <= number < last for first, last in flags)
        rows.append([moment, level * (1 - math.exp(-moment / tau)), 0.0, 36, 1 if high else 0, 0])
    return rows


def test_compressed_amplitude_of_a_crystal_that_never_flags():
    level, drift, rises, ending = model.compressed(compressing_rows(0.331), 0.385, 0.25)
    assert level == pytest.approx(0.331, rel=1e-3)
    assert abs(drift) < 1e-3
    assert rises == 0
    assert "compresses at 0.331 Vpp" in ending and "rise at 0.385 Vpp" in ending and "still" not in ending


def test_compressed_counts_each_rise_of_a_flag_that_falls_again():
    rows = compressing_rows(0.3, flags=((1000, 1200), (2000, 2300), (3000, 3100)))
    _, _, rises, ending = model.compressed(rows, 0.32, 0.21)
    assert rises == 3
    assert "rose 3 times" in ending and "0.21 Vpp" in ending


def test_compressed_says_when_the_gate_still_moves():
    # Slow growth: over the last tenth the envelope still rises by several percent
    level, drift, _, ending = model.compressed(compressing_rows(0.3, tau=2e-3), 0.385, 0.25)
    assert drift > 0.01
    assert level < 0.3
    assert "still moving" in ending


def test_compressed_of_too_short_or_silent_a_run_fails():
    with pytest.raises(MeasureError, match="too few"):
        model.compressed(compressing_rows(0.3, cycles=100), 0.385, 0.25)
    with pytest.raises(MeasureError, match="never swings"):
        model.compressed(compressing_rows(0.0), 0.385, 0.25)
