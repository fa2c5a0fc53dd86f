"""Figures from ngspice waveforms and logs: edges, duty, frequency, envelope, power and crossings."""

import array
import math
import os
import re
import sys


class MeasureError(Exception):
    """The input cannot give the figure asked for."""


def supply_volts():
    """The corner's VDD, which signoff sets in SIGNOFF_VDD."""
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_VDD is not set to a number") from None


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run(main):
    """Runs a post script; a MeasureError prints its message and exits 1, so signoff voids the run."""
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"Error: {error}")
        sys.exit(1)


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_wrdata(path, rising=True):
    """Columns of a file from ngspice's wrdata with wr_singlescale and wr_vecnames set.

    The first column must rise, unless rising is false (a nested sweep restarts its scale)."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 2:
        raise MeasureError(f"{path} holds no data")
    names, rows = lines[0], lines[1:]
    if any(re.fullmatch(NUMBER, name) for name in names):
        raise MeasureError(f"{path} has no header of vector names (set wr_vecnames)")
    columns = {name: [] for name in names}
    for number, row in enumerate(rows, 2):
        if len(row) != len(names):
            raise MeasureError(f"{path} line {number} has {len(row)} fields, not {len(names)}")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise MeasureError(f"{path} line {number} is not numbers") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns[names[0]]
    if rising and any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time runs backwards")
    return columns


def column(columns, name):
    for key, values in columns.items():
        if key.lower() == name.lower():
            return values
    raise MeasureError(f"no vector {name} (only {', '.join(columns)})")


def read_log_figures(path):
    """Every `name = number` line of a log, as a dictionary of last values."""
    try:
        with open(path, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    return {name.lower(): float(value) for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})\s*$", text)}


def crossings(time, values, level, edge):
    """Times at which the signal crosses level, rising or falling, by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge is rise or fall, not {edge}")
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1] - level, values[index] - level
        if (edge == "rise" and before < 0 <= after) or (edge == "fall" and before >= 0 > after):
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def clock(time, values, vdd, least_cycles=5):
    """Duty (%) and frequency (Hz) of a full-swing clock over its whole cycles."""
    if not vdd > 0:
        raise MeasureError(f"supply {vdd} is not positive")
    low, high = min(values), max(values)
    if low > 0.1 * vdd or high < 0.9 * vdd:
        raise MeasureError(f"the clock swings {low:.3g} to {high:.3g} V, not rail to rail of {vdd:.3g} V")
    rises = crossings(time, values, vdd / 2, "rise")
    falls = crossings(time, values, vdd / 2, "fall")
    if len(rises) < least_cycles + 1:
        raise MeasureError(f"{len(rises)} rising edges, fewer than {least_cycles + 1}")
    shares = []
    for start, end in zip(rises, rises[1:]):
        fall = next((moment for moment in falls if start < moment < end), None)
        if fall is None:
            raise MeasureError(f"no falling edge between the rising edges at {start:.6g} and {end:.6g} s")
        shares.append((fall - start) / (end - start))
    cycles = len(rises) - 1
    return {"duty_pct": 100 * sum(shares) / cycles, "freq_hz": cycles / (rises[-1] - rises[0])}


def cycle_starts(time, values, least_cycles=5):
    """Rising crossings of a sine-like signal's mean, at least least_cycles + 1 of them."""
    if len(values) < 3:
        raise MeasureError("too few points for an envelope")
    middle = (max(values) + min(values)) / 2
    rises = crossings(time, values, middle, "rise")
    if len(rises) < least_cycles + 1:
        raise MeasureError(f"{len(rises)} cycles of the signal, fewer than {least_cycles + 1}")
    return rises


def envelope(time, values, least_cycles=5):
    """Peak-to-peak amplitude of each whole cycle of a sine-like signal, cut at rising crossings of its mean."""
    rises = cycle_starts(time, values, least_cycles)
    amplitudes, index = [], 0
    for start, end in zip(rises, rises[1:]):
        while time[index] < start:
            index += 1
        inside = []
        while index < len(time) and time[index] <= end:
            inside.append(values[index])
            index += 1
        if len(inside) < 4:
            raise MeasureError(f"a cycle at {start:.6g} s holds {len(inside)} points")
        amplitudes.append(max(inside) - min(inside))
    return rises, amplitudes


def cycle_amplitudes(time, values, least_cycles=5):
    """Start and peak-to-peak fundamental of each whole cycle, cut at rising crossings of the mean.

    A sine of the cycle's own period and an offset are fitted to the cycle's samples by
    least squares, each sample weighted by the time it stands for. A pure sine is then read exactly
    however the steps fall, where the highest and lowest sample or a trapezoidal Fourier sum move by
    (w h)^2/12 with the place of a coarse step near the crest."""
    rises = cycle_starts(time, values, least_cycles)
    amplitudes, index = [], 0
    for start, end in zip(rises, rises[1:]):
        while time[index] <= start:
            index += 1
        first = index
        while index < len(time) and time[index] < end:
            index += 1
        if index - first < 8:
            raise MeasureError(f"the cycle at {start:.6g} s holds {index - first} points")
        period = end - start
        moments = [start] + time[first:index] + [end]
        levels = [interpolate(time, values, start)] + values[first:index] + [interpolate(time, values, end)]
        weights = [(moments[min(number + 1, len(moments) - 1)] - moments[max(number - 1, 0)]) / 2
                   for number in range(len(moments))]
        normal = [[0.0] * 3 for _ in range(3)]
        right = [0.0] * 3
        for moment, level, weight in zip(moments, levels, weights):
            phase = 2 * math.pi * (moment - start) / period
            basis = (1.0, math.sin(phase), math.cos(phase))
            for row in range(3):
                right[row] += weight * basis[row] * level
                for place in range(3):
                    normal[row][place] += weight * basis[row] * basis[place]
        _, sine, cosine = solve(normal, right)
        amplitudes.append(2 * math.hypot(sine, cosine))
    return rises[:-1], amplitudes


def solve(matrix, right):
    """Gaussian elimination with partial pivoting; a singular matrix raises MeasureError."""
    size = len(right)
    rows = [list(matrix[row]) + [right[row]] for row in range(size)]
    scale = max(abs(value) for row in matrix for value in row)
    for pivot in range(size):
        best = max(range(pivot, size), key=lambda row: abs(rows[row][pivot]))
        if not abs(rows[best][pivot]) > 1e-12 * scale:
            raise MeasureError("a singular fit")
        rows[pivot], rows[best] = rows[best], rows[pivot]
        for row in range(pivot + 1, size):
            share = rows[row][pivot] / rows[pivot][pivot]
            for place in range(pivot, size + 1):
                rows[row][place] -= share * rows[pivot][place]
    answer = [0.0] * size
    for row in reversed(range(size)):
        answer[row] = (rows[row][size] - sum(rows[row][place] * answer[place] for place in range(row + 1, size))) / rows[row][row]
    return answer


def trend_span(times, values):
    """How far a least-squares quadratic through the points moves over their span."""
    low, high = times[0], times[-1]
    if not high > low:
        raise MeasureError("the points share one time")
    centre, half = (low + high) / 2, (high - low) / 2
    places = [(moment - centre) / half for moment in times]
    sums = [sum(place ** power for place in places) for power in range(5)]
    normal = [[sums[row + power] for power in range(3)] for row in range(3)]
    right = [sum(value * place ** row for value, place in zip(values, places)) for row in range(3)]
    constant, linear, square = solve(normal, right)
    places = [-1.0, 1.0]
    if square != 0 and -1 < -linear / (2 * square) < 1:
        places.append(-linear / (2 * square))
    fitted = [constant + linear * place + square * place * place for place in places]
    return max(fitted) - min(fitted)


def ripple(amplitudes):
    """Envelope ripple, peak to peak over mean, in %."""
    if not amplitudes:
        raise MeasureError("no cycles for a ripple")
    mean = sum(amplitudes) / len(amplitudes)
    if not mean > 0:
        raise MeasureError("the envelope is flat at zero")
    return 100 * (max(amplitudes) - min(amplitudes)) / mean


def average(time, values, start, end):
    """Time average of a sampled signal between start and end, by the trapezoidal rule."""
    if not end > start or start < time[0] or end > time[-1]:
        raise MeasureError(f"the window {start:.6g} to {end:.6g} s is not inside the data")
    total, previous_time, previous_value = 0.0, start, interpolate(time, values, start)
    for moment, value in zip(time, values):
        if start < moment < end:
            total += (moment - previous_time) * (value + previous_value) / 2
            previous_time, previous_value = moment, value
    total += (end - previous_time) * (interpolate(time, values, end) + previous_value) / 2
    return total / (end - start)


def interpolate(time, values, moment):
    low, high = 0, len(time) - 1
    if not time[low] <= moment <= time[high]:
        raise MeasureError(f"{moment:.6g} s is outside the data")
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= moment:
            low = middle
        else:
            high = middle
    if time[high] == time[low]:
        return values[low]
    share = (moment - time[low]) / (time[high] - time[low])
    return values[low] + share * (values[high] - values[low])


def crossing(points, target):
    """The abscissa at which a sampled curve [(x, y)] first crosses y = target, between two points."""
    if len(points) < 2:
        raise MeasureError(f"{len(points)} points cannot bracket a crossing")
    ordered = sorted(points)
    for (x_low, y_low), (x_high, y_high) in zip(ordered, ordered[1:]):
        if (y_low - target) * (y_high - target) <= 0 and y_low != y_high:
            return x_low + (target - y_low) * (x_high - x_low) / (y_high - y_low)
    raise MeasureError(f"no step brackets {target:g}: " + ", ".join(f"{x:.4g}:{y:.4g}" for x, y in ordered))


def growth(times, amplitudes):
    """Time constant of an exponential envelope, by a least-squares line through the logarithm."""
    pairs = [(moment, math.log(value)) for moment, value in zip(times, amplitudes) if value > 0]
    if len(pairs) < 3:
        raise MeasureError("fewer than three positive amplitudes for a growth rate")
    count = len(pairs)
    mean_time = sum(moment for moment, _ in pairs) / count
    mean_log = sum(logarithm for _, logarithm in pairs) / count
    spread = sum((moment - mean_time) ** 2 for moment, _ in pairs)
    if spread == 0:
        raise MeasureError("the amplitudes share one time")
    slope = sum((moment - mean_time) * (logarithm - mean_log) for moment, logarithm in pairs) / spread
    if slope <= 0:
        raise MeasureError("the envelope does not grow")
    return 1 / slope


def read_raw(path):
    """Vectors of an ngspice raw file, binary or ASCII, real data only."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    header = {}
    position, names = 0, []
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise MeasureError(f"{path} ends inside its header")
        line = data[position:end].decode("latin-1")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            try:
                count = int(header["no. variables"])
            except (KeyError, ValueError):
                raise MeasureError(f"{path} gives no count of variables") from None
            for _ in range(count):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 2:
                    raise MeasureError(f"{path} has a garbled variable line")
                names.append(fields[1])
            continue
        if key in ("binary", "values"):
            break
        header[key] = value.strip()
    if "complex" in header.get("flags", "").lower():
        raise MeasureError(f"{path} holds complex data")
    try:
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path} gives no count of points") from None
    if points < 2 or not names:
        raise MeasureError(f"{path} holds no data")
    if key == "binary":
        numbers = array.array("d")
        size = points * len(names) * numbers.itemsize
        if len(data) - position < size:
            raise MeasureError(f"{path} is cut short: {len(data) - position} of {size} bytes")
        numbers.frombytes(data[position:position + size])
        if sys.byteorder != "little":
            numbers.byteswap()
    else:
        fields = data[position:].decode("latin-1").split()
        try:
            numbers = [float(field) for index, field in enumerate(fields) if index % (len(names) + 1)]
        except ValueError:
            raise MeasureError(f"{path} has values that are not numbers") from None
        if len(numbers) < points * len(names):
            raise MeasureError(f"{path} is cut short")
    columns = {name: list(numbers[index::len(names)][:points]) for index, name in enumerate(names)}
    time = columns[names[0]]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time runs backwards")
    return columns


def fundamental(time, values, frequency, start, end):
    """Peak-to-peak of the fundamental in each whole period from start to end, a linear trend taken out."""
    period = 1 / frequency
    count = math.floor((end - start) / period + 1e-9)
    if count < 1:
        raise MeasureError(f"no whole period between {start:.6g} and {end:.6g} s")
    omega = 2 * math.pi * frequency
    found, index = [], 0
    for number in range(count):
        low, high = start + number * period, start + (number + 1) * period
        while index < len(time) and time[index] < low:
            index += 1
        first = index
        while index < len(time) and time[index] <= high:
            index += 1
        if index - first < 8:
            raise MeasureError(f"the period at {low:.6g} s holds {index - first} points")
        begin, finish = interpolate(time, values, low), interpolate(time, values, high)
        sine = cosine = 0.0
        previous_time, previous_value = low, 0.0
        for moment, value in zip(time[first:index] + [high], values[first:index] + [finish]):
            value -= begin + (finish - begin) * (moment - low) / period
            step = moment - previous_time
            middle = (moment + previous_time) / 2
            level = (value + previous_value) / 2
            sine += level * math.sin(omega * middle) * step
            cosine += level * math.cos(omega * middle) * step
            previous_time, previous_value = moment, value
        found.append((low + period / 2, 4 * math.hypot(sine, cosine) / period))
    return found


def settle(time, values, start, end, band):
    """Time after start at which the signal last left a band around its value at end."""
    final = interpolate(time, values, end)
    last = start
    for moment, value in zip(time, values):
        if start <= moment <= end and abs(value - final) > band:
            last = moment
    if last > start + 0.9 * (end - start):
        raise MeasureError(f"still moving at {last:.6g} s, so not settled by {end:.6g} s")
    return last - start
