import math
import os
import shutil
import sys

import numpy
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "doc"))

import datasheet  # noqa: E402
from waveform import MeasureError  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "datasheet_values.csv")
THERMAL = datasheet.BOLTZMANN * datasheet.NOISE_TEMPERATURE_K


def run_folder(base, name, values=CASE):
    """A run folder that holds a values.csv and nothing else."""
    folder = base / name
    (folder / "spec").mkdir(parents=True)
    shutil.copy(values, folder / "spec" / "values.csv")
    return str(folder)


# Envelope a period at a time


def test_period_amplitudes_reads_a_sine_on_a_drifting_level():
    frequency = 25e6
    rng = numpy.random.default_rng(3)
    time = numpy.sort(rng.uniform(0, 40 / frequency, 20000))
    time[0], time[-1] = 0, 40 / frequency
    values = 0.6 + 2e4 * time + 0.35 * numpy.sin(2 * math.pi * frequency * time + 0.4)
    centres, vpp = datasheet.period_amplitudes(time, values, frequency, 2 / frequency, 38 / frequency)
    assert len(vpp) == 36
    assert centres[0] == pytest.approx(2.5 / frequency)
    assert vpp == pytest.approx(numpy.full(36, 0.7), rel=5e-3)


def test_period_amplitudes_follows_a_growing_envelope():
    frequency = 10e6
    time = numpy.linspace(0, 200 / frequency, 200 * 40 + 1)
    tau = 50 / frequency
    values = 1e-6 * numpy.exp(time / tau) * numpy.sin(2 * math.pi * frequency * time)
    centres, vpp = datasheet.period_amplitudes(time, values, frequency, 0, 200 / frequency)
    expected = 2e-6 * numpy.exp(centres / tau)
    assert vpp == pytest.approx(expected, rel=2e-3)


def test_period_amplitudes_refuses_a_window_outside_the_data():
    time = numpy.linspace(0, 1e-6, 100)
    with pytest.raises(MeasureError, match="not inside"):
        datasheet.period_amplitudes(time, numpy.sin(time), 25e6, 0.5e-6, 2e-6)
    with pytest.raises(MeasureError, match="no whole period"):
        datasheet.period_amplitudes(time, numpy.sin(time), 25e6, 0.5e-6, 0.51e-6)
    with pytest.raises(MeasureError, match="too few points"):
        datasheet.period_amplitudes(time, numpy.sin(time)[:50], 25e6, 0, 1e-6)


# Noise spectrum and pushing


def test_density_at_interpolates_a_power_law_exactly():
    spectrum = [(frequency, 100 * (1e3 / frequency) ** 0.5) for frequency in (1e3, 1e4, 1e5, 1e6)]
    assert datasheet.density_at(spectrum, 3e4) == pytest.approx(100 * (1e3 / 3e4) ** 0.5, rel=1e-9)
    assert datasheet.density_at(list(reversed(spectrum)), 1e3) == pytest.approx(100)


def test_density_at_refuses_bad_spectra():
    with pytest.raises(MeasureError, match="outside"):
        datasheet.density_at([(1e3, 1.0), (1e4, 1.0)], 1e5)
    with pytest.raises(MeasureError, match="positive"):
        datasheet.density_at([(1e3, 1.0), (1e4, 0.0)], 2e3)
    with pytest.raises(MeasureError, match="two or more"):
        datasheet.density_at([(1e3, 1.0)], 1e3)


def reactance(total_farad, frequency=25e6):
    return -1 / (2 * math.pi * frequency * total_farad)


@pytest.mark.parametrize("pushed, sign", [(11.01e-12, 1), (10.99e-12, -1)])
def test_pushing_gives_the_frequency_change_per_ampere(pushed, sign):
    figures = {"reactance_op_ohm": reactance(11e-12), "reactance_pushed_ohm": reactance(pushed), "pushed_ua": 5}
    crystal = datasheet.NOISE_CRYSTAL
    frequency = [crystal["fs"] * (1 + crystal["c1"] / (2 * total)) for total in (11e-12, pushed)]
    expected = (frequency[1] - frequency[0]) / -5e-6
    result = datasheet.pushing(figures)
    assert result == pytest.approx(expected, rel=1e-6)
    assert math.copysign(1, result) == sign


def test_pushing_refuses_an_inductive_reading():
    with pytest.raises(MeasureError, match="capacitive"):
        datasheet.pushing({"reactance_op_ohm": 500.0, "reactance_pushed_ohm": -500.0, "pushed_ua": 5})


def noise_figures(**changes):
    """Figures of a noise run whose circuit noise equals R1's own, so F = 2."""
    crystal = datasheet.NOISE_CRYSTAL
    impedance = math.hypot(crystal["r1"], reactance(11e-12))
    figures = {"pins_noise_pa": 1e12 * math.sqrt(4 * THERMAL * crystal["r1"]) / impedance,
               "reactance_op_ohm": reactance(11e-12), "reactance_pushed_ohm": reactance(11e-12), "pushed_ua": 5,
               "drive_uw": 34.0, "vpp_run_v": 0.62, "vpp_early_v": 0.62, "squarer_input_nv": 0.0, "gate_noise_nv": 0.0}
    figures.update(changes)
    return figures


SPECTRUM = [(frequency, 50.0) for frequency in (1e2, 1e3, 1e4, 1e5, 1e6, 1e7)]


def test_phase_noise_matches_the_series_loop():
    crystal = datasheet.NOISE_CRYSTAL
    result = datasheet.phase_noise(noise_figures(), SPECTRUM, offsets=(1e3, 1e6))
    assert result["noise_factor"] == pytest.approx(2, rel=1e-9)
    assert result["quality"] == pytest.approx(21221, rel=1e-4)

    # The loop's noise voltage through 2 L1 dw of arm reactance, against the motional current
    inductance = 1 / ((2 * math.pi * crystal["fs"]) ** 2 * crystal["c1"])
    current_squared = 2 * 34e-6 / crystal["r1"]
    for row, offset in zip(result["table"], (1e3, 1e6)):
        close = 4 * THERMAL * crystal["r1"] * 2 / (current_squared * (2 * inductance * 2 * math.pi * offset) ** 2)
        far = 2 * THERMAL / (2 * 34e-6)
        assert row["leeson_dbc"] == pytest.approx(10 * math.log10(close + far), abs=0.01)
    assert result["table"][1]["leeson_dbc"] == pytest.approx(-159.14, abs=0.01)
    assert result["table"][0]["pushing_dbc"] == -math.inf


def test_phase_noise_adds_pushing_and_the_squarer():
    figures = noise_figures(reactance_pushed_ohm=reactance(11.01e-12), squarer_input_nv=20.0, gate_noise_nv=5.0)
    result = datasheet.phase_noise(figures, SPECTRUM, offsets=(1e4,))
    row = result["table"][0]
    sensitivity = datasheet.pushing(figures)
    assert row["pushing_dbc"] == pytest.approx(10 * math.log10((sensitivity * 50e-12) ** 2 / (2 * 1e4 ** 2)), abs=1e-6)
    assert row["squarer_dbc"] == pytest.approx(10 * math.log10((20e-9 ** 2 - 5e-9 ** 2) / 0.31 ** 2), abs=1e-6)
    parts = sum(10 ** (row[name] / 10) for name in ("leeson_dbc", "pushing_dbc", "squarer_dbc"))
    assert row["total_dbc"] == pytest.approx(10 * math.log10(parts), abs=1e-6)


def test_phase_noise_falls_with_more_signal_power():
    low = datasheet.phase_noise(noise_figures(drive_uw=17.0), SPECTRUM, offsets=(1e6,))["table"][0]["leeson_dbc"]
    high = datasheet.phase_noise(noise_figures(drive_uw=34.0), SPECTRUM, offsets=(1e6,))["table"][0]["leeson_dbc"]
    assert low - high == pytest.approx(10 * math.log10(2), abs=1e-6)


def test_phase_noise_refuses_a_missing_or_unsettled_run():
    figures = noise_figures()
    del figures["drive_uw"]
    with pytest.raises(MeasureError, match="drive_uw"):
        datasheet.phase_noise(figures, SPECTRUM)
    with pytest.raises(MeasureError, match="still moved"):
        datasheet.phase_noise(noise_figures(vpp_early_v=0.60), SPECTRUM)


def test_noise_spectrum_reads_the_echoed_lines(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("noise\n" + "".join(f"drain_noise_at {10 ** (3 + index / 4):g} {index + 1:g}\n" for index in range(12)))
    points = datasheet.noise_spectrum(str(log))
    assert len(points) == 12 and points[0] == (1000.0, 1.0)
    log.write_text("drain_noise_at 1000 5\n")
    with pytest.raises(MeasureError, match="fewer than 10"):
        datasheet.noise_spectrum(str(log))
    with pytest.raises(MeasureError, match="cannot read"):
        datasheet.noise_spectrum(str(tmp_path / "absent.log"))


# Run folders and tables


def test_values_of_the_case_are_readme_figures():
    rows = datasheet.read_values(CASE)
    found = {(row, where): value for row, where, value, _, _ in rows}
    assert found[("power_25m", "tt_027C_1v80")] == 365
    assert found[("duty_25m", "ss_n40C_1v62")] == 51.8


@pytest.mark.parametrize("text, words", [
    ("row,where,value\nrneg_10m,tt_027C_1v80,1256\n", "header"),
    ("row,where,value,unit,netlist\nrneg_10m,tt_027C_1v80,many,ohm,configured\n", "not a number"),
    ("row,where,value,unit,netlist\nrneg_10m,tt_027C_1v80,1256,ohm\n", "fields"),
    ("row,where,value,unit,netlist\nrneg_10m,tt_027C_1v80,nan,ohm,configured\n", "value is"),
    ("", "header"),
])
def test_garbled_values_fail(tmp_path, text, words):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(MeasureError, match=words):
        datasheet.read_values(str(path))


def test_missing_run_folder_or_csv_fails(tmp_path):
    with pytest.raises(MeasureError, match="no run folder"):
        datasheet.Runs([str(tmp_path / "absent")])
    (tmp_path / "empty").mkdir()
    with pytest.raises(MeasureError, match="cannot read"):
        datasheet.Runs([str(tmp_path / "empty")])
    with pytest.raises(MeasureError, match="at least one"):
        datasheet.Runs([])


def test_first_folder_wins_and_benches_are_found(tmp_path):
    first = run_folder(tmp_path, "first")
    second = tmp_path / "second"
    (second / "spec").mkdir(parents=True)
    (second / "spec" / "values.csv").write_text("row,where,value,unit,netlist\npower_25m,tt_027C_1v80,999,uW,configured\n")
    place = second / "spec" / "noise_25m" / "tt_027C_1v80_sample_3"
    place.mkdir(parents=True)
    (place / "run.log").write_text("vpp_run_v = 0.63\n")
    runs = datasheet.Runs([first, str(second)])
    assert runs.values["power_25m"]["tt_027C_1v80"][0] == 365
    _, _, figures = runs.figures("noise_25m", "tt_027C_1v80 sample 3")
    assert figures["vpp_run_v"] == 0.63
    with pytest.raises(MeasureError, match="no run of noise_25m"):
        runs.figures("noise_25m", "ss_n40C_1v62")


def test_duty_and_power_come_from_the_values(tmp_path):
    runs = datasheet.Runs([run_folder(tmp_path, "case")])
    duty, power, _ = datasheet.duty_power(runs)
    assert duty[("10m", "tt_027C_1v80")] == 50.3 and duty[("25m", "ss_n40C_1v62")] == 51.8
    assert ("10m", "ss_085C_1v62") not in duty
    assert power == {("25m", "tt_027C_1v80"): 365}


def test_duty_without_a_typical_figure_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nduty_10m,ss_n40C_1v62,51,%,configured\n")
    runs = datasheet.Runs([run_folder(tmp_path, "case", str(values))])
    with pytest.raises(MeasureError, match="no duty_10m figure at tt_027C_1v80"):
        datasheet.duty_power(runs)


def test_rows_table_gives_each_corner_and_the_samples(tmp_path):
    runs = datasheet.Runs([run_folder(tmp_path, "case")])
    cells, _ = datasheet.row_figures({"name": "rneg_25m", "figure": "ac_25m.rneg_ohm"}, runs, (None, None))
    assert cells["tt_027C_1v80"] == "368" and cells["ss_085C_1v62"] == "315" and cells["ss_n40C_1v62"] == "no figure"
    cells, _ = datasheet.row_figures({"name": "vpp_25m_mismatch", "figure": "amplitude_25m.vpp_v", "samples": 16},
                                     runs, (None, None))
    assert cells["tt_027C_1v80"] == "0.705 to 0.721 (2 samples)"
    cells, _ = datasheet.row_figures({"name": "power_25m", "figure": "system_25m.power_uw",
                                      "corners": ["tt_027C_1v80"]}, runs, (None, None))
    assert cells["tt_027C_1v80"] == "365" and cells["ff_085C_1v98"] == ""


def test_limits_read_as_words():
    assert datasheet.limit({"min": 7.2, "max": 8.8, "unit": "pF"}) == "7.2 to 8.8 pF"
    assert datasheet.limit({"min": 600, "unit": "ohm"}) == "at least 600 ohm"
    assert datasheet.limit({"min": 45, "max": 55, "unit": "%"}) == "45 to 55%"
    assert datasheet.limit({"max": 5.0, "unit": "ms", "stretch": True}) == "at most 5 ms (stretch)"
    assert datasheet.limit({"stretch": True, "unit": "um2"}) == "reported"


def test_model_envelope_is_read_by_its_header(tmp_path):
    path = tmp_path / "envelope.csv"
    path.write_text("time_s,vpp_v\n0,1e-6\n1e-4,1e-5\n2e-4,1e-4\n")
    time, vpp = datasheet.read_model_envelope(str(path))
    assert time.tolist() == [0, 1e-4, 2e-4] and vpp[2] == 1e-4
    path.write_text("time_us gate_vpp_v clock_ready\n0 1e-6 0\n100 1e-5 0\n200 1e-4 1\n")
    time, vpp = datasheet.read_model_envelope(str(path))
    assert time == pytest.approx([0, 1e-4, 2e-4]) and vpp[1] == 1e-5
    path.write_text("seconds,volts\n0,1\n1,2\n2,3\n")
    with pytest.raises(MeasureError, match="header"):
        datasheet.read_model_envelope(str(path))
    path.write_text("time_s,vpp_v\n0,1e-6\n1e-4,x\n2e-4,1e-4\n")
    with pytest.raises(MeasureError, match="not numbers"):
        datasheet.read_model_envelope(str(path))


def test_duty_power_plot_is_drawn_from_the_case(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "DOC", str(tmp_path))
    runs = datasheet.Runs([run_folder(tmp_path, "case")])
    name, _, _, _ = datasheet.duty_power_plot(runs)
    assert os.path.getsize(tmp_path / name) < datasheet.LARGEST_PNG


def write_raw(path, columns):
    """An ASCII ngspice raw file of real vectors, the first of them time."""
    names = list(columns)
    count = len(columns[names[0]])
    lines = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {count}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(count):
        lines.append(f" {point}\t{columns[names[0]][point]:.12e}")
        lines += [f"\t{columns[name][point]:.12e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")


def startup_run(base, model=None):
    """A short start-up run: a growing sine on the gate after the kick, and CLOCK_READY at the end."""
    folder = base / "run"
    place = folder / "spec" / "startup_tt" / "tt_027C_1v80"
    place.mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    frequency = datasheet.startup.CRYSTAL["fs"]
    start = datasheet.startup.CONNECT_S + datasheet.startup.KICK_S
    time = numpy.linspace(0, start + 200 / frequency, int((start * frequency + 200) * 20) + 1)
    growing = numpy.where(time > start, 1e-6 * numpy.exp((time - start) * frequency / 40), 0)
    gate = 0.6 + growing / 2 * numpy.sin(2 * math.pi * frequency * time)
    write_raw(place / "startup.raw", {"time": time, "v(xi)": gate, "v(xo)": 1.2 - gate,
                                      "v(xtop.xsquarer.gate)": gate, "v(clock_ready)": numpy.zeros_like(time)})
    (place / "command.log").write_text("ready_ms = 0.711\nsettle_us = 10.8\nstart_uv = 1.01\n")
    if model is not None:
        model_place = folder / "spec" / "model_25m" / "tt_027C_1v80"
        model_place.mkdir(parents=True)
        (model_place / datasheet.MODEL_ENVELOPE).write_text(model)
    return str(folder)


def test_startup_plot_reads_the_envelope_and_leaves_out_a_missing_model(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(datasheet, "DOC", str(tmp_path))
    runs = datasheet.Runs([startup_run(tmp_path)])
    name, used, with_model, figures = datasheet.startup_plot(runs)
    assert not with_model and figures["ready_ms"] == 0.711
    assert "no model_25m envelope" in capsys.readouterr().out
    assert os.path.getsize(tmp_path / name) < datasheet.LARGEST_PNG


def test_startup_plot_draws_the_model_and_refuses_a_garbled_one(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "DOC", str(tmp_path))
    runs = datasheet.Runs([startup_run(tmp_path / "good", "time_s,vpp_v\n0,1e-6\n1e-6,3e-6\n2e-6,9e-6\n")])
    assert datasheet.startup_plot(runs)[2]
    runs = datasheet.Runs([startup_run(tmp_path / "bad", "time_s,vpp_v\n0,1e-6\n1e-6,oops\n2e-6,9e-6\n")])
    with pytest.raises(MeasureError, match="not numbers"):
        datasheet.startup_plot(runs)


def test_startup_plot_without_its_raw_fails(tmp_path):
    folder = startup_run(tmp_path)
    os.remove(os.path.join(folder, "spec", "startup_tt", "tt_027C_1v80", "startup.raw"))
    with pytest.raises(MeasureError, match="cannot read"):
        datasheet.startup_plot(datasheet.Runs([folder]))


def loop_run(base, bands=("25m", "10m")):
    """Loop-step runs whose envelope rises by 2% with a 2 us lag after the step."""
    folder = base / "run"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    for band in bands:
        frequency = 25e6 if band == "25m" else 10e6
        place = folder / "spec" / f"loop_step_{band}" / "ss_085C_1v62"
        place.mkdir(parents=True)
        step_at = 260 / frequency
        time = numpy.linspace(0, 1000 / frequency, 1000 * 24 + 1)
        rise = numpy.where(time > step_at, 0.02 * (1 - numpy.exp(-(time - step_at) / 2e-6)), 0)
        write_raw(place / "loop_step.raw", {"time": time, "v(xi)": 0.6 + 0.35 * (1 + rise) * numpy.sin(
            2 * math.pi * frequency * time)})
        (place / "run.log").write_text(f"frequency_hz = {frequency:g}\nstep_at_s = {step_at:.9g}\n")
    return str(folder)


def test_loop_plot_reads_both_ranges(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "DOC", str(tmp_path))
    name, _, results = datasheet.loop_plot(datasheet.Runs([loop_run(tmp_path)]))
    assert results["25m"]["final_pct"] == pytest.approx(2, abs=0.1)
    assert results["10m"]["vpp_before_v"] == pytest.approx(0.7, rel=1e-3)
    assert os.path.getsize(tmp_path / name) < datasheet.LARGEST_PNG


def test_loop_plot_without_the_10m_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "DOC", str(tmp_path))
    with pytest.raises(MeasureError, match="no run of loop_step_10m"):
        datasheet.loop_plot(datasheet.Runs([loop_run(tmp_path, ("25m",))]))
