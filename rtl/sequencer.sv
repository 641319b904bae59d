// Wake and power-down logic of the Huarail rail, on the switched supply.
`timescale 1ns / 1ps

module sequencer (
    input  logic clk,          // from the always-on clock gate
    input  logic rst_n,        // RST_N and power good
    input  logic pd,           // asynchronous power-down request
    input  logic vpp_ok,       // asynchronous, from the comparator
    output logic bias_en_n,
    output logic div_en_n,
    output logic pump_en_n,
    output logic boost_n,
    output logic assist_n,     // one boost unit, RAMP and CONNECT
    output logic gate_en_n,
    output logic ready_n,
    output logic timeout_n,
    output logic idle,         // resting in OFF, the rail may be switched off
    output logic clock_stop
);

  typedef enum logic [2:0] {
    OFF     = 3'd0,
    SETTLE  = 3'd1,
    RAMP    = 3'd2,
    CONNECT = 3'd3,
    ON      = 3'd4,
    DRAIN   = 3'd5
  } state_t;

  localparam int SettleCycles  = 16;
  localparam int DischargeCycles = 8;  // first part of SETTLE, divider held discharged
  localparam int ConnectCycles = 32;  // outlasts the comparator's fall after the charge share
  localparam int HighCycles    = 8;
  localparam int DrainCycles   = 8;
  localparam int WakeCycles    = 256;

  state_t state, state_next;
  logic [4:0] count, count_next;
  logic [7:0] wake_count;
  logic [3:0] high_count;            // consecutive cycles of vpp_ok high
  logic [1:0] pd_sync, ok_sync;
  logic ok_last;
  logic low_seen, rise_seen;
  logic timeout_next;
  logic pd_s, ok_s;
  logic bias_en, div_en, pump_en, boost, assist, gate_en, ready, timeout;
  logic [1:0] pd_sync_next;
  logic clock_enable;
  logic waking;

  assign waking = state == SETTLE || state == RAMP || state == CONNECT;

  assign pd_s = pd_sync[1];
  assign ok_s = ok_sync[1];

  // CLOCK GATE
  // The always-on clock gate takes clock_stop. The clock stops only where the state waits on PD alone
  // and raw PD agrees with both synchroniser stages. A PD pulse of one cycle leaves its level in the
  // first stage only, and must still get the edges that carry it through.
  always_comb begin
    case (state)
      OFF:     clock_enable = !(timeout ? (!pd && pd_sync == 2'b00) : (pd && pd_sync == 2'b11));
      ON:      clock_enable = !(!pd && pd_sync == 2'b00);
      default: clock_enable = 1'b1;
    endcase
  end

  assign clock_stop = !clock_enable;

  // SYNCHRONISERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pd_sync <= 2'b11;
      ok_sync <= 2'b00;
      ok_last <= 1'b0;
      high_count <= '0;
    end else begin
      pd_sync <= pd_sync_next;
      ok_sync <= {ok_sync[0], vpp_ok};
      ok_last <= ok_s;
      if (!ok_s) high_count <= '0;
      else if (high_count != 4'hf) high_count <= high_count + 4'd1;
    end
  end

  // NEXT STATE
  always_comb begin
    state_next   = state;
    count_next   = count + 5'd1;
    timeout_next = timeout;

    case (state)
      OFF: begin
        count_next = '0;
        if (pd_s) timeout_next = 1'b0;
        else if (!timeout) state_next = SETTLE;
      end
      SETTLE:
        if (count == SettleCycles - 1) begin
          state_next = RAMP;
          count_next = '0;
        end
      RAMP: begin
        count_next = '0;
        if (ok_s) state_next = CONNECT;
      end
      CONNECT:
        if (count >= ConnectCycles - 1) begin
          count_next = count;
          if (rise_seen && high_count >= HighCycles) state_next = ON;
        end
      ON: count_next = '0;
      DRAIN:
        if (count == DrainCycles - 1) begin
          state_next = OFF;
          count_next = '0;
        end
      default: state_next = OFF;
    endcase

    if ((waking || state == ON) && pd_s) begin
      state_next = DRAIN;
      count_next = '0;
    end else if (waking && wake_count == WakeCycles - 1) begin
      state_next   = DRAIN;
      count_next   = '0;
      timeout_next = 1'b1;
    end
  end

  // STATE AND COUNTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= OFF;
      count      <= '0;
      wake_count <= '0;
      timeout    <= 1'b0;
    end else begin
      state      <= state_next;
      count      <= count_next;
      timeout    <= timeout_next;
      wake_count <= waking ? wake_count + 8'd1 : '0;
    end
  end

  // COMPARATOR PROOF
  // A rising vpp_ok counts only after the comparator was seen low with its divider discharged,
  // because the divider's speed-up capacitors put a share of a charged VPP on the tap the moment it closes.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      low_seen  <= 1'b0;
      rise_seen <= 1'b0;
    end else if (state == OFF) begin
      low_seen  <= 1'b0;
      rise_seen <= 1'b0;
    end else begin
      if (state == SETTLE && count == DischargeCycles - 1 && !ok_s) low_seen <= 1'b1;
      if (low_seen && ok_s && !ok_last) rise_seen <= 1'b1;
    end
  end

  // IDLE
  // Registered from the next state, because the clock stops on the edge that enters this OFF and no
  // later edge would register it. Reset leaves the same state, so idle resets high.
  assign pd_sync_next = {pd_sync[0], pd};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) idle <= 1'b1;
    else idle <= state_next == OFF && !timeout_next && pd_sync_next == 2'b11;
  end

  // OUTPUTS
  // Registered from the next state, so no decode glitch reaches the analog blocks. They leave the
  // switched rail active low, so each isolation gate on the always-on rail is one NOR2 with pg low.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bias_en <= 1'b0;
      div_en  <= 1'b0;
      pump_en <= 1'b0;
      boost   <= 1'b0;
      assist  <= 1'b0;
      gate_en <= 1'b0;
      ready   <= 1'b0;
    end else begin
      bias_en <= state_next != OFF;
      div_en  <= state_next != OFF && !(state_next == SETTLE && count_next < DischargeCycles);
      pump_en <= state_next != OFF && state_next != SETTLE;
      boost   <= state_next == RAMP;
      assist  <= state_next == RAMP || state_next == CONNECT;
      gate_en <= state_next == CONNECT || state_next == ON;
      ready   <= state_next == ON;
    end
  end

  assign bias_en_n = !bias_en;
  assign div_en_n  = !div_en;
  assign pump_en_n = !pump_en;
  assign boost_n   = !boost;
  assign assist_n  = !assist;
  assign gate_en_n = !gate_en;
  assign ready_n   = !ready;
  assign timeout_n = !timeout;

endmodule
