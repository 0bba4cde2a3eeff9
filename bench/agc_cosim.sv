`timescale 1ns / 1ps

// the gain control as the mixed-signal bench runs it in ngspice's d_cosim; the deck lists each
// vector from its most significant bit, and ivlng passes at most 32 bits a port, so the outputs
// come in three vectors: {clear, code, range, sel[82:64]}, sel[63:32] and sel[31:0]
module agc_cosim (
  input logic [5:0] pins,
  output logic [27:0] upper,
  output logic [31:0] middle,
  output logic [31:0] lower
);

  logic [82:0] sel;
  logic [6:0] code;
  logic range, clear;

  // shortest attack and release periods, the product's time-out
  necora_agc logic_block (
    .clk(pins[5]),
    .rst_n(pins[4]),
    .agc_en(1'b1),
    .hold(pins[3]),
    .code_in(7'd82),
    .attack(4'd0),
    .release_sel(4'd0),
    .over(pins[2]),
    .under(pins[1]),
    .zc(pins[0]),
    .sel(sel),
    .range(range),
    .code(code),
    .clear(clear)
  );

  assign upper = {clear, code, range, sel[82:64]};
  assign middle = sel[63:32];
  assign lower = sel[31:0];

endmodule
