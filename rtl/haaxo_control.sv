// The start-up sequencer of the oscillator. Out of reset every boost unit is on (in reset all are
// off), and once the amplitude flag has been seen for COUNT_CYCLES cycles of the squared clock the
// units step off one per STEP_CYCLES cycles; HOLD_CYCLES later clock_ready rises. If the flag drops
// at any time, even for less than a clock, it clears the synchroniser at once, so boost returns and
// clock_ready falls without waiting for a clock, and the sequence starts again.

`timescale 1ns / 1ps

module haaxo_control #(
    parameter int BOOST_UNITS  = 8,
    parameter int COUNT_CYCLES = 1024,
    parameter int STEP_CYCLES  = 32,
    parameter int HOLD_CYCLES  = 256
) (
    input  logic                   clk,
    input  logic                   en,
    input  logic                   bias_ok,
    input  logic                   amp_ok,
    output logic [BOOST_UNITS-1:0] boost,
    output logic                   clock_ready
);

  localparam int CounterWidth = $clog2(COUNT_CYCLES);

  typedef enum logic [1:0] {
    COUNT,
    STEP,
    HOLD,
    READY
  } phase_t;

  logic reset_n;
  logic flag_reset_n;
  logic [1:0] flag_sync;
  logic flag;
  phase_t phase;
  logic [CounterWidth-1:0] counter;
  logic [BOOST_UNITS-1:0] boost_held;

  assign reset_n = en & bias_ok;

  // Amplitude flag synchroniser
  // A low flag clears both stages, so that a dip shorter than a clock still restarts the sequence
  // and cannot let clock_ready return while the phase is still READY. Its release only meets a
  // zero in the second stage, so the first stage alone can go metastable, as in any synchroniser.
  assign flag_reset_n = reset_n & amp_ok;

  always_ff @(posedge clk or negedge flag_reset_n) begin
    if (!flag_reset_n) flag_sync <= '0;
    else flag_sync <= {flag_sync[0], amp_ok};
  end

  assign flag = flag_sync[1];

  // Sequence
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      phase <= COUNT;
      counter <= '0;
      boost_held <= '1;
    end else if (!flag) begin
      phase <= COUNT;
      counter <= '0;
      boost_held <= '1;
    end else begin
      case (phase)
        COUNT: begin
          if (counter == CounterWidth'(COUNT_CYCLES - 1)) begin
            phase   <= STEP;
            counter <= '0;
          end else begin
            counter <= counter + 1'b1;
          end
        end

        STEP: begin
          if (counter == CounterWidth'(STEP_CYCLES - 1)) begin
            counter <= '0;
            boost_held <= boost_held >> 1;
            if (boost_held == BOOST_UNITS'(1)) phase <= HOLD;
          end else begin
            counter <= counter + 1'b1;
          end
        end

        HOLD: begin
          if (counter == CounterWidth'(HOLD_CYCLES - 1)) begin
            phase   <= READY;
            counter <= '0;
          end else begin
            counter <= counter + 1'b1;
          end
        end

        default: counter <= '0;
      endcase
    end
  end

  // A lost flag acts through the synchroniser's clear, since the clock may be dying with the
  // amplitude. Boost is held off in reset, so that no unit gate is left near PBIAS while EN is low.
  assign boost = reset_n ? (boost_held | {BOOST_UNITS{~flag}}) : '0;
  assign clock_ready = reset_n & (phase == READY) & flag;

endmodule
