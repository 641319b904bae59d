// Huarail sequencer: the always-on control and the logic on its switched supply.
`timescale 1ns / 1ps

module sequencer_top (
    input  logic clk,
    input  logic rst_n,
    input  logic pd,
    input  logic vpp_ok,
    output logic bias_en,
    output logic div_en,
    output logic pump_en,
    output logic boost,
    output logic assist,
    output logic gate_en,
    output logic ready,
    output logic timeout,
    output logic sleep
);

  logic gclk, logic_rst_n;
  logic idle, clock_stop;
  logic bias_en_n, div_en_n, pump_en_n, boost_n, assist_n, gate_en_n, ready_n, timeout_n;

  always_on u_always_on (.*);

  sequencer u_logic (
      .clk  (gclk),
      .rst_n(logic_rst_n),
      .*
  );

endmodule
