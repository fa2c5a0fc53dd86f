// Switching activity of the routed logic inside the model, for report_power

`timescale 1ns / 1ps

module activity_bench;

  real xi, xo;
  logic ibias = 1'b1;
  logic en = 1'b1;
  logic range_select = 1'b1;
  logic vdd = 1'b1;
  logic clk, clock_ready;
  string path;
  realtime start;

  haaxo_model model (
      .XI(xi),
      .XO(xo),
      .IBIAS(ibias),
      .EN(en),
      .RANGE(range_select),
      .CLK(clk),
      .CLOCK_READY(clock_ready),
      .VDD(vdd)
  );

  // Dump from the flag's rise to CLOCK_READY: count, step-down and hold, the busiest stretch
  initial begin
    if (!$value$plusargs("vcd=%s", path)) $fatal(1, "activity_bench: no +vcd=FILE");
    #1;
    model.start_gate_vpp = 0.8 * model.flag_rise_vpp;
    fork
      begin
        wait (model.amp_ok === 1'b1);
        $dumpfile(path);
        $dumpvars(0, activity_bench.model.control);
        start = $realtime;
        wait (clock_ready === 1'b1);
        $display("window_ns %0.1f", $realtime - start);
      end
      #500_000;
    join_any
    if (clock_ready !== 1'b1) $fatal(1, "activity_bench: no CLOCK_READY within 500 us");
    $finish;
  end

endmodule
