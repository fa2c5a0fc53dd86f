# Real-number model

`haaxo_model.sv` is a timed model of the analog core and the squarer for Icarus Verilog (`iverilog -g2012`). It has the ports of `haaxo_top` and runs the real `haaxo_control` inside. The crystal's motional arm (L1, C1, R1) and C0 sit between the pins, and the model integrates the arm current, the C1 voltage, both pin voltages (with the 250 kohm self-bias resistor), the regulator's detector and filter and the reference start-up, one trapezoidal step at a time. The nonlinear currents are linearised at the start of each step. The trapezoidal rule neither damps nor pumps the crystal's Q, which the lossless-arm test in `tests/test_model.py` checks over 10^5 steps.

## Equations

The amplifier is the NMOS drain current In(XI, XO), a table from a DC sweep of the core with both pins held (cubic along the gate, linear along the drain), against a PMOS source of `units` times one unit's current u(XO) times the share the regulator leaves, times the reference's start-up level. `units` is 11, plus 17 in the 25 MHz range, plus the boost units that the control turns on.

The regulator rectifies the gate's swing about its four-period average, filters it with `regulator_delay`, and reads the unit share from a table against that detected amplitude (Vpp). The flag `amp_ok` rises above `flag_rise_vpp` and falls below `flag_fall_vpp`. The squarer is a comparator on the same swing with a hysteresis of `squarer_vpp`. `bias_ok` rises `bias_ok_delay` after EN with IBIAS present, and the arm is released `arm_release_time` after EN, with the motional current that gives `start_gate_vpp` at the gate.

## Interface

| Port | Type | Meaning |
|---|---|---|
| XI, XO | real out | Pin voltages |
| IBIAS | logic in | 1 while the 10 uA reference is present |
| EN | logic in | 1 runs, 0 holds every state at zero and resets the logic |
| RANGE | logic in | 0 for 10 MHz, 1 for 25 MHz |
| CLK | logic out | Squared clock |
| CLOCK_READY | logic out | From the control |
| VDD | logic in | 1 while powered |

The parameters FREQUENCY, MOTIONAL_CAPACITANCE, MOTIONAL_RESISTANCE, SHUNT_CAPACITANCE, START_GATE_VPP and STEPS_PER_PERIOD are copied into the module-level reals `frequency`, `motional_capacitance`, `motional_resistance`, `shunt_capacitance`, `start_gate_vpp` and the integer `steps_per_period`, which a testbench may overwrite at run time. `reference_scale` (1.0) scales the reference current, so 1.1 is a step of IBIAS from 10 to 11 uA. A testbench can read `amp_ok`, `bias_ok`, `control.boost`, `units`, `arm_current`, `detected_vpp` and `step_count`, which counts steps.

## Parameter file

The file is named by `+parameters=FILE` and read at time 0. Each line is `name value` in SI units, and a line starting with `#` is a comment. A missing file, a missing name or a line that is not `name value` stops the run with `$fatal`.

| Name | Unit | Source |
|---|---|---|
| units_base, units_range, units_boost | count | Netlist |
| pin_capacitance_xi, pin_capacitance_xo, bridge_capacitance | F | AC run at the enabled bias, 50 fF of bench wire on each pin |
| bias_resistance | ohm | XI pin current in the DC sweep |
| gate_first, gate_step, gate_count, drain_first, drain_step, drain_count | V, count | DC grid |
| drain_current_I_J | A | NMOS current at gate I, drain J |
| unit_current_J | A | One load unit at 10 uA and no cut, at drain J |
| share_step, share_count, share_K | Vpp, count, ratio | Unit share at K times share_step of gate amplitude |
| regulator_delay | s | Lag of the share behind the gate amplitude |
| flag_rise_vpp | Vpp | Flag's rise on the regulator's ramp, `regulator_delay` removed |
| flag_fall_vpp | Vpp | Flag's settled fall, from two slow ramps down of its own at 0.02 and 0.01 Vpp/us |
| flag_fall_delay | s | Flag's own lag at its fall, from the same two ramps (not read by the model) |
| bias_ok_delay, bias_rise_time, arm_release_time | s | Power-up run from EN |
| squarer_vpp | Vpp | Smallest gate amplitude with a rail-to-rail CLK |

`benches/model.py` writes the file from block runs of `haaxo_core` and `haaxo_squarer` at the corner it runs at. `typical.parameters`, which the logic's testbench reads, is written by `make model-parameters` (the bench `model_parameters` of `benches/records.toml`, run at tt_027C_1v80), and its first line says so.

## Testbench

`haaxo_model_bench.sv` enables the model, waits for CLOCK_READY (or stops at `+limit`), then regulates for `+regulate`, steps `reference_scale` to `+step_scale` and holds for `+hold`. It writes the fundamental of the gate and of the arm current for every period to `+envelope=FILE`. The start-up runs at 20 steps a period and the regulation at 40, because at 20 the envelope ripples by about 0.7%, which would hide the response to the reference step.
