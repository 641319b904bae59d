// Always-on control of the sequencer: sleep latch, clock gate, power good and isolation.
`timescale 1ns / 1ps

module always_on (
    input  logic clk,
    input  logic rst_n,
    input  logic pd,
    input  logic idle,          // from the switched logic, floating in sleep
    input  logic clock_stop,
    input  logic bias_en_n,
    input  logic div_en_n,
    input  logic pump_en_n,
    input  logic boost_n,
    input  logic assist_n,
    input  logic gate_en_n,
    input  logic ready_n,
    input  logic timeout_n,
    output logic sleep,         // header gate, high turns the switched rail off
    output logic gclk,
    output logic logic_rst_n,
    output logic bias_en,
    output logic div_en,
    output logic pump_en,
    output logic boost,
    output logic assist,
    output logic gate_en,
    output logic ready,
    output logic timeout
);

  logic pg_first, pg;
  logic pg_rst_n;
  logic gate_enable;

  // SLEEP LATCH
  // Reset-dominant: PD low or RST_N low clears it at once, so a wake never waits for the clock. While
  // pg is low the logic is held in reset, which is the resting OFF, so idle reads high then. Without
  // that, RST_N released with PD high and CLK stopped would leave the logic powered.
  always_latch begin
    if (!(pd && rst_n)) sleep = 1'b0;
    else if (idle || !pg) sleep = 1'b1;
  end

  // CLOCK GATE
  // Forced open while the rail comes up, so the power-good pair gets its edges, and shut in sleep,
  // so CLK reaches no gate of the switched rail.
  assign gate_enable = !sleep && !(clock_stop && pg);

  clock_gate u_clock_gate (
      .clk   (clk),
      .enable(gate_enable),
      .gclk  (gclk)
  );

  // POWER GOOD
  assign pg_rst_n = rst_n && !sleep;

  always_ff @(posedge gclk or negedge pg_rst_n) begin
    if (!pg_rst_n) begin
      pg_first <= 1'b0;
      pg       <= 1'b0;
    end else begin
      pg_first <= 1'b1;
      pg       <= pg_first;
    end
  end

  assign logic_rst_n = rst_n && pg;

  // ISOLATION
  // OFF values while pg is low.
  assign bias_en = !bias_en_n && pg;
  assign div_en  = !div_en_n && pg;
  assign pump_en = !pump_en_n && pg;
  assign boost   = !boost_n && pg;
  assign assist  = !assist_n && pg;
  assign gate_en = !gate_en_n && pg;
  assign ready   = !ready_n && pg;
  assign timeout = !timeout_n && pg;

endmodule
