`timescale 1ns / 1ps

// Dry run of the macro host without ngspice, for the length of the macro run. The clock follows the macro
// deck's oscillator: 20 MHz, and a half period of +slow/2 (ns) in a grade's settle and hold, with the phase
// carried over when the rate changes.
module macro_dry;

  logic clk = 1'b0;
  logic [28:0] array_controls;
  logic [10:0] supply_controls;
  logic slow_clock;

  macro_host host (.in({clk, 1'b0}), .array_controls, .supply_controls, .slow_clock);

  real slow_ns = 50.0;
  real phase = 0.0;
  real started, half;

  initial void'($value$plusargs("slow=%f", slow_ns));

  always begin
    started = $realtime;
    half = (slow_clock === 1'b1) ? slow_ns / 2.0 : 25.0;
    fork : half_period
      #((1.0 - phase) * half) phase = 1.0;
      @(slow_clock) phase = phase + ($realtime - started) / half;
    join_any
    disable half_period;
    if (phase > 0.999999) begin
      clk = ~clk;
      phase = 0.0;
    end
  end

endmodule
