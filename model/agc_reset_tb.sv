`timescale 1ns / 1ps

module agc_reset_tb;

  localparam real period_ns = 976.5625;

  // the clock and the reset start unknown
  logic clk;
  logic rst_n;
  logic clock_on = 1'b0;

  // one logic with known inputs, one with every input unknown
  logic agc_en, hold, over, under, zc;
  logic [6:0] code_in;
  logic [3:0] attack, release_sel;
  logic [82:0] sel, sel_x;
  logic range, range_x, clear, clear_x;
  logic [6:0] code, code_x;

  necora_agc known (
    .clk(clk), .rst_n(rst_n), .agc_en(agc_en), .hold(hold), .code_in(code_in), .attack(attack),
    .release_sel(release_sel), .over(over), .under(under), .zc(zc),
    .sel(sel), .range(range), .code(code), .clear(clear)
  );

  necora_agc unknown (
    .clk(clk), .rst_n(rst_n), .agc_en(1'bx), .hold(1'bx), .code_in(7'bx), .attack(4'bx),
    .release_sel(4'bx), .over(1'bx), .under(1'bx), .zc(1'bx),
    .sel(sel_x), .range(range_x), .code(code_x), .clear(clear_x)
  );

  always #(period_ns / 2.0) if (clock_on) clk = ~clk;

  integer unknown_outputs = 0;
  integer checks = 0;
  integer seed = 11;

  function automatic integer unknown_bits(input logic [91:0] outputs);
    integer count;
    count = 0;
    for (int i = 0; i < 92; i++) if ($isunknown(outputs[i])) count++;
    return count;
  endfunction

  task automatic check(input string where, input bit both);
    integer count;
    count = unknown_bits({sel, range, code, clear});
    if (both) count += unknown_bits({sel_x, range_x, code_x, clear_x});
    if (count != 0) $display("agc_reset_tb: %0d output bits unknown %s", count, where);
    unknown_outputs += count;
    checks++;
  endtask

  // detector outputs as noise, for activity
  always @(negedge clk) begin
    if (rst_n === 1'b1 && agc_en === 1'b1) begin
      zc <= ($random(seed) & 7) == 0 ? ~zc : zc;
      over <= ($random(seed) & 255) == 0;
      under <= ($random(seed) & 3) != 0;
    end
  end

  task automatic reset_at_pair(input string where);
    integer count;
    count = 0;
    while ($countones(sel) != 2 && count < 200000) begin
      @(negedge clk);
      count++;
    end
    #(period_ns / 4.0);
    if ($countones(sel) != 2) $display("agc_reset_tb: no change to reset in %s", where);
    rst_n = 1'b0;
    #1;
    check({"at once after reset ", where}, 1'b0);
    repeat (3) @(negedge clk);
    check({"with the clock running under reset ", where}, 1'b0);
    rst_n = 1'b1;
    repeat (5) @(negedge clk);
    check({"after reset ", where}, 1'b0);
  endtask

  initial begin
    // reset at time zero, before any clock edge
    #1;
    rst_n = 1'b0;
    #1;
    check("at time zero before a clock", 1'b1);

    // known inputs for one logic, and the clock
    agc_en = 1'b0;
    hold = 1'b0;
    code_in = 7'd20;
    attack = 4'd0;
    release_sel = 4'd0;
    over = 1'b0;
    under = 1'b1;
    zc = 1'b0;
    #10;
    clk = 1'b0;
    clock_on = 1'b1;
    repeat (3) @(negedge clk);
    check("with the clock running under reset", 1'b1);

    rst_n = 1'b1;
    repeat (5) @(negedge clk);
    check("after the first reset", 1'b0);

    // a manual walk, reset while two selects are high
    reset_at_pair("during a manual change");

    // the gain control on noise, reset while two selects are high
    code_in = 7'd82;
    repeat (200) @(negedge clk);
    agc_en = 1'b1;
    reset_at_pair("during a change of the gain control");

    // every input unknown, in the middle of activity
    repeat (3000) @(negedge clk);
    agc_en = 1'bx;
    hold = 1'bx;
    code_in = 7'bx;
    attack = 4'bx;
    release_sel = 4'bx;
    #(period_ns / 3.0);
    rst_n = 1'b0;
    #1;
    check("at once after reset with unknown inputs", 1'b0);
    force over = 1'bx;
    force under = 1'bx;
    force zc = 1'bx;
    repeat (3) @(negedge clk);
    check("with the clock running under reset and unknown inputs", 1'b1);

    if (checks != 11) $display("agc_reset_tb: %0d checks made, 11 expected", checks);
    $display("unknown_outputs = %0d", checks == 11 ? unknown_outputs : unknown_outputs + 1);
    $finish;
  end

endmodule
