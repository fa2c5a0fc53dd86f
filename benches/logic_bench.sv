// Self-checking testbench of haaxo_control, around the model and on an ideal clock

`timescale 1ns / 1ps

// Judges one haaxo_control from its ports alone
module sequence_checker #(
    parameter NAME = "control"
) (
    input logic       clk,
    input logic       en,
    input logic       bias_ok,
    input logic       amp_ok,
    input logic [7:0] boost,
    input logic       clock_ready
);

  // Edges counted from the first clock edge that samples amp_ok high
  localparam int SyncEdges = 2;
  localparam int FirstStep = SyncEdges + 1024 + 32;
  localparam int LastStep = SyncEdges + 1024 + 8 * 32;
  localparam int ReadyEdge = LastStep + 256;
  localparam realtime Settle = 0.001;

  logic reset_n;
  assign reset_n = en & bias_ok;

  int failures = 0;
  int unknown_outputs = 0;
  int high_edges = 0;
  int offset = 0;
  bit rise_tie = 0;
  bit reset_seen = 0;
  int first_steps = 0;
  int ready_entries = 0;
  int lost_flags_ready = 0;
  int resets_by_en = 0;
  int resets_by_bias = 0;
  realtime amp_ok_changed = -1.0;
  realtime boost_changed = -1.0;
  realtime ready_changed = -1.0;

  task automatic fail(input string check);
    failures++;
    $display("FAILED %0s.%0s at %0.3f ns", NAME, check, $realtime);
  endtask

  // Counts for benches/logic_bench.py, with the bench's own failed checks added
  task automatic report(input int bench_failures);
    $display("failures = %0d", failures + bench_failures);
    $display("unknown_outputs = %0d", unknown_outputs);
  endtask

  function automatic logic [7:0] units_on(input int edges);
    int stepped;
    if (edges < FirstStep) return 8'hff;
    stepped = (edges - SyncEdges - 1024) / 32;
    if (stepped >= 8) return 8'h00;
    return 8'hff >> stepped;
  endfunction

  function automatic int sequence_edges();
    return high_edges + offset;
  endfunction

  // Reset test
  task automatic sample_outputs();
    if (reset_seen && ($isunknown(boost) || $isunknown(clock_ready))) begin
      unknown_outputs++;
      $display("UNKNOWN %0s boost %b clock_ready %b at %0.3f ns", NAME, boost, clock_ready, $realtime);
    end
  endtask

  // Zero-delay logic settles within its time step, so each change is judged just after it
  always @(boost or clock_ready) begin
    #(Settle);
    sample_outputs();
    if (reset_n === 1'b0 && (boost !== 8'h00 || clock_ready !== 1'b0)) fail("reset_outputs_off");
  end

  always @(amp_ok) amp_ok_changed = $realtime;
  always @(boost) boost_changed = $realtime;
  always @(clock_ready) ready_changed = $realtime;

  // Sequence, judged just after each edge
  int ended_run = 0;
  realtime ended_at = -1.0;

  always @(posedge clk) begin
    realtime clock_edge;
    int edges;
    clock_edge = $realtime;
    if (reset_n !== 1'b1) begin
      high_edges = 0;
    end else if (amp_ok === 1'b1) begin
      high_edges++;
      if (high_edges == 1) offset = 0;
    end else begin
      if (high_edges > 0) begin
        ended_run = high_edges + offset;
        ended_at = clock_edge;
      end
      high_edges = 0;
    end

    #(Settle);
    sample_outputs();
    if (high_edges == 1) rise_tie = amp_ok_changed == clock_edge;
    edges = sequence_edges();
    if (reset_n === 1'b0) begin
      if (boost !== 8'h00 || clock_ready !== 1'b0) fail("reset_outputs_off");
    end else if (reset_n !== 1'b1 || amp_ok_changed > clock_edge) begin
      // Inputs unknown, or amp_ok moved just after the edge
    end else if (amp_ok !== 1'b1) begin
      if (boost !== 8'hff) fail("no_count_before_flag");
      if (clock_ready !== 1'b0) fail("no_ready_without_flag");
    end else begin
      // amp_ok rose on the very edge, so the RTL may have sampled it one edge later than we did
      if (rise_tie && offset == 0 && edges == FirstStep && boost == 8'hff) begin
        offset = -1;
        edges--;
      end
      if (boost !== units_on(edges)) begin
        if (edges <= FirstStep) fail("count_1024");
        else fail("step_down");
      end
      if (edges == FirstStep && boost === 8'h7f) first_steps++;
      if (clock_ready !== (edges >= ReadyEdge)) fail("clock_ready_after_256");
      if (edges == ReadyEdge && clock_ready === 1'b1) ready_entries++;
    end
  end

  // Lost flag: boost back and CLOCK_READY low in the same time step
  logic amp_ok_before = 1'bx;
  always @(amp_ok) begin
    realtime fall;
    int edges;
    if (amp_ok === 1'b0 && amp_ok_before === 1'b1 && reset_n === 1'b1) begin
      fall = $realtime;
      // An edge in this same time step may have ended the run already
      edges = high_edges == 0 && ended_at == fall ? ended_run : sequence_edges();
      if (edges >= ReadyEdge) lost_flags_ready++;

      // Any fall restarts the sequence, even one that no clock edge samples
      high_edges = 0;
      offset = 0;
      #(Settle);
      if (boost !== 8'hff || (edges >= FirstStep && boost_changed != fall)) fail("lost_flag_reboost");
      if (clock_ready !== 1'b0 || (edges >= ReadyEdge && ready_changed != fall))
        fail("lost_flag_ready_low");
    end
    amp_ok_before = amp_ok;
  end

  // Reset by EN or bias_ok, and its release
  logic reset_before = 1'bx;
  always @(reset_n) begin
    if (reset_n === 1'b0) begin
      reset_seen = 1;
      if (reset_before === 1'b1) begin
        if (en === 1'b0) resets_by_en++;
        else resets_by_bias++;
      end
      reset_before = reset_n;
      high_edges = 0;
      #(Settle);
      if (boost !== 8'h00 || clock_ready !== 1'b0) fail("reset_outputs_off");
    end else if (reset_n === 1'b1 && reset_before === 1'b0) begin
      reset_before = reset_n;
      high_edges = 0;
      #(Settle);
      if (boost !== 8'hff || clock_ready !== 1'b0) fail("boost_on_at_enable");
    end else begin
      reset_before = reset_n;
    end
  end

endmodule


// Model at its typical parameters, EN tied high through power-up
module logic_bench_model;

  localparam realtime Limit = 250_000.0;

  int failures = 0;

  task automatic fail(input string check);
    failures++;
    $display("FAILED bench.%0s at %0.3f ns", check, $realtime);
  endtask

  real model_xi, model_xo;
  logic model_ibias = 1'b1;
  logic model_en = 1'b1;
  logic model_range = 1'b1;
  logic model_vdd = 1'b0;
  logic model_clk, model_ready;

  // The model's coarsest step, to keep the run short: the logic sees only the clock and the flag
  haaxo_model #(.STEPS_PER_PERIOD(16)) model (
      .XI(model_xi),
      .XO(model_xo),
      .IBIAS(model_ibias),
      .EN(model_en),
      .RANGE(model_range),
      .CLK(model_clk),
      .CLOCK_READY(model_ready),
      .VDD(model_vdd)
  );

  sequence_checker #(.NAME("model")) model_check (
      .clk(model_clk),
      .en(model_en & model_vdd),
      .bias_ok(model.bias_ok),
      .amp_ok(model.amp_ok),
      .boost(model.control.boost),
      .clock_ready(model_ready)
  );

  task automatic model_until_ready(input int entries, input string scenario);
    fork
      wait (model_check.ready_entries >= entries);
      #(Limit);
    join_any
    disable fork;
    if (model_check.ready_entries < entries) fail({"model_reaches_ready_", scenario});
    else $display("model: CLOCK_READY (%0s) at %0.1f ns", scenario, $realtime);
  endtask

  task automatic model_run();
    real resistance;

    // Supply up with EN already high, then the crystal released just under the flag
    #50;
    model_vdd = 1'b1;
    model.start_gate_vpp = 0.8 * model.flag_rise_vpp;
    model_until_ready(1, "first");
    repeat (100) @(posedge model_clk);

    // Flag lost through a lossy crystal, then back
    resistance = model.motional_resistance;
    model.motional_resistance = 50 * resistance;
    fork
      wait (model.amp_ok === 1'b0);
      #(Limit);
    join_any
    disable fork;
    model.motional_resistance = resistance;
    if (model_check.lost_flags_ready != 1) fail("model_loses_flag");
    model_until_ready(2, "again");
    repeat (100) @(posedge model_clk);

    // Reference lost while ready
    model_ibias = 1'b0;
    #500;
    if (model_check.resets_by_bias != 1 || model_ready !== 1'b0) fail("model_bias_ok_reset");
    if (model_check.first_steps != 2) fail("model_first_steps");
  endtask

  initial begin
    model_run();
    model_check.report(failures);
    $finish;
  end

endmodule


// RTL alone on an ideal 40 ns clock, for the EN pulses in every phase
module logic_bench_direct;

  localparam int ReadyEdge = 2 + 1024 + 8 * 32 + 256;

  int failures = 0;

  task automatic fail(input string check);
    failures++;
    $display("FAILED bench.%0s at %0.3f ns", check, $realtime);
  endtask

  logic direct_clk = 1'b0;
  logic direct_en = 1'bx;
  logic direct_bias_ok = 1'bx;
  logic direct_amp_ok = 1'bx;
  logic [7:0] direct_boost;
  logic direct_ready;

  always #20 direct_clk = ~direct_clk;

  haaxo_control direct (
      .clk(direct_clk),
      .en(direct_en),
      .bias_ok(direct_bias_ok),
      .amp_ok(direct_amp_ok),
      .boost(direct_boost),
      .clock_ready(direct_ready)
  );

  sequence_checker #(.NAME("direct")) direct_check (
      .clk(direct_clk),
      .en(direct_en),
      .bias_ok(direct_bias_ok),
      .amp_ok(direct_amp_ok),
      .boost(direct_boost),
      .clock_ready(direct_ready)
  );

  // Inputs move this long after a rising edge, well clear of the next
  task automatic after_edges(input int edges, input realtime delay);
    repeat (edges) @(posedge direct_clk);
    #(delay);
  endtask

  task automatic direct_to(input int edges, input string scenario);
    int waited;
    waited = 0;
    while (direct_check.high_edges < edges && waited < 4 * ReadyEdge) begin
      @(posedge direct_clk);
      waited++;
    end
    #7;
    if (direct_check.high_edges < edges) fail({"direct_reaches_", scenario});
  endtask

  task automatic direct_ready_again(input string scenario);
    int entries;
    entries = direct_check.ready_entries;
    direct_to(ReadyEdge + 20, scenario);
    if (direct_check.ready_entries != entries + 1) fail({"direct_sequence_again_", scenario});
  endtask

  // EN low pulse of the given width in the given phase, then the sequence again
  task automatic direct_pulse(input string phase, input int edges, input realtime width, input realtime delay);
    int resets;
    resets = direct_check.resets_by_en;
    if (edges > 0) direct_to(edges, phase);
    else after_edges(50, 0);
    after_edges(1, delay);
    direct_en = 1'b0;
    #(width);
    direct_en = 1'b1;
    if (direct_check.resets_by_en != resets + 1) fail({"direct_en_pulse_", phase});
    if (edges == 0) begin
      after_edges(40, 9);
      direct_amp_ok = 1'b1;
    end
    direct_ready_again({"after_en_pulse_", phase});
  endtask

  task automatic direct_run();
    realtime widths[3];
    widths = '{100.0, 33.0, 1.0};

    // Clock edges before any input is known, then EN high with bias_ok low
    #100;
    direct_en = 1'b1;
    direct_bias_ok = 1'b0;
    #60;
    direct_amp_ok = 1'b0;
    #840;
    direct_bias_ok = 1'b1;

    // Runt clocks without the flag, then the whole sequence
    after_edges(3000, 9);
    direct_amp_ok = 1'b1;
    direct_ready_again("first");
    after_edges(100, 0);

    // Lost flag while ready, and while stepping
    after_edges(1, 13);
    direct_amp_ok = 1'b0;
    after_edges(10, 13);
    direct_amp_ok = 1'b1;
    direct_to(1200, "stepping");
    after_edges(1, 29);
    direct_amp_ok = 1'b0;
    after_edges(5, 3);
    direct_amp_ok = 1'b1;
    direct_ready_again("lost_flag");

    // Flag dip shorter than a clock while ready
    after_edges(1, 7);
    direct_amp_ok = 1'b0;
    #5;
    direct_amp_ok = 1'b1;
    direct_ready_again("short_dip");

    // EN pulses in every phase
    foreach (widths[index]) begin
      direct_amp_ok = 1'b0;
      direct_pulse("before_flag", 0, widths[index], 3 + 5 * index);
      direct_pulse("counting", 600, widths[index], 5 + 7 * index);
      direct_pulse("stepping", 1150, widths[index], 11 + 3 * index);
      direct_pulse("holding", 1400, widths[index], 23 - 5 * index);
      direct_pulse("ready", ReadyEdge + 50, widths[index], 2 + 9 * index);
    end

    // bias_ok lost while ready and while counting
    after_edges(1, 17);
    direct_bias_ok = 1'b0;
    #300;
    direct_bias_ok = 1'b1;
    direct_ready_again("bias_ok_ready");
    direct_to(300, "bias_ok_counting");
    after_edges(1, 4);
    direct_bias_ok = 1'b0;
    #80;
    direct_bias_ok = 1'b1;
    direct_ready_again("bias_ok_counting");
    if (direct_check.resets_by_bias != 2) fail("direct_bias_ok_resets");
    after_edges(20, 0);
  endtask

  initial begin
    direct_run();
    direct_check.report(failures);
    $finish;
  end

  initial begin
    #5ms;
    $display("FAILED bench.timeout at %0.3f ns", $realtime);
    $fatal(1, "logic_bench_direct did not finish");
  end

endmodule
