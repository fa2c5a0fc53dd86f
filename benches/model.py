"""Real-number model of the oscillator: block runs of the core and squarer, the model in Icarus, and its check on transistors."""

import bisect
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from amplitude import bracket, read_steps  # noqa: E402
from startup import kit_cell, simulate  # noqa: E402
from waveform import (MeasureError, average, column, crossings, growth, interpolate, print_figures,  # noqa: E402
                      read_log_figures, read_raw, read_wrdata, run, settle, supply_volts)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

CRYSTALS = {
    "10m": {"fs": 10e6, "c1": 5e-15, "r1": 150.0, "c0": 2e-12, "range": 0},
    "25m": {"fs": 25e6, "c1": 5e-15, "r1": 60.0, "c0": 3e-12, "range": 1},
}
START_VPP = 1e-6

# Crystal losses for the records, as multiples of each range's nominal R1
RECORD_MULTIPLES = (1, 3, 4)

# Share of a run that never reaches CLOCK_READY over which its compressed amplitude is read
COMPRESSED_SHARE = 0.1

# Load units of the amplifier, by count in the netlist
UNITS = {"units_base": 11, "units_range": 17, "units_boost": 8}

# DC grid of the amplifier (V). Under the HSPICE compatibility that signoff sets, a DC point of the
# core costs about 13 ms, so the grid is kept to a few hundred points.
GATE_SWEEP = (0.15, 1.35, 0.025)
DRAIN_SWEEP = (0.1, 1.7, 0.2)
REFERENCE_SWEEP = (1e-6, 11e-6, 1e-6)
HOLD_V = 0.6

# Regulator ramp (gate Vpp and Vpp/s): up until the units are cut to TURN_SHARE, then down, slowly
# against the filter. T/10 is enough here, because the regulated amplitude follows the log of the
# detector current.
FIRST_VPP = 0.2
RISE_RATE = {"10m": 0.06e6, "25m": 0.12e6}
FALL_RATE = {"10m": 0.12e6, "25m": 0.24e6}

# Flag fall (gate Vpp and Vpp/s): held above the rise, then down slowly, once at FLAG_RATE and once
# at half of it. The flag lags the gate by more than the cut does, so the cut's lag can't be taken
# off its fall: on the extracted core at tt the flag's own lag at its fall is about 3.4 us against
# the cut's 1.9 us. Two rates give the lag and the settled fall both.
FLAG_START = 1.25
FLAG_HOLD_S = 4e-6
FLAG_RATE = 0.02e6
FLAG_TAIL_S = 10e-6
FLAG_LAG_LIMIT_S = 20e-6
TURN_SHARE = 0.3
QUIET_S = 0.2e-6
TAIL_S = 6e-6
REGULATOR_LIMIT_S = 40e-6
REGULATOR_STEPS_PER_PERIOD = 10
SHARE_POINTS = 41

# Power-up and squarer
ENABLE_S = 1e-6
POWERUP_STOP_S = 16e-6
BAND_V = 0.005
RELEASE_AFTER_BOOST_S = 1e-6
SQUARER_QUIET_S = 5e-6
SQUARER_RAMP_S = 6e-6
SQUARER_TOP_VPP = 0.1

# Transistor driven run: a first level held SETTLE_S, two more held LEVEL_S, each read over READ_S
DRIVE_SHARES = (0.93, 1.0, 1.07)
SETTLE_S = 13e-6
LEVEL_S = 8e-6
READ_S = 2e-6
DRIVEN_STEPS_PER_PERIOD = 16

# Model runs
LIMIT_S = {"10m": 6e-3, "25m": 4e-3}
REGULATE_S = {"10m": 150e-6, "25m": 100e-6}
HOLD_S = {"10m": 250e-6, "25m": 130e-6}
STEP_SCALE = 1.1
GROWTH_FROM = 3.0
GROWTH_TO = 150.0
SETTLED_SHARE = 0.2
FINAL_SHARE = 0.125

COMMON = """.include {header}
.include {netlist}
{buffer}
cwire_xi XI 0 50f
cwire_xo XO 0 50f
vsupply VDD 0 {{vdd}}
ireference VDD IBIAS 10u
rreference VDD IBIAS 10meg
vrange RANGE_IN 0 {range_volts}
xbuffer_range RANGE_IN 0 0 VDD VDD RANGE sky130_fd_sc_hd__buf_1
xcore XI XO IBIAS EN RANGE BOOST BOOST BOOST BOOST BOOST BOOST BOOST BOOST BIAS_OK AMP_OK VDD 0
+ haaxo_core
xsquarer XI EN CLK VDD 0 haaxo_squarer
cclock CLK 0 100f
xbuffer_boost BOOST_IN 0 0 VDD VDD BOOST sky130_fd_sc_hd__buf_1
"""

DC_DECK = """Haaxo model block run: amplifier and bias at DC, pin admittances at the enabled bias
{common}
xbuffer_en VDD 0 0 VDD VDD EN sky130_fd_sc_hd__buf_1
vboost BOOST_IN 0 {vdd}
vxi XI_HOLD 0 {hold}
vxo XO_HOLD 0 {hold}
rxi XI XI_HOLD 1m
rxo XO XO_HOLD 1m
itest_xi 0 XI dc 0 ac 1
itest_xo 0 XO dc 0 ac 0
.control
set num_threads=1
set filetype=binary
* The nested sweep's scale restarts, so this one goes out as text
set wr_singlescale
set wr_vecnames
dc vxi {gate_first} {gate_last} {gate_step} vxo {drain_first} {drain_last} {drain_step}
wrdata amplifier.txt i(vxi) i(vxo)
dc vxo {drain_first} {drain_last} {drain_step}
write units_on.raw i(vxo)
dc ireference {reference_first} {reference_last} {reference_step}
write reference_on.raw i(vxo) v(xcore.pbias)
alter vboost dc=0
dc vxo {drain_first} {drain_last} {drain_step}
write units_off.raw i(vxo)
dc ireference {reference_first} {reference_last} {reference_step}
write reference_off.raw i(vxo) v(xcore.pbias)

* Pins released for the enabled bias, boost on as at the start
alter vboost dc={vdd}
alter rxi 1e15
alter rxo 1e15
op
let operating_xi = v(xi)
let operating_xo = v(xo)
print operating_xi operating_xo
ac lin 1 {fs} {fs}
let z11_re = real(v(xi))
let z11_im = imag(v(xi))
let z21_re = real(v(xo))
let z21_im = imag(v(xo))
print z11_re z11_im z21_re z21_im
alter @itest_xi[acmag] = 0
alter @itest_xo[acmag] = 1
ac lin 1 {fs} {fs}
let z12_re = real(v(xi))
let z12_im = imag(v(xi))
let z22_re = real(v(xo))
let z22_im = imag(v(xo))
print z12_re z12_im z22_re z22_im
.endc
.end
"""

REGULATOR_DECK = """Haaxo model block run: regulator under a rising and falling gate amplitude, drain held
{common}
xbuffer_en VDD 0 0 VDD VDD EN sky130_fd_sc_hd__buf_1
vboost BOOST_IN 0 0
vxo XO 0 {operating}

* Gate amplitude, peak: a ramp up from {first} until the cut takes the units down to {turn_share} of
* their current, then a faster ramp down to zero. The turn is made at run time through vturn and vtop.
vdirection direction 0 0
vturn turn 0 0
vtop top 0 0
benvelope envelope 0 v=v(direction) < 0.5 ? {first}+{rise_rate}*max(0, time-{quiet}) : max(0, v(top)-{fall_rate}*(time-v(turn)))
bgate XI 0 v={operating}+v(envelope)*sin(2*pi*{fs}*time)
.options method=trap
.control
set num_threads=1
save v(xcore.pbias) v(amp_ok) v(envelope)
stop when v(xcore.pbias) > {turn_pbias}
tran {step} {limit} 0 {step}
let last = length(time) - 1
let turn_s = time[last]
let top_v = v(envelope)[last]
print turn_s top_v
alter vturn dc = $&turn_s
alter vtop dc = $&top_v
alter vdirection dc = 1
delete all
let end_s = turn_s + top_v / {fall_rate} + {tail}
stop when time > $&end_s
stop when v(amp_ok) < {half}
resume
set filetype=binary
write regulator.raw v(xcore.pbias) v(amp_ok) v(envelope)
.endc
.end
"""

FLAG_DECK = """Haaxo model block run: the flag's fall under a slow ramp down of the gate amplitude, drain held
{common}
xbuffer_en VDD 0 0 VDD VDD EN sky130_fd_sc_hd__buf_1
vboost BOOST_IN 0 0
vxo XO 0 {operating}
benvelope envelope 0 v=max(0, {start}-{rate}*max(0, time-{hold}))
bgate XI 0 v={operating}+v(envelope)*sin(2*pi*{fs}*time)
.options method=trap
.control
set num_threads=1
save v(amp_ok) v(envelope)
stop when time > {hold}
tran {step} {limit} 0 {step}
delete all
stop when v(amp_ok) < {half}
resume
set filetype=binary
write {raw} v(amp_ok) v(envelope)
.endc
.end
"""

POWERUP_DECK = """Haaxo model block run: enable to bias, pins free, crystal shunt only
{common}
ven_in EN_IN 0 pwl(0 0 {enable} 0 {enable_end} {{vdd}})
xbuffer_en EN_IN 0 0 VDD VDD EN sky130_fd_sc_hd__buf_1

* Boost follows bias_ok, as the logic turns every unit on once out of reset
vboost BOOST_IN BIAS_OK 0
cshunt XI XO {c0}
.options method=trap
.control
set num_threads=1
set filetype=binary
save v(xi) v(xcore.pbias) v(bias_ok)
tran 5n {stop} 0 20n
write powerup.raw v(xi) v(xcore.pbias) v(bias_ok)
.endc
.end
"""

SQUARER_DECK = """Haaxo model block run: squarer under a rising gate amplitude
.include {header}
.include {netlist}
{buffer}
vsupply VDD 0 {{vdd}}
xbuffer_en VDD 0 0 VDD VDD EN sky130_fd_sc_hd__buf_1
xsquarer XI EN CLK VDD 0 haaxo_squarer
cclock CLK 0 100f
venvelope envelope 0 pwl(0 0 {quiet} 0 {end} {top})
bgate XI 0 v={operating}+v(envelope)*sin(2*pi*{fs}*time)
.options method=trap
.control
set num_threads=1
set filetype=binary
save v(clk) v(envelope)
tran {step} {end} 0 {step}
write squarer.raw v(clk) v(envelope)
.endc
.end
"""

DRIVEN_DECK = """Haaxo driven bench for the model check: a sinusoidal current between the pins, boost off
{common}
xbuffer_en VDD 0 0 VDD VDD EN sky130_fd_sc_hd__buf_1
vboost BOOST_IN 0 0
c0 XI XO {c0}
vcarrier carrier 0 sin(0 1 {fs})
venvelope envelope 0 pwl({levels})
bdrive XO XI i=v(envelope)*v(carrier)
.options method=trap
.control
set num_threads=1
set filetype=binary
save v(xi) v(xo) v(carrier) v(envelope)
tran {step} {end} 0 {step}
write driven.raw v(xi) v(xo) v(carrier) v(envelope)
.endc
.end
"""


def sweep(first, last, step):
    count = round((last - first) / step) + 1
    return [first + index * step for index in range(count)]


def vector(columns, name, count):
    values = column(columns, name)
    if len(values) != count:
        raise MeasureError(f"{name} holds {len(values)} points, not {count}")
    return values


# Extraction from block runs

def unit_currents(on, off, boost_units):
    """Current of one load unit from the XO pin current with boost on and off: on - off = boost_units units."""
    if len(on) != len(off) or not on:
        raise MeasureError("the boost-on and boost-off sweeps differ in length or are empty")
    return [(high - low) / boost_units for high, low in zip(on, off)]


def drain_currents(xi_current, xo_current, units_current, units, gate_count, drain_count):
    """NMOS drain current on the grid, from the held pins' currents.

    With both pins held, the XO source takes the units' current and the bias resistor's, less the NMOS:
    i(vxo) = units u(vxo) + Ir - In, and i(vxi) = -Ir.
    """
    if len(xi_current) != gate_count * drain_count or len(xo_current) != gate_count * drain_count:
        raise MeasureError(f"the amplifier sweep holds {len(xo_current)} points, not {gate_count * drain_count}")
    table = []
    for drain in range(drain_count):
        row = []
        for gate in range(gate_count):
            index = drain * gate_count + gate
            row.append(units * units_current[drain] - xi_current[index] - xo_current[index])
        table.append(row)
    return table


def bias_resistance(gates, drains, xi_current):
    """Self-bias resistance from the XI pin current, -i(vxi) = (vxi - vxo) / R, least squares through zero."""
    numerator = denominator = 0.0
    index = 0
    for drain in drains:
        for gate in gates:
            numerator += (gate - drain) ** 2
            denominator += (gate - drain) * -xi_current[index]
            index += 1
    if not denominator > 0:
        raise MeasureError("the XI pin current does not follow the pin voltage difference")
    return numerator / denominator


def pin_capacitances(impedance, frequency):
    """Capacitance of XI and XO to ground and across, from the 2x2 impedance matrix [[z11, z12], [z21, z22]]."""
    (z11, z12), (z21, z22) = impedance
    determinant = z11 * z22 - z12 * z21
    if determinant == 0:
        raise MeasureError("the pin impedance matrix is singular")
    y11, y12, y22 = z22 / determinant, -z12 / determinant, z11 / determinant
    omega = 2 * math.pi * frequency
    bridge = -y12.imag / omega
    values = {"pin_capacitance_xi": y11.imag / omega - bridge, "pin_capacitance_xo": y22.imag / omega - bridge,
              "bridge_capacitance": bridge}
    for name, value in values.items():
        if not value > 0:
            raise MeasureError(f"{name} reads {value:.4g} F, not positive")
    return values


def share_map(pbias, unit, nominal_unit):
    """(PBIAS volts, unit current over nominal) pairs, ordered by PBIAS, from the reference sweep."""
    if not nominal_unit > 0:
        raise MeasureError(f"the nominal unit current is {nominal_unit:.4g} A")
    pairs = sorted(zip(pbias, (value / nominal_unit for value in unit)))
    if any(later[1] >= earlier[1] for earlier, later in zip(pairs, pairs[1:])):
        raise MeasureError("the unit current does not fall as PBIAS rises")
    return pairs


def pbias_at(pairs, share):
    """PBIAS voltage at which the unit current is share of nominal."""
    for (low_v, low_s), (high_v, high_s) in zip(pairs, pairs[1:]):
        if high_s <= share <= low_s:
            return low_v + (share - low_s) * (high_v - low_v) / (high_s - low_s)
    raise MeasureError(f"the reference sweep does not reach a unit share of {share:g}")


def share_at(pairs, volts):
    """Unit share at a PBIAS voltage, linear between sweep points, clamped to [0, the sweep's largest]."""
    voltages = [one for one, _ in pairs]
    if volts <= voltages[0]:
        return pairs[0][1]
    if volts >= voltages[-1]:
        return max(0.0, pairs[-1][1])
    index = bisect.bisect_right(voltages, volts)
    (low_v, low_s), (high_v, high_s) = pairs[index - 1], pairs[index]
    return max(0.0, low_s + (volts - low_v) * (high_s - low_s) / (high_v - low_v))


def cycle_means(time, values, frequency, start, end):
    """(middle, mean) of values over each whole period from start to end."""
    period = 1 / frequency
    count = math.floor((end - start) / period + 1e-9)
    return [(start + (number + 0.5) * period, average(time, values, start + number * period, start + (number + 1) * period))
            for number in range(count)]


def delayed_share(means, time, vpp, lag):
    """(gate vpp lag earlier, share) for each cycle's share reading."""
    return [(interpolate(time, vpp, max(time[0], moment - lag)), value) for moment, value in means]


def mismatch(rising, falling):
    """Mean squared difference between two share curves where both are defined and the share moves."""
    falling = sorted(falling)
    points, values = [one for one, _ in falling], [one for _, one in falling]
    error, used = 0.0, 0
    for amplitude, value in rising:
        if points[0] <= amplitude <= points[-1]:
            other = interpolate(points, values, amplitude)
            if min(value, other) < 0.98:
                error += (other - value) ** 2
                used += 1
    return error / used if used >= 5 else None


def filter_lag(rising, falling, time, vpp, longest):
    """Time by which the share lags the gate amplitude: the lag that lays the rising and falling curves on one."""
    best = None
    for number in range(201):
        lag = longest * number / 200
        error = mismatch(delayed_share(rising, time, vpp, lag), delayed_share(falling, time, vpp, lag))
        if error is not None and (best is None or error < best[0]):
            best = (error, lag)
    if best is None:
        raise MeasureError("the rising and falling shares do not overlap where the cut acts")
    return best[1]


def flag_fall(columns, hold, vdd):
    """Gate Vpp at the moment AMP_OK falls on the ramp down, the flag having risen during the hold."""
    time = next(iter(columns.values()))
    flag = column(columns, "v(amp_ok)")
    vpp = [2 * value for value in column(columns, "v(envelope)")]
    rises = crossings(time, flag, vdd / 2, "rise")
    falls = crossings(time, flag, vdd / 2, "fall")
    if len(rises) != 1 or rises[0] > hold:
        raise MeasureError(f"the flag rose {len(rises)} times, not once during the {hold * 1e6:.3g} us hold")
    if len(falls) != 1 or falls[0] < hold:
        raise MeasureError(f"the flag fell {len(falls)} times, not once on the ramp down")
    return interpolate(time, vpp, falls[0])


def settled_fall(fast, slow, rate):
    """The flag's settled fall (Vpp) and its own lag (s), from where it fell on ramps down at rate and
    at half of it. A lag L on a ramp at r reads A - r L, so A = 2 A(r/2) - A(r) and L = 2 (A(r/2) - A(r)) / r."""
    lag = 2 * (slow - fast) / rate
    if not 0 < lag < FLAG_LAG_LIMIT_S:
        raise MeasureError(f"the flag fell at {fast:.4g} Vpp on the fast ramp and {slow:.4g} Vpp on the slow one, "
                           f"a lag of {lag * 1e6:.3g} us")
    return 2 * slow - fast, lag


def regulator_figures(columns, share_pairs, frequency, quiet, vdd):
    """Share against amplitude, the filter's lag and the flag's amplitudes from the ramp run."""
    time = next(iter(columns.values()))
    pbias = column(columns, "v(xcore.pbias)")
    flag = column(columns, "v(amp_ok)")
    vpp = [2 * value for value in column(columns, "v(envelope)")]
    turn = time[max(range(len(vpp)), key=lambda index: vpp[index])]
    means = [(moment, share_at(share_pairs, value)) for moment, value in cycle_means(time, pbias, frequency, quiet, time[-1])]
    rising = [one for one in means if one[0] < turn]
    falling = [one for one in means if one[0] > turn]
    if len(rising) < 10 or len(falling) < 10:
        raise MeasureError("too few cycles on the regulator ramp")
    if min(value for _, value in means) > 0.9:
        raise MeasureError("the regulator never cuts on the ramp")
    lag = filter_lag(rising, falling, time, vpp, 0.5 * (time[-1] - turn))

    # Share against amplitude, the two readings averaged
    up = sorted(delayed_share(rising, time, vpp, lag))
    down = sorted(delayed_share(falling, time, vpp, lag))
    top = max(vpp)
    grid = [top * index / (SHARE_POINTS - 1) for index in range(SHARE_POINTS)]
    table = []
    for amplitude in grid:
        readings = [interpolate([one for one, _ in side], [one for _, one in side], amplitude)
                    for side in (up, down) if side[0][0] <= amplitude <= side[-1][0]]
        if not readings and amplitude < min(up[0][0], down[0][0]):
            readings = [min(up + down)[1]]
        if not readings:
            break
        value = min(1.0, sum(readings) / len(readings))
        if table and value > table[-1][1]:
            value = table[-1][1]
        table.append((amplitude, value))
    if len(table) < 4:
        raise MeasureError("the share table has under four points")

    rises = [moment for moment in crossings(time, flag, vdd / 2, "rise") if moment < turn]
    falls = [moment for moment in crossings(time, flag, vdd / 2, "fall") if moment > turn]
    if len(rises) != 1 or len(falls) != 1:
        raise MeasureError(f"the flag rose {len(rises)} and fell {len(falls)} times on the ramp, not once each")
    flag_rise = interpolate(time, vpp, rises[0] - lag)
    flag_fall = interpolate(time, vpp, max(time[0], falls[0] - lag))
    if not flag_fall < flag_rise:
        raise MeasureError(f"the flag falls at {flag_fall:.4g} Vpp and rises at {flag_rise:.4g} Vpp")
    return {"table": table, "regulator_delay": lag, "flag_rise_vpp": flag_rise, "flag_fall_vpp": flag_fall,
            "turn_share": min(value for _, value in means)}


def powerup_figures(columns, share_pairs, enable_at, vdd):
    """bias_ok's delay, the unit current's rise time and the pins' settling, from enable."""
    time = next(iter(columns.values()))
    ready = crossings(time, column(columns, "v(bias_ok)"), vdd / 2, "rise")
    if not ready:
        raise MeasureError("bias_ok does not rise")
    shares = [share_at(share_pairs, value) for value in column(columns, "v(xcore.pbias)")]
    final = shares[-1]
    if not final > 0.5:
        raise MeasureError(f"the unit current ends at {final:.3g} of nominal")
    risen = crossings(time, shares, final * (1 - math.exp(-1)), "rise")
    if not risen:
        raise MeasureError("the unit current does not rise")
    settled = settle(time, column(columns, "v(xi)"), enable_at, time[-1], BAND_V)

    # The arm must not see the step that the boost units make at bias_ok: it would ring the crystal
    # far above the start amplitude
    release = max(settled, ready[0] - enable_at + RELEASE_AFTER_BOOST_S)
    return {"bias_ok_delay": ready[0] - enable_at, "bias_rise_time": max(risen[0] - enable_at, 1e-9),
            "arm_release_time": release}


def squarer_figure(columns, frequency, quiet, end, top, vdd):
    """Gate peak-to-peak from which every cycle of CLK swings rail to rail."""
    time = next(iter(columns.values()))
    clock = column(columns, "v(clk)")
    period = 1 / frequency
    count = math.floor((end - quiet) / period)
    full = None
    for number in range(count):
        low_t, high_t = quiet + number * period, quiet + (number + 1) * period
        inside = [value for moment, value in zip(time, clock) if low_t <= moment <= high_t]
        swings = len(inside) > 4 and min(inside) < 0.1 * vdd and max(inside) > 0.9 * vdd
        if swings and full is None:
            full = low_t
        elif not swings:
            full = None
    if full is None:
        raise MeasureError(f"CLK does not swing rail to rail by {top:g} Vpp at the gate")
    # The amplitude at the end of the first full cycle, so a bound from above
    return top * (full + period - quiet) / (end - quiet)


# Model runs

def write_parameters(path, figures, title):
    with open(path, "w") as handle:
        handle.write(f"# {title}\n")
        for name, value in figures.items():
            handle.write(f"{name} {value:.9g}\n")
    if len(read_parameters(path)) != len(figures):
        raise MeasureError(f"{path} does not read back with its {len(figures)} figures")


def read_parameters(path):
    """The name value lines of a parameter file, as the model reads them."""
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    figures = {}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2:
            raise MeasureError(f"{path} line {number} is not 'name value'")
        try:
            figures[fields[0]] = float(fields[1])
        except ValueError:
            raise MeasureError(f"{path} line {number} is not a number") from None
    return figures


class NotReady(MeasureError):
    """A model run that ended without CLOCK_READY, as distinct from one that failed."""


def read_output(text):
    """The model bench's `name = value` lines; clock_ready_s is none when CLOCK_READY never rose."""
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", text):
        if value == "none":
            found[name] = None
            continue
        try:
            found[name] = float(value)
        except ValueError:
            raise MeasureError(f"the model printed {name} = {value}") from None
    if "clock_ready_s" not in found:
        raise MeasureError("the model printed no clock_ready_s")
    if found["clock_ready_s"] is None:
        raise NotReady(f"CLOCK_READY did not rise within {found.get('limit_s', float('nan')) * 1e3:.4g} ms")
    return found


def read_envelope(path):
    """Rows of the model's envelope file: time, gate vpp, arm peak, units, amp_ok, clock_ready."""
    try:
        with open(path) as handle:
            lines = handle.read().strip().split("\n")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3 or lines[0].split()[:2] != ["time_s", "gate_vpp_v"]:
        raise MeasureError(f"{path} has no envelope header or no rows")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != 6:
            raise MeasureError(f"{path} line {number} has {len(fields)} fields, not 6")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path} line {number} is not numbers") from None
    if any(later[0] <= earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise MeasureError(f"{path}: time does not rise")
    return rows


def early_growth(rows, release):
    """Envelope time constant of the arm current from GROWTH_FROM to GROWTH_TO times its first value."""
    after = [(row[0], row[2]) for row in rows if row[0] > release]
    if len(after) < 10 or not after[1][1] > 0:
        raise MeasureError("no arm current after the release")
    first = after[1][1]
    chosen = [(moment, value) for moment, value in after if GROWTH_FROM * first <= value <= GROWTH_TO * first]
    if len(chosen) < 10:
        raise MeasureError(f"{len(chosen)} cycles between {GROWTH_FROM:g} and {GROWTH_TO:g} times the start")
    return growth([one for one, _ in chosen], [one for _, one in chosen])


def settled_level(rows, start, end, index):
    """Mean of column index over the last SETTLED_SHARE of [start, end], and its drift between halves (share)."""
    window = [row[index] for row in rows if end - SETTLED_SHARE * (end - start) <= row[0] < end]
    if len(window) < 20:
        raise MeasureError(f"{len(window)} cycles to read a settled level")
    half = len(window) // 2
    level = sum(window) / len(window)
    drift = (sum(window[half:]) / (len(window) - half) - sum(window[:half]) / half) / level
    return level, drift


def overshoot(times, amplitudes, step_at, level_from):
    """Overshoot past the final level, in % of the excursion from the level held from level_from to the step."""
    before = [value for moment, value in zip(times, amplitudes) if level_from <= moment < step_at]
    after = [value for moment, value in zip(times, amplitudes) if moment >= step_at]
    if len(before) < 20 or len(after) < 8 / FINAL_SHARE:
        raise MeasureError("too few cycles around the step")
    level = sum(before) / len(before)
    tail = after[-round(len(after) * FINAL_SHARE):]
    final = sum(tail) / len(tail)
    excursion = final - level
    if abs(excursion) < 1e-3 * abs(level):
        raise MeasureError(f"the step moved the envelope by {100 * excursion / level:.3g}%, too little to read")
    beyond = max((value - final) / excursion for value in after)
    return 100 * max(0.0, beyond), level, final


def compile_model(folder):
    image = os.path.join(folder, "model.vvp")
    sources = [os.path.join(ROOT, "model", "haaxo_model_bench.sv"), os.path.join(ROOT, "model", "haaxo_model.sv"),
               os.path.join(ROOT, "rtl", "haaxo_control.sv")]
    done = subprocess.run(["iverilog", "-g2012", "-o", image] + sources, capture_output=True, text=True)
    if done.returncode:
        raise MeasureError(f"iverilog failed: {done.stderr.strip()[:400]}")
    return image


def run_model(image, parameters, crystal, envelope, limit, regulate=0.0, hold=0.0):
    arguments = ["vvp", "-n", image, f"+parameters={parameters}", f"+envelope={envelope}", f"+limit={limit:g}",
                 f"+frequency={crystal['fs']:g}", f"+motional_capacitance={crystal['c1']:g}",
                 f"+motional_resistance={crystal['r1']:g}", f"+shunt_capacitance={crystal['c0']:g}",
                 f"+start_gate_vpp={START_VPP:g}", f"+range={crystal['range']}", f"+regulate={regulate:g}",
                 f"+hold={hold:g}", f"+step_scale={STEP_SCALE:g}"]
    done = subprocess.run(arguments, capture_output=True, text=True)
    if done.returncode or "FATAL" in done.stdout or "FATAL" in done.stderr:
        raise MeasureError(f"the model run failed: {(done.stdout + done.stderr).strip()[-400:]}")
    return read_output(done.stdout)


# Block runs

def environment():
    try:
        folder, header, netlist = (os.environ[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError:
        raise MeasureError("run by signoff: SIGNOFF_DIR, _HEADER and _NETLIST must be set") from None
    return folder, header, netlist, supply_volts()


def characterise(folder, header, netlist, vdd, crystal, name):
    """Every block figure of the model at this corner, from runs of haaxo_core and haaxo_squarer."""
    buffer = kit_cell("sky130_fd_sc_hd__buf_1")
    fs = crystal["fs"]
    common = COMMON.format(header=header, netlist=netlist, buffer=buffer, range_volts=vdd * crystal["range"])
    gates, drains, references = sweep(*GATE_SWEEP), sweep(*DRAIN_SWEEP), sweep(*REFERENCE_SWEEP)

    # Amplifier, units and pins
    log = simulate(folder, "model_dc", DC_DECK.format(
        common=common, vdd=vdd, hold=HOLD_V, fs=fs, gate_first=gates[0], gate_last=gates[-1], gate_step=GATE_SWEEP[2],
        drain_first=drains[0], drain_last=drains[-1], drain_step=DRAIN_SWEEP[2], reference_first=references[0],
        reference_last=references[-1], reference_step=REFERENCE_SWEEP[2]))
    logged = read_log_figures(log)
    wanted = ["operating_xi"] + [f"z{pair}_{part}" for pair in ("11", "21", "12", "22") for part in ("re", "im")]
    missing = [one for one in wanted if one not in logged]
    if missing:
        raise MeasureError(f"no {', '.join(missing)} in {log}")
    count = len(gates) * len(drains)
    amplifier = read_wrdata(os.path.join(folder, "amplifier.txt"), rising=False)
    xi_current, xo_current = vector(amplifier, "i(vxi)", count), vector(amplifier, "i(vxo)", count)
    on = vector(read_raw(os.path.join(folder, "units_on.raw")), "i(vxo)", len(drains))
    off = vector(read_raw(os.path.join(folder, "units_off.raw")), "i(vxo)", len(drains))
    units_current = unit_currents(on, off, UNITS["units_boost"])
    units_on = UNITS["units_base"] + crystal["range"] * UNITS["units_range"] + UNITS["units_boost"]
    table = drain_currents(xi_current, xo_current, units_current, units_on, len(gates), len(drains))
    impedance = [[complex(logged[f"z{row}{col}_re"], logged[f"z{row}{col}_im"]) for col in "12"] for row in "12"]

    reference_on = read_raw(os.path.join(folder, "reference_on.raw"))
    reference_off = read_raw(os.path.join(folder, "reference_off.raw"))
    unit_sweep = unit_currents(vector(reference_on, "i(vxo)", len(references)),
                               vector(reference_off, "i(vxo)", len(references)), UNITS["units_boost"])
    nominal = interpolate(references, unit_sweep, 10e-6)
    pairs = share_map(vector(reference_off, "v(xcore.pbias)", len(references)), unit_sweep, nominal)
    operating = logged["operating_xi"]

    # Regulator
    turn_pbias = pbias_at(pairs, TURN_SHARE)
    simulate(folder, "model_regulator", REGULATOR_DECK.format(
        common=common, operating=operating, fs=fs, first=FIRST_VPP / 2, quiet=QUIET_S, rise_rate=RISE_RATE[name] / 2,
        fall_rate=FALL_RATE[name] / 2, turn_pbias=turn_pbias, turn_share=TURN_SHARE, tail=TAIL_S,
        limit=REGULATOR_LIMIT_S, half=vdd / 2, step=1 / (REGULATOR_STEPS_PER_PERIOD * fs)))
    regulator = regulator_figures(read_raw(os.path.join(folder, "regulator.raw")), pairs, fs, QUIET_S, vdd)
    start = FLAG_START * regulator["flag_rise_vpp"]
    readings = []
    for tag, rate in (("fast", FLAG_RATE), ("slow", FLAG_RATE / 2)):
        simulate(folder, f"model_flag_{tag}", FLAG_DECK.format(
            common=common, operating=operating, fs=fs, start=start / 2, rate=rate / 2, hold=FLAG_HOLD_S,
            limit=FLAG_HOLD_S + start / rate + FLAG_TAIL_S, half=vdd / 2, raw=f"flag_{tag}.raw",
            step=1 / (REGULATOR_STEPS_PER_PERIOD * fs)))
        readings.append(flag_fall(read_raw(os.path.join(folder, f"flag_{tag}.raw")), FLAG_HOLD_S, vdd))
    regulator["flag_fall_vpp"], regulator["flag_fall_delay"] = settled_fall(*readings, FLAG_RATE)

    # Power-up
    simulate(folder, "model_powerup", POWERUP_DECK.format(common=common, enable=ENABLE_S, enable_end=ENABLE_S + 2e-9,
                                                          c0=crystal["c0"], stop=POWERUP_STOP_S))
    powerup = powerup_figures(read_raw(os.path.join(folder, "powerup.raw")), pairs, ENABLE_S, vdd)

    # Squarer
    squarer_end = SQUARER_QUIET_S + SQUARER_RAMP_S
    simulate(folder, "model_squarer", SQUARER_DECK.format(
        header=header, netlist=netlist, buffer=buffer, quiet=SQUARER_QUIET_S, end=squarer_end,
        top=SQUARER_TOP_VPP / 2, operating=operating, fs=fs, step=1 / (40 * fs)))
    squarer = squarer_figure(read_raw(os.path.join(folder, "squarer.raw")), fs, SQUARER_QUIET_S, squarer_end,
                             SQUARER_TOP_VPP, vdd)

    figures = dict(UNITS)
    figures.update(pin_capacitances(impedance, fs))
    figures["bias_resistance"] = bias_resistance(gates, drains, xi_current)
    figures.update({"gate_first": gates[0], "gate_step": GATE_SWEEP[2], "gate_count": len(gates),
                    "drain_first": drains[0], "drain_step": DRAIN_SWEEP[2], "drain_count": len(drains)})
    for drain in range(len(drains)):
        for gate in range(len(gates)):
            figures[f"drain_current_{gate}_{drain}"] = table[drain][gate]
    for drain in range(len(drains)):
        figures[f"unit_current_{drain}"] = units_current[drain]
    figures["share_count"] = len(regulator["table"])
    figures["share_step"] = regulator["table"][1][0] - regulator["table"][0][0]
    for index, (_, value) in enumerate(regulator["table"]):
        figures[f"share_{index}"] = value
    for key in ("regulator_delay", "flag_rise_vpp", "flag_fall_vpp", "flag_fall_delay"):
        figures[key] = regulator[key]
    figures.update(powerup)
    figures["squarer_vpp"] = squarer
    return figures, operating


class Unmeasured(MeasureError):
    """A regulated reading that the run cannot make, as distinct from a failed simulation."""


def drive_levels(current, frequency):
    """PWL points of the drive envelope: levels at DRIVE_SHARES of current, each starting on a carrier peak."""
    period = 1 / frequency
    begin = 0.25 * period
    lengths = [SETTLE_S] + [LEVEL_S] * (len(DRIVE_SHARES) - 1)
    points, moment = [(0.0, 0.0), (begin - 0.5e-9, 0.0)], begin
    for share, length in zip(DRIVE_SHARES, lengths):
        level = share * current
        stop = moment + round(length / period) * period
        points += [(moment + 0.5e-9, level), (stop - 0.5e-9, level)]
        moment = stop
    points[-1] = (moment, points[-1][1])
    return points, moment


def driven_amplitude(folder, common, crystal, current):
    """The transistors' regulated gate amplitude: where |Rneg| on the driven bench crosses R1."""
    fs = crystal["fs"]
    points, end = drive_levels(current, fs)
    levels = " ".join(f"{moment:.12g} {value:.9g}" for moment, value in points)
    simulate(folder, "model_driven", DRIVEN_DECK.format(common=common, c0=crystal["c0"], fs=fs, levels=levels,
                                                         step=1 / (DRIVEN_STEPS_PER_PERIOD * fs), end=end))
    _, steps, _ = read_steps(read_raw(os.path.join(folder, "driven.raw")), crystal["r1"], crystal["c0"], READ_S)
    if len(steps) != len(DRIVE_SHARES):
        raise MeasureError(f"{len(steps)} driven levels read, not {len(DRIVE_SHARES)}")
    try:
        low, high, share = bracket(steps, crystal["r1"])
    except MeasureError as error:
        raise Unmeasured(str(error)) from None
    return low["vpp"] + share * (high["vpp"] - low["vpp"]), steps


def model_case(folder, image, parameters, crystal, tag, regulate=0.0, hold=0.0, limit=4e-3):
    envelope = os.path.join(folder, f"model_{tag}.envelope")
    output = run_model(image, parameters, crystal, envelope, limit, regulate, hold)
    return output, read_envelope(envelope)


def bench(name):
    folder, header, netlist, vdd = environment()
    crystal = CRYSTALS[name]
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    figures, _ = characterise(folder, header, netlist, vdd, crystal, name)
    parameters = os.path.join(folder, f"model_{name}.parameters")
    write_parameters(parameters, figures, f"benches/model.py {name} at {corner}")
    image = compile_model(folder)

    output, rows = model_case(folder, image, parameters, crystal, name, REGULATE_S[name], HOLD_S[name], LIMIT_S[name])
    ready, step_at = output["clock_ready_s"], output.get("step_at_s")
    if step_at is None:
        raise MeasureError("the model printed no step_at_s")
    result = {
        "startup_ms": 1e3 * ready,
        "tau_us": 1e6 * early_growth(rows, figures["arm_release_time"]),
        "flag_rise_vpp": figures["flag_rise_vpp"],
        "flag_fall_vpp": figures["flag_fall_vpp"],
        "flag_fall_delay_us": 1e6 * figures["flag_fall_delay"],
        "regulator_delay_us": 1e6 * figures["regulator_delay"],
        "bias_ok_delay_us": 1e6 * figures["bias_ok_delay"],
        "release_us": 1e6 * figures["arm_release_time"],
    }

    # A regulated reading that cannot be made leaves its figures out, and signoff fails their rows
    # for want of a value, while the start-up figure still stands.
    try:
        result.update(regulated(folder, header, netlist, vdd, crystal, rows, ready, step_at))
    except Unmeasured as error:
        print(f"# no vpp_error_pct or loop_overshoot_pct: {error}")
    print_figures(result)


def regulated(folder, header, netlist, vdd, crystal, rows, ready, step_at):
    """The model's settled amplitude and loop overshoot, and the transistors' amplitude on the driven bench."""
    vpp_model, drift = settled_level(rows, ready, step_at, 1)
    current, _ = settled_level(rows, ready, step_at, 2)
    if abs(drift) > 0.01:
        raise Unmeasured(f"the model's envelope drifts {100 * drift:.3g}% before the step")
    loop_pct, _, loop_final = overshoot([row[0] for row in rows], [row[1] for row in rows], step_at,
                                        step_at - SETTLED_SHARE * (step_at - ready))
    common = COMMON.format(header=header, netlist=netlist, buffer=kit_cell("sky130_fd_sc_hd__buf_1"),
                           range_volts=vdd * crystal["range"])
    vpp_transistor, steps = driven_amplitude(folder, common, crystal, current)
    result = {
        "vpp_error_pct": abs(100 * (vpp_model - vpp_transistor) / vpp_transistor),
        "vpp_model_v": vpp_model,
        "vpp_transistor_v": vpp_transistor,
        "loop_overshoot_pct": loop_pct,
        "loop_excursion_pct": 100 * (loop_final / vpp_model - 1),
        "drive_ua": 1e6 * current,
    }
    for number, one in enumerate(steps, 1):
        result[f"driven{number}_vpp"] = one["vpp"]
        result[f"driven{number}_rneg"] = one["rneg"]
    return result


def compressed(rows, flag_rise, flag_fall):
    """How a run without CLOCK_READY ended: the gate's mean over its last COMPRESSED_SHARE, that
    mean's drift between the two halves of the window, and the flag's rises."""
    end = rows[-1][0]
    window = [row[1] for row in rows if row[0] >= (1 - COMPRESSED_SHARE) * end]
    if len(window) < 20:
        raise MeasureError(f"{len(window)} cycles at the end of the run, too few to read its amplitude")
    half = len(window) // 2
    level = sum(window) / len(window)
    if not level > 0:
        raise MeasureError("the gate never swings")
    drift = (sum(window[half:]) / (len(window) - half) - sum(window[:half]) / half) / level
    rises = sum(1 for earlier, later in zip(rows, rows[1:]) if earlier[4] < 0.5 <= later[4])
    if rises == 0:
        ending = (f"the gate compresses at {level:.3g} Vpp with boost on, under the flag's rise at "
                  f"{flag_rise:.3g} Vpp, so the flag never rises")
    else:
        ending = (f"the flag rose {rises} times and fell below {flag_fall:.3g} Vpp each time, and the gate "
                  f"ends at {level:.3g} Vpp")
    if abs(drift) > 0.01:
        ending += f", still moving by {100 * drift:.2g}% over the last {100 * COMPRESSED_SHARE:g}% of the run"
    return level, drift, rises, ending


def records():
    """The model's start-up at each range's nominal R1 and at RECORD_MULTIPLES of it."""
    folder, header, netlist, vdd = environment()
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    image = compile_model(folder)
    result, table = {}, []
    for name in ("25m", "10m"):
        figures, _ = characterise(folder, header, netlist, vdd, CRYSTALS[name], name)
        parameters = os.path.join(folder, f"model_records_{name}.parameters")
        write_parameters(parameters, figures, f"benches/model.py records {name} at {corner}")
        result[f"flag_rise_{name}_vpp"] = figures["flag_rise_vpp"]
        result[f"flag_fall_{name}_vpp"] = figures["flag_fall_vpp"]
        for multiple in RECORD_MULTIPLES:
            resistance = multiple * CRYSTALS[name]["r1"]
            crystal = dict(CRYSTALS[name], r1=resistance)
            tag = f"{name}_r1_{resistance:g}"
            envelope = os.path.join(folder, f"model_{tag}.envelope")
            try:
                output = run_model(image, parameters, crystal, envelope, LIMIT_S[name])
            except NotReady as error:
                # A crystal that never reaches CLOCK_READY is a record too, so it is printed, not raised
                level, _, rises, ending = compressed(read_envelope(envelope), figures["flag_rise_vpp"],
                                                     figures["flag_fall_vpp"])
                result[f"not_ready_{tag}"] = 1
                result[f"compressed_{tag}_vpp"] = level
                result[f"flag_rises_{tag}"] = rises
                table.append(f"# {name[:-1]} MHz, R1 = {resistance:g} ohm: {error}; {ending}")
                continue
            result[f"startup_{tag}_ms"] = 1e3 * output["clock_ready_s"]
            table.append(f"# {name[:-1]} MHz, R1 = {resistance:g} ohm: CLOCK_READY at "
                         f"{1e3 * output['clock_ready_s']:.4g} ms")
    print(f"# Start-up from {START_VPP * 1e6:g} uV at the gate, {corner}")
    for line in table:
        print(line)
    print_figures(result)


def parameters_file(path, name):
    folder, header, netlist, vdd = environment()
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    figures, _ = characterise(folder, header, netlist, vdd, CRYSTALS[name], name)
    write_parameters(path, figures, f"benches/model.py parameters {name} at {corner}, by make model-parameters")
    print(f"parameters = {len(figures)}")


def main(arguments):
    if arguments in (["10m"], ["25m"]):
        bench(arguments[0])
    elif arguments == ["records"]:
        records()
    elif len(arguments) in (2, 3) and arguments[0] == "parameters":
        parameters_file(arguments[1], arguments[2] if len(arguments) == 3 else "25m")
    else:
        raise MeasureError("usage: model.py 10m | 25m | records | parameters FILE [10m|25m], run by signoff")


if __name__ == "__main__":
    run(main)
