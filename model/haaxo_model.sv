// Real-number model of the Haaxo oscillator core and squarer, around the real start-up logic. It
// integrates the crystal's motional arm, the two pin nodes, the regulator's detector and filter and
// the bias start-up at a fixed step of a steps_per_period-th of the crystal's period (40 by default;
// the model bench starts up at 20 and regulates at 40), by the trapezoidal rule solved once a step.
// Every block figure comes from a parameter file (+parameters=FILE) that the model bench writes from
// block runs of the same corner.

`timescale 1ns / 1ps

module haaxo_model #(
    parameter real FREQUENCY = 25.0e6,
    parameter real MOTIONAL_CAPACITANCE = 5.0e-15,
    parameter real MOTIONAL_RESISTANCE = 60.0,
    parameter real SHUNT_CAPACITANCE = 3.0e-12,
    parameter real START_GATE_VPP = 1.0e-6,
    parameter int STEPS_PER_PERIOD = 40
) (
    output real  XI,
    output real  XO,
    input  logic IBIAS,
    input  logic EN,
    input  logic RANGE,
    output logic CLK,
    output logic CLOCK_READY,
    input  logic VDD
);

  // Crystal, writable by a bench at run time
  real frequency = FREQUENCY;
  real motional_capacitance = MOTIONAL_CAPACITANCE;
  real motional_resistance = MOTIONAL_RESISTANCE;
  real shunt_capacitance = SHUNT_CAPACITANCE;
  real start_gate_vpp = START_GATE_VPP;

  // Reference current against its nominal 10 uA, for a step of the bench current
  real reference_scale = 1.0;

  // Steps a period, writable at run time. Below 40 the trapezoidal rule's error on the strongly
  // nonlinear drain current ripples the envelope by several tenths of a percent.
  integer steps_per_period = STEPS_PER_PERIOD;

  // Block figures
  real pin_capacitance_xi, pin_capacitance_xo, bridge_capacitance, bias_resistance;
  real gate_first, gate_step, drain_first, drain_step;
  integer gate_count, drain_count, share_count;
  real drain_current[0:8191];
  real unit_current[0:255];
  real share[0:255];
  real share_step;
  real regulator_delay, flag_rise_vpp, flag_fall_vpp;
  real bias_ok_delay, bias_rise_time, arm_release_time, squarer_vpp;
  integer units_base, units_range, units_boost;

  // States: arm current, C1 voltage, pins, gate level seen through the coupling, detected
  // amplitude (Vpp) and reference start-up
  real arm_current, arm_voltage, gate, drain;
  real gate_average, detected_vpp, reference_level;
  logic arm_released;

  // Step and bookkeeping
  real step_s;
  integer step_count = 0;
  real enabled_at;
  real inductance;
  integer units;
  real source_current, source_slope, sink_current, gm, gds;

  logic bias_ok, amp_ok;
  logic [7:0] boost;

  haaxo_control control (
      .clk(CLK),
      .en(EN & VDD),
      .bias_ok(bias_ok),
      .amp_ok(amp_ok),
      .boost(boost),
      .clock_ready(CLOCK_READY)
  );

  assign XI = gate;
  assign XO = drain;

  // Parameter file
  string names[0:8191];
  real numbers[0:8191];
  integer figure_count = 0;

  // Names are looked for from just past the last one found, since the file lists the tables in order
  integer last_found = 0;

  function automatic real figure(input string name);
    integer index;
    for (int k = 0; k < figure_count; k++) begin
      index = (last_found + 1 + k) % figure_count;
      if (names[index] == name) begin
        last_found = index;
        return numbers[index];
      end
    end
    $fatal(1, "haaxo_model: the parameter file has no %s", name);
    return 0.0;
  endfunction

  function automatic integer whole(input string name);
    real value;
    value = figure(name);
    if (value != $rtoi(value) || value < 1) $fatal(1, "haaxo_model: %s = %g is not a count", name, value);
    return $rtoi(value);
  endfunction

  task automatic read_parameters;
    string path, line, name, extra;
    integer file, got, number;
    real value;
    if (!$value$plusargs("parameters=%s", path)) $fatal(1, "haaxo_model: no +parameters=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "haaxo_model: cannot open %s", path);
    number = 0;
    while (!$feof(file)) begin
      line = "";
      got = $fgets(line, file);
      number++;
      if (got == 0) continue;
      name = "";
      extra = "";
      got = $sscanf(line, "%s %f %s", name, value, extra);
      if (got <= 0 || name.len() == 0 || name[0] == "#") continue;
      if (got != 2) $fatal(1, "haaxo_model: %s line %0d is not 'name value': %s", path, number, line);
      names[figure_count] = name;
      numbers[figure_count] = value;
      figure_count++;
    end
    $fclose(file);

    pin_capacitance_xi = figure("pin_capacitance_xi");
    pin_capacitance_xo = figure("pin_capacitance_xo");
    bridge_capacitance = figure("bridge_capacitance");
    bias_resistance = figure("bias_resistance");
    gate_first = figure("gate_first");
    gate_step = figure("gate_step");
    gate_count = whole("gate_count");
    drain_first = figure("drain_first");
    drain_step = figure("drain_step");
    drain_count = whole("drain_count");
    share_count = whole("share_count");
    regulator_delay = figure("regulator_delay");
    flag_rise_vpp = figure("flag_rise_vpp");
    flag_fall_vpp = figure("flag_fall_vpp");
    bias_ok_delay = figure("bias_ok_delay");
    bias_rise_time = figure("bias_rise_time");
    arm_release_time = figure("arm_release_time");
    squarer_vpp = figure("squarer_vpp");
    units_base = whole("units_base");
    units_range = whole("units_range");
    units_boost = whole("units_boost");
    if (gate_count < 4 || drain_count < 2 || share_count < 2) $fatal(1, "haaxo_model: tables too short");
    if (gate_step <= 0 || drain_step <= 0 || bias_resistance <= 0 || regulator_delay <= 0 || bias_rise_time <= 0)
      $fatal(1, "haaxo_model: a step, resistance or time constant is not positive");
    if (flag_fall_vpp >= flag_rise_vpp) $fatal(1, "haaxo_model: the flag falls at or above its rise");
    if (units_boost != 8) $fatal(1, "haaxo_model: the control drives 8 boost units, not %0d", units_boost);

    if (gate_count * drain_count > 8192 || drain_count > 256 || share_count > 256)
      $fatal(1, "haaxo_model: tables too long");
    for (int j = 0; j < drain_count; j++)
      for (int i = 0; i < gate_count; i++)
        drain_current[j*gate_count+i] = figure($sformatf("drain_current_%0d_%0d", i, j));
    for (int j = 0; j < drain_count; j++) unit_current[j] = figure($sformatf("unit_current_%0d", j));
    share_step = figure("share_step");
    if (share_step <= 0) $fatal(1, "haaxo_model: share_step is not positive");
    for (int k = 0; k < share_count; k++) share[k] = figure($sformatf("share_%0d", k));
  endtask

  // Amplifier drain current, cubic along the gate and linear along the drain. The hot path is
  // static and unrolled, since Icarus spends most of a run in calls here.
  integer cell_gate, cell_drain, base, previous, next, after;
  real along_gate, along_drain, p0, p1, p2, p3, value_low, value_high, slope_low, slope_high;

  task cubic;
    if (along_gate < 0 || along_gate > 1) begin
      // Outside the sweep: straight on with the end slope
      value_low = along_gate < 0 ? p1 + (p2 - p1) * along_gate : p2 + (p2 - p1) * (along_gate - 1);
      slope_low = p2 - p1;
    end else begin
      value_low = 0.5 * (2*p1 + (p2 - p0)*along_gate + (2*p0 - 5*p1 + 4*p2 - p3)*along_gate*along_gate
                         + (3*p1 - p0 - 3*p2 + p3)*along_gate*along_gate*along_gate);
      slope_low = 0.5 * ((p2 - p0) + 2*(2*p0 - 5*p1 + 4*p2 - p3)*along_gate
                         + 3*(3*p1 - p0 - 3*p2 + p3)*along_gate*along_gate);
    end
  endtask

  // Drain grid cell and the share of the way across it, unclamped beyond the grid's ends
  task locate_drain;
    along_drain = (drain - drain_first) / drain_step;
    cell_drain = along_drain;
    if (cell_drain > along_drain) cell_drain = cell_drain - 1;
    if (cell_drain < 0) cell_drain = 0;
    if (cell_drain > drain_count - 2) cell_drain = drain_count - 2;
    along_drain = along_drain - cell_drain;
  endtask

  task transconductor;
    along_gate = (gate - gate_first) / gate_step;
    locate_drain;
    if (along_drain < 0) along_drain = 0;
    if (along_drain > 1) along_drain = 1;
    cell_gate = along_gate;
    if (cell_gate > along_gate) cell_gate = cell_gate - 1;
    if (cell_gate < 0) cell_gate = 0;
    if (cell_gate > gate_count - 2) cell_gate = gate_count - 2;
    along_gate = along_gate - cell_gate;
    previous = cell_gate > 0 ? cell_gate - 1 : 0;
    next = cell_gate + 1;
    after = cell_gate + 2 < gate_count ? cell_gate + 2 : gate_count - 1;

    base = cell_drain * gate_count;
    p0 = drain_current[base + previous];
    p1 = drain_current[base + cell_gate];
    p2 = drain_current[base + next];
    p3 = drain_current[base + after];
    cubic();
    value_high = value_low;
    slope_high = slope_low;
    base = base + gate_count;
    p0 = drain_current[base + previous];
    p1 = drain_current[base + cell_gate];
    p2 = drain_current[base + next];
    p3 = drain_current[base + after];
    cubic();

    // value_high holds the lower drain row, value_low the upper one
    sink_current = value_high + (value_low - value_high) * along_drain;
    gm = (slope_high + (slope_low - slope_high) * along_drain) / gate_step;
    gds = (value_low - value_high) / drain_step;
    if (sink_current < 0) begin
      sink_current = 0;
      gm = 0;
      gds = 0;
    end
  endtask

  // One PMOS unit at 10 uA and no cut, against the drain
  real unit, unit_slope;

  task unit_source;
    locate_drain;
    unit_slope = (unit_current[cell_drain+1] - unit_current[cell_drain]) / drain_step;
    unit = unit_current[cell_drain] + unit_slope * drain_step * along_drain;
    if (unit < 0) begin
      unit = 0;
      unit_slope = 0;
    end
  endtask

  // Unit current left by the regulator's cut, against the detected amplitude
  real unit_share;
  integer share_cell;
  real share_along;

  task cut;
    share_along = detected_vpp / share_step;
    share_cell = share_along;
    if (share_cell > share_along) share_cell = share_cell - 1;
    if (share_cell >= share_count - 1) unit_share = share[share_count-1];
    else if (share_cell < 0) unit_share = share[0];
    else unit_share = share[share_cell] + (share[share_cell+1] - share[share_cell]) * (share_along - share_cell);
  endtask

  // Gate volts per ampere of motional current at the present bias, for the start
  function automatic real gate_impedance;
    real omega, conductance, y11r, y11i, y12r, y12i, y21r, y21i, y22r, y22i;
    real determinant_r, determinant_i, top_r, top_i;
    omega = 2.0 * 3.141592653589793 * frequency;
    conductance = 1.0 / bias_resistance;
    y11r = conductance;
    y11i = omega * (pin_capacitance_xi + bridge_capacitance + shunt_capacitance);
    y12r = -conductance;
    y12i = -omega * (bridge_capacitance + shunt_capacitance);
    y21r = gm - conductance;
    y21i = y12i;
    y22r = gds - source_slope + conductance;
    y22i = omega * (pin_capacitance_xo + bridge_capacitance + shunt_capacitance);
    // Current into XI and out of XO: gate = (y22 + y12) / det
    determinant_r = y11r*y22r - y11i*y22i - (y12r*y21r - y12i*y21i);
    determinant_i = y11r*y22i + y11i*y22r - (y12r*y21i + y12i*y21r);
    top_r = y22r + y12r;
    top_i = y22i + y12i;
    return $sqrt((top_r*top_r + top_i*top_i) / (determinant_r*determinant_r + determinant_i*determinant_i));
  endfunction

  // One trapezoidal step of the arm and the pins, the nonlinear currents linearised at the start of
  // the step. The arm rows are eliminated first, leaving two equations in the pin changes.
  real h, c_gate, c_drain, c_bridge, conductance, scale;
  real f_arm, f_charge, f_gate, f_drain, arm_impedance, arm_free, arm_gain;
  real k_gate_gate, k_gate_drain, k_drain_gate, k_drain_drain, right_gate, right_drain, determinant;
  real change_gate, change_drain, change_arm;

  task advance;
    h = step_s;
    conductance = 1.0 / bias_resistance;
    c_bridge = bridge_capacitance + shunt_capacitance;
    c_gate = pin_capacitance_xi + c_bridge;
    c_drain = pin_capacitance_xo + c_bridge;

    transconductor();
    unit_source();
    cut();
    scale = units * unit_share * reference_level * reference_scale;
    source_current = scale * unit;
    source_slope = scale * unit_slope;

    f_arm = gate - drain - arm_voltage - motional_resistance * arm_current;
    f_charge = arm_current;
    f_gate = -arm_current + (drain - gate) * conductance;
    f_drain = arm_current + (gate - drain) * conductance + source_current - sink_current;

    // Arm: change_arm = arm_free + arm_gain (change_gate - change_drain)
    if (arm_released) begin
      arm_impedance = inductance / h + motional_resistance / 2 + h / (4 * motional_capacitance);
      arm_free = (f_arm - 0.5 * f_charge * h / motional_capacitance) / arm_impedance;
      arm_gain = 0.5 / arm_impedance;
    end else begin
      arm_free = 0;
      arm_gain = 0;
    end

    k_gate_gate = c_gate / h + conductance / 2 + 0.5 * arm_gain;
    k_gate_drain = -c_bridge / h - conductance / 2 - 0.5 * arm_gain;
    k_drain_gate = -c_bridge / h - (conductance - gm) / 2 - 0.5 * arm_gain;
    k_drain_drain = c_drain / h + (conductance - source_slope + gds) / 2 + 0.5 * arm_gain;
    right_gate = f_gate - 0.5 * arm_free;
    right_drain = f_drain + 0.5 * arm_free;
    determinant = k_gate_gate * k_drain_drain - k_gate_drain * k_drain_gate;
    change_gate = (right_gate * k_drain_drain - k_gate_drain * right_drain) / determinant;
    change_drain = (k_gate_gate * right_drain - k_drain_gate * right_gate) / determinant;
    change_arm = arm_free + arm_gain * (change_gate - change_drain);

    if (arm_released) arm_voltage += (f_charge + 0.5 * change_arm) * h / motional_capacitance;
    else arm_voltage += change_gate - change_drain;
    arm_current += change_arm;
    gate += change_gate;
    drain += change_drain;
  endtask

  // Detector, filter, flag and squarer, on the gate's part past its coupling
  real coupling_share, filter_share, bias_share;
  real swing;

  task sense;
    swing = gate - gate_average;
    gate_average += swing * coupling_share;
    // The mean of |v| is 2/pi of a sine's peak, so pi times it reads peak to peak
    detected_vpp += (3.141592653589793 * (swing < 0 ? -swing : swing) - detected_vpp) * filter_share;
    if (!bias_ok) amp_ok = 1'b0;
    else if (detected_vpp > flag_rise_vpp) amp_ok = 1'b1;
    else if (detected_vpp < flag_fall_vpp) amp_ok = 1'b0;
    if (swing > squarer_vpp / 2) CLK = 1'b1;
    else if (swing < -squarer_vpp / 2) CLK = 1'b0;
  endtask


  task rest;
    arm_current = 0.0;
    arm_voltage = 0.0;
    gate = 0.0;
    drain = 0.0;
    gate_average = 0.0;
    detected_vpp = 0.0;
    reference_level = 0.0;
    arm_released = 1'b0;
    bias_ok = 1'b0;
    amp_ok = 1'b0;
    CLK = 1'b0;
  endtask

  // Integration, one step of a steps_per_period-th of the crystal's period. The system functions
  // are called only when the crystal changes, since each call costs Icarus more than a step's sums.
  real now_s = 0.0;
  real period_ps, stepped_frequency = 0.0, stepped_delay = 0.0, stepped_capacitance = 0.0;
  integer stepped_count = 0;

  initial begin
    if (figure_count != 0) $fatal(1, "haaxo_model: parameters read twice");
    read_parameters();
    rest();
    enabled_at = 0.0;
    #0;
    forever begin
      if (frequency != stepped_frequency || regulator_delay != stepped_delay
          || motional_capacitance != stepped_capacitance || steps_per_period != stepped_count) begin
        if (steps_per_period < 16) $fatal(1, "haaxo_model: %0d steps a period are too few", steps_per_period);
        // The step is rounded to the picosecond, and the integration uses the rounded value
        period_ps = $rtoi(1.0e12 / frequency / steps_per_period + 0.5);
        step_s = period_ps * 1.0e-12;
        inductance = 1.0 / ((2.0 * 3.141592653589793 * frequency) ** 2 * motional_capacitance);
        // The coupling into the detector and squarer averages over four periods
        coupling_share = 1.0 / (4.0 * steps_per_period);
        filter_share = 1.0 - $exp(-step_s / regulator_delay);
        bias_share = 1.0 - $exp(-step_s / bias_rise_time);
        stepped_frequency = frequency;
        stepped_delay = regulator_delay;
        stepped_capacitance = motional_capacitance;
        stepped_count = steps_per_period;
      end

      if (!(EN === 1'b1 && VDD === 1'b1)) begin
        rest();
        enabled_at = now_s;
      end else begin
        reference_level += ((IBIAS === 1'b1 ? 1.0 : 0.0) - reference_level) * bias_share;
        if (IBIAS !== 1'b1) begin
          bias_ok = 1'b0;
          enabled_at = now_s;
        end else if (now_s - enabled_at >= bias_ok_delay) bias_ok = 1'b1;
        units = units_base + (RANGE === 1'b1 ? units_range : 0)
                + boost[0] + boost[1] + boost[2] + boost[3] + boost[4] + boost[5] + boost[6] + boost[7];
        advance();
        if (!arm_released && now_s - enabled_at >= arm_release_time) begin
          // Start in cosine phase: all the energy in L1, C1 at the pins' level
          arm_released = 1'b1;
          arm_current = start_gate_vpp / 2.0 / gate_impedance();
          arm_voltage = gate - drain;
        end
        sense();
      end
      step_count++;
      #(period_ps * 1.0e-3);
      now_s += step_s;
    end
  end

endmodule
