// Replays a stimulus file into the sequencer and prints its state and outputs after every rising edge.
`timescale 1ns / 1ps

module sequencer_lockstep;

  logic clk = 0, rst_n = 0, pd = 1, vpp_ok = 0;
  logic bias_en, div_en, pump_en, boost, assist, gate_en, ready, timeout, sleep;

  sequencer_top dut (.*);

  integer stimulus, fields, reset_level, pd_level, ok_level;
  string path;

  // Inputs change on the falling edge, half a period from the rising edge that samples them.
  initial begin
    if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "no +stimulus=FILE");
    stimulus = $fopen(path, "r");
    if (stimulus == 0) $fatal(1, "cannot open %s", path);
    forever begin
      fields = $fscanf(stimulus, "%d %d %d\n", reset_level, pd_level, ok_level);
      if (fields != 3) begin
        $fclose(stimulus);
        $finish;
      end
      rst_n = reset_level[0];
      pd = pd_level[0];
      vpp_ok = ok_level[0];
      #25 clk = 1;
      #1 $display("%0d %b%b%b%b%b%b%b%b %b%b", dut.u_logic.state, bias_en, div_en, pump_en, boost, assist,
                  gate_en, ready, timeout, sleep, dut.u_always_on.pg);
      #24 clk = 0;
    end
  end

endmodule
