`timescale 1ns / 1ps

// Prints the model's input-referred noise density at codes 0 and 82, 20 points a decade from
// 100 Hz to 10 kHz as ngspice's noise analysis steps, as lines `density K F D`.
module density_tb;

  real vdd, inp, inn, outp, outn, vcm;
  logic [82:0] sel;
  logic wide_range;
  int codes [0:1] = '{0, 82};

  necora #(.noise_on(0), .time_step_s(1.0e-6)) dut (
    .vdd(vdd), .inp(inp), .inn(inn), .outp(outp), .outn(outn), .vcm(vcm),
    .sel(sel), .wide_range(wide_range)
  );

  initial begin
    vdd = 1.2;
    inp = 0.0;
    inn = 0.0;
    foreach (codes[i]) begin
      sel = '0;
      sel[codes[i]] = 1'b1;
      wide_range = (codes[i] <= 41);
      #(10.0e3);
      for (int n = 0; n <= 40; n++)
        $display("density %0d %.9e %.9e", codes[i], 10.0 ** (2.0 + n / 20.0), dut.input_density(10.0 ** (2.0 + n / 20.0)));
    end
    $finish(0);
  end

endmodule
