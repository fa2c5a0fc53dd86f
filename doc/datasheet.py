"""Datasheet tables and plots from signoff out folders."""

import csv
import json
import math
import os
import re
import sys
import tomllib

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DOC = os.path.join(ROOT, "doc")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import amplitude  # noqa: E402
import loop_step  # noqa: E402
import model  # noqa: E402
import startup  # noqa: E402
from waveform import NUMBER, MeasureError, column, crossings, cycle_amplitudes, read_log_figures, read_raw  # noqa: E402

CORNERS = ("tt_027C_1v80", "ss_n40C_1v62", "ss_085C_1v62", "ff_085C_1v98")
TYPICAL = CORNERS[0]
RANGES = (("25m", "25 MHz"), ("10m", "10 MHz"))
MODEL_ENVELOPE = "model_25m.envelope"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
LARGEST_PNG = 100_000
LOAD_FARAD = 8e-12

# Loop step from the system runs
LOOP_MEAN_CYCLES = 16
LOOP_BEFORE_S = 20e-6
LOOP_AFTER_S = 40e-6
LOOP_FIGURES = ("phase_margin_deg", "crossover_krad_s", "crossover_period_us", "window_periods", "ripple_pct",
                "drift_share", "step_pct")
FREQUENCY_FIGURES = ("freq_raw_ppm", "integrator_ppm", "freq_error_ppm")

# Phase-noise estimate
BOLTZMANN = 1.380649e-23
OFFSETS_HZ = (1e3, 1e4, 1e5, 1e6)
NOISE_CRYSTAL = {"fs": 25e6, "c1": 5e-15, "r1": 60.0}
NOISE_TEMPERATURE_K = 300.15
NOISE_DRIFT_SHARE = 0.01

# Samples a period when the envelope is read from a raw file
PERIOD_SAMPLES = 16


def relative(path):
    return os.path.relpath(os.path.abspath(path), ROOT)


def read_values(path):
    """Rows of signoff's values.csv as (row, where, value, unit, netlist); leading # lines are comments."""
    try:
        with open(path, newline="") as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    while lines and lines[0].startswith("#"):
        lines.pop(0)
    table = list(csv.reader(lines))
    if not table or table[0] != VALUES_HEADER:
        raise MeasureError(f"{path} does not start with the header {','.join(VALUES_HEADER)}")
    rows = []
    for number, fields in enumerate(table[1:], 2):
        if len(fields) != len(VALUES_HEADER):
            raise MeasureError(f"{path} line {number} has {len(fields)} fields, not {len(VALUES_HEADER)}")
        try:
            value = float(fields[2])
        except ValueError:
            raise MeasureError(f"{path} line {number}: {fields[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path} line {number}: the value is {fields[2]}")
        rows.append((fields[0], fields[1], value, fields[3], fields[4]))
    return rows


class Runs:
    """Signoff out folders. A figure comes from the first folder, in the order given, that holds it."""

    def __init__(self, folders):
        if not folders:
            raise MeasureError("name at least one signoff out folder")
        self.folders, self.values = [], {}
        for folder in folders:
            if not os.path.isdir(folder):
                raise MeasureError(f"no run folder {folder}")
            for row, where, value, unit, netlist in read_values(os.path.join(folder, "spec", "values.csv")):
                self.values.setdefault(row, {}).setdefault(where, (value, unit, netlist, folder))
            self.folders.append(folder)

    def number(self, folder):
        return self.folders.index(folder) + 1

    def names(self, folders=None):
        return ", ".join(f"[{self.number(folder)}] {relative(folder)}" for folder in sorted(set(folders or self.folders),
                                                                                            key=self.number))

    def short(self, folders):
        """The run for a plot's title: its folder where there is one, else the numbers of the caption's list."""
        folders = list(dict.fromkeys(folders))
        if len(folders) == 1:
            return f"run {relative(folders[0])}"
        return "runs " + ", ".join(f"[{one}]" for one in sorted(map(self.number, folders)))

    def bench(self, bench, where=TYPICAL):
        """(run folder, bench folder) of one bench's run at one corner or sample."""
        slug = re.sub(r"[^\w.+-]", "_", where)
        for folder in self.folders:
            path = os.path.join(folder, "spec", bench, slug)
            if os.path.isdir(path):
                return folder, path
        raise MeasureError(f"no run of {bench} at {where} in {', '.join(map(relative, self.folders))}")

    def any_bench(self, bench):
        """Bench folders of every run of one bench, from the first run folder that has any."""
        for folder in self.folders:
            place = os.path.join(folder, "spec", bench)
            if os.path.isdir(place):
                found = sorted(os.path.join(place, name) for name in os.listdir(place))
                if found:
                    return folder, found
        return None, []

    def figures(self, bench, where=TYPICAL):
        """Every `name = number` that a run of the bench printed, in its deck's log and its script's."""
        folder, path = self.bench(bench, where)
        logs = [os.path.join(path, name) for name in ("run.log", "post.log", "command.log")]
        if not any(os.path.isfile(log) for log in logs):
            raise MeasureError(f"{relative(path)} holds no log")
        found = {}
        for log in logs:
            if os.path.isfile(log):
                found.update(read_log_figures(log))
        return folder, path, found

    def report_figure(self, name):
        """A figure of a report.json, from the first run folder that has it, as (value, folder)."""
        for folder in self.folders:
            path = os.path.join(folder, "report.json")
            if not os.path.isfile(path):
                continue
            try:
                with open(path) as handle:
                    figures = json.load(handle).get("figures", {})
            except (OSError, ValueError) as error:
                raise MeasureError(f"cannot read {path}: {error}") from None
            if name in figures:
                return float(figures[name]), folder
        return None, None


# Tables


def specification(config=os.path.join(ROOT, "signoff", "haaxo.toml")):
    """The [[spec]] rows of a configuration and of the file it includes, in that order."""
    with open(config, "rb") as handle:
        top = tomllib.load(handle)
    rows = []
    if "include" in top:
        with open(os.path.join(ROOT, top["include"]), "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    return rows + top.get("spec", [])


def pending(path=os.path.join(ROOT, "signoff", "pending")):
    """signoff/pending as (key, reason) in its order."""
    items = []
    with open(path) as handle:
        for line in handle:
            if line.strip() and not line.startswith("#"):
                key, _, reason = line.strip().partition(" ")
                items.append((key, reason.strip()))
    return items


def escaped(text):
    """Text with its bars escaped, which reStructuredText would read as substitutions."""
    return text.replace("|", "\\|")


def number(value):
    if abs(value) >= 10000:
        return f"{value:,.0f}"
    return f"{value:.4g}"


def limit(row):
    unit = {"": "", "%": "%"}.get(row.get("unit", ""), f" {row.get('unit')}")
    if "min" in row and "max" in row:
        text = f"{number(row['min'])} to {number(row['max'])}{unit}"
    elif "min" in row:
        text = f"at least {number(row['min'])}{unit}"
    elif "max" in row:
        text = f"at most {number(row['max'])}{unit}"
    else:
        text = "reported"
    return text + (" (stretch)" if row.get("stretch") and ("min" in row or "max" in row) else "")


def source(row, runs):
    """Model, RTL, flow, drawn layout, or the netlist that the row's bench simulated."""
    bench = row["figure"].split(".")[0]
    if bench.startswith("model_"):
        return "model"
    if bench == "logic_bench":
        return "RTL"
    if bench == "logic_flow":
        return "routed logic"
    if row["figure"].endswith(".area_um2"):
        return "drawn"
    _, places = runs.any_bench(bench)
    for place in places:
        cells = os.path.join(place, "cells.spice")
        if os.path.isfile(cells):
            with open(cells, errors="replace") as handle:
                head = "".join(handle.readline() for _ in range(5))
            return "extracted" if re.search(r"(?m)^\* haaxo_core, extracted", head) else "schematic"
    figures = runs.values.get(row["name"], {})
    if figures:
        word = next(iter(figures.values()))[2]
        return {"layout": "extracted", "configured": "configured netlist"}.get(word, word)
    return "not run"


def row_figures(row, runs, area):
    """Text for each corner column, and the run folders that gave it."""
    cells, folders = {corner: "" for corner in CORNERS}, []
    if row["figure"].endswith(".area_um2"):
        if area[0] is None:
            cells[TYPICAL] = "no figure"
            return cells, []
        cells[TYPICAL] = f"{area[0]:,.0f}"
        return cells, [area[1]]
    found = runs.values.get(row["name"], {})
    samples = {where: one for where, one in found.items() if " sample " in where}
    if row.get("samples"):
        if samples:
            values = [one[0] for one in samples.values()]
            cells[TYPICAL] = f"{number(min(values))} to {number(max(values))} ({len(values)} samples)"
            folders += [one[3] for one in samples.values()]
        else:
            cells[TYPICAL] = "no figure"
        return cells, folders
    for corner in row.get("corners", CORNERS):
        if row.get("at"):
            # A row with settings of its own gives the span over them at each corner
            ends = [one for where, one in found.items() if where.startswith(corner + " ")]
            if ends:
                low, high = min(one[0] for one in ends), max(one[0] for one in ends)
                cells[corner] = number(low) if low == high else f"{number(low)} to {number(high)}"
                folders += [one[3] for one in ends]
            else:
                cells[corner] = "no figure"
        elif corner in found:
            cells[corner] = number(found[corner][0])
            folders.append(found[corner][3])
        else:
            cells[corner] = "no figure"
    return cells, folders


def rows_table(runs, area, open_items):
    open_rows = {key.split(":")[-1] for key, _ in open_items if key.startswith("haaxo:spec:")}
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 30 12 11 11 11 11 9 5", "",
             "   * - Row", "     - Limit", *[f"     - {corner}" for corner in CORNERS], "     - Source", "     - Run"]
    for row in specification():
        cells, folders = row_figures(row, runs, area)
        state = " Open in ``signoff/pending``." if row["name"] in open_rows else ""
        lines += [f"   * - ``{row['name']}``: {escaped(row.get('about', ''))}.{state}", f"     - {limit(row)}",
                  *[f"     - {cells[corner]}" for corner in CORNERS], f"     - {source(row, runs)}",
                  f"     - {', '.join(str(runs.number(one)) for one in dict.fromkeys(folders))}"]
    return lines


def open_table(open_items):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 25 75", "", "   * - Item", "     - Reason"]
    for key, reason in open_items:
        lines += [f"   * - ``{key}``", f"     - {escaped(reason)}"]
    return lines


def core_area(runs):
    value, folder = runs.report_figure("haaxo_core.area_um2")
    if value is None:
        found = runs.values.get("core_area", {})
        if found:
            value, _, _, folder = next(iter(found.values()))
    return value, folder


def logic_power(runs):
    """The logic's power from its flow's run, or None where no run printed it."""
    _, places = runs.any_bench("logic_flow")
    for place in places:
        for name in ("command.log", "run.log"):
            log = os.path.join(place, name)
            if os.path.isfile(log):
                figures = read_log_figures(log)
                if "power_uw" in figures:
                    return figures["power_uw"]
    return None


# Measurements


def period_amplitudes(time, values, frequency, start, end, samples=PERIOD_SAMPLES):
    """(centres, peak-to-peak) of the fundamental in each whole period from start to end.

    Each period is resampled on a uniform grid and the line between its two ends is taken out, so
    a drifting DC level does not count as swing. waveform.fundamental reads the same figure from the
    raw samples, but refuses a period of under 8 points, and the start-up run's coarse stretch holds
    about 7.
    """
    time, values = numpy.asarray(time, float), numpy.asarray(values, float)
    if time.size < 2 or time.size != values.size:
        raise MeasureError("the waveform has too few points, or unequal time and value columns")
    period = 1 / frequency
    count = math.floor((end - start) / period + 1e-9)
    if count < 1:
        raise MeasureError(f"no whole period between {start:.6g} and {end:.6g} s")
    if start < time[0] or start + count * period > time[-1] * (1 + 1e-12):
        raise MeasureError(f"the periods from {start:.6g} to {end:.6g} s are not inside the data")
    phase = numpy.arange(samples + 1) / samples
    grid = start + period * (numpy.arange(count)[:, None] + phase[None, :])
    sampled = numpy.interp(grid, time, values)
    trend = sampled[:, :1] + (sampled[:, -1:] - sampled[:, :1]) * phase
    spectrum = numpy.fft.rfft((sampled - trend)[:, :-1], axis=1)
    return start + period * (numpy.arange(count) + 0.5), 4 * numpy.abs(spectrum[:, 1]) / samples


def density_at(spectrum, frequency):
    """A noise density at one frequency, interpolated on log scales between the two points around it."""
    points = numpy.asarray(sorted(spectrum), float)
    if points.ndim != 2 or len(points) < 2 or not (points > 0).all():
        raise MeasureError("the noise spectrum needs two or more points of positive frequency and density")
    if not points[0, 0] <= frequency <= points[-1, 0]:
        raise MeasureError(f"{frequency:g} Hz lies outside the noise spectrum, {points[0, 0]:g} to {points[-1, 0]:g} Hz")
    return float(numpy.exp(numpy.interp(numpy.log(frequency), numpy.log(points[:, 0]), numpy.log(points[:, 1]))))


def decibels(ratio):
    return 10 * math.log10(ratio) if ratio > 0 else -math.inf


def pushing(figures, crystal=NOISE_CRYSTAL):
    """Frequency change per ampere taken out of the amplifier at XO, in Hz/A.

    The crystal runs where its arm's reactance meets the pins' reactance X (C0 in it), so
    f = fs (1 + C1 / (2 Ct)) with Ct = -1 / (w X).
    """
    omega = 2 * math.pi * crystal["fs"]
    if not figures["pushed_ua"] > 0 or figures["reactance_op_ohm"] >= 0 or figures["reactance_pushed_ohm"] >= 0:
        raise MeasureError("the pins' reactance must be capacitive, and the pushing current positive")
    shift = -crystal["fs"] * crystal["c1"] * omega * (figures["reactance_pushed_ohm"] - figures["reactance_op_ohm"]) / 2
    return shift / (-1e-6 * figures["pushed_ua"])


def phase_noise(figures, spectrum, crystal=NOISE_CRYSTAL, temperature=NOISE_TEMPERATURE_K, offsets=OFFSETS_HZ):
    """Phase noise at each offset from the noise bench's figures, in dBc/Hz.

    Leeson's form takes the white noise of the loop: the circuit's noise current across the pins
    becomes a voltage in series with the arm through the pins' impedance in regulation (R1 against
    the reactance that the bench reads). The amplifier's low-frequency current noise, which
    pushes the frequency, stands in for Leeson's flicker corner, and the squarer's own input noise
    against the gate's swing adds a floor.
    """
    needed = ("pins_noise_pa", "reactance_op_ohm", "reactance_pushed_ohm", "pushed_ua", "drive_uw", "vpp_run_v",
              "vpp_early_v", "squarer_input_nv", "gate_noise_nv")
    missing = [name for name in needed if name not in figures]
    if missing:
        raise MeasureError(f"the noise run printed no {', '.join(missing)}")
    if not figures["drive_uw"] > 0 or not figures["vpp_run_v"] > 0 or not figures["pins_noise_pa"] > 0:
        raise MeasureError("the noise run gives no regulated amplitude, drive or noise")
    drift = abs(figures["vpp_run_v"] / figures["vpp_early_v"] - 1)
    if drift > NOISE_DRIFT_SHARE:
        raise MeasureError(f"the regulated amplitude still moved by {100 * drift:.3g}% over the noise run's last windows")

    thermal = BOLTZMANN * temperature
    omega = 2 * math.pi * crystal["fs"]
    quality = 1 / (omega * crystal["c1"] * crystal["r1"])
    loaded = quality / 2
    series = (1e-12 * figures["pins_noise_pa"] * math.hypot(crystal["r1"], figures["reactance_op_ohm"])) ** 2
    factor = 1 + series / (4 * thermal * crystal["r1"])
    power = 1e-6 * figures["drive_uw"]
    sensitivity = pushing(figures, crystal)
    squarer = max((1e-9 * figures["squarer_input_nv"]) ** 2 - (1e-9 * figures["gate_noise_nv"]) ** 2, 0.0)
    floor = squarer / (figures["vpp_run_v"] / 2) ** 2
    table = []
    for offset in offsets:
        leeson = factor * thermal / (2 * power) * (1 + (crystal["fs"] / (2 * loaded * offset)) ** 2)
        current = 1e-12 * density_at(spectrum, offset)
        pushed = (sensitivity * current) ** 2 / (2 * offset ** 2)
        table.append({"offset_hz": offset, "leeson_dbc": decibels(leeson), "pushing_dbc": decibels(pushed),
                      "squarer_dbc": decibels(floor), "drain_pa": 1e12 * current,
                      "total_dbc": decibels(leeson + pushed + floor)})
    return {"quality": quality, "loaded_quality": loaded, "series_nv": 1e9 * math.sqrt(series), "noise_factor": factor,
            "noise_figure_db": 10 * math.log10(factor), "power_uw": figures["drive_uw"],
            "pushing_hz_per_ua": 1e-6 * sensitivity, "squarer_nv": 1e9 * math.sqrt(squarer), "table": table}


def noise_spectrum(log, name="drain_noise_at"):
    """The (frequency, pA/sqrt(Hz)) lines that the noise deck echoes."""
    try:
        with open(log, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {log}: {error.strerror}") from None
    try:
        points = [(float(one), float(two)) for one, two in re.findall(rf"(?m)^{name}\s+(\S+)\s+(\S+)\s*$", text)]
    except ValueError:
        raise MeasureError(f"{log} has a {name} line that is not numbers") from None
    if len(points) < 10:
        raise MeasureError(f"{log} holds {len(points)} points of the amplifier's noise spectrum, fewer than 10")
    return points


TIME_UNITS = {"time_s": 1.0, "time_ms": 1e-3, "time_us": 1e-6}


def read_model_envelope(path):
    """(time in s, gate Vpp) of the model's envelope file, found by their header names."""
    try:
        with open(path) as handle:
            lines = [line.replace(",", " ").split() for line in handle if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no envelope")
    names = [name.lower() for name in lines[0]]
    try:
        time_index = next(index for index, name in enumerate(names) if name in TIME_UNITS)
        vpp_index = next(index for index, name in enumerate(names) if "vpp" in name)
    except StopIteration:
        raise MeasureError(f"{path} has no time_s, time_ms or time_us column and vpp column in its header "
                           f"({' '.join(lines[0])})") from None
    try:
        rows = numpy.array([[float(row[time_index]), float(row[vpp_index])] for row in lines[1:]])
    except (ValueError, IndexError):
        raise MeasureError(f"{path} has a row that is not numbers") from None
    return rows[:, 0] * TIME_UNITS[names[time_index]], rows[:, 1]


# Plots


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "figure.dpi": 100, "lines.linewidth": 1.0})
    return plt


def save(figure, name):
    path = os.path.join(DOC, name)
    figure.savefig(path, dpi=90, metadata={"Software": None}, pil_kwargs={"optimize": True})
    figure.clear()
    size = os.path.getsize(path)
    if size > LARGEST_PNG:
        print(f"note: {relative(path)} is {size / 1000:.0f} kB")
    return name


def startup_plot(runs):
    folder, path, figures = runs.figures("startup_tt")
    columns = read_raw(os.path.join(path, "startup.raw"))
    time = numpy.asarray(column(columns, "time"))
    start = startup.CONNECT_S + startup.KICK_S
    centres, vpp = period_amplitudes(time, column(columns, "v(xi)"), startup.CRYSTAL["fs"], start, time[-1])
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    # The transistors wait for the arm to close; ready_ms counts only the bias settling before the kick
    shift = start - 1e-6 * figures.get("settle_us", 0)
    step = max(1, len(centres) // 4000)
    axes.semilogy(1e3 * (centres[::step] - shift), vpp[::step], label="transistors (startup_tt)")
    used = [folder]

    try:
        model_folder, model_path = runs.bench("model_25m", TYPICAL)
    except MeasureError:
        model_folder = model_path = None
    # The model's testbench writes it, one line a cycle from enable
    envelope = os.path.join(model_path, MODEL_ENVELOPE) if model_path else None
    with_model = bool(envelope and os.path.exists(envelope))
    if with_model:
        model_time, model_vpp = read_model_envelope(envelope)
        axes.semilogy(1e3 * model_time, model_vpp, "--", label="model (model_25m)")
        used.append(model_folder)
    else:
        print("note: no model_25m envelope file in these runs, so the start-up plot shows the transistors alone")

    # The run stops as CLOCK_READY crosses half the supply
    if "ready_ms" in figures:
        axes.axvline(1e3 * (time[-1] - shift), color="grey", linestyle=":",
                     label=f"CLOCK_READY; ready_ms = {figures['ready_ms']:.3g} with the bias settling")
    axes.set_xlabel("time from enable (ms)")
    axes.set_ylabel("gate amplitude (Vpp)")
    axes.set_title(f"Start-up, 25 MHz range, tt_027C_1v80; {runs.short(used)}")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower right")
    figure.tight_layout()
    return save(figure, "datasheet_startup.png"), used, with_model, figures


def driven_steps(coarse, fine):
    """The levels of the search and of the fine walk, each once.

    The deck writes coarse.raw once the walk's first level has been read, so that level is in
    both files. Its copy in coarse.raw is left out."""
    if fine:
        coarse = [one for one in coarse if one["begin"] < fine[0]["begin"] - 1e-9]
    return sorted(coarse + fine, key=lambda one: one["vpp"])


def amplitude_plot(runs):
    plt = pyplot()
    figure, axes = plt.subplots(2, 2, figsize=(6.4, 5.0), sharex="col")
    used, readings = [], {}
    for index, (band, title) in enumerate((("25m", "25 MHz"), ("10m", "10 MHz"))):
        for corner in CORNERS:
            folder, path, figures = runs.figures(f"amplitude_{band}", corner)
            for name in ("target_ohm", "c0_pf", "read_s"):
                if name not in figures:
                    raise MeasureError(f"{relative(path)}: the deck printed no {name}")
            coarse, fine = (amplitude.read_steps(read_raw(os.path.join(path, raw)), figures["target_ohm"],
                                                 figures["c0_pf"] * 1e-12, figures["read_s"])[1]
                            for raw in ("coarse.raw", "fine.raw"))
            steps = driven_steps(coarse, fine)
            if len(steps) < 3:
                raise MeasureError(f"{relative(path)} gives {len(steps)} drive steps")
            vpp = [one["vpp"] for one in steps]
            line, = axes[0][index].plot(vpp, [one["rneg"] for one in steps], ".-", label=corner)
            axes[1][index].plot(vpp, [one["cload_pf"] for one in steps], ".-", label=corner)
            if "vpp_v" in figures and "cload_run_pf" in figures:
                axes[0][index].plot(figures["vpp_v"], figures["target_ohm"], "x", color=line.get_color(), markersize=7)
                axes[1][index].plot(figures["vpp_v"], figures["cload_run_pf"], "x", color=line.get_color(), markersize=7)
            readings[(band, corner)] = figures.get("vpp_v")
            used.append(folder)
        axes[0][index].axhline(figures["target_ohm"], color="grey", linestyle=":")
        axes[0][index].set_title(f"{title} range, abs(Rneg) (R1 = {figures['target_ohm']:g} ohm dotted)")
        axes[1][index].axhspan(7.2, 8.8, color="grey", alpha=0.12)
        axes[1][index].set_title(f"{title} range, running load (7.2 to 8.8 pF shaded)")
        axes[1][index].set_xlabel("gate amplitude (Vpp)")
    axes[0][0].set_ylabel("abs(Rneg) (ohm)")
    axes[1][0].set_ylabel("load (pF)")
    axes[0][0].legend(fontsize=7)
    for row in axes:
        for one in row:
            one.grid(True, alpha=0.3)
    figure.suptitle(f"Driven benches amplitude_25m and amplitude_10m; {runs.short(used)}", fontsize=8)
    figure.tight_layout()
    return save(figure, "datasheet_amplitude.png"), used, readings


def corner_volts(corner):
    """The supply of a corner, from the voltage at the end of its name (1v62 is 1.62 V)."""
    found = re.search(r"_(\d+)v(\d+)$", corner)
    if not found:
        raise MeasureError(f"no supply in the corner name {corner}")
    return float(f"{found.group(1)}.{found.group(2)}")


def core_netlist(path):
    """Whether a run simulated the core's extraction or its schematic, from the head of its cells.spice."""
    cells = os.path.join(path, "cells.spice")
    try:
        with open(cells, errors="replace") as handle:
            head = "".join(handle.readline() for _ in range(5))
    except OSError as error:
        raise MeasureError(f"cannot read {relative(cells)}: {error.strerror}") from None
    return "extracted core" if re.search(r"(?m)^\* haaxo_core, extracted", head) else "core's schematic"


def run_logs(path):
    return [os.path.join(path, name) for name in ("run.log", "post.log", "command.log")]


def garbled(path, names):
    """Stops where a log of the run names one of these figures but holds no number for it."""
    for log in run_logs(path):
        if not os.path.isfile(log):
            continue
        with open(log, errors="replace") as handle:
            text = handle.read()
        for name in names:
            for found in re.finditer(rf"(?im)^\s*{name}\s*=(.*)$", text):
                if not re.fullmatch(rf"\s*{NUMBER}\s*", found.group(1)):
                    raise MeasureError(f"{relative(log)}: {name} ={found.group(1)} is not a number")


def require(path, figures, names):
    """Stops unless every name is among a run's figures."""
    missing = [name for name in names if name not in figures]
    garbled(path, names)
    if missing:
        raise MeasureError(f"{relative(path)}: the run printed no {', '.join(missing)}")


def loop_result(path, figures):
    """The loop figures of one system run, or the reason that system.py gave for leaving them all out."""
    if not any(name in figures for name in LOOP_FIGURES):
        for log in run_logs(path):
            if os.path.isfile(log):
                with open(log, errors="replace") as handle:
                    reason = re.search(r"(?m)^no loop figures: (.*)$", handle.read())
                if reason:
                    garbled(path, LOOP_FIGURES)
                    return {"reason": reason.group(1).strip()}
    require(path, figures, LOOP_FIGURES)
    result = {name: figures[name] for name in LOOP_FIGURES}
    if not 0 < result["phase_margin_deg"] <= 90 or not result["crossover_krad_s"] > 0:
        raise MeasureError(f"{relative(path)}: a phase margin of {result['phase_margin_deg']:g} deg at "
                           f"{result['crossover_krad_s']:g} krad/s is no fit of a stable loop")
    period = 2e3 * math.pi / result["crossover_krad_s"]
    if not math.isclose(period, result["crossover_period_us"], rel_tol=1e-4):
        raise MeasureError(f"{relative(path)}: a crossover period of {result['crossover_period_us']:g} us does not "
                           f"match {result['crossover_krad_s']:g} krad/s")
    if not result["window_periods"] > 0 or not result["drift_share"] >= 0 or not result["ripple_pct"] >= 0:
        raise MeasureError(f"{relative(path)}: the window, drift share and ripple must be positive")
    return result


def system_step(runs, band, corner):
    """Envelope change (%) against time from the reference step in one system run, and its figures."""
    folder, path, figures = runs.figures(f"system_{band}", corner)
    require(path, figures, ("step_after_s", "ripple_window_s"))
    columns = read_raw(os.path.join(path, "system.raw"))
    time, ready = column(columns, "time"), column(columns, "v(clock_ready)")

    # CLOCK_READY's first rise, as system.py finds it
    vdd = corner_volts(corner)
    if ready[0] > vdd / 2:
        raise MeasureError(f"{relative(path)}: CLOCK_READY is already high where the saved data starts")
    rises = crossings(time, ready, vdd / 2, "rise")
    if not rises:
        raise MeasureError(f"{relative(path)}: CLOCK_READY never rose")
    if "ready_us" in figures and abs(1e6 * rises[0] - figures["ready_us"]) > 0.01:
        raise MeasureError(f"{relative(path)}: CLOCK_READY rises at {1e6 * rises[0]:.6g} us in system.raw, but the "
                           f"run printed ready_us = {figures['ready_us']:g}")
    step_at = rises[0] + figures["step_after_s"]
    if step_at + LOOP_AFTER_S > time[-1]:
        raise MeasureError(f"{relative(path)}: the run ends {1e6 * (time[-1] - step_at):.3g} us after the step, "
                           f"under {1e6 * LOOP_AFTER_S:g} us")

    first = next(index for index, moment in enumerate(time) if moment >= rises[0])
    starts, amplitudes = cycle_amplitudes(time[first:], column(columns, "v(xi)")[first:], least_cycles=LOOP_MEAN_CYCLES)
    level = loop_step.settled(starts, amplitudes, step_at, figures["ripple_window_s"])[0]
    shown = [(moment - step_at, 100 * (amplitude / level - 1)) for moment, amplitude in zip(starts, amplitudes)
             if moment >= step_at - LOOP_BEFORE_S]
    count = len(shown) // LOOP_MEAN_CYCLES * LOOP_MEAN_CYCLES
    means = numpy.asarray(shown[:count]).reshape(-1, LOOP_MEAN_CYCLES, 2).mean(axis=1)
    result = loop_result(path, figures)
    result.update({"folder": folder, "level_v": level, "time_s": means[:, 0], "change_pct": means[:, 1],
                   "window_s": figures["ripple_window_s"], "netlist": core_netlist(path)})
    return result


def loop_plot(runs):
    """The reference step of every system run, one panel a range and one line a corner."""
    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=(6.4, 3.4), sharey=True)
    used, results = [], {}
    for place, (band, title) in zip(axes, RANGES):
        for corner in CORNERS:
            result = system_step(runs, band, corner)
            margin = f"{result['phase_margin_deg']:.0f} deg" if "reason" not in result else "no fit"
            place.plot(1e6 * result["time_s"], result["change_pct"], label=f"{corner}, {margin}")
            results[(band, corner)] = result
            used.append(result["folder"])
        place.axvline(0, color="grey", linestyle=":")
        place.set_title(f"{title} range")
        place.set_xlabel("time from the IBIAS step (us)")
        place.grid(True, alpha=0.3)
        place.legend(fontsize=7)
    axes[0].set_ylabel("gate envelope change (%)")
    figure.suptitle(f"IBIAS step from 10 to 13 uA, system_25m and system_10m; {runs.short(used)}", fontsize=8)
    figure.tight_layout()
    return save(figure, "datasheet_loop_step.png"), used, results


def system_figure(runs, bench, name, corner):
    """A figure that a system bench printed, or None where that run is not in these folders."""
    try:
        folder, _, figures = runs.figures(bench, corner)
    except MeasureError:
        return None, None
    return figures.get(name), folder


def duty_power(runs):
    """Duty per range and corner, and power per range and corner where a run gives it.

    Each duty row must have its typical figure; a corner that no run gives is left out.
    """
    duty, power, used = {}, {}, []
    for band in ("10m", "25m"):
        found = runs.values.get(f"duty_{band}", {})
        if TYPICAL not in found:
            raise MeasureError(f"no duty_{band} figure at {TYPICAL} in {', '.join(map(relative, runs.folders))}")
        for corner in CORNERS:
            if corner in found:
                duty[(band, corner)] = found[corner][0]
                used.append(found[corner][3])
            value, folder = system_figure(runs, f"system_{band}", "power_uw", corner)
            if value is not None:
                power[(band, corner)] = value
                used.append(folder)
    rows = runs.values.get("power_25m", {})
    if TYPICAL not in rows:
        raise MeasureError(f"no power_25m figure at {TYPICAL} in {', '.join(map(relative, runs.folders))}")
    for corner, one in rows.items():
        power[("25m", corner)] = one[0]
        used.append(one[3])
    return duty, power, used


def duty_power_plot(runs):
    duty, power, used = duty_power(runs)
    plt = pyplot()
    figure, (left, right) = plt.subplots(1, 2, figsize=(6.4, 3.0))
    places = numpy.arange(len(CORNERS))
    for shift, color, (band, title) in zip((-0.15, 0.15), ("C0", "C1"), (("10m", "10 MHz"), ("25m", "25 MHz"))):
        shown = [index for index, corner in enumerate(CORNERS) if (band, corner) in duty]
        left.plot(places[shown] + shift, [duty[(band, CORNERS[index])] for index in shown], "o", color=color, label=title)
        shown = [index for index, corner in enumerate(CORNERS) if (band, corner) in power]
        if shown:
            right.bar(places[shown] + shift, [power[(band, CORNERS[index])] for index in shown], width=0.3, color=color,
                      label=title)
    left.axhspan(45, 55, color="grey", alpha=0.12)
    left.set_ylim(44, 56)
    left.set_ylabel("duty into 100 fF (%)")
    right.axhline(650, color="grey", linestyle=":")
    right.set_ylabel("regulated run power (uW)")
    for axes, title in ((left, "Clock duty (45 to 55% shaded)"), (right, "Power (650 uW at 25 MHz, tt, dotted)")):
        axes.set_xticks(places, [corner.replace("_", "\n", 1) for corner in CORNERS], fontsize=7)
        axes.set_title(title)
        axes.grid(True, axis="y", alpha=0.3)
        axes.legend(fontsize=7)
    figure.suptitle(f"Whole circuit, system_10m and system_25m; {runs.short(used)}", fontsize=8)
    figure.tight_layout()
    return save(figure, "datasheet_duty_power.png"), used, duty, power


# Generated files


def header(runs, used=None):
    return [f".. Written by doc/datasheet.py from {runs.names(used)}. Do not edit.", ""]


def write(name, lines):
    with open(os.path.join(DOC, name), "w") as handle:
        handle.write("\n".join(lines).rstrip() + "\n")
    print(f"wrote doc/{name}")


def figure_block(image, caption):
    return [f".. figure:: {image}", "   :width: 100%", "", f"   {caption}", ""]


def duty_power_lines(runs):
    image, used, duty, power = duty_power_plot(runs)
    rows = [".. list-table::", "   :header-rows: 1", "", "   * - Corner", "     - Duty, 10 / 25 MHz (%)",
            "     - Power, 10 / 25 MHz (uW)", "     - Closed-loop gate amplitude, 10 / 25 MHz (Vpp)"]
    for corner in CORNERS:
        watts = " / ".join(number(power[(band, corner)]) if (band, corner) in power else "no figure"
                           for band in ("10m", "25m"))
        duties = " / ".join(f"{duty[(band, corner)]:.1f}" if (band, corner) in duty else "no figure"
                            for band in ("10m", "25m"))
        swings = []
        for band in ("10m", "25m"):
            value, folder = system_figure(runs, f"system_{band}", "vpp_v", corner)
            swings.append("no figure" if value is None else f"{value:.3f}")
            used += [folder] if folder else []
        rows += [f"   * - {corner}", f"     - {duties}", f"     - {watts}", f"     - {' / '.join(swings)}"]

    logic = logic_power(runs)
    logic_text = ("The logic runs in Icarus in the system benches and draws no supply current there, so power_25m "
                  "counts its interface cells but not the logic itself. ")
    if logic is None:
        print("note: no logic_flow run with power_uw in these runs")
        logic_text += "The logic's flow gave no power figure in these runs."
    else:
        logic_text += (f"The logic's own flow puts it at {logic:.3g} uW, for about "
                       f"{power[('25m', TYPICAL)] + logic:.0f} uW in all at 25 MHz and tt.")
    caption = f"Clock duty and regulated run power at each corner (runs {runs.names(used)})."
    return header(runs, used) + figure_block(image, caption) + rows + ["", logic_text]


def table(head, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [head] + rows:
        lines += [f"   * - {cells[0]}"] + [f"     - {cell}" for cell in cells[1:]]
    return lines + [""]


def loop_lines(runs):
    image, used, results = loop_plot(runs)
    windows = " and ".join(f"{1e6 * results[(band, TYPICAL)]['window_s']:g} us at {title}" for band, title in RANGES)
    netlists = sorted({result["netlist"] for result in results.values()})
    caption = (f"Gate envelope after IBIAS steps from 10 to 13 uA with the loop closed and the boost off, after "
               f"CLOCK_READY, on the {' and the '.join(netlists)} at each corner (runs {runs.names(used)}). The "
               f"change is taken "
               f"against the mean over the ripple window before the step ({windows}), and each point is a mean "
               f"over {LOOP_MEAN_CYCLES} cycles. The legend gives the phase margin of the two-pole fit.")
    rows, reasons = [], []
    for band, title in RANGES:
        for corner in CORNERS:
            result = results[(band, corner)]
            if "reason" in result:
                rows.append([title, corner] + ["no fit"] * 6)
                reasons.append(f"{title}, {corner}: {result['reason']}.")
                continue
            rows.append([title, corner, f"{result['phase_margin_deg']:.1f}",
                         f"{result['crossover_krad_s']:.1f} ({result['crossover_period_us']:.0f} us)",
                         f"{result['window_periods']:.2f}", f"{result['ripple_pct']:.2f}",
                         f"{result['drift_share']:.3f}", f"{result['step_pct']:+.2f}"])
    lines = header(runs, used) + figure_block(image, caption) + table(
        ["Range", "Corner", "Phase margin (deg)", "Crossover (krad/s, period)", "Ripple window (crossover periods)",
         "Ripple (%)", "Drift share", "Step (%)"], rows)
    if reasons:
        lines += ["system.py found no loop response in these runs:", ""] + [f"- {one}" for one in reasons] + [""]
    return lines


def frequency_lines(runs):
    rows, used = [], []
    for band, title in RANGES:
        for corner in CORNERS:
            folder, path, figures = runs.figures(f"system_{band}", corner)
            require(path, figures, FREQUENCY_FIGURES)
            raw, share, error = (figures[name] for name in FREQUENCY_FIGURES)
            if abs(1e6 * ((1 + 1e-6 * raw) / (1 + 1e-6 * share) - 1) - error) > 0.01:
                raise MeasureError(f"{relative(path)}: freq_raw_ppm = {raw:g} less integrator_ppm = {share:g} "
                                   f"is not freq_error_ppm = {error:g}")
            rows.append([title, corner, f"{raw:+.2f}", f"{share:+.2f}", f"{error:+.2f}"])
            used.append(folder)
    return header(runs, used) + table(["Range", "Corner", "Read from the run (ppm)",
                                       "Trapezoidal rule's share (ppm)", "Circuit (ppm)"], rows) + [
        f"Runs {runs.names(used)}."]


def ibias_lines(runs):
    readings, used = [], []
    for band, _ in RANGES:
        for corner in CORNERS:
            folder, path, figures = runs.figures(f"ac_{band}", corner)
            require(path, figures, ("ibias_v",))
            readings.append((figures["ibias_v"], corner))
            used.append(folder)
    low, high = min(readings), max(readings)
    return header(runs, used) + [
        f"With 10 uA in, the IBIAS pin sits at {low[0]:.2f} V ({low[1]}) to {high[0]:.2f} V ({high[1]}) over the "
        f"four corners, read by ac_25m and ac_10m (runs {runs.names(used)})."]


def drive_lines(runs):
    """Drive level in R1 at each range's closed-loop amplitude, from R1 (w (C0 + CL) Vpp)^2 / 2."""
    sentences, used = [], []
    for band, title in RANGES:
        crystal = model.CRYSTALS[band]
        found = []
        for corner in CORNERS:
            folder, path, figures = runs.figures(f"system_{band}", corner)
            require(path, figures, ("vpp_v",))
            swing = 2 * math.pi * crystal["fs"] * (crystal["c0"] + LOAD_FARAD) * figures["vpp_v"]
            found.append((1e6 * crystal["r1"] * swing ** 2 / 2, figures["vpp_v"], corner))
            used.append(folder)
        low, high = min(found), max(found)
        sentences.append(f"At {title} with R1 = {crystal['r1']:g} ohm the closed-loop amplitude of {low[1]:.3f} to "
                         f"{high[1]:.3f} Vpp gives {low[0]:.3g} uW ({low[2]}) to {high[0]:.3g} uW ({high[2]}).")
    return header(runs, used) + [" ".join(sentences) + f" The amplitudes come from system_25m and system_10m "
                                 f"(runs {runs.names(used)})."]


def records_found(runs, bench):
    """Corners at which these runs hold a records run of the bench."""
    found = []
    for corner in CORNERS:
        try:
            runs.bench(bench, corner)
        except MeasureError:
            continue
        found.append(corner)
    return found


def overtone_lines(runs):
    if not any(records_found(runs, f"overtone_{band}") for band, _ in RANGES):
        print("note: no overtone_25m or overtone_10m records runs among these folders")
        return header(runs) + ["The overtone records runs (``make records``) were not in these runs."]
    rows, used = [], []
    for corner in CORNERS:
        cells = [corner]
        for band, _ in RANGES:
            if corner not in records_found(runs, f"overtone_{band}"):
                cells += ["not run", "not run"]
                continue
            folder, path, figures = runs.figures(f"overtone_{band}", corner)
            require(path, figures, ("rneg_boost_ohm", "rneg_overtone_ohm"))
            cells += [f"{figures['rneg_boost_ohm']:,.0f}", f"{figures['rneg_overtone_ohm']:,.0f}"]
            used.append(folder)
        rows.append(cells)
    head = ["Corner", "-Re(Z) at 25 MHz (ohm)", "At 75 MHz (ohm)", "At 10 MHz (ohm)", "At 30 MHz (ohm)"]
    return header(runs, used) + table(head, rows) + [f"Runs {runs.names(used)}."]


def model_start(figures, band, multiple, path):
    tag = f"{band}_r1_{multiple * model.CRYSTALS[band]['r1']:g}"
    if f"startup_{tag}_ms" in figures:
        return f"{figures[f'startup_{tag}_ms']:.3g} ms", False
    require(path, figures, (f"not_ready_{tag}", f"compressed_{tag}_vpp", f"flag_rises_{tag}"))
    if figures[f"flag_rises_{tag}"] == 0:
        return f"never flags ({figures[f'compressed_{tag}_vpp']:.3g} Vpp)", True
    return f"not ready (flag rose {figures[f'flag_rises_{tag}']:.0f} times)", False


def model_startup_lines(runs):
    corners = records_found(runs, "model_records")
    if not corners:
        print("note: no model_records run among these folders")
        return header(runs) + ["The model's records run (``make records``) was not in these runs."]
    rows, used, silent = [], [], []
    multiples = model.RECORD_MULTIPLES
    for band, title in RANGES:
        for corner in CORNERS:
            if corner not in corners:
                rows.append([title, corner] + ["not run"] * len(multiples))
                continue
            folder, path, figures = runs.figures("model_records", corner)
            cells = []
            for multiple in multiples:
                text, never = model_start(figures, band, multiple, path)
                cells.append(text)
                if never and multiple == max(multiples):
                    silent.append(f"{title} at {corner}")
            rows.append([title, corner] + cells)
            used.append(folder)
    head = ["Range", "Corner"] + [f"{multiple} x R1" if multiple > 1 else "R1" for multiple in multiples]
    if silent:
        ending = f"With {max(multiples)} x R1 the flag never rises at {', '.join(silent)}."
    else:
        ending = f"With {max(multiples)} x R1 the flag rises at every corner of these runs."
    return header(runs, used) + table(head, rows) + [f"{ending} Runs {runs.names(used)}."]


def noise_lines(runs):
    folder, path, figures = runs.figures("noise_25m", TYPICAL)
    estimate = phase_noise(figures, noise_spectrum(os.path.join(path, "run.log")))
    pushing_ppm = 1e6 * estimate["pushing_hz_per_ua"] / NOISE_CRYSTAL["fs"]
    quantities = [
        ("Gate amplitude in the regulated run", f"{figures['vpp_run_v']:.3f} Vpp"),
        ("Power in R1 (Ps)", f"{estimate['power_uw']:.3g} uW"),
        ("Reference current that holds the regulated bias", f"{figures.get('ibias_run_ua', math.nan):.3g} uA"),
        ("Noise current across the pins at 25 MHz", f"{figures['pins_noise_pa']:.3g} pA/sqrt(Hz)"),
        ("The same as a voltage in series with the arm", f"{estimate['series_nv']:.3g} nV/sqrt(Hz)"),
        ("Noise factor against R1 (F)", f"{estimate['noise_factor']:.3g} ({estimate['noise_figure_db']:.1f} dB)"),
        ("Crystal Q and loaded Q (QL)", f"{estimate['quality']:,.0f} and {estimate['loaded_quality']:,.0f}"),
        ("Frequency pushing by the amplifier's current",
         f"{estimate['pushing_hz_per_ua']:.3g} Hz/uA ({pushing_ppm:.3g} ppm/uA)"),
        ("Squarer's own input noise at 25 MHz", f"{estimate['squarer_nv']:.3g} nV/sqrt(Hz)"),
    ]
    lines = header(runs, [folder]) + [".. list-table::", "   :header-rows: 1", "", "   * - Quantity", "     - Value"]
    for name, value in quantities:
        lines += [f"   * - {name}", f"     - {value}"]
    lines += ["", ".. list-table::", "   :header-rows: 1", "", "   * - Offset",
              "     - Amplifier current noise (pA/sqrt(Hz))", "     - Leeson, white (dBc/Hz)", "     - Pushing (dBc/Hz)",
              "     - Squarer (dBc/Hz)", "     - Estimate (dBc/Hz)"]
    for one in estimate["table"]:
        offset = one["offset_hz"]
        label = f"{offset / 1e6:g} MHz" if offset >= 1e6 else f"{offset / 1e3:g} kHz"
        lines += [f"   * - {label}", f"     - {one['drain_pa']:.3g}", f"     - {one['leeson_dbc']:.1f}",
                  f"     - {one['pushing_dbc']:.1f}", f"     - {one['squarer_dbc']:.1f}", f"     - {one['total_dbc']:.1f}"]
    return lines


def main(arguments):
    runs = Runs(arguments)
    open_items = pending()
    area = core_area(runs)
    files = {}

    # Every input is read, and every plot made, before any table is written
    files["datasheet_rows.rst"] = header(runs) + rows_table(runs, area, open_items)
    files["datasheet_open.rst"] = [".. Written by doc/datasheet.py from signoff/pending. Do not edit.", ""] + open_table(
        open_items)

    image, used, with_model, figures = startup_plot(runs)
    caption = (f"Gate amplitude from enable at tt_027C_1v80, read a crystal period at a time (runs {runs.names(used)}). "
               f"The transistor run closes the crystal's arm once the bias has settled and kicks it to about "
               f"{figures.get('start_uv', 1):.3g} uV. Its curve is drawn from the bias settling time, as ready_ms "
               "counts it. Past the first e-folds the run takes steps of T/6.7, which read the envelope about 7% low.")
    if not with_model:
        caption += " The model's envelope was not in these runs."
    files["datasheet_startup.rst"] = header(runs, used) + figure_block(image, caption)

    image, used, _ = amplitude_plot(runs)
    files["datasheet_amplitude.rst"] = header(runs, used) + figure_block(
        image, f"abs(Rneg) and the running load of the driven benches against the gate amplitude, coarse and fine "
               f"levels together, at each corner (runs {runs.names(used)}). Each cross marks the bench's reading, "
               "where abs(Rneg) crosses R1.")

    files["datasheet_loop_step.rst"] = loop_lines(runs)
    files["datasheet_frequency.rst"] = frequency_lines(runs)
    files["datasheet_ibias.rst"] = ibias_lines(runs)
    files["datasheet_drive.rst"] = drive_lines(runs)
    files["datasheet_overtone.rst"] = overtone_lines(runs)
    files["datasheet_model_startup.rst"] = model_startup_lines(runs)
    files["datasheet_duty_power.rst"] = duty_power_lines(runs)
    files["datasheet_noise.rst"] = noise_lines(runs)

    if area[0] is None:
        print("note: no core area in these runs")
        files["datasheet_area.rst"] = header(runs) + ["The core's area is not in these runs."]
    else:
        files["datasheet_area.rst"] = header(runs, [area[1]]) + [
            f"The drawn core takes {area[0]:,.0f} um2 (run [{runs.number(area[1])}] {relative(area[1])})."]

    for name, lines in files.items():
        write(name, lines)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"datasheet: {error}")
        sys.exit(1)
