"""Start-up of the whole oscillator from 1 uV at the gate, 25 MHz range, with its e-fold check.

Two decks run in $SIGNOFF_DIR. The first reads |Rneg| with boost on at the enabled operating point
by AC. The second enables the oscillator, lets the bias settle, closes the crystal's motional arm and
kicks it to 1 uV at the gate, and runs until CLOCK_READY. Icarus runs once a process, so the AC
analysis cannot share the transient's deck.
"""

import math
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import MeasureError, column, crossings, fundamental, growth, print_figures, read_log_figures, read_raw, run, settle, supply_volts  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CRYSTAL = {"fs": 25e6, "c1": 5e-15, "r1": 60.0, "c0": 3e-12}
ENABLE_S = 1e-6
CONNECT_S = 60e-6
KICK_S = 0.4e-6
# Closing the arm onto what is left of the bias settling across the pins rings the crystal by about
# 1.4 uV at tt on its own. The kick is set against that ring for 1 uV at the gate at tt.
KICK_V = 1.76e-4
STOP_S = 2.1e-3
BAND_V = 0.005
EFOLDS = 5

# Trapezoidal integration slows an envelope's growth by cos^2(w h / 2): 0.6% at T/40, 2.4% at T/20.
# The kick and the e-folds that are checked against AC are taken near T/40, the bias settling before
# them and the growth after them at T/20, where only the time to CLOCK_READY is read.
COARSE_S = 2.0e-9
FINE_MULTIPLE = 5
FINE_LONGEST_S = 1.25e-9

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
vconnect CONNECT 0 pwl(0 0 {connect} 0 {connect_end} 1)
bkick KICK 0 v={kick}*sin(2*pi*{fs}*(time-{connect}))*u(time-{connect})*u({kick_end}-time)
* Two sines in quadrature, switched onto bare capacitors, hold the error control near T/40 from
* the kick to fine_end
vfine_sine FINE_SINE 0 sin(0 1 {fine_hz})
vfine_cosine FINE_COSINE 0 sin(0 1 {fine_hz} 0 0 90)
vwindow WINDOW 0 pwl(0 0 {connect} 0 {connect_end} 1 {fine_end} 1 {fine_off} 0)
sfine_sine FINE_SINE FINE_SINE_LOAD WINDOW 0 window_switch
sfine_cosine FINE_COSINE FINE_COSINE_LOAD WINDOW 0 window_switch
cfine_sine FINE_SINE_LOAD 0 1p
cfine_cosine FINE_COSINE_LOAD 0 1p
.model window_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
* Device bypass freezes microvolt signals riding on 0.6 V.
.options method=trap bypass=0
.tran {step} {stop} 0 {step}
.control
set num_threads=1
* XSPICE lowers trtol to 1 for the whole circuit, which doubles the steps on every clock edge.
* ngspice's own default of 7 is restored.
set xtrtol=7
save v(xi) v(xo) v(xtop.xsquarer.gate) v(clock_ready)
stop when v(clock_ready) > {half}
run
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


def ac_time_constant(rneg_boost_ohm):
    """Envelope time constant 2 L1 / (|Rneg| - R1) from the boost-on AC figure."""
    fs, r1, c1 = CRYSTAL["fs"], CRYSTAL["r1"], CRYSTAL["c1"]
    if rneg_boost_ohm <= r1:
        raise MeasureError(f"|Rneg| with boost on is {rneg_boost_ohm:.4g} ohm, not above R1")
    return 2 / ((2 * math.pi * fs) ** 2 * c1) / (rneg_boost_ohm - r1)


def figures(columns, rneg_boost_ohm, vdd):
    time = next(iter(columns.values()))
    fs = CRYSTAL["fs"]
    expected = ac_time_constant(rneg_boost_ohm)

    settled = max(settle(time, column(columns, node), ENABLE_S, CONNECT_S, BAND_V)
                  for node in ("v(xi)", "v(xtop.xsquarer.gate)"))

    ready = crossings(time, column(columns, "v(clock_ready)"), vdd / 2, "rise")
    if not ready:
        raise MeasureError(f"CLOCK_READY did not rise within {STOP_S * 1e3:g} ms")
    if column(columns, "v(clock_ready)")[0] > vdd / 2:
        raise MeasureError("CLOCK_READY is high from the start")

    across = [high - low for high, low in zip(column(columns, "v(xi)"), column(columns, "v(xo)"))]
    periods = fundamental(time, across, fs, CONNECT_S + KICK_S, ready[0])
    first = periods[0][1]
    wanted = []
    for moment, amplitude in periods:
        if amplitude > first * math.exp(EFOLDS):
            break
        wanted.append((moment, amplitude))
    if len(wanted) < 10 or len(wanted) == len(periods):
        raise MeasureError(f"{len(wanted)} of {len(periods)} periods lie in the first {EFOLDS} e-folds")
    end = wanted[-1][0] + 0.5 / fs
    longest = max(later - earlier for earlier, later in zip(time, time[1:]) if CONNECT_S <= earlier < end)
    if longest > FINE_LONGEST_S:
        raise MeasureError(f"a step of {longest * 1e9:.3g} ns lies in the first {EFOLDS} e-folds, over "
                           f"{FINE_LONGEST_S * 1e9:g} ns")
    tau = growth([moment for moment, _ in wanted], [amplitude for _, amplitude in wanted])
    gate = fundamental(time, column(columns, "v(xi)"), fs, CONNECT_S + KICK_S, CONNECT_S + KICK_S + 1 / fs)
    return {
        "ready_ms": 1e3 * (settled + ready[0] - CONNECT_S),
        "settle_us": 1e6 * settled,
        "start_uv": 1e6 * gate[0][1],
        "tau_us": 1e6 * tau,
        "tau_ac_us": 1e6 * expected,
        "efold_error_pct": 100 * abs(tau / expected - 1),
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
    if "rneg_boost_ohm" not in logged:
        raise MeasureError(f"no rneg_boost_ohm in {ac_log}")
    rneg_boost_ohm = logged["rneg_boost_ohm"]
    if "enabled_ua" not in logged:
        raise MeasureError(f"no enabled_ua in {ac_log}")
    # The fine steps reach a margin past the e-folds that are checked
    fine_end = CONNECT_S + KICK_S + (EFOLDS + 1.5) * ac_time_constant(rneg_boost_ohm)
    simulate(folder, "startup", TRAN_DECK.format(
        common=common, l1=1 / ((2 * math.pi * fs) ** 2 * CRYSTAL["c1"]), enable=ENABLE_S,
        enable_end=ENABLE_S + 2e-9, connect=CONNECT_S, connect_end=CONNECT_S + 1e-9, kick=KICK_V,
        kick_end=CONNECT_S + KICK_S, fine_hz=FINE_MULTIPLE * fs, fine_end=fine_end, fine_off=fine_end + 1e-9,
        step=COARSE_S, stop=STOP_S, half=vdd / 2, **values))
    result = figures(read_raw(os.path.join(folder, "startup.raw")), rneg_boost_ohm, vdd)
    result["enabled_ua"] = logged["enabled_ua"]
    print_figures(result)


if __name__ == "__main__":
    run(main)
