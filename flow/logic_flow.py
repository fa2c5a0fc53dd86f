"""Start-up logic through Yosys and the stock OpenROAD flow on sky130hd, with its slack, violations and power."""

import json
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from waveform import MeasureError, run  # noqa: E402

DESIGN = "haaxo_control"
RTL = os.path.join(ROOT, "rtl", "haaxo_control.sv")
CONFIG = os.path.join(ROOT, "flow", "config.mk")
SDC = os.path.join(ROOT, "flow", "constraint.sdc")
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
CELL_VERILOG = os.path.join(PDK_ROOT, "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")
TYPICAL_LIB = os.path.join(PDK_ROOT, "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib", "sky130_fd_sc_hd__tt_025C_1v80.lib")
PARAMETERS = os.path.join(ROOT, "model", "typical.parameters")
CORNERS = ("slow", "fast")
CORES = 2

# Reset net and value of every bit of each register, as the RTL writes them
RESETS = {"flag_sync": ("flag_reset_n", 0), "phase": ("reset_n", 0), "counter": ("reset_n", 0),
          "boost_held": ("reset_n", 1)}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def execute(command, folder, log_name, **options):
    """Runs a step with its output in folder/log_name; a failed step fails the script."""
    log_path = os.path.join(folder, log_name)
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, text=True, **options)
    if result.returncode != 0:
        raise MeasureError(f"{command[0]} failed with exit code {result.returncode} (see {log_path})")
    with open(log_path) as log:
        return log.read()


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None


# Synthesis check

def register_resets(module):
    """Each flop bit of a Yosys JSON module after proc: (register, bit, reset net, active level, value)."""
    names = {}
    for name, net in module["netnames"].items():
        if name.startswith("$"):
            continue
        for index, bit in enumerate(net["bits"]):
            # A register's own name wins over an alias (flag is flag_sync[1])
            if bit not in names or (name in RESETS and names[bit][0] not in RESETS):
                names[bit] = (name, index)
    bits = []
    for cell in module["cells"].values():
        kind = cell["type"]
        connections, parameters = cell["connections"], cell["parameters"]
        if kind == "$adff":
            reset, level, values = connections["ARST"], parameters["ARST_POLARITY"], parameters["ARST_VALUE"]
            values = values[::-1]
        elif kind == "$aldff" and all(bit in ("0", "1") for bit in connections["AD"]):
            reset, level, values = connections["ALOAD"], parameters["ALOAD_POLARITY"], connections["AD"]
        elif kind in ("$dff", "$dffe", "$sdff", "$sdffe", "$sdffce", "$adffe", "$aldff", "$aldffe", "$dffsr",
                      "$dffsre"):
            reset, level, values = None, None, [None] * len(connections["Q"])
        else:
            continue
        reset_name = names.get(reset[0], ("?", 0))[0] if reset else None
        active = int(level, 2) if level is not None else None
        for index, bit in enumerate(connections["Q"]):
            register, position = names.get(bit, ("?", index))
            value = int(values[index]) if values[index] in ("0", "1", 0, 1) else None
            bits.append((register, position, reset_name, active, value))
    return bits


def count_latches(module):
    return sum(1 for cell in module["cells"].values() if "latch" in cell["type"].lower())


def check_resets(bits):
    """Flop bits that lack the active-low reset net and value that the RTL writes."""
    wrong = []
    for register, position, reset, active, value in bits:
        if register not in RESETS or (reset, value) != RESETS[register] or active != 0:
            wrong.append(f"{register}[{position}]")
    return wrong


def synthesis_check(folder):
    early = os.path.join(folder, "proc.json")
    mapped = os.path.join(folder, "synth.json")
    script = (f"read_slang {RTL} --top {DESIGN}; hierarchy -top {DESIGN}; proc; opt_clean; write_json {early}; "
              f"synth -flatten -top {DESIGN}; write_json {mapped}")
    execute(["yosys", "-q", "-l", os.path.join(folder, "yosys_check.log"), "-p", script], folder, "yosys.log")
    modules = [json.loads(read_text(path))["modules"][DESIGN] for path in (early, mapped)]
    latches = sum(count_latches(module) for module in modules)
    bits = register_resets(modules[0])
    if not bits:
        raise MeasureError("Yosys found no registers in the RTL")
    wrong = check_resets(bits)
    for name in wrong:
        print(f"register without its reset: {name}")
    return latches, len(bits), len(wrong)


# Report parsing

def read_corner_slack(text, corners=CORNERS):
    """Worst setup and hold slack over the corners of 6_corner_slack.rpt, in ns."""
    slack = {}
    corner = None
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        match = re.fullmatch(r"corner (\S+)", line)
        if match:
            corner = match.group(1)
            continue
        match = re.fullmatch(rf"worst slack (max|min) ({NUMBER})", line)
        if not match or corner is None:
            raise MeasureError(f"unexpected line in the corner slack report: {line!r}")
        key = (corner, match.group(1))
        if key in slack:
            raise MeasureError(f"the corner slack report gives {corner} {match.group(1)} twice")
        slack[key] = float(match.group(2))
    missing = [f"{corner} {kind}" for corner in corners for kind in ("max", "min") if (corner, kind) not in slack]
    if missing:
        raise MeasureError(f"the corner slack report has no {', '.join(missing)}")
    setup = min(slack[(corner, "max")] for corner in corners)
    hold = min(slack[(corner, "min")] for corner in corners)
    return setup, hold


def read_route_violations(route_log, drc_report):
    """Violations left by the detailed router: its last count, which the DRC report must match."""
    counts = re.findall(r"Number of violations = (\d+)\.", route_log)
    if not counts:
        raise MeasureError("the detailed route log gives no violation count")
    final = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", drc_report, flags=re.MULTILINE))
    if listed != final:
        raise MeasureError(f"the route log ends with {final} violations, its DRC report lists {listed}")
    return final


def read_antenna_violations(route_log):
    """Nets that break the antenna rule at the router's last check."""
    nets = re.findall(r"ANT-0002\] Found (\d+) net violations", route_log)
    pins = re.findall(r"ANT-0001\] Found (\d+) pin violations", route_log)
    if not nets or not pins:
        raise MeasureError("the detailed route log gives no antenna check")
    return int(nets[-1])


def read_metrics(text):
    metrics = json.loads(text)
    try:
        return float(metrics["finish__timing__setup__ws"]), float(metrics["finish__timing__hold__ws"])
    except (KeyError, TypeError, ValueError):
        raise MeasureError("the final metrics give no worst slack") from None


def read_annotation(text):
    """Pins annotated from the VCD; every pin must be, or the power would rest on default activity."""
    annotated = re.search(r"^vcd\s+(\d+)$", text, flags=re.MULTILINE)
    missing = re.search(r"^unannotated\s+(\d+)$", text, flags=re.MULTILINE)
    if not annotated or not missing:
        raise MeasureError("OpenROAD gave no activity annotation")
    if int(annotated.group(1)) == 0 or int(missing.group(1)) != 0:
        raise MeasureError(f"the VCD annotates {annotated.group(1)} pins and misses {missing.group(1)}")
    return int(annotated.group(1))


def read_power(text):
    """Total power in uW from report_power."""
    rows = [line.split() for line in text.splitlines() if line.split()[:1] == ["Total"]]
    if len(rows) != 1:
        raise MeasureError(f"report_power gave {len(rows)} Total lines, not one")
    numbers = rows[0][1:5]
    if len(numbers) != 4 or not all(re.fullmatch(NUMBER, value) for value in numbers):
        raise MeasureError(f"garbled Total line in report_power: {' '.join(rows[0])}")
    internal, switching, leakage, total = (float(value) for value in numbers)
    if abs(internal + switching + leakage - total) > 0.02 * total + 1e-12:
        raise MeasureError("report_power's parts do not add up to its total")
    return total * 1e6


# Flow

def run_flow(work):
    if os.path.exists(work):
        shutil.rmtree(work)
    os.makedirs(work)
    command = ["make", "-C", FLOW_HOME, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={CORES}", "finish"]
    execute(command, work, "flow.log")
    place = os.path.join("sky130hd", DESIGN, "base")
    return {name: os.path.join(work, name, place) for name in ("reports", "results", "logs")}


def simulate_activity(folder, netlist):
    """VCD of the routed netlist inside the model, from the flag's rise to CLOCK_READY."""
    program = os.path.join(folder, "activity.vvp")
    vcd = os.path.join(folder, "activity.vcd")
    sources = [os.path.join(ROOT, "flow", "activity_bench.sv"), os.path.join(ROOT, "model", "haaxo_model.sv"),
               netlist, os.path.join(CELL_VERILOG, "primitives.v"), os.path.join(CELL_VERILOG, "sky130_fd_sc_hd.v")]
    execute(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", program, "-s", "activity_bench",
             *sources], folder, "activity_build.log")
    output = execute(["vvp", "-n", program, f"+parameters={PARAMETERS}", f"+vcd={vcd}"], folder, "activity.log")
    match = re.search(rf"window_ns ({NUMBER})", output)
    if not match or not os.path.exists(vcd):
        raise MeasureError("the activity run gave no VCD window")
    return vcd, float(match.group(1))


def report_power(folder, paths, vcd):
    """Power at the typical corner, every pin annotated from the VCD of the count, step-down and hold."""
    script = os.path.join(folder, "power.tcl")
    with open(script, "w") as handle:
        handle.write(f"""read_db {os.path.join(paths['results'], '6_final.odb')}
read_liberty {TYPICAL_LIB}
set ::clock_tree_built 1
read_sdc {SDC}
read_spef {os.path.join(paths['results'], '6_final.spef')}
read_vcd -scope activity_bench/model/control {vcd}
report_activity_annotation
report_power -digits 9
""")
    output = execute(["openroad", "-no_init", "-exit", "-threads", "1", script], folder, "power.log")
    read_annotation(output)
    return read_power(output)


def main(arguments):
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_flow.")
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)

    latches, register_bits, without_reset = synthesis_check(folder)

    paths = run_flow(os.path.join(folder, "orfs"))
    setup, hold = read_corner_slack(read_text(os.path.join(paths["reports"], "6_corner_slack.rpt")))
    flow_setup, flow_hold = read_metrics(read_text(os.path.join(paths["logs"], "6_report.json")))
    if abs(flow_setup - setup) > 0.005 or abs(flow_hold - hold) > 0.005:
        raise MeasureError(f"corner slack ({setup}, {hold}) differs from the flow's metrics ({flow_setup}, {flow_hold})")
    route_log = read_text(os.path.join(paths["logs"], "5_2_route.log"))
    drc = read_route_violations(route_log, read_text(os.path.join(paths["reports"], "5_route_drc.rpt")))
    read_text(os.path.join(paths["reports"], "drt_antennas.log"))
    antennas = read_antenna_violations(route_log)

    vcd, window_ns = simulate_activity(folder, os.path.join(paths["results"], "6_final.v"))
    power = report_power(folder, paths, vcd)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"Power at tt_025C_1v80 with the activity of the routed netlist in the model, over the {window_ns / 1e3:.1f} us "
          "from the flag's rise to CLOCK_READY")
    print(f"latches = {latches}")
    print(f"register_bits = {register_bits}")
    print(f"register_bits_without_reset = {without_reset}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_drc = {drc}")
    print(f"antenna_violations = {antennas}")
    print(f"violations = {drc + antennas}")
    print(f"power_uw = {power:.3f}")
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    run(main)
