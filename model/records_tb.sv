`timescale 1ns / 1ps

// gain of every code from 20 Hz to 20 kHz, with the largest droop from dc per range
module gain_record_tb;

  localparam real pi = 3.14159265358979;
  localparam real dt = 1.0e-6;
  localparam real settle_ns = 100.0e3;
  localparam integer tones = 7;

  real frequencies [0:tones - 1] = '{20.0, 100.0, 500.0, 1.0e3, 5.0e3, 10.0e3, 20.0e3};
  real vdd, inp, inn, outp, outn, vcm;
  real source_v, tone_v, tone_hz;
  logic [82:0] sel;
  logic wide_range;
  event tick;

  necora #(.noise_on(0), .time_step_s(dt)) dut (
    .vdd(vdd), .inp(inp), .inn(inn), .outp(outp), .outn(outn), .vcm(vcm),
    .sel(sel), .wide_range(wide_range)
  );

  initial begin
    real t, source;
    #(dt * 0.5e9);
    forever begin
      t = $realtime * 1.0e-9;
      vdd = 1.2;
      source = source_v + tone_v * $sin(2.0 * pi * tone_hz * t);
      inp = vcm + source / 2.0;
      inn = vcm - source / 2.0;
      -> tick;
      #(dt * 1.0e9);
    end
  end

  function automatic real db(input real ratio);
    return 20.0 * $log10(ratio < 0.0 ? -ratio : ratio);
  endfunction

  task automatic lock_in(input real hz, input integer cycles, output real amplitude);
    real in_phase, quadrature, t, value;
    integer samples;
    in_phase = 0.0;
    quadrature = 0.0;
    samples = $rtoi(cycles / hz / dt + 0.5);
    repeat (samples) begin
      @(tick);
      t = $realtime * 1.0e-9;
      value = outp - outn;
      if (value != value) $fatal(1, "gain_record_tb: output is not a number");
      in_phase += value * $sin(2.0 * pi * hz * t);
      quadrature += value * $cos(2.0 * pi * hz * t);
    end
    amplitude = 2.0 / samples * $sqrt(in_phase ** 2 + quadrature ** 2);
  endtask

  initial begin
    real low, high, dc_db, tone_db, amplitude;
    real droop_low [0:1];
    real droop_high [0:1];
    integer range, worst_low [0:1], worst_high [0:1];

    source_v = 0.0;
    tone_v = 0.0;
    tone_hz = 1.0e3;
    sel = '0;
    sel[82] = 1'b1;
    wide_range = 1'b0;
    foreach (droop_low[r]) begin
      droop_low[r] = -1.0e9;
      droop_high[r] = -1.0e9;
    end
    $display("# gain_record_tb: gain magnitude of each code, dc and tones, from the model, noise off");
    #(10.0e6);

    for (int k = 0; k <= 82; k++) begin
      sel = '0;
      sel[k] = 1'b1;
      wide_range = (k <= 41);
      range = k <= 41 ? 1 : 0;

      // dc, with the two low levels averaged against drift
      tone_v = 0.0;
      source_v = -1.0e-3;
      #(settle_ns);
      low = (outp - outn) / 2.0;
      source_v = 1.0e-3;
      #(settle_ns);
      high = outp - outn;
      source_v = -1.0e-3;
      #(settle_ns);
      low += (outp - outn) / 2.0;
      source_v = 0.0;
      dc_db = db((high - low) / 2.0e-3);
      $display("code %0d hz 0 gain_db %.5f", k, dc_db);

      // tones scaled to about 0.2 V of output
      for (int i = 0; i < tones; i++) begin
        tone_hz = frequencies[i];
        tone_v = 0.2 / 10.0 ** (dc_db / 20.0);
        #(settle_ns);
        lock_in(tone_hz, tone_hz < 1.0e3 ? 1 : 2, amplitude);
        tone_db = db(amplitude / tone_v);
        $display("code %0d hz %.0f gain_db %.5f", k, tone_hz, tone_db);
        if (i == 0 && dc_db - tone_db > droop_low[range]) begin
          droop_low[range] = dc_db - tone_db;
          worst_low[range] = k;
        end
        if (i == tones - 1 && dc_db - tone_db > droop_high[range]) begin
          droop_high[range] = dc_db - tone_db;
          worst_high[range] = k;
        end
      end
      tone_v = 0.0;
    end

    $display("# largest droop from dc, low-noise range: %.4f dB at 20 Hz (code %0d), %.4f dB at 20 kHz (code %0d)",
             droop_low[0], worst_low[0], droop_high[0], worst_high[0]);
    $display("# largest droop from dc, wide range: %.4f dB at 20 Hz (code %0d), %.4f dB at 20 kHz (code %0d)",
             droop_low[1], worst_low[1], droop_high[1], worst_high[1]);
    $finish(0);
  end

endmodule

// 1 s of output noise at code 82 from the model, one sample a time step
module noise_record_tb;

  localparam real dt = 1.0e-6;
  localparam real record_s = 1.0;

  real vdd, inp, inn, outp, outn, vcm;
  logic [82:0] sel;
  logic wide_range;
  string path;
  integer fd;

  necora #(.seed(1), .time_step_s(dt)) dut (
    .vdd(vdd), .inp(inp), .inn(inn), .outp(outp), .outn(outn), .vcm(vcm),
    .sel(sel), .wide_range(wide_range)
  );

  initial begin
    real value;
    if (!$value$plusargs("record=%s", path)) $fatal(1, "noise_record_tb: +record=FILE is missing");
    fd = $fopen(path, "w");
    if (fd == 0) $fatal(1, "noise_record_tb: cannot write %s", path);
    sel = '0;
    sel[82] = 1'b1;
    wide_range = 1'b0;
    vdd = 1.2;
    #(dt * 0.5e9);
    inp = vcm;
    inn = vcm;
    #(20.0e6);

    $fdisplay(fd, "# model output noise, code 82, range low, seed 1, time step %g s", dt);
    repeat ($rtoi(record_s / dt)) begin
      inp = vcm;
      inn = vcm;
      value = outp - outn;
      if (value != value) $fatal(1, "noise_record_tb: output is not a number");
      $fdisplay(fd, "%.6e", value);
      #(dt * 1.0e9);
    end
    $fclose(fd);
    $finish(0);
  end

endmodule

// the stimulus of the model_bad_inputs testbench, applied to the model
module bad_inputs_tb;

  real vdd, inp, inn, outp, outn, vcm;
  real source_v;
  logic [82:0] sel;
  logic wide_range;

  necora #(.noise_on(0)) dut (
    .vdd(vdd), .inp(inp), .inn(inn), .outp(outp), .outn(outn), .vcm(vcm),
    .sel(sel), .wide_range(wide_range)
  );

  // rail, selects and source on the testbench's timeline (ms)
  initial begin
    real t;
    #50;
    forever begin
      t = $realtime * 1.0e-6;
      vdd = t < 0.01 ? 1.2 * t / 0.01 : t < 13.0 ? 1.2 : t < 13.1 ? 1.2 - 0.2 * (t - 13.0) / 0.1 : 1.0;
      sel = '0;
      sel[82] = t < 6.0 || t >= 13.0;
      sel[42] = t >= 4.0 && t < 6.0;
      sel[20] = t >= 7.0 && t < 11.0;
      sel[0] = t >= 11.0 && t < 13.0;
      wide_range = (t >= 7.0 && t < 9.0) || (t >= 11.0 && t < 13.0);
      source_v = t < 3.0 ? 1.0e-3 : t < 4.0 ? -1.0e-3 : t < 5.0 ? 1.0e-3 : t < 6.5 ? -1.0e-3
                 : t < 7.0 ? 1.0e-3 : t < 8.0 ? 10.0e-3 : t < 10.0 ? -10.0e-3 : t < 11.0 ? 10.0e-3
                 : t < 12.0 ? 1.2 : t < 13.0 ? -1.2 : t < 15.0 ? 1.0e-3 : -1.0e-3;
      inp = vcm + source_v / 2.0;
      inn = vcm - source_v / 2.0;
      #100;
    end
  end

  function automatic real db(input real ratio);
    return 20.0 * $log10(ratio < 0.0 ? -ratio : ratio);
  endfunction

  function automatic real vod();
    return outp - outn;
  endfunction

  initial begin
    real a, b, c, d, e, f, g, h, i, j, k, l, m;
    #0.5e6 $display("vcm_0m5_v = %.5g", vcm);
    #0.5e6 $display("vcm_1m_v = %.5g", vcm);
    #1.0e6 $display("vcm_2m_v = %.5g", vcm);
    #0.95e6 a = vod();
    #0.05e6 $display("vcm_3m_v = %.5g", vcm);
    #0.95e6 b = vod();
    #1.0e6 c = vod();
    #1.0e6 d = vod();
    #0.1e6 e = vod();
    #0.4e6 f = vod();
    #0.5e6 g = vod();
    #1.0e6 h = vod();
    #1.0e6 i = vod();
    #1.0e6 j = vod();
    #1.0e6 k = vod();
    #1.0e6 $display("outp_low_v = %.5g\noutn_high_v = %.5g", outp, outn);
    #1.0e6 $display("outp_high_v = %.5g\noutn_low_v = %.5g\nvcm_12m95_v = %.5g", outp, outn, vcm);
    #2.0e6 l = vod();
    #1.0e6 m = vod();
    $display("vcm_15m95_v = %.5g", vcm);
    $display("gain_82_db = %.5g", db((a - b) / 2.0e-3));
    $display("gain_82_42_db = %.5g", db((c - d) / 2.0e-3));
    $display("none_drift_mv = %.5g", (f - d) * 1.0e3);
    $display("none_step_mv = %.5g", (g - f) * 1.0e3);
    $display("gain_20_db = %.5g", db((h - i) / 20.0e-3));
    $display("gain_20_wrong_db = %.5g", db((k - j) / 20.0e-3));
    $display("gain_82_low_supply_db = %.5g", db((l - m) / 2.0e-3));
    $display("warnings = %0d", dut.warnings);
    $finish(0);
  end

endmodule
