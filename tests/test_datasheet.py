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


def test_rows_with_settings_give_their_span_at_each_corner(tmp_path):
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "cload_10m_crossings,tt_027C_1v80 temp=-40 vdd=1.62,7.62,pF,layout\n"
        "cload_10m_crossings,tt_027C_1v80 temp=85 vdd=1.98,7.94,pF,layout\n"
        "cload_10m_crossings,ff_085C_1v98 temp=-40 vdd=1.62,7.75,pF,layout\n"
        "cload_10m_crossings,ff_085C_1v98 temp=85 vdd=1.98,7.32,pF,layout\n"
        "duty_fall,ss_n40C_1v62 vpp_in=0.19,51.5,%,schematic\n")
    runs = datasheet.Runs([str(folder)])
    row = {"name": "cload_10m_crossings", "figure": "ac_10m.cload_pf", "at": {"temp": [-40, 85], "vdd": [1.62, 1.98]}}
    cells, folders = datasheet.row_figures(row, runs, (None, None))
    assert cells["tt_027C_1v80"] == "7.62 to 7.94" and cells["ff_085C_1v98"] == "7.32 to 7.75"
    assert cells["ss_n40C_1v62"] == "no figure" and folders
    row = {"name": "duty_fall", "figure": "squarer_drive.duty_pct", "at": {"vpp_in": 0.19}}
    cells, _ = datasheet.row_figures(row, runs, (None, None))
    assert cells["ss_n40C_1v62"] == "51.5" and cells["tt_027C_1v80"] == "no figure"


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


def level(begin, end, vpp):
    return {"begin": begin, "end": end, "vpp": vpp, "rneg": 100 - vpp}


def test_driven_steps_leave_out_the_walk_level_that_coarse_repeats():
    coarse = [level(0, 10e-6, 0.45), level(10e-6, 20e-6, 0.60), level(20e-6, 30e-6, 0.70)]
    fine = [level(20e-6, 30e-6, 0.70), level(30e-6, 40e-6, 0.68)]
    steps = datasheet.driven_steps(coarse, fine)
    assert [one["vpp"] for one in steps] == [0.45, 0.60, 0.68, 0.70]
    assert steps[-1] is fine[0]
    assert [one["vpp"] for one in datasheet.driven_steps(coarse, [])] == [0.45, 0.60, 0.70]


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


# System runs with a known reference step

STEP_SHARE = 0.06
STEP_TAU_S = 5e-6
SYSTEM_HZ = 2e6
READY_S, WINDOW_S, STEP_AFTER_S, END_S = 5e-6, 30e-6, 40e-6, 105e-6


def system_figures(band, number):
    """Figures of a system run, distinct at each range and corner so that a swap shows."""
    margin = 60.5 + number + (10 if band == "10m" else 0)
    crossover = 100.0 + 10 * number
    return {"ready_us": 1e6 * READY_S, "phase_margin_deg": margin, "crossover_krad_s": crossover,
            "crossover_period_us": 2e3 * math.pi / crossover, "window_periods": 1.5 + number / 10,
            "ripple_pct": 0.8, "drift_share": 0.05 + number / 100, "step_pct": 100 * STEP_SHARE,
            "vpp_v": 0.60 + number / 100 + (0.05 if band == "10m" else 0), "freq_raw_ppm": -30.0 - number,
            "integrator_ppm": -36.0, "freq_error_ppm": 1e6 * ((1 - 1e-6 * (30 + number)) / (1 - 36e-6) - 1)}


def system_run(base, skip=(), changes=None):
    """System runs at every corner of both ranges whose gate envelope steps up by STEP_SHARE with one
    time constant STEP_AFTER_S after CLOCK_READY rises; changes replaces a run's post.log lines."""
    folder = base / "run"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    time = numpy.linspace(0, END_S, round(END_S * SYSTEM_HZ) * 20 + 1)
    step_at = READY_S + STEP_AFTER_S
    after = numpy.clip(time - step_at, 0, None)
    gate = 0.6 + 0.35 * (1 + STEP_SHARE * (1 - numpy.exp(-after / STEP_TAU_S))) * numpy.sin(
        2 * math.pi * SYSTEM_HZ * time)
    for band in ("25m", "10m"):
        for number, corner in enumerate(datasheet.CORNERS):
            if (band, corner) in skip:
                continue
            place = folder / "spec" / f"system_{band}" / corner
            place.mkdir(parents=True)
            vdd = datasheet.corner_volts(corner)
            ready = vdd * numpy.clip((time - READY_S) / 100e-9 + 0.5, 0, 1)
            write_raw(place / "system.raw", {"time": time, "v(clk)": numpy.zeros_like(time), "v(xi)": gate,
                                             "v(clock_ready)": ready})
            (place / "cells.spice").write_text("* The cells of bench system\n* haaxo_core, extracted by the project\n")
            (place / "run.log").write_text(f"crystal_hz = {SYSTEM_HZ:g}\nripple_window_s = {WINDOW_S:g}\n"
                                           f"step_after_s = {STEP_AFTER_S:g}\n")
            lines = [f"{name} = {value:.6g}" for name, value in system_figures(band, number).items()]
            if changes and (band, corner) in changes:
                lines = changes[(band, corner)](lines)
            (place / "post.log").write_text("\n".join(lines) + "\n")
    return str(folder)


def expected_change(moment):
    """The bench's envelope change (%) over one cycle from moment, read at the cycle's middle."""
    middle = moment + 0.5 / SYSTEM_HZ
    return 100 * STEP_SHARE * (1 - math.exp(-middle / STEP_TAU_S)) if middle > 0 else 0.0


def test_corner_volts_reads_the_name():
    assert datasheet.corner_volts("ss_n40C_1v62") == 1.62
    assert datasheet.corner_volts("ff_085C_1v98") == 1.98
    with pytest.raises(MeasureError, match="no supply"):
        datasheet.corner_volts("nokit_typical")


def test_system_step_follows_the_known_response(tmp_path):
    runs = datasheet.Runs([system_run(tmp_path)])
    result = datasheet.system_step(runs, "10m", "ss_085C_1v62")
    assert result["level_v"] == pytest.approx(0.7, rel=1e-3)
    assert result["phase_margin_deg"] == pytest.approx(72.5)
    times, changes = result["time_s"], result["change_pct"]
    assert times[0] == pytest.approx(-datasheet.LOOP_BEFORE_S + (datasheet.LOOP_MEAN_CYCLES - 1) / 2 / SYSTEM_HZ,
                                     abs=1.01 / SYSTEM_HZ)
    assert times[-1] > datasheet.LOOP_AFTER_S
    cycles = numpy.arange(datasheet.LOOP_MEAN_CYCLES) - (datasheet.LOOP_MEAN_CYCLES - 1) / 2
    for moment, change in zip(times, changes):
        expected = numpy.mean([expected_change(moment + one / SYSTEM_HZ) for one in cycles])
        assert change == pytest.approx(expected, abs=0.03)
    assert changes[-1] == pytest.approx(100 * STEP_SHARE, abs=0.05)
    assert abs(changes[0]) < 0.02


def test_loop_lines_give_every_corner_in_both_ranges(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "DOC", str(tmp_path))
    lines = datasheet.loop_lines(datasheet.Runs([system_run(tmp_path)]))
    text = "\n".join(lines)
    assert os.path.getsize(tmp_path / "datasheet_loop_step.png") < datasheet.LARGEST_PNG
    assert "10 to 13 uA" in text and "30 us at 25 MHz" in text and "extracted core" in text
    rows = [lines[index:index + 9] for index, line in enumerate(lines) if line.startswith("   * - ") and
            "MHz" in line]
    assert len(rows) == 8
    assert rows[0][1] == "     - tt_027C_1v80" and rows[0][2] == "     - 60.5"
    assert rows[6][1] == "     - ss_085C_1v62" and rows[6][2] == "     - 72.5"
    assert rows[7][3] == "     - 130.0 (48 us)" and rows[7][6] == "     - 0.080" and rows[7][7] == "     - +6.00"


def test_loop_caption_names_the_netlist_that_ran(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "DOC", str(tmp_path))
    folder = system_run(tmp_path)
    cells = os.path.join(folder, "spec", "system_10m", "ss_085C_1v62", "cells.spice")
    with open(cells, "w") as handle:
        handle.write("* The cells of bench system\n* haaxo_core\n")
    text = "\n".join(datasheet.loop_lines(datasheet.Runs([folder])))
    assert "on the core's schematic and the extracted core at each corner" in text
    os.remove(cells)
    with pytest.raises(MeasureError, match="cannot read .*cells.spice"):
        datasheet.loop_plot(datasheet.Runs([folder]))


def test_loop_without_a_run_fails_and_names_it(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "DOC", str(tmp_path))
    runs = datasheet.Runs([system_run(tmp_path, skip=[("10m", "ss_n40C_1v62")])])
    with pytest.raises(MeasureError, match="no run of system_10m at ss_n40C_1v62"):
        datasheet.loop_plot(runs)
    folder = system_run(tmp_path / "noraw")
    os.remove(os.path.join(folder, "spec", "system_25m", "ff_085C_1v98", "system.raw"))
    with pytest.raises(MeasureError, match="cannot read .*system_25m/ff_085C_1v98/system.raw"):
        datasheet.loop_plot(datasheet.Runs([folder]))


def test_loop_with_a_garbled_figure_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "DOC", str(tmp_path))

    def garble(lines):
        return [line.replace("phase_margin_deg = 62.5", "phase_margin_deg = 6z.5") for line in lines]

    runs = datasheet.Runs([system_run(tmp_path, changes={("25m", "ss_085C_1v62"): garble})])
    with pytest.raises(MeasureError, match="phase_margin_deg = 6z.5 is not a number"):
        datasheet.loop_plot(runs)


def test_loop_without_a_fit_says_why_and_otherwise_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "DOC", str(tmp_path))
    figures = set(datasheet.LOOP_FIGURES)

    def unfitted(lines):
        return [line for line in lines if line.split(" = ")[0] not in figures] + ["no loop figures: too small"]

    runs = datasheet.Runs([system_run(tmp_path / "told", changes={("25m", "ff_085C_1v98"): unfitted})])
    text = "\n".join(datasheet.loop_lines(runs))
    assert "ff_085C_1v98, no fit" not in text and "25 MHz, ff_085C_1v98: too small." in text
    assert text.count("no fit") == 6

    def dropped(lines):
        return [line for line in lines if not line.startswith("drift_share")]

    runs = datasheet.Runs([system_run(tmp_path / "untold", changes={("10m", "tt_027C_1v80"): dropped})])
    with pytest.raises(MeasureError, match="printed no drift_share"):
        datasheet.loop_plot(runs)


def test_loop_refuses_a_raw_that_disagrees_with_the_run(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "DOC", str(tmp_path))

    def late(lines):
        return [line.replace("ready_us = 5", "ready_us = 5.5") for line in lines]

    runs = datasheet.Runs([system_run(tmp_path, changes={("10m", "ff_085C_1v98"): late})])
    with pytest.raises(MeasureError, match="printed ready_us = 5.5"):
        datasheet.loop_plot(runs)


def test_loop_refuses_an_unstable_fit(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "DOC", str(tmp_path))

    def negative(lines):
        return [line.replace("phase_margin_deg = 60.5", "phase_margin_deg = -3") for line in lines]

    runs = datasheet.Runs([system_run(tmp_path, changes={("25m", "tt_027C_1v80"): negative})])
    with pytest.raises(MeasureError, match="no fit of a stable loop"):
        datasheet.loop_plot(runs)


def test_frequency_lines_give_raw_share_and_circuit(tmp_path):
    lines = datasheet.frequency_lines(datasheet.Runs([system_run(tmp_path)]))
    at = lines.index("   * - 25 MHz")
    assert lines[at:at + 5] == ["   * - 25 MHz", "     - tt_027C_1v80", "     - -30.00", "     - -36.00", "     - +6.00"]
    assert "     - -33.00" in lines


def test_frequency_lines_refuse_figures_that_do_not_add_up(tmp_path):
    def wrong(lines):
        return [line.replace("freq_error_ppm = 6", "freq_error_ppm = -66") for line in lines]

    runs = datasheet.Runs([system_run(tmp_path, changes={("10m", "tt_027C_1v80"): wrong})])
    with pytest.raises(MeasureError, match="is not freq_error_ppm"):
        datasheet.frequency_lines(runs)


def test_drive_lines_use_the_closed_loop_amplitude(tmp_path):
    text = " ".join(datasheet.drive_lines(datasheet.Runs([system_run(tmp_path)])))
    # 25 MHz, 60 ohm, 11 pF: 0.60 Vpp at tt gives 60 (w 11p 0.6)^2 / 2
    low = 60 * (2 * math.pi * 25e6 * 11e-12 * 0.60) ** 2 / 2 * 1e6
    high = 60 * (2 * math.pi * 25e6 * 11e-12 * 0.63) ** 2 / 2 * 1e6
    assert f"0.600 to 0.630 Vpp gives {low:.3g} uW (tt_027C_1v80) to {high:.3g} uW (ff_085C_1v98)" in text
    assert "10 MHz with R1 = 150 ohm the closed-loop amplitude of 0.650 to 0.680 Vpp" in text


def ac_run(base, readings):
    """ac_25m and ac_10m runs that print ibias_v, one reading a corner."""
    folder = base / "run"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    for band in ("25m", "10m"):
        for corner, reading in zip(datasheet.CORNERS, readings):
            place = folder / "spec" / f"ac_{band}" / corner
            place.mkdir(parents=True)
            (place / "run.log").write_text(f"pin_dc_v = 0.61\nibias_v = {reading}\n")
    return str(folder)


@pytest.mark.parametrize("readings, words", [
    (("0.76", "0.83", "0.79", "0.70"), "0.70 V (ff_085C_1v98) to 0.83 V (ss_n40C_1v62)"),
    (("0.76", "0.70", "0.79", "0.83"), "0.70 V (ss_n40C_1v62) to 0.83 V (ff_085C_1v98)"),
])
def test_ibias_lines_give_the_range_over_the_corners(tmp_path, readings, words):
    assert words in datasheet.ibias_lines(datasheet.Runs([ac_run(tmp_path, readings)]))[-1]


def test_ibias_lines_refuse_a_garbled_or_missing_reading(tmp_path):
    runs = datasheet.Runs([ac_run(tmp_path / "garbled", ("0.76", "0.8x", "0.79", "0.70"))])
    with pytest.raises(MeasureError, match="ibias_v = 0.8x is not a number"):
        datasheet.ibias_lines(runs)
    folder = ac_run(tmp_path / "missing", ("0.76", "0.83", "0.79", "0.70"))
    shutil.rmtree(os.path.join(folder, "spec", "ac_10m", "ss_085C_1v62"))
    with pytest.raises(MeasureError, match="no run of ac_10m at ss_085C_1v62"):
        datasheet.ibias_lines(datasheet.Runs([folder]))


# Records runs


def records_folder(base, name, bench, corners, text):
    """A records out folder of one bench at some corners, each with one log."""
    folder = base / name
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    for corner in corners:
        place = folder / "spec" / bench / corner
        place.mkdir(parents=True)
        (place / ("command.log" if bench == "model_records" else "run.log")).write_text(text(corner))
    return str(folder)


def test_records_lines_say_when_the_runs_are_absent(tmp_path):
    runs = datasheet.Runs([run_folder(tmp_path, "case")])
    assert datasheet.overtone_lines(runs)[-1] == "The overtone records runs (``make records``) were not in these runs."
    assert datasheet.model_startup_lines(runs)[-1] == (
        "The model's records run (``make records``) was not in these runs.")


def test_overtone_lines_give_each_corner_and_range(tmp_path):
    folders = [run_folder(tmp_path, "case")]
    for band, boost in (("25m", 900), ("10m", 2500)):
        for number, corner in enumerate(datasheet.CORNERS[:3]):
            folders.append(records_folder(tmp_path, f"overtone_{band}.{corner}", f"overtone_{band}", [corner],
                                          lambda _, b=boost, n=number: f"rneg_boost_ohm = {b + n}\n"
                                                                       f"rneg_overtone_ohm = {-20 - n}\n"))
    lines = datasheet.overtone_lines(datasheet.Runs(folders))
    at = lines.index("   * - ss_085C_1v62")
    assert lines[at + 1:at + 5] == ["     - 902", "     - -22", "     - 2,502", "     - -22"]
    at = lines.index("   * - ff_085C_1v98")
    assert lines[at + 1:at + 5] == ["     - not run"] * 4


def model_log(corner):
    lines = ["startup_25m_r1_60_ms = 0.71", "startup_25m_r1_180_ms = 1.25", "startup_10m_r1_150_ms = 1.1",
             "startup_10m_r1_450_ms = 1.9"]
    if corner == "ss_085C_1v62":
        lines += ["not_ready_25m_r1_240 = 1", "compressed_25m_r1_240_vpp = 0.331", "flag_rises_25m_r1_240 = 0"]
    else:
        lines.append("startup_25m_r1_240_ms = 1.6")
    if corner == "ss_n40C_1v62":
        lines += ["not_ready_10m_r1_600 = 1", "compressed_10m_r1_600_vpp = 0.4", "flag_rises_10m_r1_600 = 2"]
    else:
        lines.append("startup_10m_r1_600_ms = 2.4")
    return "\n".join(lines) + "\n"


def test_model_startup_lines_name_the_corners_that_never_flag(tmp_path):
    folder = records_folder(tmp_path, "model_records", "model_records", datasheet.CORNERS, model_log)
    lines = datasheet.model_startup_lines(datasheet.Runs([run_folder(tmp_path, "case"), folder]))
    assert "     - 4 x R1" in lines
    at = lines.index("     - ss_085C_1v62")
    assert lines[at + 1:at + 4] == ["     - 0.71 ms", "     - 1.25 ms", "     - never flags (0.331 Vpp)"]
    assert "     - not ready (flag rose 2 times)" in lines
    assert lines[-1].startswith("With 4 x R1 the flag never rises at 25 MHz at ss_085C_1v62. Runs [2]")


def test_model_startup_lines_refuse_a_missing_figure(tmp_path):
    folder = records_folder(tmp_path, "model_records", "model_records", datasheet.CORNERS,
                            lambda corner: model_log(corner).replace("flag_rises_25m_r1_240 = 0\n", ""))
    with pytest.raises(MeasureError, match="printed no flag_rises_25m_r1_240"):
        datasheet.model_startup_lines(datasheet.Runs([folder]))


def test_overtone_lines_refuse_a_garbled_figure_or_an_empty_run(tmp_path):
    garbled = records_folder(tmp_path, "garbled", "overtone_25m", ["tt_027C_1v80"],
                             lambda _: "rneg_boost_ohm = 900\nrneg_overtone_ohm = -2O\n")
    with pytest.raises(MeasureError, match="rneg_overtone_ohm = -2O is not a number"):
        datasheet.overtone_lines(datasheet.Runs([garbled]))
    empty = records_folder(tmp_path, "empty", "overtone_10m", ["ss_n40C_1v62"], lambda _: "")
    os.remove(os.path.join(empty, "spec", "overtone_10m", "ss_n40C_1v62", "run.log"))
    with pytest.raises(MeasureError, match="holds no log"):
        datasheet.overtone_lines(datasheet.Runs([empty]))
