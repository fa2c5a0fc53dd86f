import math
import os
import re
import shutil
import subprocess

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CRYSTAL = os.path.join(HERE, "..", "benches", "crystal.spice")
FS, C1, R1, C0 = 25e6, 5e-15, 60.0, 3e-12
L1 = 1 / ((2 * math.pi * FS) ** 2 * C1)

# XO rises at 1 us as at enable and XI follows it through 100 kohm. An open arm end would charge
# C1 through the switch's roff meanwhile (about 0.2 mV by 20 us).
TRAN_DECK = """bench crystal, hand-over
.include {crystal}
vxo XO 0 pwl(0 0 1u 0 1.1u 0.6)
rxi XO XI 100k
cxi XI 0 16p
vkick KICK 0 0
vconnect CONNECT 0 pwl(0 0 19.999u 0 20u 1)
xcrystal XI XO KICK CONNECT crystal inductance={l1} capacitance={c1} loss={r1} shunt={c0}
.options method=trap
.tran 1n 21u 0 1n
.control
run
let c1_v = v(xi) - v(xcrystal.arm1)
meas tran c1_before_v find c1_v at=19.9u
let pins_v = v(xo) - v(xi)
meas tran pins_before_v find pins_v at=19.9u
.endc
.end
"""

# XI held at 0 V and XO at 1 mV from 0.1 us: the arm closes onto a 1 mV step at 1 us, if at all,
# and C1 then swings to twice that.
STEP_DECK = """bench crystal, closing onto a step
.include {crystal}
vxi XI 0 0
vxo XO 0 pwl(0 0 0.1u 0 0.11u 1m)
vkick KICK 0 0
vconnect CONNECT 0 {connect}
xcrystal XI XO KICK CONNECT crystal inductance={l1} capacitance={c1} loss={r1} shunt={c0}
.options method=trap
.tran 0.2n 1.2u 0 0.2n
.control
op
run
let c1_v = v(xi) - v(xcrystal.arm1)
meas tran c1_before_v find c1_v at=0.99u
meas tran c1_low_v min c1_v from=1u to=1.2u
meas tran c1_high_v max c1_v from=1u to=1.2u
.endc
.end
"""


def simulate(folder, name, text):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text.format(crystal=CRYSTAL, l1=L1, c1=C1, r1=R1, c0=C0, fs=FS))
    done = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr
    errors = [line for line in output.splitlines() if line.lower().startswith("error")
              or "singular" in line.lower()]
    assert done.returncode == 0 and not errors, output
    figures = {}
    for match in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", output, re.MULTILINE):
        figures[match.group(1)] = float(match.group(2))
    return figures


def test_arm_closes_uncharged(tmp_path):
    figures = simulate(str(tmp_path), "handover", TRAN_DECK)
    assert abs(figures["pins_before_v"]) > 1e-6
    assert abs(figures["c1_before_v"]) < 1e-9


def test_arm_closes_onto_the_pins(tmp_path):
    figures = simulate(str(tmp_path), "closing", STEP_DECK.replace("{connect}", "pwl(0 0 0.999u 0 1u 1)"))
    assert abs(figures["c1_before_v"]) < 1e-12
    assert figures["c1_low_v"] == pytest.approx(-2e-3, rel=0.02)
    assert figures["c1_high_v"] == pytest.approx(0.0, abs=2e-5)


def test_open_arm_stays_uncharged(tmp_path):
    figures = simulate(str(tmp_path), "open", STEP_DECK.replace("{connect}", "0"))
    assert max(abs(figures[name]) for name in ("c1_before_v", "c1_low_v", "c1_high_v")) < 1e-12
