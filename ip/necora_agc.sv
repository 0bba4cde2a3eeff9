module necora_agc (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        agc_en,
  input  logic        hold,
  input  logic [6:0]  code_in,
  input  logic [3:0]  attack,
  input  logic [3:0]  release_sel,
  input  logic        over,
  input  logic        under,
  input  logic        zc,
  output logic [82:0] sel,
  output logic        range,
  output logic [6:0]  code,
  output logic        clear
);

  localparam logic [6:0] top_code = 7'd82;
  localparam logic [6:0] last_wide_code = 7'd41;
  localparam logic [14:0] timeout_clocks = 15'd26000;

  // the clear waits 16 clocks after the break, so that the holds restart on an output that has
  // settled from the gain step (up to 11 mV of dc at code 82 with 2 mV of input dc)
  localparam logic [3:0] step_settle = 4'd15;

  // the detector takes a clear on the next edge and its outputs come back through the
  // synchroniser three edges later, so edges and levels are ignored for five clocks
  localparam logic [3:0] clear_latency = 4'd5;

  function automatic logic [82:0] decode(input logic [6:0] value);
    return 83'd1 << value;
  endfunction

  // reset, asserted at once and released through two flops
  logic [1:0] reset_chain;
  logic reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_chain <= 2'b00;
    else reset_chain <= {reset_chain[0], 1'b1};

  assign reset_n = reset_chain[1];

  // synchronisers
  logic [1:0] over_chain, under_chain, zc_chain, hold_chain;
  logic over_sync, under_sync, zc_sync, hold_sync;
  logic zc_last, hold_last;

  // hold starts high, so the first window after reset begins with its fall
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      over_chain <= 2'b00;
      under_chain <= 2'b00;
      zc_chain <= 2'b00;
      hold_chain <= 2'b11;
      zc_last <= 1'b0;
      hold_last <= 1'b1;
    end else begin
      over_chain <= {over_chain[0], over};
      under_chain <= {under_chain[0], under};
      zc_chain <= {zc_chain[0], zc};
      hold_chain <= {hold_chain[0], hold};
      zc_last <= zc_chain[1];
      hold_last <= hold_chain[1];
    end

  assign over_sync = over_chain[1];
  assign under_sync = under_chain[1];
  assign zc_sync = zc_chain[1];
  assign hold_sync = hold_chain[1];

  logic zc_edge, hold_fall, timed_out, attack_ready, attack_full, window_done;
  logic [6:0] target;
  logic [14:0] quiet_count;
  logic [21:0] attack_count;
  logic [25:0] release_count;

  assign zc_edge = zc_sync != zc_last;
  assign hold_fall = hold_last && !hold_sync;
  assign timed_out = quiet_count >= timeout_clocks;
  assign attack_ready = attack_count >= (22'd64 << attack);
  assign attack_full = attack_count[21];
  assign window_done = release_count >= (26'd1024 << release_sel);
  assign target = code_in > top_code ? top_code : code_in;

  // sequence state
  logic making, after_break, auto_last;
  logic pending, pending_up;
  logic [3:0] blind;
  logic edge_seen, settled, under_held;

  logic [6:0] code_next;
  logic [82:0] sel_next;
  logic range_next, clear_next, making_next, after_break_next;
  logic pending_next, pending_up_next, edge_seen_next, settled_next, under_held_next;
  logic [3:0] blind_next;
  logic [14:0] quiet_next;
  logic [21:0] attack_next;
  logic [25:0] release_next;
  logic restart, change, up;
  logic [6:0] step_code;

  always_comb begin
    code_next = code;
    sel_next = sel;
    range_next = range;
    making_next = 1'b0;
    after_break_next = after_break;
    pending_next = pending;
    pending_up_next = pending_up;
    blind_next = blind;
    edge_seen_next = edge_seen;
    settled_next = settled;
    under_held_next = under_held;
    quiet_next = quiet_count;
    attack_next = attack_count;
    release_next = release_count;
    restart = 1'b0;
    change = 1'b0;
    up = 1'b0;

    // crossing and attack timers
    if (!hold_sync) begin
      if (zc_edge) quiet_next = 15'd0;
      else if (!timed_out) quiet_next = quiet_count + 15'd1;
      if (!attack_full) attack_next = attack_count + 22'd1;
    end

    // the old select falls one clock after the new one rose, under hold too
    if (making) begin
      sel_next = decode(code);
      after_break_next = agc_en || hold_fall;
      blind_next = step_settle;
    end else if (hold_sync) begin
      // frozen
    end else if (!agc_en) begin
      pending_next = 1'b0;
      after_break_next = 1'b0;
      settled_next = 1'b0;
      if (hold_fall || after_break) restart = 1'b1;
      else if (code != target) begin
        change = 1'b1;
        up = code < target;
      end
    end else if (hold_fall || !auto_last) begin
      restart = 1'b1;
    end else if (blind != 4'd0) begin
      blind_next = blind - 4'd1;
    end else if (after_break) begin
      restart = 1'b1;
    end else if (!settled) begin
      // the first edges after a clear are no zero crossings, since the midpoint restarts from
      // the signal, and they can lie 270 degrees apart (37.5 ms at 20 Hz); where the time-out
      // ends the settling, it starts again, so that the change still waits for a crossing
      if (zc_edge) edge_seen_next = 1'b1;
      if (zc_edge && edge_seen) settled_next = 1'b1;
      else if (timed_out) begin
        settled_next = 1'b1;
        quiet_next = 15'd0;
      end
    end else if (pending) begin
      if (pending_up && !under_sync) restart = 1'b1;
      else if (zc_edge || timed_out) begin
        change = 1'b1;
        up = pending_up;
      end
    end else if (over_sync && code != 7'd0 && attack_ready) begin
      pending_next = 1'b1;
      pending_up_next = 1'b0;
    end else if (window_done) begin
      if (under_held && under_sync && code != top_code) begin
        pending_next = 1'b1;
        pending_up_next = 1'b1;
      end else begin
        restart = 1'b1;
      end
    end else begin
      release_next = release_count + 26'd1;
      if (!under_sync) under_held_next = 1'b0;
    end

    // measurement window
    clear_next = restart;
    if (restart) begin
      after_break_next = 1'b0;
      pending_next = 1'b0;
      blind_next = clear_latency;
      edge_seen_next = 1'b0;
      settled_next = 1'b0;
      under_held_next = 1'b1;
      release_next = 26'd0;
    end

    // make the new select
    step_code = up ? code + 7'd1 : code - 7'd1;
    if (change) begin
      code_next = step_code;
      sel_next = decode(step_code) | decode(code);
      range_next = step_code <= last_wide_code;
      making_next = 1'b1;
      pending_next = 1'b0;
      if (!up) attack_next = 22'd0;
    end
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      code <= top_code;
      sel <= decode(top_code);
      range <= 1'b0;
      clear <= 1'b0;
      making <= 1'b0;
      after_break <= 1'b0;
      auto_last <= 1'b0;
      pending <= 1'b0;
      pending_up <= 1'b0;
      blind <= 4'd0;
      edge_seen <= 1'b0;
      settled <= 1'b0;
      under_held <= 1'b0;
      quiet_count <= 15'd0;
      attack_count <= 22'd0;
      release_count <= 26'd0;
    end else begin
      code <= code_next;
      sel <= sel_next;
      range <= range_next;
      clear <= clear_next;
      making <= making_next;
      after_break <= after_break_next;
      auto_last <= agc_en;
      pending <= pending_next;
      pending_up <= pending_up_next;
      blind <= blind_next;
      edge_seen <= edge_seen_next;
      settled <= settled_next;
      under_held <= under_held_next;
      quiet_count <= quiet_next;
      attack_count <= attack_next;
      release_count <= release_next;
    end

endmodule
