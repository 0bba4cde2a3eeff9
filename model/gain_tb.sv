`timescale 1ns / 1ps

// The model inverts as the transistors do (outp - outn = -gain (inp - inn)), so gain_db is
// taken from the magnitude of the output change.
module gain_tb;

  localparam real settle_ns = 10.0e6;
  localparam real hold_ns = 300.0e3;
  localparam real step_v = 1.0e-3;

  real vdd, inp, inn, outp, outn, vcm;
  real source_v, supply, low, high, gain_db;
  logic [82:0] sel;
  logic wide_range;

  necora #(.noise_on(0), .time_step_s(1.0e-6)) dut (
    .vdd(vdd), .inp(inp), .inn(inn), .outp(outp), .outn(outn), .vcm(vcm),
    .sel(sel), .wide_range(wide_range)
  );

  // differential source around vcm
  always @(vcm or source_v) begin
    inp = vcm + source_v / 2.0;
    inn = vcm - source_v / 2.0;
  end

  function automatic real differential();
    real value;
    value = outp - outn;
    if (value != value) $fatal(1, "gain_tb: output is not a number at %t", $realtime);
    return value;
  endfunction

  task automatic check_swing();
    if (outp <= dut.out_low_v || outn <= dut.out_low_v
        || outp >= supply - dut.out_headroom_v || outn >= supply - dut.out_headroom_v)
      $fatal(1, "gain_tb: output clipped at %t", $realtime);
  endtask

  initial begin
    supply = 1.2;
    if ($value$plusargs("vdd=%f", supply)) $display("# gain_tb: vdd %g V", supply);
    vdd = supply;
    source_v = 0.0;
    sel = '0;
    sel[82] = 1'b1;
    wide_range = 1'b0;
    $display("# gain_tb: gain magnitude from source difference to output difference, -1 mV, +1 mV, -1 mV, noise off");

    #(settle_ns);
    for (int k = 0; k <= 82; k++) begin
      sel = '0;
      sel[k] = 1'b1;
      wide_range = (k <= 41);

      // the two low levels are averaged, so that a slow drift of the supply term cancels
      source_v = -step_v;
      #(hold_ns);
      check_swing();
      low = differential() / 2.0;

      source_v = step_v;
      #(hold_ns);
      check_swing();
      high = differential();

      source_v = -step_v;
      #(hold_ns);
      check_swing();
      low += differential() / 2.0;

      if (high == low) $fatal(1, "gain_tb: no output change at code %0d", k);
      gain_db = 20.0 * $log10((high > low ? high - low : low - high) / (2.0 * step_v));
      $display("code %0d gain_db %.6f", k, gain_db);
    end
    $finish(0);
  end

endmodule
