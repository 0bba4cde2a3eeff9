`timescale 1ns / 1ps

package necora_check;

  localparam real pi = 3.14159265358979;
  localparam real boltzmann = 1.380649e-23;

  real ri_ohm [0:82];
  real rf_ohm [0:82];
  real cf_low_f, cf_wide_f, a0_db, gbw_hz, en_white_v, en_corner_hz;
  real vcm_ratio, vcm_offset_v, vcm_tau_s, outcm_offset_v, temp_c;
  integer misses = 0;

  function automatic string params_path();
    string path;
    path = "model/necora_tt.params";
    void'($value$plusargs("params=%s", path));
    return path;
  endfunction

  // the testbench reads the file on its own, so that a fault in the model's reader shows
  task automatic load(input string path);
    integer fd, index, count, entries;
    string line, name, rest;
    real value;

    entries = 0;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "testbench: cannot open %s", path);
    while ($fgets(line, fd)) begin
      name = "";
      count = $sscanf(line, "%s %d %f %s", name, index, value, rest);
      if (count <= 0 || name.len() == 0 || name.substr(0, 0) == "#") continue;
      if (count != 3) $fatal(1, "testbench: unparsed line: %s", line);
      entries++;
      if (name == "ri_ohm") ri_ohm[index] = value;
      else if (name == "rf_ohm") rf_ohm[index] = value;
      else if (name == "cf_low_f") cf_low_f = value;
      else if (name == "cf_wide_f") cf_wide_f = value;
      else if (name == "a0_db") a0_db = value;
      else if (name == "gbw_hz") gbw_hz = value;
      else if (name == "en_white_v") en_white_v = value;
      else if (name == "en_corner_hz") en_corner_hz = value;
      else if (name == "vcm_ratio") vcm_ratio = value;
      else if (name == "vcm_offset_v") vcm_offset_v = value;
      else if (name == "vcm_tau_s") vcm_tau_s = value;
      else if (name == "outcm_offset_v") outcm_offset_v = value;
      else if (name == "temp_c") temp_c = value;
      else entries--;
    end
    $fclose(fd);
    if (entries != 2 * 83 + 11) $fatal(1, "testbench: %s holds %0d known entries", path, entries);
  endtask

  function automatic real gain_of(input real ri, input real rf);
    real ideal;
    ideal = rf / ri;
    return ideal / (1.0 + (1.0 + ideal) / 10.0 ** (a0_db / 20.0));
  endfunction

  function automatic real abs_of(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real db(input real ratio);
    return 20.0 * $log10(ratio < 0.0 ? -ratio : ratio);
  endfunction

  // continuous response of the loop with Cf across rf, 1 / (1 + s b + s^2 c)
  function automatic real response(input real ri, input real rf, input real cf, input real hz);
    real w, b, c;
    w = 2.0 * pi * hz;
    b = (ri + rf) / (ri * 2.0 * pi * gbw_hz) + rf * cf;
    c = rf * cf / (2.0 * pi * gbw_hz);
    return 1.0 / $sqrt((1.0 - w * w * c) ** 2 + (w * b) ** 2);
  endfunction

  // the two real poles of that response (sign -1 for the slow one, +1 for the fast one)
  function automatic real pole_hz(input real ri, input real rf, input real cf, input real sign);
    real b, c;
    b = (ri + rf) / (ri * 2.0 * pi * gbw_hz) + rf * cf;
    c = rf * cf / (2.0 * pi * gbw_hz);
    return 1.0 / (pi * (b - sign * $sqrt(b * b - 4.0 * c)));
  endfunction

  // power response of a one-pole filter stepped at dt (exact, zero-order hold)
  function automatic real sampled_pole(input real pole_hz, input real hz, input real dt);
    real a;
    a = $exp(-2.0 * pi * pole_hz * dt);
    return (1.0 - a) ** 2 / (1.0 - 2.0 * a * $cos(2.0 * pi * hz * dt) + a * a);
  endfunction

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      $display("MISS: %s", what);
      misses++;
    end
  endtask

  task automatic verdict(input string name);
    if (misses == 0) begin
      $display("PASS %s", name);
      $finish(0);
    end
    $fatal(1, "%s: %0d misses", name, misses);
  endtask

endpackage

module necora_tb;
  import necora_check::*;

  localparam real tick_ns = 100.0;
  localparam real hold_ns = 100.0e3;
  localparam real loaded_source_ohm = 10.0e3;

  real vdd, inp, inn, outp, outn, vcm;
  real loaded_inp, loaded_inn, loaded_outp, loaded_outn, loaded_vcm;
  real low_vdd, low_inp, low_inn, low_outp, low_outn, low_vcm;
  logic [82:0] sel;
  logic [82:0] low_sel = 83'b1 << 82;
  logic wide_range;

  // stimulus
  real supply, ripple_v, ripple_hz, source_v, tone_v, tone_hz;
  bit nan_input, nan_supply;
  integer not_numbers;
  event tick;

  necora #(.noise_on(0)) dut (
    .vdd(vdd), .inp(inp), .inn(inn), .outp(outp), .outn(outn), .vcm(vcm),
    .sel(sel), .wide_range(wide_range)
  );

  necora #(.noise_on(0), .rsource_ohm(loaded_source_ohm), .time_step_s(1.0e-6)) loaded (
    .vdd(vdd), .inp(loaded_inp), .inn(loaded_inn), .outp(loaded_outp), .outn(loaded_outn),
    .vcm(loaded_vcm), .sel(sel), .wide_range(wide_range)
  );

  // a rail that stays at 1.1 V from power-up
  necora #(.noise_on(0), .time_step_s(1.0e-6)) low (
    .vdd(low_vdd), .inp(low_inp), .inn(low_inn), .outp(low_outp), .outn(low_outn), .vcm(low_vcm),
    .sel(low_sel), .wide_range(1'b0)
  );

  initial low_vdd = 1.1;

  always @(low_vcm) begin
    low_inp = low_vcm;
    low_inn = low_vcm;
  end

  function automatic bit bad(input real value);
    return value != value || value > 1.0e30 || value < -1.0e30;
  endfunction

  // Inputs change half a step after the model steps, so the two never race.
  initial begin
    real t, source;
    not_numbers = 0;
    #(tick_ns / 2.0);
    forever begin
      t = $realtime * 1.0e-9;
      vdd = supply * (t < 10.0e-6 ? t / 10.0e-6 : 1.0) + ripple_v * $sin(2.0 * pi * ripple_hz * t);
      source = source_v + tone_v * $sin(2.0 * pi * tone_hz * t);
      inp = vcm + source / 2.0;
      inn = vcm - source / 2.0;
      if (nan_input) inp = 0.0 / 0.0;
      if (nan_supply) vdd = 0.0 / 0.0;
      loaded_inp = loaded_vcm + source / 2.0;
      loaded_inn = loaded_vcm - source / 2.0;
      if (bad(outp) || bad(outn) || bad(vcm) || bad(loaded_outp) || bad(loaded_outn) || bad(loaded_vcm))
        not_numbers++;
      -> tick;
      #(tick_ns);
    end
  end

  task automatic code(input integer k, input bit wide);
    sel = '0;
    sel[k] = 1'b1;
    wide_range = wide;
  endtask

  // Signed gain from -1 mV, +1 mV and -1 mV of source, for the pins and for the loaded instance.
  // The two low levels are averaged, so that a slow drift of the supply term cancels.
  task automatic dc_gain(output real pins, output real source_loaded);
    real low, high, loaded_low, loaded_high;
    tone_v = 0.0;
    source_v = -1.0e-3;
    #(hold_ns);
    low = (outp - outn) / 2.0;
    loaded_low = (loaded_outp - loaded_outn) / 2.0;
    source_v = 1.0e-3;
    #(hold_ns);
    high = outp - outn;
    loaded_high = loaded_outp - loaded_outn;
    source_v = -1.0e-3;
    #(hold_ns);
    low += (outp - outn) / 2.0;
    loaded_low += (loaded_outp - loaded_outn) / 2.0;
    source_v = 0.0;
    pins = (high - low) / 2.0e-3;
    source_loaded = (loaded_high - loaded_low) / 2.0e-3;
  endtask

  // amplitude of the differential output at one frequency over whole cycles
  task automatic lock_in(input real hz, input integer cycles, input real settle_ns, output real amplitude);
    real in_phase, quadrature, t, value;
    integer samples;
    #(settle_ns);
    in_phase = 0.0;
    quadrature = 0.0;
    samples = $rtoi(cycles / hz / (tick_ns * 1.0e-9) + 0.5);
    repeat (samples) begin
      @(tick);
      t = $realtime * 1.0e-9;
      value = outp - outn;
      in_phase += value * $sin(2.0 * pi * hz * t);
      quadrature += value * $cos(2.0 * pi * hz * t);
    end
    amplitude = 2.0 / samples * $sqrt(in_phase ** 2 + quadrature ** 2);
  endtask

  task automatic tone_check(input integer k, input bit wide, input real hz, input real volts, input string what);
    real amplitude, expected;
    code(k, wide);
    source_v = 0.0;
    tone_hz = hz;
    tone_v = volts;
    lock_in(hz, 20, 200.0e3, amplitude);
    tone_v = 0.0;
    expected = volts * gain_of(ri_ohm[k], rf_ohm[k]) * response(ri_ohm[k], rf_ohm[k], wide ? cf_wide_f : cf_low_f, hz);
    check(db(amplitude / expected) < 0.05 && db(amplitude / expected) > -0.05,
          $sformatf("%s: code %0d at %.0f Hz gives %.4f dB, expected %.4f dB", what, k, hz,
                    db(amplitude / volts), db(expected / volts)));
  endtask

  initial begin
    real pins, source_loaded, expected, previous, measured, held, vcm_low, vcm_high, amplitude;
    integer count;

    load(params_path());
    supply = 1.2;
    ripple_v = 0.0;
    ripple_hz = 10.0e3;
    source_v = 0.0;
    tone_v = 0.0;
    tone_hz = 1.0e3;
    nan_input = 0;
    code(82, 1'b0);

    // vcm after power-up
    #(vcm_tau_s * 1.0e9);
    expected = (vcm_ratio * 1.2 + vcm_offset_v) * (1.0 - $exp(-1.0));
    check(vcm > 0.99 * expected && vcm < 1.01 * expected,
          $sformatf("vcm one time constant after power-up is %.4f V, expected %.4f V", vcm, expected));

    // gain law and steps at every code
    for (int k = 0; k <= 82; k++) begin
      code(k, k <= 41);
      dc_gain(pins, source_loaded);
      expected = gain_of(ri_ohm[k], rf_ohm[k]);
      check(pins < 0.0, $sformatf("code %0d is not inverting (%.4g)", k, pins));
      check(db(pins / expected) < 0.001 && db(pins / expected) > -0.001,
            $sformatf("code %0d gain %.5f dB, expected %.5f dB", k, db(pins), db(expected)));
      if (k > 0)
        check(db(pins) - previous - db(expected / gain_of(ri_ohm[k - 1], rf_ohm[k - 1])) < 0.001
              && db(pins) - previous - db(expected / gain_of(ri_ohm[k - 1], rf_ohm[k - 1])) > -0.001,
              $sformatf("step into code %0d is %.5f dB", k, db(pins) - previous));
      previous = db(pins);

      // input resistance against a 10 kOhm source
      if (k == 0 || k == 82) begin
        expected = expected * ri_ohm[k] / (ri_ohm[k] + loaded_source_ohm);
        check(db(source_loaded / expected) < 0.001 && db(source_loaded / expected) > -0.001,
              $sformatf("code %0d from a 10 kOhm source %.5f dB, expected %.5f dB", k, db(source_loaded),
                        db(expected)));
      end
    end
    check(dut.warnings == 0, $sformatf("%0d messages from power-up and valid codes", dut.warnings));

    // common mode, settled
    expected = vcm_ratio * 1.2 + vcm_offset_v;
    check(vcm > expected - 0.5e-3 && vcm < expected + 0.5e-3, $sformatf("vcm %.5f V, expected %.5f V", vcm, expected));
    measured = (outp + outn) / 2.0 - vcm;
    check(measured > outcm_offset_v - 1.0e-6 && measured < outcm_offset_v + 1.0e-6,
          $sformatf("output common mode is vcm + %.6f V", measured));

    // bandwidth at two codes
    tone_check(82, 1'b0, 30.0e3, 20.0e-6, "bandwidth");
    tone_check(0, 1'b1, 200.0e3, 10.0e-3, "bandwidth");

    // wrong range: dc gain of the code, bandwidth of the pin
    count = dut.warnings;
    code(0, 1'b0);
    dc_gain(pins, source_loaded);
    check(db(pins / gain_of(ri_ohm[0], rf_ohm[0])) < 0.001 && db(pins / gain_of(ri_ohm[0], rf_ohm[0])) > -0.001,
          $sformatf("code 0 with the range low gives %.5f dB", db(pins)));
    tone_check(0, 1'b0, 200.0e3, 10.0e-3, "range low at code 0");
    check(dut.warnings == count + 1, $sformatf("code 0 with the range low gave %0d messages", dut.warnings - count));
    count = dut.warnings;
    code(82, 1'b1);
    dc_gain(pins, source_loaded);
    check(db(pins / gain_of(ri_ohm[82], rf_ohm[82])) < 0.001 && db(pins / gain_of(ri_ohm[82], rf_ohm[82])) > -0.001,
          $sformatf("code 82 with the range high gives %.5f dB", db(pins)));
    tone_check(82, 1'b1, 30.0e3, 20.0e-6, "range high at code 82");
    check(dut.warnings == count + 1, $sformatf("code 82 with the range high gave %0d messages", dut.warnings - count));

    // differential supply coupling
    code(82, 1'b0);
    #(hold_ns);
    ripple_v = 10.0e-3;
    lock_in(ripple_hz, 20, 200.0e3, amplitude);
    ripple_v = 0.0;
    check(db(amplitude / 10.0e-3) > -dut.psrr_db - 0.05 && db(amplitude / 10.0e-3) < -dut.psrr_db + 0.05,
          $sformatf("supply rejection %.3f dB, expected %.3f dB", -db(amplitude / 10.0e-3), dut.psrr_db));

    // vcm against the rail
    vcm_low = vcm;
    supply = 1.32;
    #(8.0 * vcm_tau_s * 1.0e9);
    vcm_high = vcm;
    measured = (vcm_high - vcm_low) / 0.12;
    check(measured > 0.999 * vcm_ratio && measured < 1.001 * vcm_ratio,
          $sformatf("vcm moves %.5f V a volt of supply, expected %.5f", measured, vcm_ratio));
    supply = 1.2;
    #(hold_ns);

    // no select high: the input is disconnected and the output holds
    count = dut.warnings;
    source_v = -1.0e-3;
    #(hold_ns);
    held = outp - outn;
    sel = '0;
    source_v = 1.0e-3;
    #(2.0 * hold_ns);
    check((outp - outn) - held < 20.0e-6 && (outp - outn) - held > -20.0e-6,
          $sformatf("no select high: output moved %.3g V", (outp - outn) - held));

    // unknown select word
    sel = 'x;
    #(hold_ns);
    check((outp - outn) - held < 20.0e-6 && (outp - outn) - held > -20.0e-6,
          $sformatf("unknown select: output moved %.3g V", (outp - outn) - held));
    check(dut.warnings == count + 2, $sformatf("no select and unknown select gave %0d messages", dut.warnings - count));

    // two selects: the string between the taps is shorted
    count = dut.warnings;
    code(82, 1'b0);
    sel[42] = 1'b1;
    dc_gain(pins, source_loaded);
    expected = gain_of(ri_ohm[82], rf_ohm[42]);
    check(db(pins / expected) < 0.001 && db(pins / expected) > -0.001 && pins < 0.0,
          $sformatf("codes 82 and 42 give %.5f dB, expected %.5f dB", db(pins), db(expected)));
    check(dut.warnings == count + 1, $sformatf("codes 82 and 42 gave %0d messages", dut.warnings - count));

    // supply below its minimum, twice
    count = dut.warnings;
    code(82, 1'b0);
    supply = 1.0;
    dc_gain(pins, source_loaded);
    check(db(pins / gain_of(ri_ohm[82], rf_ohm[82])) < 0.001 && db(pins / gain_of(ri_ohm[82], rf_ohm[82])) > -0.001,
          $sformatf("code 82 at 1.0 V gives %.5f dB", db(pins)));
    supply = 1.2;
    #(hold_ns);
    supply = 1.1;
    #(hold_ns);
    supply = 1.2;
    #(hold_ns);
    check(dut.warnings == count + 2, $sformatf("two supply dips gave %0d messages", dut.warnings - count));

    // output swing
    code(0, 1'b1);
    source_v = 2.0;
    #(hold_ns);
    check(abs_of(outp - dut.out_low_v) < 1.0e-6 && abs_of(outn - (1.2 - dut.out_headroom_v)) < 1.0e-6,
          $sformatf("overdriven outputs at %.4f V and %.4f V", outp, outn));
    source_v = 0.0;
    #(hold_ns);

    // input that is not a number
    count = dut.warnings;
    nan_input = 1;
    #(hold_ns);
    nan_input = 0;
    #(hold_ns);
    check(dut.warnings == count + 1, $sformatf("a NaN input gave %0d messages", dut.warnings - count));

    // supply that is not a number, taken as 0 V, so it is also reported as below its minimum
    count = dut.warnings;
    nan_supply = 1;
    #(hold_ns);
    nan_supply = 0;
    #(hold_ns);
    check(dut.warnings == count + 2, $sformatf("a NaN supply gave %0d messages", dut.warnings - count));

    // range pin unknown
    code(82, 1'b0);
    #(hold_ns);
    count = dut.warnings;
    wide_range = 1'bx;
    #(hold_ns);
    check(dut.warnings == count + 1, $sformatf("an unknown range pin gave %0d messages", dut.warnings - count));
    wide_range = 1'b0;
    #(hold_ns);

    // rail below its minimum from power-up: one message and no differential step
    check(low.warnings == 1, $sformatf("a rail held at 1.1 V gave %0d messages", low.warnings));
    check(abs_of(low_outp - low_outn) < 1.0e-6,
          $sformatf("a rail held at 1.1 V left %.4f mV at the output", (low_outp - low_outn) * 1e3));

    check(not_numbers == 0, $sformatf("%0d samples of an output were not a number", not_numbers));
    verdict("necora_tb");
  end

endmodule

module necora_noise_tb;
  import necora_check::*;

  localparam real dt = 1.0e-6;
  localparam real high_pass_hz = 100.0;
  localparam real low_pass_hz = 1000.0;

  real vdd, inp, inn, outp, outn, vcm;
  logic [82:0] sel;
  logic wide_range;
  real previous, high_passed, band_passed, sum_wide, sum_band;
  integer samples;
  event tick;

  necora #(.seed(7), .time_step_s(dt)) dut (
    .vdd(vdd), .inp(inp), .inn(inn), .outp(outp), .outn(outn), .vcm(vcm),
    .sel(sel), .wide_range(wide_range)
  );

  // output filters of the measurement: one-pole high-pass, then one-pole low-pass
  initial begin
    real value, alpha_high, alpha_low;
    alpha_high = 1.0 / (1.0 + 2.0 * pi * high_pass_hz * dt);
    alpha_low = $exp(-2.0 * pi * low_pass_hz * dt);
    previous = 0.0;
    high_passed = 0.0;
    band_passed = 0.0;
    #(dt * 0.5e9);
    forever begin
      vdd = 1.2;
      inp = vcm;
      inn = vcm;
      value = outp - outn;
      if (value != value) $fatal(1, "necora_noise_tb: output is not a number");
      high_passed = alpha_high * (high_passed + value - previous);
      previous = value;
      band_passed = alpha_low * band_passed + (1.0 - alpha_low) * high_passed;
      -> tick;
      #(dt * 1.0e9);
    end
  end

  // expected variance through the model's sampled poles and the measurement filters
  function automatic real expected_variance(input integer k, input bit wide, input bit band);
    real ri, rf, noise_gain, white, flicker, hz, next, sum, density, gain, step, slow_hz, fast_hz;
    ri = ri_ohm[k];
    rf = rf_ohm[k];
    slow_hz = pole_hz(ri, rf, wide ? cf_wide_f : cf_low_f, -1.0);
    fast_hz = pole_hz(ri, rf, wide ? cf_wide_f : cf_low_f, 1.0);
    noise_gain = 1.0 + ri / rf;
    white = en_white_v ** 2 * noise_gain ** 2 + 8.0 * boltzmann * (temp_c + 273.15) * (ri + ri ** 2 / rf);
    flicker = en_white_v ** 2 * noise_gain ** 2 * en_corner_hz;
    gain = gain_of(ri, rf);
    sum = 0.0;
    step = 10.0 ** (1.0 / 200.0);
    for (hz = 0.01; hz < 0.5 / dt; hz = next) begin
      next = hz * step;
      if (next > 0.5 / dt) next = 0.5 / dt;
      density = (white + flicker / hz) * gain ** 2
                * sampled_pole(slow_hz, hz, dt) * sampled_pole(fast_hz, hz, dt)
                * (hz / high_pass_hz) ** 2 / (1.0 + (hz / high_pass_hz) ** 2);
      if (band) density = density / (1.0 + (hz / low_pass_hz) ** 2);
      sum += density * (next - hz);
    end
    return sum;
  endfunction

  task automatic record(input real seconds, input bit band, output real rms);
    real sum;
    sum = 0.0;
    samples = $rtoi(seconds / dt);
    repeat (samples) begin
      @(tick);
      sum += band ? band_passed ** 2 : high_passed ** 2;
    end
    rms = $sqrt(sum / samples);
  endtask

  initial begin
    real rms, expected;
    load(params_path());

    // white noise of the strings and the op-amp dominates at code 41
    sel = '0;
    sel[41] = 1'b1;
    wide_range = 1'b1;
    #(20.0e6);
    record(20.0e-3, 0, rms);
    expected = $sqrt(expected_variance(41, 1'b1, 0));
    $display("# necora_noise_tb: code 41 above 100 Hz %.2f uVrms at the output, expected %.2f", rms * 1e6,
             expected * 1e6);
    check(rms > 0.9 * expected && rms < 1.1 * expected, "code 41 output noise is not within 10 % of its density");

    // 1/f noise dominates at code 82 from 100 Hz to 1 kHz
    sel = '0;
    sel[82] = 1'b1;
    wide_range = 1'b0;
    #(20.0e6);
    record(100.0e-3, 1, rms);
    expected = $sqrt(expected_variance(82, 1'b0, 1));
    $display("# necora_noise_tb: code 82 from 100 Hz to 1 kHz %.2f uVrms at the output, expected %.2f", rms * 1e6,
             expected * 1e6);
    check(rms > 0.75 * expected && rms < 1.25 * expected, "code 82 output noise is not within 25 % of its density");

    verdict("necora_noise_tb");
  end

endmodule
