`timescale 1ns / 1ps

module agc_tb;

  localparam real period_ns = 976.5625;
  localparam real pi = 3.14159265358979;
  localparam integer timeout_clocks = 26000;
  // a crossing reaches the logic through the detector's half period and the synchroniser
  localparam integer crossing_clocks = 4;
  // the next code must fall outside the band, whatever the step of the string
  localparam real largest_step_db = 0.55;
  // untrimmed input offset, 3 sigma of 87 uV
  localparam real offset_v = 0.26e-3;
  localparam integer detectors = 4;

  // amplifier, detectors and logic
  real vdd = 1.2;
  real vref = 0.5;
  real inp, inn, outp, outn, vcm;
  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic agc_en = 1'b0;
  logic pd = 1'b0;
  logic [6:0] code_in = 7'd82;
  logic [3:0] attack = 4'd0;
  logic [3:0] release_sel = 4'd0;
  logic [82:0] sel;
  logic range, clear;
  logic [6:0] code;
  logic over, under, zc, ready, hold;
  logic [detectors - 1:0] over_all, under_all, zc_all, ready_all;
  integer detector = 0;

  necora #(
    .params_file("model/necora_tt.params"),
    .time_step_s(period_ns * 1.0e-9),
    .noise_on(0),
    .offset_v(offset_v)
  ) amplifier (
    .vdd(vdd), .inp(inp), .inn(inn), .outp(outp), .outn(outn), .vcm(vcm), .sel(sel), .wide_range(range)
  );

  // thresholds nominal, 0.5 dB high, 0.5 dB low, and the band 1 dB narrower; only the one in use
  // is clocked, to save run time
  necora_detect nominal (
    .vop(outp), .von(outn), .vcm(vcm), .vref(vref), .clk(clk && detector == 0), .clear(clear), .pd(pd),
    .over(over_all[0]), .under(under_all[0]), .zc(zc_all[0]), .ready(ready_all[0])
  );
  necora_detect #(.over_error_db(0.5), .under_error_db(0.5)) high (
    .vop(outp), .von(outn), .vcm(vcm), .vref(vref), .clk(clk && detector == 1), .clear(clear), .pd(pd),
    .over(over_all[1]), .under(under_all[1]), .zc(zc_all[1]), .ready(ready_all[1])
  );
  necora_detect #(.over_error_db(-0.5), .under_error_db(-0.5)) low (
    .vop(outp), .von(outn), .vcm(vcm), .vref(vref), .clk(clk && detector == 2), .clear(clear), .pd(pd),
    .over(over_all[2]), .under(under_all[2]), .zc(zc_all[2]), .ready(ready_all[2])
  );
  necora_detect #(.over_error_db(-0.5), .under_error_db(0.5)) narrow (
    .vop(outp), .von(outn), .vcm(vcm), .vref(vref), .clk(clk && detector == 3), .clear(clear), .pd(pd),
    .over(over_all[3]), .under(under_all[3]), .zc(zc_all[3]), .ready(ready_all[3])
  );

  // Under pd the bench can replace the detector's outputs by noise, as comparators with their
  // reference off would give, to show that hold alone keeps the code.
  logic noise_outputs = 1'b0;
  logic [2:0] noise_bits = 3'b000;
  integer noise_seed = 7;

  assign over = noise_outputs ? noise_bits[0] : over_all[detector];
  assign under = noise_outputs ? noise_bits[1] : under_all[detector];
  assign zc = noise_outputs ? noise_bits[2] : zc_all[detector];
  assign ready = ready_all[detector];
  assign hold = pd || !ready;

  necora_agc dut (
    .clk(clk), .rst_n(rst_n), .agc_en(agc_en), .hold(hold), .code_in(code_in), .attack(attack),
    .release_sel(release_sel), .over(over), .under(under), .zc(zc),
    .sel(sel), .range(range), .code(code), .clear(clear)
  );

  always #(period_ns / 2.0) clk = ~clk;

  always @(negedge clk) if (noise_outputs) noise_bits <= $random(noise_seed);

  // stimulus, a tone and a dc at the source, stepped once a clock
  real tone_v = 0.0;
  real tone_hz = 1000.0;
  real dc_v = 0.0;
  real phase = 0.0;
  real sine, sine_last;
  bit tone_stopping = 0;
  real vin;

  always @(posedge clk) begin
    sine_last = sine;
    phase = phase + 2.0 * pi * tone_hz * period_ns * 1.0e-9;
    if (phase > 2.0 * pi) phase = phase - 2.0 * pi;
    sine = $sin(phase);
    if (tone_stopping && (sine >= 0.0) != (sine_last >= 0.0)) begin
      tone_v = 0.0;
      tone_stopping = 0;
    end
    vin = dc_v + tone_v * sine;
    inp = vcm + vin / 2.0;
    inn = vcm - vin / 2.0;
  end

  // failures
  integer failures = 0;
  string case_name = "start";

  task automatic fail(input string what);
    failures++;
    $display("agc_tb: %s: %s, at %.3f ms", case_name, what, $realtime * 1.0e-6);
  endtask

  // monitors, sampled a quarter period after each rising edge
  integer clocks = 0;
  integer since_edge = 0;
  integer since_down = 1 << 30;
  integer since_change = 1 << 30;
  integer under_run = 0;
  integer hold_run = 0;
  integer hold_before = 0;
  integer pair_run = 0;
  integer clear_run = 0;
  integer clear_due = 0;
  integer clear_edges = 0;
  bit clear_timed_out = 1;
  integer downs = 0, ups = 0, timeouts = 0, crossings = 0, down_gaps = 0, up_gaps = 0;
  integer range_rises = 0, range_falls = 0;
  integer change_since_edge = 0;
  bit select_bad = 0;
  bit reset_seen = 0;
  bit auto_mode = 0;
  logic [6:0] code_last = 7'd82;
  logic [82:0] sel_last;
  logic range_last = 1'b0;
  logic zc_last = 1'b0;
  logic hold_last = 1'b0;
  real x, x_high, x_low;

  function automatic integer attack_clocks();
    return 64 << attack;
  endfunction

  function automatic integer release_clocks();
    return 1024 << release_sel;
  endfunction

  always @(negedge rst_n) reset_seen = 1;

  always @(posedge clk) begin
    integer ones;
    bit bad;
    string problem;

    #(period_ns / 4.0);
    clocks++;

    // output level
    x = outp - outn;
    if (x > x_high) x_high = x;
    if (x < x_low) x_low = x;

    // crossings as the logic receives them
    if (zc !== zc_last) since_edge = 0;
    else since_edge++;
    zc_last = zc;
    if (since_edge == 0) clear_edges++;
    if (since_edge >= timeout_clocks) clear_timed_out = 1;
    if (under === 1'b1) under_run++;
    else under_run = 0;
    hold_before = hold_run;
    if (hold === 1'b1) hold_run++;
    else hold_run = 0;
    since_down++;
    since_change++;

    // select word
    if (sel !== sel_last || pair_run != 0 || code !== code_last || range !== range_last || clear === 1'b1
        || reset_seen) begin
    ones = $countones(sel);
    bad = 1;
    if ($isunknown(sel) || $isunknown(code) || $isunknown(range) || $isunknown(clear))
      problem = "an output is unknown";
    else if (ones == 0) problem = "no select is high";
    else if (ones > 2) problem = $sformatf("%0d selects are high", ones);
    else if (ones == 2 && (sel & (sel >> 1)) == 83'd0) problem = "two selects that are not adjacent are high";
    else if (ones == 2 && pair_run >= 1) problem = "two selects are high for more than one clock";
    else if (code > 7'd82 || sel[code] !== 1'b1) problem = "the select of the code is low";
    else if (range !== (code <= 7'd41)) problem = $sformatf("range %b at code %0d", range, code);
    else bad = 0;
    if (bad && !select_bad) fail(problem);
    select_bad = bad;
    pair_run = ones == 2 ? pair_run + 1 : 0;
    end

    // clear pulses
    if (clear === 1'b1) begin
      clear_run++;
      if (clear_run == 2) fail("clear is high for more than one clock");
      clear_due = 0;
      clear_edges = 0;
      clear_timed_out = since_edge >= timeout_clocks;
    end else begin
      clear_run = 0;
    end
    if (clear_due != 0 && clocks > clear_due) begin
      fail("no clear after a change or the fall of hold");
      clear_due = 0;
    end
    if (hold_last === 1'b1 && hold === 1'b0 && hold_before >= 2) clear_due = clocks + 5;
    hold_last = hold;

    // code changes
    if (reset_seen || rst_n !== 1'b1) begin
      reset_seen = 0;
      clear_due = 0;
    end else if (code !== code_last) begin
      if (code > code_last ? code - code_last != 1 : code_last - code != 1)
        fail($sformatf("code stepped from %0d to %0d", code_last, code));
      else if (sel[code_last] !== 1'b1 || sel[code] !== 1'b1)
        fail($sformatf("select %0d did not stay high while select %0d rose", code_last, code));
      if (hold_run >= 3) fail($sformatf("code changed from %0d to %0d under hold", code_last, code));
      if (range !== range_last) begin
        if (range) range_rises++;
        else range_falls++;
      end
      if (auto_mode && agc_en === 1'b1) begin
        if (since_edge > crossing_clocks && since_edge < timeout_clocks)
          fail($sformatf("change %0d clocks after the last crossing, before the time-out", since_edge));
        if (since_edge >= timeout_clocks) timeouts++;
        else crossings++;
        if (clear_edges < 3 && !clear_timed_out) fail("change before the holds settled after a clear");
        if (code < code_last) begin
          if (over !== 1'b1) fail("code down without over");
          if (since_down < attack_clocks())
            fail($sformatf("two codes down %0d clocks apart, attack period %0d", since_down, attack_clocks()));
          if (downs > 0) down_gaps += since_down;
          downs++;
          since_down = 0;
        end else begin
          if (under_run < release_clocks())
            fail($sformatf("code up after under held %0d clocks, release period %0d", under_run, release_clocks()));
          if (ups > 0) up_gaps += since_change;
          ups++;
        end
        clear_due = clocks + 20;
      end
      since_change = 0;
      change_since_edge = since_edge;
    end else if (hold_run >= 3 && (sel & ~sel_last) != 83'd0) begin
      fail("a select rose under hold");
    end
    code_last = code;
    sel_last = sel;
    range_last = range;
    auto_mode = agc_en;
  end

  // case helpers
  // the flow below drives the logic's inputs on falling edges, away from its sampling edge
  task automatic clocks_for(input real seconds);
    repeat ($rtoi(seconds / (period_ns * 1.0e-9))) @(negedge clk);
  endtask

  task automatic new_case(input string name);
    case_name = name;
    downs = 0;
    ups = 0;
    timeouts = 0;
    crossings = 0;
    down_gaps = 0;
    up_gaps = 0;
    range_rises = 0;
    range_falls = 0;
  endtask

  // manual code, then the gain control from there
  task automatic start_from(input integer start);
    integer count;
    agc_en = 1'b0;
    code_in = start[6:0];
    count = 0;
    while (code !== start[6:0] && count < 400) begin
      @(negedge clk);
      count++;
    end
    repeat (50) @(negedge clk);
    if (code !== start[6:0]) fail($sformatf("manual code %0d not reached, code %0d", start, code));
  endtask

  task automatic wait_for_change(input integer limit_clocks);
    integer start, count;
    start = ups + downs;
    count = 0;
    while (ups + downs == start && count < limit_clocks) begin
      @(negedge clk);
      count++;
    end
    if (ups + downs == start) fail($sformatf("no change within %0d clocks", limit_clocks));
  endtask

  task automatic measure_level(input real seconds, output real level);
    @(negedge clk);
    x_high = -10.0;
    x_low = 10.0;
    clocks_for(seconds);
    level = (x_high - x_low) / 2.0;
  endtask

  function automatic real over_v(input integer which);
    real error_db;
    error_db = which == 1 ? 0.5 : (which == 2 || which == 3) ? -0.5 : 0.0;
    return 0.64 * vref * 10.0 ** (error_db / 20.0);
  endfunction

  function automatic real under_v(input integer which);
    real error_db;
    error_db = (which == 1 || which == 3) ? 0.5 : which == 2 ? -0.5 : 0.0;
    return 0.32 * vref * 10.0 ** (error_db / 20.0);
  endfunction

  // settled after an attack: inside over, and one code more would be beyond it
  task automatic check_attack_band(input real level);
    real limit;
    limit = over_v(detector);
    if (level > limit || level * 10.0 ** (largest_step_db / 20.0) < limit)
      fail($sformatf("after the attack, code %0d gives %.4f V, over threshold %.4f V", code, level, limit));
  endtask

  // settled after a release: no longer under, and one code less would be
  task automatic check_release_band(input real level);
    real limit;
    limit = under_v(detector);
    if (level < limit || level / 10.0 ** (largest_step_db / 20.0) > limit)
      fail($sformatf("after the release, code %0d gives %.4f V, under threshold %.4f V", code, level, limit));
  endtask

  task automatic check_quiet(input real seconds);
    if (since_change < $rtoi(seconds / (period_ns * 1.0e-9)))
      fail($sformatf("code still moving, last change %0d clocks ago", since_change));
  endtask

  function automatic real gain(input integer k);
    return 10.0 ** ((-1.0 + 0.5 * k) / 20.0);
  endfunction

  // differential tone at the source for a peak output dB over the threshold at code k
  function automatic real tone_for(input integer k, input real volts, input real db);
    return volts * 10.0 ** (db / 20.0) / gain(k);
  endfunction

  // attack to a band, then a release to the other band
  task automatic attack_and_release(input string name, input integer start, input real hz, input real attack_s,
                                    input real release_s);
    real level;
    new_case({name, " attack"});
    tone_hz = hz;
    tone_v = tone_for(start, over_v(detector), 3.25);
    start_from(start);
    agc_en = 1'b1;
    clocks_for(attack_s);
    measure_level(2.0e-3 > 2.0 / hz ? 2.0e-3 : 2.0 / hz, level);
    check_attack_band(level);
    check_quiet(3.0e-3);
    if (downs < 6) fail($sformatf("%0d codes down, 6 or more expected", downs));
    if (ups != 0) fail($sformatf("%0d codes up during the attack", ups));

    new_case({name, " release"});
    tone_v = tone_v * 10.0 ** (-12.0 / 20.0);
    clocks_for(release_s);
    measure_level(2.0e-3 > 2.0 / hz ? 2.0e-3 : 2.0 / hz, level);
    check_release_band(level);
    if (ups < 12) fail($sformatf("%0d codes up, 12 or more expected", ups));
    if (downs != 0) fail($sformatf("%0d codes down during the release", downs));
  endtask

  // attack at one frequency from code 82, changes at crossings only
  task automatic tone_case(input string name, input real hz, input real db, input real run_s, input integer steps);
    real level;
    new_case(name);
    attack = 4'd0;
    release_sel = 4'd15;
    tone_hz = hz;
    tone_v = tone_for(82, over_v(detector), db);
    start_from(82);
    agc_en = 1'b1;
    clocks_for(run_s);
    measure_level(2.0 / hz > 1.0e-3 ? 2.0 / hz : 1.0e-3, level);
    check_attack_band(level);
    if (downs != steps) fail($sformatf("%0d codes down, %0d expected", downs, steps));
    if (timeouts != 0) fail($sformatf("%0d changes at the time-out with a %.0f Hz tone", timeouts, hz));
  endtask

  integer dc_code [0:2];
  real level;
  integer count;

  initial begin
    real gap;

    // reset
    new_case("reset");
    #1;
    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    #1;
    if (code !== 7'd82 || sel !== (83'd1 << 82) || range !== 1'b0 || clear !== 1'b0)
      fail("outputs under reset are not code 82, its select, low range and no clear");
    rst_n = 1'b1;
    repeat (20) @(negedge clk);

    // manual code: each change at once, one code a step, make before break
    new_case("manual");
    agc_en = 1'b0;
    tone_v = 0.0;
    begin
      integer targets [0:7];
      integer expected;
      targets = '{30, 45, 0, 82, 127, 41, 42, 41};
      for (int i = 0; i < 8; i++) begin
        expected = targets[i] > 82 ? 82 : targets[i];
        count = code > expected ? code - expected : expected - code;
        code_in = targets[i];
        repeat (2 * count + 4) @(negedge clk);
        #1;
        if (code !== expected || sel !== (83'd1 << expected) || range !== (expected <= 41))
          fail($sformatf("manual code %0d gives code %0d", targets[i], code));
      end
    end

    // attack and release at 1 kHz from code 66, thresholds nominal
    attack = 4'd5;
    release_sel = 4'd0;
    attack_and_release("1 kHz", 66, 1000.0, 30.0e-3, 60.0e-3);
    // spacing of the changes against the settings (attack 2 ms, release 1 ms)
    gap = ups > 1 ? 1.0 * up_gaps / (ups - 1) : 0.0;
    if (gap > 1024 + 2600) fail($sformatf("codes up %.0f clocks apart, release period 1024", gap));

    new_case("1 kHz attack rate");
    attack = 4'd5;
    release_sel = 4'd15;
    tone_hz = 1000.0;
    tone_v = tone_for(82, over_v(0), 3.25);
    start_from(82);
    agc_en = 1'b1;
    clocks_for(25.0e-3);
    gap = downs > 1 ? 1.0 * down_gaps / (downs - 1) : 0.0;
    if (downs < 6 || gap > 2048 + 700)
      fail($sformatf("%0d codes down %.0f clocks apart, attack period 2048", downs, gap));

    // range change both ways
    attack = 4'd3;
    release_sel = 4'd0;
    attack_and_release("range", 44, 1000.0, 25.0e-3, 70.0e-3);
    if (range_falls != 1 || range !== 1'b0 || code <= 41)
      fail($sformatf("release across code 41 ends at code %0d with range %b", code, range));

    new_case("range down");
    tone_hz = 1000.0;
    tone_v = tone_for(44, over_v(0), 3.25);
    start_from(44);
    agc_en = 1'b1;
    clocks_for(25.0e-3);
    if (range_rises != 1 || range !== 1'b1 || code > 41)
      fail($sformatf("attack across code 42 ends at code %0d with range %b", code, range));

    // thresholds 0.5 dB off
    attack = 4'd0;
    release_sel = 4'd0;
    for (int which = 1; which < detectors; which++) begin
      detector = which;
      attack_and_release($sformatf("thresholds %0d", which), 66, 1000.0, 15.0e-3, 60.0e-3);
    end
    detector = 0;

    // tones from 20 Hz to 10 kHz; below 125 Hz the time-out must never beat the crossing
    tone_case("10 kHz", 10000.0, 3.25, 5.0e-3, 7);
    tone_case("50 Hz", 50.0, 1.25, 120.0e-3, 3);
    tone_case("20 Hz", 20.0, 0.75, 170.0e-3, 2);

    // input dc of +2 mV, 0 and -2 mV with the 3 sigma offset
    for (int i = 0; i < 3; i++) begin
      new_case($sformatf("dc %0d mV", 2 - 2 * i));
      dc_v = 2.0e-3 - 2.0e-3 * i;
      attack = 4'd0;
      release_sel = 4'd15;
      tone_hz = 1000.0;
      tone_v = tone_for(82, over_v(0), 3.25);
      start_from(82);
      agc_en = 1'b1;
      clocks_for(20.0e-3);
      measure_level(2.0e-3, level);
      check_attack_band(level);
      dc_code[i] = code;
    end
    dc_v = 0.0;
    if (dc_code[0] - dc_code[1] > 1 || dc_code[1] - dc_code[0] > 1 || dc_code[2] - dc_code[1] > 1
        || dc_code[1] - dc_code[2] > 1)
      fail($sformatf("codes %0d, %0d and %0d at +2 mV, 0 and -2 mV of input dc", dc_code[0], dc_code[1],
                     dc_code[2]));

    // time-out: the tone stops inside a release window, and the change then waits 26000 clocks
    // from the last crossing
    new_case("time-out");
    attack = 4'd15;
    release_sel = 4'd2;
    tone_hz = 1000.0;
    tone_v = tone_for(60, under_v(0), -6.0);
    start_from(60);
    agc_en = 1'b1;
    wait_for_change(20000);
    clocks_for(2.0e-3);
    tone_stopping = 1;
    wait_for_change(timeout_clocks + 8000);
    if (change_since_edge < timeout_clocks || change_since_edge > timeout_clocks + 8)
      fail($sformatf("first change after the tone stopped comes %0d clocks after the last crossing",
                     change_since_edge));
    clocks_for(65.0e-3);
    if (timeouts < 2) fail($sformatf("%0d changes at the time-out in silence, 2 or more expected", timeouts));

    // hold during a pending change, then for 2 s with the detector's outputs as noise
    new_case("hold during a change");
    attack = 4'd0;
    release_sel = 4'd0;
    tone_hz = 1000.0;
    tone_v = tone_for(82, over_v(0), 3.25);
    start_from(82);
    agc_en = 1'b1;
    wait_for_change(10000);
    clocks_for(1.25e-3);
    pd = 1'b1;
    count = code;
    clocks_for(5.0e-3);
    pd = 1'b0;
    if (code > count) fail("code moved up under hold");
    clocks_for(25.0e-3);
    measure_level(2.0e-3, level);
    check_attack_band(level);

    new_case("hold for 2 s");
    tone_v = tone_for(82, over_v(0), 3.25);
    start_from(82);
    agc_en = 1'b1;
    wait_for_change(10000);
    clocks_for(1.25e-3);
    pd = 1'b1;
    count = code;
    repeat (8) @(negedge clk);
    noise_outputs = 1'b1;
    clocks_for(2.0);
    noise_outputs = 1'b0;
    repeat (2) @(negedge clk);
    if (code !== count[6:0]) fail($sformatf("code moved from %0d to %0d under 2 s of hold", count, code));
    pd = 1'b0;
    clocks_for(25.0e-3);
    measure_level(2.0e-3, level);
    check_attack_band(level);

    // both ends of the code
    new_case("bottom");
    attack = 4'd0;
    release_sel = 4'd15;
    tone_hz = 1000.0;
    tone_v = tone_for(0, over_v(0), 1.5);
    start_from(3);
    agc_en = 1'b1;
    clocks_for(20.0e-3);
    if (code !== 7'd0 || downs != 3) fail($sformatf("a loud tone from code 3 ends at code %0d", code));

    new_case("top");
    attack = 4'd15;
    release_sel = 4'd0;
    tone_v = tone_for(82, under_v(0), -6.0);
    start_from(79);
    agc_en = 1'b1;
    clocks_for(20.0e-3);
    if (code !== 7'd82 || ups != 3) fail($sformatf("a quiet tone from code 79 ends at code %0d", code));

    // reset in the middle of a change: a manual walk, then a pending change
    new_case("reset during a change");
    tone_v = 0.0;
    start_from(82);
    code_in = 7'd20;
    repeat (21) @(negedge clk);
    #(period_ns / 4.0);
    rst_n = 1'b0;
    #1;
    if (code !== 7'd82 || sel !== (83'd1 << 82) || range !== 1'b0 || clear !== 1'b0)
      fail("reset during a manual walk does not give code 82 and its select");
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (2 * 62 + 20) @(negedge clk);
    if (code !== 7'd20) fail($sformatf("manual walk after reset ends at code %0d", code));

    tone_v = tone_for(82, over_v(0), 3.25);
    attack = 4'd0;
    start_from(82);
    agc_en = 1'b1;
    wait_for_change(10000);
    clocks_for(1.25e-3);
    #(period_ns / 3.0);
    rst_n = 1'b0;
    #1;
    if (code !== 7'd82 || sel !== (83'd1 << 82) || range !== 1'b0 || clear !== 1'b0)
      fail("reset during a pending change does not give code 82 and its select");
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    clocks_for(20.0e-3);
    measure_level(2.0e-3, level);
    check_attack_band(level);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
