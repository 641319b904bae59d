// Directed cases of the sequencer's clock gate, sleep, timeout, comparator proof and assist unit.
`timescale 1ns / 1ps

module sequencer_cases;

  logic clk = 0, rst_n = 0, pd = 1, vpp_ok = 0;
  logic bias_en, div_en, pump_en, boost, assist, gate_en, ready, timeout, sleep;
  int failures = 0;
  int checks = 0;

  sequencer_top dut (.*);

  always #25 clk = !clk;

  // STAND-IN FOR THE ANALOG LOOP
  // level is the rail, which the pump raises, the load lowers and the gate's charge share cuts to 6/7.
  // The hold unit adds 2 a cycle, the two boost units 4 and the assist unit 2.
  // vpp_ok reads it with hysteresis, and reads 0 while the divider is open.
  int level = 0;
  bit stuck_low = 0, stuck_high = 0;
  int fall_lag = 0;                 // cycles the comparator output stays high after the share
  int share_age = 0;
  logic gate_last = 0;
  always @(posedge clk) begin
    gate_last <= gate_en;
    share_age <= gate_en && !gate_last ? 0 : share_age + 1;
    if (gate_en && !gate_last) level <= level * 6 / 7;
    else if (pump_en && !vpp_ok) level <= level + 2 + (boost ? 4 : 0) + (assist ? 2 : 0);
    else if (level > 0) level <= level - 1;
  end
  always @(negedge clk) begin
    if (stuck_low) vpp_ok <= 0;
    else if (stuck_high) vpp_ok <= bias_en;
    else if (!bias_en || !div_en) vpp_ok <= 0;
    else if (level >= 200) vpp_ok <= 1;
    else if (level <= 180 && !(gate_en && share_age < fall_lag)) vpp_ok <= 0;
  end

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %0t ns: %s", $time, what);
    end
  endtask

  task automatic wait_cycles(input int cycles);
    repeat (cycles) @(posedge clk);
  endtask

  task automatic wait_ready(input int limit, output bit seen);
    seen = 0;
    for (int cycle = 0; cycle < limit && !seen; cycle++) begin
      @(posedge clk);
      seen = ready;
    end
  endtask

  typedef enum {BOOST, GATE_EN, VPP_OK} watched_t;

  task automatic wait_for(input watched_t name, input logic value, input int limit, output bit seen);
    seen = 0;
    for (int cycle = 0; cycle < limit && !seen; cycle++) begin
      @(posedge clk);
      case (name)
        BOOST:   seen = boost === value;
        GATE_EN: seen = gate_en === value;
        VPP_OK:  seen = vpp_ok === value;
      endcase
    end
  endtask

  bit seen;

  initial begin
    // RESET WITH PD ALREADY LOW
    pd = 0;
    wait_cycles(3);
    rst_n = 1;
    wait_ready(256, seen);
    check(seen, "wake after reset released with PD low");
    check(gate_en && pump_en && !boost && !assist && !timeout, "ON outputs");

    // SHORT PD PULSE IN ON
    #10 pd = 1;
    wait_cycles(4);
    check(!ready && !gate_en, "READY and gate_en low within 4 cycles of PD");
    wait_cycles(2);
    pd = 0;
    wait_ready(300, seen);
    check(seen, "re-wake after a 6-cycle PD pulse");

    // NORMAL POWER-DOWN AND WAKE
    pd = 1;
    wait_cycles(20);
    check(!bias_en && !div_en && !pump_en && !gate_en, "OFF after DRAIN");
    check(sleep, "sleep after DRAIN");
    #1000 pd = 0;
    #1 check(!sleep, "PD low clears sleep at once");
    wait_ready(300, seen);
    check(seen, "wake from OFF");

    // VPP_OK STUCK LOW
    pd = 1;
    wait_cycles(20);
    stuck_low = 1;
    pd = 0;
    wait_cycles(270);
    check(timeout && !pump_en && !gate_en && !ready, "timeout with vpp_ok stuck low");
    wait_cycles(50);
    check(timeout && !bias_en, "timeout holds in OFF while PD stays low");
    check(!sleep, "no sleep while TIMEOUT is set");
    stuck_low = 0;
    pd = 1;
    wait_cycles(4);
    check(!timeout, "PD clears TIMEOUT");
    check(sleep, "sleep once TIMEOUT clears");
    pd = 0;
    wait_ready(300, seen);
    check(seen, "wake after timeout cleared");

    // VPP_OK STUCK HIGH
    pd = 1;
    wait_cycles(20);
    stuck_high = 1;
    pd = 0;
    wait_cycles(270);
    check(timeout && !ready && !gate_en, "timeout with vpp_ok stuck high");
    stuck_high = 0;
    pd = 1;
    wait_cycles(4);
    pd = 0;
    wait_ready(300, seen);
    check(seen, "wake after stuck-high case");

    // RE-WAKE WITH VPP STILL CHARGED
    // The charge share at CONNECT leaves the rail above the lower threshold, so no
    // rising vpp_ok follows there.
    pd = 1;
    wait_cycles(10);
    @(negedge clk) level = 260;
    pd = 0;
    wait_ready(300, seen);
    check(seen && !timeout, "re-wake with the rail still charged");

    check(!assist, "assist low in ON after a charged re-wake");

    // ASSIST UNIT THROUGH A WAKE
    pd = 1;
    wait_cycles(20);
    check(!assist, "assist low in OFF");
    @(negedge clk) level = 0;
    pd = 0;
    wait_for(BOOST, 1, 100, seen);
    check(seen && assist && !gate_en, "assist high with boost in RAMP");
    wait_for(GATE_EN, 1, 200, seen);
    check(seen && assist && !boost, "assist still high as CONNECT starts");
    wait_for(VPP_OK, 0, 20, seen);
    wait_cycles(3);
    check(seen && assist && gate_en && !ready, "assist held through the charge share");
    wait_for(VPP_OK, 1, 100, seen);
    wait_cycles(2);
    check(seen && assist, "assist held until the rising vpp_ok is synchronised");
    wait_cycles(2);
    check(assist && gate_en && !ready, "assist held in CONNECT after the rising vpp_ok");
    wait_ready(100, seen);
    check(seen && !assist, "assist low in ON");
    pd = 1;
    wait_cycles(4);
    check(!assist && !gate_en, "assist low in DRAIN");

    // PD DURING RAMP
    wait_cycles(20);
    @(negedge clk) level = 0;
    pd = 0;
    wait_for(BOOST, 1, 100, seen);
    wait_cycles(3);
    pd = 1;
    wait_cycles(4);
    check(seen && !assist && !boost, "assist low in DRAIN after PD in RAMP");
    wait_cycles(16);
    check(!assist && !pump_en, "assist low in OFF after PD in RAMP");

    // ASSIST AFTER TIMEOUT
    stuck_low = 1;
    pd = 0;
    wait_cycles(100);
    check(assist && boost, "assist high in a long RAMP");
    wait_cycles(170);
    check(timeout && !assist, "assist low after timeout with vpp_ok stuck low");
    stuck_low = 0;
    pd = 1;
    wait_cycles(20);
    stuck_high = 1;
    pd = 0;
    wait_cycles(100);
    check(assist && gate_en && !ready, "assist held in CONNECT with vpp_ok stuck high");
    wait_cycles(170);
    check(timeout && !assist, "assist low after timeout with vpp_ok stuck high");
    stuck_high = 0;

    // COMPARATOR SLOW TO FALL AFTER THE SHARE
    pd = 1;
    wait_cycles(20);
    fall_lag = 20;
    @(negedge clk) level = 0;
    pd = 0;
    wait_ready(400, seen);
    check(seen && level >= 180, "READY only after the rail recovers from a late comparator fall");
    fall_lag = 0;

    $display("%0d passed, %0d failed", checks - failures, failures);
    $finish;
  end

endmodule
