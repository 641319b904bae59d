// The sequencer as the whole-circuit benches co-simulate it in ngspice.
`timescale 1ns / 1ps

module sequencer_cosim (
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
    output logic timeout
);

  logic sleep;
  logic started = 1'b0;

  // ngspice sets the inputs' first levels at time 0 without an event, so a reset held low from
  // power-up would never reach an edge-triggered flop. RST_N is seen high for the first picosecond,
  // which turns that level into a falling edge, as the netlist's level-sensitive resets would act.
  initial #0.001 started = 1'b1;

  sequencer_top u_top (
      .rst_n(rst_n || !started),
      .*
  );

endmodule
