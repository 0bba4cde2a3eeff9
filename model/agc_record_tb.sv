`timescale 1ns / 1ps

module agc_record_tb;

  localparam real period_ns = 976.5625;
  localparam real pi = 3.14159265358979;
  localparam integer block_clocks = 1024;
  localparam real length_s = 10.0;
  // input peak that gives the over threshold (0.32 V peak) at code 82
  localparam real over_input_v = 3.2e-3;
  localparam integer syllables = 10;
  localparam integer harmonics = 3;

  real vdd = 1.2;
  real vref = 0.5;
  real inp, inn, outp, outn, vcm;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [82:0] sel;
  logic range, clear;
  logic [6:0] code;
  logic over, under, zc, ready;

  necora #(
    .params_file("model/necora_tt.params"),
    .time_step_s(period_ns * 1.0e-9),
    .noise_on(0)
  ) amplifier (
    .vdd(vdd), .inp(inp), .inn(inn), .outp(outp), .outn(outn), .vcm(vcm), .sel(sel), .wide_range(range)
  );

  necora_detect detector (
    .vop(outp), .von(outn), .vcm(vcm), .vref(vref), .clk(clk), .clear(clear), .pd(1'b0),
    .over(over), .under(under), .zc(zc), .ready(ready)
  );

  // product settings: attack 64 * 2^5 clocks (2 ms), release 1024 * 2^8 clocks (256 ms)
  necora_agc logic_block (
    .clk(clk), .rst_n(rst_n), .agc_en(1'b1), .hold(!ready), .code_in(7'd82), .attack(4'd5),
    .release_sel(4'd8), .over(over), .under(under), .zc(zc),
    .sel(sel), .range(range), .code(code), .clear(clear)
  );

  always #(period_ns / 2.0) clk = ~clk;

  // syllables: start (s), length (s), peak in dB against the over threshold at code 82, and the
  // fundamental (Hz); the fourth is the loud burst
  real start_s [0:syllables - 1] = '{0.30, 0.90, 1.50, 2.20, 4.50, 5.20, 6.00, 7.00, 7.60, 8.10};
  real length [0:syllables - 1] = '{0.30, 0.25, 0.20, 0.40, 0.30, 0.30, 0.35, 0.30, 0.25, 0.20};
  real level_db [0:syllables - 1] = '{-8.0, 2.0, -4.0, 6.0, -2.0, 0.0, -6.0, 3.0, -10.0, -1.0};
  real pitch_hz [0:syllables - 1] = '{180.0, 210.0, 160.0, 200.0, 190.0, 140.0, 220.0, 170.0, 150.0, 200.0};

  // a vowel-like wave of harmonics 1, 3 and 7, scaled to a unit peak
  real weight [0:harmonics - 1] = '{1.0, 0.5, 0.3};
  integer order [0:harmonics - 1] = '{1, 3, 7};
  real wave_peak;

  function automatic real wave(input real phase);
    real sum;
    sum = 0.0;
    for (int h = 0; h < harmonics; h++) sum += weight[h] * $sin(order[h] * phase);
    return sum;
  endfunction

  // raised-cosine edges of 20 ms
  function automatic real envelope(input real t, input real begin_s, input real span_s);
    real edge_s, elapsed;
    edge_s = 0.02;
    elapsed = t - begin_s;
    if (elapsed < 0.0 || elapsed > span_s) return 0.0;
    if (elapsed < edge_s) return 0.5 - 0.5 * $cos(pi * elapsed / edge_s);
    if (span_s - elapsed < edge_s) return 0.5 - 0.5 * $cos(pi * (span_s - elapsed) / edge_s);
    return 1.0;
  endfunction

  real phase [0:syllables - 1];
  real vin, input_peak;

  always @(posedge clk) begin
    real t, amplitude;
    t = $realtime * 1.0e-9;
    vin = 0.0;
    for (int i = 0; i < syllables; i++) begin
      phase[i] = phase[i] + 2.0 * pi * pitch_hz[i] * period_ns * 1.0e-9;
      if (phase[i] > 2.0 * pi) phase[i] = phase[i] - 2.0 * pi;
      amplitude = envelope(t, start_s[i], length[i]);
      if (amplitude > 0.0)
        vin += amplitude * over_input_v * 10.0 ** (level_db[i] / 20.0) * wave(phase[i]) / wave_peak;
    end
    inp = vcm + vin / 2.0;
    inn = vcm - vin / 2.0;
  end

  // one line a block of 1024 clocks (1 ms): time, code at its end, output and input peaks
  string path;
  integer fd;

  initial begin
    real x, output_peak;

    wave_peak = 0.0;
    for (int k = 0; k < 10000; k++) if ($abs(wave(2.0 * pi * k / 10000.0)) > wave_peak) wave_peak = $abs(wave(2.0 * pi * k / 10000.0));
    foreach (phase[i]) phase[i] = 0.0;

    if (!$value$plusargs("record=%s", path)) path = "build/records/agc/agc_record.txt";
    fd = $fopen(path, "w");
    if (fd == 0) $fatal(1, "agc_record_tb: cannot open %s", path);
    $fdisplay(fd, "# gain control on a speech-like record, amplifier and detector models, parameters model/necora_tt.params");
    $fdisplay(fd, "# attack 5 (2 ms), release 8 (256 ms), over 0.32 V, under 0.16 V, loud burst 6 dB over");
    $fdisplay(fd, "time_s code output_peak_v input_peak_v");

    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    for (int block = 0; block < $rtoi(length_s / (block_clocks * period_ns * 1.0e-9)); block++) begin
      output_peak = 0.0;
      input_peak = 0.0;
      repeat (block_clocks) begin
        @(negedge clk);
        x = outp - outn;
        if ($abs(x) > output_peak) output_peak = $abs(x);
        if ($abs(vin) > input_peak) input_peak = $abs(vin);
      end
      $fdisplay(fd, "%.6f %0d %.6f %.9f", $realtime * 1.0e-9, code, output_peak, input_peak);
    end
    $fclose(fd);
    $display("agc_record_tb: %s written", path);
    $finish;
  end

endmodule
