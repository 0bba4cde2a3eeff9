`timescale 1ns / 1ps

module necora #(
  parameter string params_file = "model/necora_tt.params",
  parameter real rsource_ohm = 0.0,
  parameter real time_step_s = 100e-9,
  parameter integer seed = 1,
  parameter bit noise_on = 1,
  // worst sample of the psrr row in the sign-off run of commit 816a0dd (slow_hot, sample 7)
  parameter real psrr_db = 64.9,
  // untrimmed input offset, zero unless a run sets it
  parameter real offset_v = 0.0,
  // output swing of the transistors at tt, code 0 overdriven (model_bad_inputs testbench)
  parameter real out_low_v = 0.005,
  parameter real out_headroom_v = 0.096
) (
  input var real vdd,
  input var real inp,
  input var real inn,
  output var real outp,
  output var real outn,
  output var real vcm,
  input logic [82:0] sel,
  input logic wide_range
);

  localparam real pi = 3.14159265358979;
  localparam real boltzmann = 1.380649e-23;
  localparam real vdd_min_v = 1.14;
  localparam real supply_average_hz = 20.0;
  localparam real supply_grace_s = 2.0e-3;
  localparam integer flicker_poles = 10;

  // parameter file
  string scalar_names [0:10] = '{"cf_low_f", "cf_wide_f", "a0_db", "gbw_hz", "en_white_v",
                                 "en_corner_hz", "vcm_ratio", "vcm_offset_v", "vcm_tau_s",
                                 "outcm_offset_v", "temp_c"};
  real ri_ohm [0:82];
  real rf_ohm [0:82];
  real cf_low_f, cf_wide_f, a0_db, gbw_hz, en_white_v, en_corner_hz;
  real vcm_ratio, vcm_offset_v, vcm_tau_s, outcm_offset_v, temp_c;

  string path;
  real rsource;
  real dt;
  integer noise_seed;

  // state
  real pole_slow, pole_fast, supply_average, vod, ocm;
  real a_vcm, a_supply, supply_coupling, white_scale;
  real flicker [0:flicker_poles - 1];
  real flicker_a [0:flicker_poles - 1];
  real flicker_b [0:flicker_poles - 1];
  integer flicker_stride [0:flicker_poles - 1];
  integer steps;

  // decoded select word
  logic [82:0] sel_seen;
  logic wide_seen;
  bit decoded;
  bit connected;
  real gain, a_slow, a_fast, ri_code, rf_code, white_v, flicker_scale;

  // messages, one for each event
  integer warnings = 0;
  bit warned_supply, warned_input, supply_armed;

  function automatic real normal();
    return $dist_normal(noise_seed, 0, 1000000) * 1.0e-6;
  endfunction

  task automatic warn(input string message);
    $warning("%m: %s", message);
    warnings++;
  endtask

  function automatic real clip(input real value, input real low, input real high);
    if (value < low) return low;
    if (value > high) return high;
    return value;
  endfunction

  function automatic bit bad_real(input real value);
    return value != value || value > 1.0e30 || value < -1.0e30;
  endfunction

  task automatic read_params();
    integer fd, index, count, slot;
    string line, name, rest;
    real value;
    bit ri_seen [0:82];
    bit rf_seen [0:82];
    bit scalar_seen [0:10];
    real scalar [0:10];

    foreach (scalar_seen[i]) scalar_seen[i] = 0;
    foreach (ri_seen[k]) begin
      ri_seen[k] = 0;
      rf_seen[k] = 0;
    end

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "necora: cannot open parameter file %s", path);

    while ($fgets(line, fd)) begin
      name = "";
      count = $sscanf(line, "%s %d %f %s", name, index, value, rest);
      if (count <= 0 || name.len() == 0 || name.substr(0, 0) == "#") continue;
      if (count != 3) $fatal(1, "necora: %s: unparsed line: %s", path, line);

      slot = -1;
      foreach (scalar_names[i]) if (name == scalar_names[i]) slot = i;

      if (name == "ri_ohm" || name == "rf_ohm") begin
        if (index < 0 || index > 82 || value <= 0.0)
          $fatal(1, "necora: %s: bad entry: %s", path, line);
        if (name == "ri_ohm") begin
          ri_ohm[index] = value;
          ri_seen[index] = 1;
        end else begin
          rf_ohm[index] = value;
          rf_seen[index] = 1;
        end
      end else if (slot >= 0 && index == 0) begin
        scalar[slot] = value;
        scalar_seen[slot] = 1;
      end else begin
        $fatal(1, "necora: %s: unknown entry: %s", path, line);
      end
    end
    $fclose(fd);

    foreach (ri_seen[k]) begin
      if (!ri_seen[k]) $fatal(1, "necora: %s: ri_ohm %0d is missing", path, k);
      if (!rf_seen[k]) $fatal(1, "necora: %s: rf_ohm %0d is missing", path, k);
    end
    foreach (scalar_names[i])
      if (!scalar_seen[i]) $fatal(1, "necora: %s: %s is missing", path, scalar_names[i]);
    cf_low_f = scalar[0];
    cf_wide_f = scalar[1];
    a0_db = scalar[2];
    gbw_hz = scalar[3];
    en_white_v = scalar[4];
    en_corner_hz = scalar[5];
    vcm_ratio = scalar[6];
    vcm_offset_v = scalar[7];
    vcm_tau_s = scalar[8];
    outcm_offset_v = scalar[9];
    temp_c = scalar[10];

    if (cf_low_f <= 0.0 || cf_wide_f <= 0.0 || gbw_hz <= 0.0 || vcm_tau_s <= 0.0 || en_white_v < 0.0
        || en_corner_hz < 0.0)
      $fatal(1, "necora: %s: a capacitance, bandwidth, time constant or density is out of range", path);
  endtask

  // Per-code figures are worked out again only when the select word or the range pin moves.
  task automatic decode();
    integer high, first, last;
    real ideal, beta, cf, noise_gain, a0, linear, square, root;

    high = 0;
    first = -1;
    last = -1;
    for (int k = 0; k <= 82; k++) begin
      if (sel[k] === 1'b1) begin
        high++;
        if (first < 0) first = k;
        last = k;
      end
    end

    if (!decoded || sel !== sel_seen) begin
      if ($isunknown(sel)) warn($sformatf("select word %h is unknown, the output holds", sel));
      else if (high == 0) warn("no select is high, the input is disconnected and the output holds");
      else if (high > 1) warn($sformatf("%0d selects are high (codes %0d to %0d)", high, first, last));
    end

    // No tap joins the bus, so the loop is open at dc and the output holds.
    connected = !$isunknown(sel) && high > 0;
    if (connected) begin
      // Two or more taps short the string between them, so the input sees the tap nearest the
      // input pin and the feedback the tap nearest the output.
      ri_code = ri_ohm[last];
      rf_code = rf_ohm[first];

      if ($isunknown(wide_range)) warn("wide_range is unknown, the low range's capacitor is taken");
      else if ((wide_range === 1'b1) != (last <= 41))
        warn($sformatf("code %0d with wide_range %b, the bandwidth follows the pin", last, wide_range));

      // inverting per side: the string from inp ends on outp and its tap drives vgp, so
      // outp - outn = -gain (inp - inn)
      a0 = 10.0 ** (a0_db / 20.0);
      ideal = rf_code / ri_code;
      gain = ideal / (1.0 + (1.0 + ideal) / a0);

      // Cf lifts the feedback factor where it shunts rf, so the loop and Cf share one
      // response, 1 / (1 + s (1 / (beta wu) + rf cf) + s^2 rf cf / wu), whose two real poles
      // are stepped one after the other. Two poles of their own (1 / (rf cf) and beta wu)
      // read 0.32 dB less droop at code 82 and 20 kHz than the transistors (1.03 dB against 1.34 dB).
      cf = (wide_range === 1'b1) ? cf_wide_f : cf_low_f;
      beta = (ri_code + rsource) / (ri_code + rsource + rf_code);
      linear = 1.0 / (beta * 2.0 * pi * gbw_hz) + rf_code * cf;
      square = rf_code * cf / (2.0 * pi * gbw_hz);
      root = $sqrt(linear * linear - 4.0 * square);
      a_slow = $exp(-2.0 * dt / (linear + root));
      a_fast = $exp(-2.0 * dt / (linear - root));

      noise_gain = 1.0 + ri_code / rf_code;
      white_v = $sqrt(en_white_v ** 2 * noise_gain ** 2
                      + 2.0 * 4.0 * boltzmann * (temp_c + 273.15) * (ri_code + ri_code ** 2 / rf_code));
      flicker_scale = en_white_v * noise_gain * $sqrt(en_corner_hz);
    end

    sel_seen = sel;
    wide_seen = wide_range;
    decoded = 1;
  endtask

  // input-referred noise density of the selected code at the source, for testbenches
  function automatic real input_density(input real frequency_hz);
    return $sqrt(white_v ** 2 + flicker_scale ** 2 / frequency_hz) * (ri_code + rsource) / ri_code;
  endfunction

  task automatic step();
    real vdd_now, vinp, vinn, vpin_p, vpin_n, drive, noise, top, bottom;

    vdd_now = vdd;
    vinp = inp;
    vinn = inn;
    if (bad_real(vdd_now) || bad_real(vinp) || bad_real(vinn)) begin
      if (!warned_input) warn("vdd, inp or inn is not a number, taken as 0 V");
      warned_input = 1;
      if (bad_real(vdd_now)) vdd_now = 0.0;
      if (bad_real(vinp)) vinp = 0.0;
      if (bad_real(vinn)) vinn = 0.0;
    end else begin
      warned_input = 0;
    end

    // The supply check and the supply average start once the rail has reached its minimum, or
    // after a grace time for a rail that never does, so that a power-up ramp is not reported and
    // leaves no differential step behind.
    if (!supply_armed && (vdd_now >= vdd_min_v || steps * dt >= supply_grace_s)) begin
      supply_average = vdd_now;
      supply_armed = 1;
    end
    if (vdd_now >= vdd_min_v) begin
      warned_supply = 0;
    end else if (supply_armed && !warned_supply) begin
      warn($sformatf("vdd %.4f V is below %.2f V", vdd_now, vdd_min_v));
      warned_supply = 1;
    end

    if (!decoded || sel !== sel_seen || wide_range !== wide_seen) decode();
    steps++;

    // supply coupling
    vcm = vcm + (1.0 - a_vcm) * (vcm_ratio * vdd_now + vcm_offset_v - vcm);
    if (supply_armed) supply_average = supply_average + (1.0 - a_supply) * (vdd_now - supply_average);
    ocm = vcm + outcm_offset_v;

    // source resistance
    vpin_p = vcm + (vinp - vcm) * ri_code / (ri_code + rsource);
    vpin_n = vcm + (vinn - vcm) * ri_code / (ri_code + rsource);

    // input-referred noise
    noise = 0.0;
    if (noise_on && connected) begin
      noise = white_v * white_scale * normal();
      for (int i = 0; i < flicker_poles; i++) begin
        if (steps % flicker_stride[i] == 0) flicker[i] = flicker_a[i] * flicker[i] + flicker_b[i] * normal();
        noise += flicker_scale * flicker[i];
      end
    end

    // closed loop
    if (connected) begin
      drive = -gain * (vpin_p - vpin_n + offset_v + noise);
      pole_slow = a_slow * pole_slow + (1.0 - a_slow) * drive;
      pole_fast = a_fast * pole_fast + (1.0 - a_fast) * pole_slow;
    end
    vod = pole_fast + (supply_armed ? (vdd_now - supply_average) * supply_coupling : 0.0);

    // output swing
    top = vdd_now - out_headroom_v;
    if (top < 0.0) top = 0.0;
    bottom = out_low_v < top ? out_low_v : top;

    // With one side at its limit the differential loop still holds its output and the
    // common mode gives way, as on the transistors (outputs at 5 mV and 1.104 V overdriven).
    vod = clip(vod, bottom - top, top - bottom);
    ocm = clip(ocm, bottom + (vod < 0.0 ? -vod : vod) / 2.0, top - (vod < 0.0 ? -vod : vod) / 2.0);
    outp = ocm + vod / 2.0;
    outn = ocm - vod / 2.0;
  endtask

  initial begin
    real ratio, pole_hz, a;

    outp = 0.0;
    outn = 0.0;
    vcm = 0.0;
    pole_slow = 0.0;
    pole_fast = 0.0;
    supply_average = 0.0;
    decoded = 0;
    connected = 0;
    ri_code = 1.0;
    rf_code = 1.0;
    gain = 0.0;
    noise_seed = seed;

    path = params_file;
    if ($value$plusargs("params=%s", path)) $display("# necora: parameters from %s", path);
    rsource = rsource_ohm;
    if ($value$plusargs("rsource=%f", rsource)) $display("# necora: source resistance %g ohm per side", rsource);
    if (rsource < 0.0) $fatal(1, "necora: negative source resistance %g", rsource);
    dt = time_step_s;
    if (dt <= 0.0) $fatal(1, "necora: time step %g s", dt);
    read_params();
    steps = 0;
    a_vcm = $exp(-dt / vcm_tau_s);
    a_supply = $exp(-2.0 * pi * supply_average_hz * dt);
    supply_coupling = 10.0 ** (-psrr_db / 20.0);
    white_scale = $sqrt(1.0 / (2.0 * dt));

    // 1/f bank, two poles a decade from 3.16 Hz to 100 kHz. Each pole is a Lorentzian of
    // variance ln(ratio), so that the bank sums to a unit 1/f density (1 V^2/Hz at 1 Hz), and
    // starts at that spread so that the slow poles need no settling. A pole is updated only
    // every stride steps (16 times a time constant or more), because a normal deviate is the
    // costliest statement of a step in Icarus.
    ratio = $sqrt(10.0);
    for (int i = 0; i < flicker_poles; i++) begin
      pole_hz = ratio ** (i + 1);
      flicker_stride[i] = $rtoi(0.01 / (pole_hz * dt));
      if (flicker_stride[i] < 1) flicker_stride[i] = 1;
      a = $exp(-2.0 * pi * pole_hz * dt * flicker_stride[i]);
      flicker_a[i] = a;
      flicker_b[i] = $sqrt($ln(ratio) * (1.0 - a * a));
      flicker[i] = $sqrt($ln(ratio)) * normal();
    end

    // The first step waits one time step, so that a testbench's own time-0 assignments come first.
    forever begin
      #(dt * 1.0e9);
      step();
    end
  end

endmodule
