"""Start-up of the whole oscillator from 1 uV at the gate, 25 MHz range, with its e-fold check."""

import math
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import MeasureError, column, crossings, fundamental, growth, print_figures, read_log_figures, read_raw, run, settle, supply_volts  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CRYSTAL = {"fs": 25e6, "c1": 5e-15, "r1": 60.0, "c0": 3e-12}
ENABLE_S = 1e-6
CONNECT_S = 20e-6
KICK_S = 0.4e-6
STOP_S = 2.1e-3
BAND_V = 0.005
EFOLDS = 5

# Start at the gate, peak to peak
START_V = 1e-6
START_LOW_V = 0.8e-6
START_HIGH_V = 1.25e-6

# Trapezoidal integration slows an envelope's growth by 1 / (1 + (w h / 2)^2): 0.8% at the fine
# step of about T/36 and 18% at COARSE_S, which is T/6.7. The kick and the checked e-folds take the
# fine step. The bias settling before them and the growth after them take the coarse one, which can
# only make CLOCK_READY late. At tt the envelope then grows with 52 us instead of 43 us up to 0.2 V
# across the pins, which puts CLOCK_READY about 50 us late.
COARSE_S = 6e-9
FINE_MULTIPLE = 4.5
FINE_PHASES = 6
FINE_LONGEST_S = 1.25e-9
FINE_MARGIN_EFOLDS = 0.3
LOOSE_RELTOL = 5e-3

KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice",
                         "sky130_fd_sc_hd.spice")

COMMON = """.include {header}
.include {netlist}
{buffer}
.include {root}/benches/crystal.spice
.param fs={fs} c1={c1} r1={r1} c0={c0}
cwire_xi XI 0 50f
cwire_xo XO 0 50f
vsupply VDD 0 {{vdd}}
ireference VDD IBIAS 10u
rreference VDD IBIAS 10meg
xbuffer_range VDD 0 0 VDD VDD RANGE sky130_fd_sc_hd__buf_1
"""

# Icarus runs once a process, so the AC run that sets the kick and the e-fold figure has its own deck
AC_DECK = """Haaxo |Rneg| with boost on at the enabled operating point, 25 MHz range
{common}
xcore XI XO IBIAS EN RANGE BOOST BOOST BOOST BOOST BOOST BOOST BOOST BOOST BIAS_OK AMP_OK VDD 0
+ haaxo_core
xsquarer XI EN CLK VDD 0 haaxo_squarer
cclock CLK 0 100f
xbuffer_en VDD 0 0 VDD VDD EN sky130_fd_sc_hd__buf_1
xbuffer_boost VDD 0 0 VDD VDD BOOST sky130_fd_sc_hd__buf_1
cshunt XI XO {c0}
itest XI XO dc 0 ac 1
.control
set num_threads=1
op
let enabled_ua = -1e6 * i(vsupply)
print enabled_ua
ac lin 1 {fs} {fs}
let rneg_boost_ohm = -real(v(xo) - v(xi))
print rneg_boost_ohm
let gate_ohm = mag(v(xi))
print gate_ohm
.endc
.end
"""

TRAN_DECK = """Haaxo start-up from 1 uV at the gate, 25 MHz range
{common}
.include {root}/spice/haaxo_top.spice
xtop XI XO IBIAS EN RANGE CLK CLOCK_READY VDD 0 haaxo_top
.model haaxo_control_logic d_cosim simulation="ivlng" sim_args=["{root}/build/haaxo_control.vvp"]
xcrystal XI XO KICK CONNECT crystal inductance={l1} capacitance={c1} loss={r1} shunt={c0}
cclock CLK 0 100f
cready CLOCK_READY 0 20f
ven_in EN_IN 0 pwl(0 0 {enable} 0 {enable_end} {{vdd}})
xbuffer_en EN_IN 0 0 VDD VDD EN sky130_fd_sc_hd__buf_1

* Arm and kick
* The kick is a whole number of sine periods, so it starts and ends at zero.
vconnect CONNECT 0 pwl(0 0 {close} 0 {connect} 1)
bkick KICK 0 v={kick}*sin(2*pi*{fs}*(time-{connect}))*u(time-{connect})*u({kick_end}-time)

* Fine steps
* Sines at evenly spread phases, switched onto bare capacitors, hold the error control near T/36
* from the arm closing to fine_end.
vwindow WINDOW 0 pwl(0 0 {close} 0 {connect} 1 {fine_end} 1 {fine_off} 0)
{fine}
.model window_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* Device bypass freezes microvolt signals riding on 0.6 V.
.options method=trap bypass=0 klu
.tran {step} {stop} 0 {step}
.control
set num_threads=1
* XSPICE lowers trtol to 1 for the whole circuit, which doubles the steps on every clock edge.
* ngspice's own default of 7 is restored.
set xtrtol=7
save v(xi) v(xo) v(xtop.xsquarer.gate) v(clock_ready)
stop when time > {fine_end}
run

* Past the checked e-folds only CLOCK_READY is read, and the squarer's edges take most of the run
* at about eight Newton iterations a step. A looser reltol there takes out more than a tenth of them.
option reltol={loose_reltol}
delete all
stop when v(clock_ready) > {half}
resume
rusage all
set filetype=binary
write startup.raw v(xi) v(xo) v(xtop.xsquarer.gate) v(clock_ready)
.endc
.end
"""


def simulate(folder, name, text):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    with open(log, errors="replace") as handle:
        text = handle.read()
    errors = [line for line in text.split("\n") if line.lower().startswith("error")]
    if done.returncode or errors:
        raise MeasureError(f"ngspice failed on {name}.sp: {errors[0] if errors else done.returncode}; see {log}")
    return log


def kit_cell(name):
    """The kit's own transistor netlist of one standard cell, read at run time."""
    try:
        with open(KIT_CELLS) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read the kit's cells: {error.strerror}") from None
    start = text.find(f".subckt {name} ")
    end = text.find(".ends", start)
    if start < 0 or end < 0:
        raise MeasureError(f"the kit has no cell {name}")
    return text[start:end + len(".ends")]


def motional_inductance():
    return 1 / ((2 * math.pi * CRYSTAL["fs"]) ** 2 * CRYSTAL["c1"])


def ac_time_constant(rneg_boost_ohm):
    """Envelope time constant 2 L1 / (|Rneg| - R1) from the boost-on AC figure."""
    if rneg_boost_ohm <= CRYSTAL["r1"]:
        raise MeasureError(f"|Rneg| with boost on is {rneg_boost_ohm:.4g} ohm, not above R1")
    return 2 * motional_inductance() / (rneg_boost_ohm - CRYSTAL["r1"])


def kick_volts(gate_ohm, rneg_boost_ohm):
    """EMF of the kick burst that leaves START_V peak to peak at the gate.

    A burst at resonance builds the motional current as V t / (2 L1), and the growth during the
    burst adds its own share. gate_ohm is the gate's voltage per ampere of motional current.
    """
    if not gate_ohm > 0:
        raise MeasureError(f"the gate gives {gate_ohm:.4g} ohm per ampere of motional current")
    tau = ac_time_constant(rneg_boost_ohm)
    current = START_V / 2 / gate_ohm
    return 2 * motional_inductance() * current / (tau * math.expm1(KICK_S / tau))


def fine_end(rneg_boost_ohm):
    """End of the fine window, a margin past the e-folds that are checked."""
    return CONNECT_S + KICK_S + (EFOLDS + FINE_MARGIN_EFOLDS) * ac_time_constant(rneg_boost_ohm)


def fine_sources(frequency):
    lines = []
    for index in range(FINE_PHASES):
        phase = 180 * index / FINE_PHASES
        lines += [f"vfine{index} FINE{index} 0 sin(0 1 {frequency} 0 0 {phase:g})",
                  f"sfine{index} FINE{index} FINE{index}_LOAD WINDOW 0 window_switch",
                  f"cfine{index} FINE{index}_LOAD 0 1p"]
    return "\n".join(lines)


def figures(columns, rneg_boost_ohm, vdd):
    time = column(columns, "time")
    fs = CRYSTAL["fs"]
    expected = ac_time_constant(rneg_boost_ohm)
    kick_end = CONNECT_S + KICK_S
    window_end = fine_end(rneg_boost_ohm)
    xi, xo, ready_flag = column(columns, "v(xi)"), column(columns, "v(xo)"), column(columns, "v(clock_ready)")

    settled = max(settle(time, column(columns, node), ENABLE_S, CONNECT_S, BAND_V)
                  for node in ("v(xi)", "v(xtop.xsquarer.gate)"))

    if ready_flag[0] > vdd / 2:
        raise MeasureError("CLOCK_READY is high from the start")
    ready = crossings(time, ready_flag, vdd / 2, "rise")
    if not ready:
        raise MeasureError(f"CLOCK_READY did not rise by {time[-1] * 1e3:.4g} ms")
    if ready[0] < window_end:
        raise MeasureError(f"CLOCK_READY rose at {ready[0] * 1e6:.4g} us, inside the fine window")

    start = fundamental(time, xi, fs, kick_end, kick_end + 1 / fs)[0][1]
    if not START_LOW_V <= start <= START_HIGH_V:
        raise MeasureError(f"the start is {start * 1e6:.4g} uV at the gate, outside {START_LOW_V * 1e6:g} to "
                           f"{START_HIGH_V * 1e6:g} uV")

    # First e-folds of the envelope across the pins
    across = [high - low for high, low in zip(xi, xo)]
    periods = fundamental(time, across, fs, kick_end, window_end)
    last = periods[0][1] * math.exp(EFOLDS)
    wanted = []
    for moment, amplitude in periods:
        if amplitude > last:
            break
        wanted.append((moment, amplitude))
    if len(wanted) == len(periods):
        grown = math.log(periods[-1][1] / periods[0][1])
        raise MeasureError(f"the envelope grew {grown:.3g} e-folds in the fine window, short of {EFOLDS}, so it "
                           f"grows slower than tau from AC")
    if len(wanted) < 10:
        raise MeasureError(f"{len(wanted)} periods lie in the first {EFOLDS} e-folds, fewer than 10")
    end = wanted[-1][0] + 0.5 / fs
    longest = max(later - earlier for earlier, later in zip(time, time[1:]) if CONNECT_S <= earlier < end)
    if longest > FINE_LONGEST_S:
        raise MeasureError(f"a step of {longest * 1e9:.3g} ns lies in the first {EFOLDS} e-folds, over "
                           f"{FINE_LONGEST_S * 1e9:g} ns")
    tau = growth([moment for moment, _ in wanted], [amplitude for _, amplitude in wanted])

    return {
        "ready_ms": 1e3 * (settled + ready[0] - CONNECT_S),
        "efold_error_pct": 100 * abs(tau / expected - 1),
        "start_uv": 1e6 * start,
        "settle_us": 1e6 * settled,
        "tau_us": 1e6 * tau,
        "tau_ac_us": 1e6 * expected,
        "rneg_boost_ohm": rneg_boost_ohm,
    }


def main(arguments):
    if arguments:
        raise MeasureError("usage: startup.py, run by signoff with no arguments")
    try:
        folder, header, netlist = (os.environ[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError:
        raise MeasureError("run by signoff: SIGNOFF_DIR, _HEADER and _NETLIST must be set") from None
    vdd = supply_volts()
    fs = CRYSTAL["fs"]
    values = dict(CRYSTAL, header=header, netlist=netlist, root=ROOT, buffer=kit_cell("sky130_fd_sc_hd__buf_1"))
    common = COMMON.format(**values)

    ac_log = simulate(folder, "boost_ac", AC_DECK.format(common=common, **values))
    logged = read_log_figures(ac_log)
    for name in ("rneg_boost_ohm", "gate_ohm", "enabled_ua"):
        if name not in logged:
            raise MeasureError(f"no {name} in {ac_log}")
    rneg_boost_ohm, gate_ohm = logged["rneg_boost_ohm"], logged["gate_ohm"]

    window_end = fine_end(rneg_boost_ohm)
    simulate(folder, "startup", TRAN_DECK.format(
        common=common, l1=motional_inductance(), enable=ENABLE_S, enable_end=ENABLE_S + 2e-9,
        close=CONNECT_S - 1e-9, connect=CONNECT_S, kick=kick_volts(gate_ohm, rneg_boost_ohm),
        kick_end=CONNECT_S + KICK_S, fine=fine_sources(FINE_MULTIPLE * fs), fine_end=window_end,
        fine_off=window_end + 1e-9, step=COARSE_S, stop=STOP_S, loose_reltol=LOOSE_RELTOL, half=vdd / 2, **values))
    result = figures(read_raw(os.path.join(folder, "startup.raw")), rneg_boost_ohm, vdd)
    result["enabled_ua"] = logged["enabled_ua"]
    print_figures(result)


if __name__ == "__main__":
    run(main)
