// Reset test of the sequencer from unknown inputs and unknown state.
`timescale 1ns / 1ps

module reset_test;

  localparam int Cases = 8;
  localparam int Outputs = 9;
  localparam int Cosim = 7;             // the case that runs the whole-circuit benches' wrapper
  localparam real HalfPeriod = 25.0;
  localparam time RunTime = 40us;

  string case_name[Cases] = '{
      "clock running, PD high at release",
      "clock stopped low in reset",
      "clock stopped high in reset",
      "clock unknown in reset",
      "clock running, PD low at release",
      "reset during a wake, inputs unknown in reset",
      "clock stopped at release, started later",
      "reset low from time 0 without an edge, clock started later"
  };
  string output_name[Outputs] = '{
      "bias_en", "div_en", "pump_en", "boost", "assist", "gate_en", "ready", "timeout", "sleep"
  };

  bit unknown[Cases][Outputs];
  int events = 0;
  bit finished[Cases];
  bit woke[Cases];

  for (genvar index = 0; index < Cases; index++) begin : cases
    // Inputs start unknown, except in the last case, where they hold defined levels from time 0
    // with no event, as ngspice hands them to the co-simulated logic (design review RV17).
    logic clk = index == Cosim ? 1'b0 : 1'bx;
    logic rst_n = index == Cosim ? 1'b0 : 1'bx;
    logic pd = index == Cosim ? 1'b0 : 1'bx;
    logic vpp_ok = index == Cosim ? 1'b0 : 1'bx;
    logic bias_en, div_en, pump_en, boost, assist, gate_en, ready, timeout, sleep;
    logic [Outputs-1:0] outputs;
    bit clock_on = 0;
    bit checking = 0;

    if (index == Cosim) begin : cosim
      sequencer_cosim dut (.*);
      assign sleep = dut.sleep;
    end else begin : top
      sequencer_top dut (.*);
    end

    assign outputs = {sleep, timeout, ready, gate_en, assist, boost, pump_en, div_en, bias_en};

    // CLOCK
    // The clock starts unknown and toggles only while clock_on is set.
    always begin
      wait (clock_on);
      #HalfPeriod clk = clk === 1'b1 ? 1'b0 : 1'b1;
    end

    // STAND-IN FOR THE COMPARATOR
    // Low through the first cycles of SETTLE, high 40 cycles after bias_en rises.
    always @(posedge bias_en) if (checking) begin
      repeat (40) @(posedge clk);
      if (bias_en === 1'b1) vpp_ok = 1'b1;
    end

    // CHECK
    task automatic check_outputs();
      for (int bit_index = 0; bit_index < Outputs; bit_index++)
        if ($isunknown(outputs[bit_index]) && !unknown[index][bit_index]) begin
          unknown[index][bit_index] = 1;
          events++;
          $display("case %0d (%s): %s unknown at %0t ns", index, case_name[index],
                   output_name[bit_index], $time);
        end
    endtask

    always @(outputs) if (checking) check_outputs();
    always @(clk) if (checking) #1 check_outputs();

    // WAKE
    // Every case ends with PD low and the clock running, so a wake must start after the last release.
    always @(negedge rst_n) woke[index] = 0;
    always @(posedge bias_en) if (rst_n === 1'b1) woke[index] = 1;

    task automatic assert_reset();
      rst_n = 1'b0;
      #1 checking = 1;
      check_outputs();
    endtask

    // STIMULUS
    initial begin
      case (index)
        0: begin
          clk = 1'b0;
          clock_on = 1;
          #40 assert_reset();
          #200 pd = 1'b1;
          vpp_ok = 1'b0;
          #210 rst_n = 1'b1;
          #2000 pd = 1'b0;
        end
        1: begin
          clk = 1'b0;
          #40 assert_reset();
          #200 pd = 1'b0;
          vpp_ok = 1'b0;
          #200 rst_n = 1'b1;
          #100 clock_on = 1;
        end
        2: begin
          clk = 1'b1;
          #40 assert_reset();
          #200 pd = 1'b0;
          vpp_ok = 1'b0;
          #200 rst_n = 1'b1;
          #100 clock_on = 1;
        end
        3: begin
          #40 assert_reset();
          #200 pd = 1'b1;
          vpp_ok = 1'b0;
          #100 clk = 1'b0;
          clock_on = 1;
          #310 rst_n = 1'b1;
          #1000 pd = 1'b0;
        end
        4: begin
          clk = 1'b0;
          clock_on = 1;
          #40 assert_reset();
          #300 pd = 1'b0;
          vpp_ok = 1'b0;
          #113 rst_n = 1'b1;
        end
        5: begin
          clk = 1'b0;
          clock_on = 1;
          #40 assert_reset();
          #100 pd = 1'b0;
          vpp_ok = 1'b0;
          #100 rst_n = 1'b1;
          #1500;
          rst_n = 1'b0;
          pd = 1'bx;
          vpp_ok = 1'bx;
          #500 pd = 1'b1;
          vpp_ok = 1'b0;
          #200 rst_n = 1'b1;
          #1000 pd = 1'b0;
        end
        6: begin
          clk = 1'b0;
          clock_on = 1;
          #40 assert_reset();
          #200 pd = 1'b0;
          vpp_ok = 1'b0;
          #37 clock_on = 0;
          #100 rst_n = 1'b1;
          #1000 clock_on = 1;
        end
        7: begin
          #1 checking = 1;
          check_outputs();
          #299 rst_n = 1'b1;
          #2700 clock_on = 1;
        end
      endcase
      #(RunTime - $time);
      check_outputs();
      finished[index] = 1;
    end
  end

  // SUMMARY
  initial begin
    int total;
    #(RunTime + 1);
    total = 0;
    foreach (unknown[index, bit_index]) total += unknown[index][bit_index];
    foreach (finished[index]) if (!finished[index]) $display("case %0d did not finish", index);
    foreach (woke[index]) if (!woke[index]) $display("case %0d started no wake", index);
    $display("reset test: %0d cases, %0d outputs each", Cases, Outputs);
    $display("unknown_outputs = %0d", total);
    $finish;
  end

endmodule
