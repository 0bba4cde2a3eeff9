`timescale 1ns / 1ps

// Prints the model's gain at 20 kHz at codes 0 and 82 as lines `tone K F gain_db G`, from a
// 1 mV differential source, by a lock-in over 20 periods once the loop has settled.
module tone_tb;

  localparam real pi = 3.14159265358979;
  localparam real tone_hz = 20.0e3;
  localparam real step_s = 100.0e-9;
  localparam real amplitude_v = 1.0e-3;
  localparam integer periods = 20;

  real vdd, inp, inn, outp, outn, vcm;
  real source_v, in_phase, quadrature, time_s, gain;
  logic [82:0] sel;
  logic wide_range;
  int codes [0:1] = '{0, 82};

  necora #(.noise_on(0), .time_step_s(step_s)) dut (
    .vdd(vdd), .inp(inp), .inn(inn), .outp(outp), .outn(outn), .vcm(vcm),
    .sel(sel), .wide_range(wide_range)
  );

  always @(vcm or source_v) begin
    inp = vcm + source_v / 2.0;
    inn = vcm - source_v / 2.0;
  end

  initial begin
    vdd = 1.2;
    if ($value$plusargs("vdd=%f", vdd)) $display("# tone_tb: vdd %g V", vdd);
    source_v = 0.0;
    foreach (codes[i]) begin
      sel = '0;
      sel[codes[i]] = 1'b1;
      wide_range = (codes[i] <= 41);

      // settle, then sum over whole periods; the source moves half a step ahead of each sample
      for (int n = 0; n < 4000; n++) begin
        time_s = n * step_s;
        source_v = amplitude_v * $sin(2.0 * pi * tone_hz * time_s);
        #(step_s * 1.0e9);
      end
      in_phase = 0.0;
      quadrature = 0.0;
      for (int n = 0; n < periods * 500; n++) begin
        time_s = (4000 + n) * step_s;
        source_v = amplitude_v * $sin(2.0 * pi * tone_hz * time_s);
        #(step_s * 1.0e9);
        in_phase += (outp - outn) * $sin(2.0 * pi * tone_hz * time_s);
        quadrature += (outp - outn) * $cos(2.0 * pi * tone_hz * time_s);
      end
      gain = 2.0 * $sqrt(in_phase ** 2 + quadrature ** 2) / (periods * 500) / amplitude_v;
      if (gain != gain || gain <= 0.0) $fatal(1, "tone_tb: no tone at the output at code %0d", codes[i]);
      $display("tone %0d %.1f gain_db %.6f", codes[i], tone_hz, 20.0 * $log10(gain));
    end
    $finish(0);
  end

endmodule
