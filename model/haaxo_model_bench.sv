// Start-up, regulation and reference step of the model, with its envelope cycle by cycle

`timescale 1ns / 1ps

module haaxo_model_bench;

  // Start-up runs at 20 steps a period and regulation at 40, see the model's steps_per_period
  localparam int StartSteps = 20;
  localparam int Steps = 40;
  localparam real EnableAt = 100.0;

  real xi, xo;
  logic ibias = 1'b1;
  logic en = 1'b0;
  logic range_select = 1'b1;
  logic vdd = 1'b1;
  logic clk, clock_ready;

  haaxo_model #(.STEPS_PER_PERIOD(StartSteps)) model (
      .XI(xi),
      .XO(xo),
      .IBIAS(ibias),
      .EN(en),
      .RANGE(range_select),
      .CLK(clk),
      .CLOCK_READY(clock_ready),
      .VDD(vdd)
  );

  // Per-cycle envelope: the fundamental of the gate and of the arm current over each period, since
  // the largest of 20 samples reads up to 1.2% low and would pass for ripple. The tables hold 40
  // points and are walked in strides at 20 steps a period.
  integer envelope_file = 0;
  integer step_in_cycle = 0;
  real sine[0:Steps-1];
  real cosine[0:Steps-1];
  real gate_sine = 0.0, gate_cosine = 0.0, arm_sine = 0.0, arm_cosine = 0.0;

  initial
    for (int k = 0; k < Steps; k++) begin
      sine[k] = $sin(2.0 * 3.141592653589793 * k / Steps);
      cosine[k] = $cos(2.0 * 3.141592653589793 * k / Steps);
    end

  integer stride;

  always @(model.step_count) begin
    stride = Steps / model.steps_per_period;
    gate_sine += xi * sine[step_in_cycle] * stride;
    gate_cosine += xi * cosine[step_in_cycle] * stride;
    arm_sine += model.arm_current * sine[step_in_cycle] * stride;
    arm_cosine += model.arm_current * cosine[step_in_cycle] * stride;
    step_in_cycle += stride;
    if (step_in_cycle >= Steps) begin
      if (envelope_file != 0 && en)
        $fdisplay(envelope_file, "%.9e %.6e %.6e %0d %0d %0d", $realtime * 1.0e-9 - EnableAt * 1.0e-9,
                  4.0 / Steps * $sqrt(gate_sine * gate_sine + gate_cosine * gate_cosine),
                  2.0 / Steps * $sqrt(arm_sine * arm_sine + arm_cosine * arm_cosine), model.units, model.amp_ok,
                  clock_ready);
      step_in_cycle = 0;
      gate_sine = 0.0;
      gate_cosine = 0.0;
      arm_sine = 0.0;
      arm_cosine = 0.0;
    end
  end

  initial begin
    real value, limit_s, regulate_s, hold_s, step_scale;
    integer select;
    string path;

    // Crystal and case
    if ($value$plusargs("frequency=%f", value)) model.frequency = value;
    if ($value$plusargs("motional_capacitance=%f", value)) model.motional_capacitance = value;
    if ($value$plusargs("motional_resistance=%f", value)) model.motional_resistance = value;
    if ($value$plusargs("shunt_capacitance=%f", value)) model.shunt_capacitance = value;
    if ($value$plusargs("start_gate_vpp=%f", value)) model.start_gate_vpp = value;
    if ($value$plusargs("range=%d", select)) range_select = select[0];
    if (!$value$plusargs("limit=%f", limit_s)) $fatal(1, "bench: no +limit=SECONDS");
    if (!$value$plusargs("regulate=%f", regulate_s)) regulate_s = 0.0;
    if (!$value$plusargs("hold=%f", hold_s)) hold_s = 0.0;
    if (!$value$plusargs("step_scale=%f", step_scale)) step_scale = 1.1;
    if ($value$plusargs("envelope=%s", path)) begin
      envelope_file = $fopen(path, "w");
      if (envelope_file == 0) $fatal(1, "bench: cannot write %s", path);
      $fdisplay(envelope_file, "time_s gate_vpp_v arm_peak_a units amp_ok clock_ready");
    end

    #(EnableAt) en = 1'b1;
    fork
      wait (clock_ready === 1'b1);
      #(limit_s * 1.0e9);
    join_any
    disable fork;
    if (clock_ready !== 1'b1) begin
      $display("clock_ready_s = none");
      $display("limit_s = %.9e", limit_s);
      if (envelope_file != 0) $fclose(envelope_file);
      $finish;
    end
    $display("clock_ready_s = %.9e", $realtime * 1.0e-9 - EnableAt * 1.0e-9);

    // The switch waits for the end of a cycle of the envelope
    wait (step_in_cycle == 0);
    model.steps_per_period = Steps;

    if (regulate_s > 0) begin
      #(regulate_s * 1.0e9);
      $display("step_at_s = %.9e", $realtime * 1.0e-9 - EnableAt * 1.0e-9);
      model.reference_scale = step_scale;
      #(hold_s * 1.0e9);
    end
    $display("end_s = %.9e", $realtime * 1.0e-9 - EnableAt * 1.0e-9);
    if (envelope_file != 0) $fclose(envelope_file);
    $finish;
  end

endmodule
