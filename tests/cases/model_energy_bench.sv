// Lossless arm: no amplifier current, no bias resistor and no R1, so the stored energy must hold

`timescale 1ns / 1ps

module model_energy_bench;

  localparam int Steps = 20;
  localparam int Checked = 100000;

  real xi, xo;
  logic en = 1'b0;
  logic clk, clock_ready;

  haaxo_model #(.STEPS_PER_PERIOD(Steps)) model (
      .XI(xi),
      .XO(xo),
      .IBIAS(1'b1),
      .EN(en),
      .RANGE(1'b1),
      .CLK(clk),
      .CLOCK_READY(clock_ready),
      .VDD(1'b1)
  );

  function automatic real energy;
    real across, inductance;
    across = model.gate - model.drain;
    inductance = 1.0 / ((2.0 * 3.141592653589793 * model.frequency) ** 2 * model.motional_capacitance);
    return 0.5 * inductance * model.arm_current ** 2 + 0.5 * model.motional_capacitance * model.arm_voltage ** 2
           + 0.5 * model.pin_capacitance_xi * model.gate ** 2 + 0.5 * model.pin_capacitance_xo * model.drain ** 2
           + 0.5 * (model.bridge_capacitance + model.shunt_capacitance) * across ** 2;
  endfunction

  real start, peak_start = 0.0, peak_end = 0.0;
  integer first;

  initial begin
    model.motional_resistance = 0.0;
    #10 en = 1'b1;
    wait (model.arm_released === 1'b1);
    @(model.step_count);
    first = model.step_count;
    start = energy();
    repeat (Steps * 50) begin
      @(model.step_count);
      if (model.arm_current > peak_start) peak_start = model.arm_current;
    end
    while (model.step_count < first + Checked) @(model.step_count);
    repeat (Steps * 50) begin
      @(model.step_count);
      if (model.arm_current > peak_end) peak_end = model.arm_current;
    end
    $display("steps = %0d", model.step_count - first);
    $display("energy_start = %.15e", start);
    $display("energy_end = %.15e", energy());
    $display("current_peak_start = %.15e", peak_start);
    $display("current_peak_end = %.15e", peak_end);
    $finish;
  end

endmodule
