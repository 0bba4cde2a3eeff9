`timescale 1ns / 1ps

module necora_detect #(
  // threshold errors against the nominal 0.64 vref and 0.32 vref of level
  parameter real over_error_db = 0.0,
  parameter real under_error_db = 0.0,
  // time from the fall of pd until the bias is up and ready rises
  parameter real ready_delay_s = 4.0e-6,
  // clock period until two rising edges have been seen
  parameter real clock_period_s = 1.0 / 1.024e6
) (
  input var real vop,
  input var real von,
  input var real vcm,
  input var real vref,
  input logic clk,
  input logic clear,
  input logic pd,
  output logic over,
  output logic under,
  output logic zc,
  output logic ready
);

  // peak holds per side, about vcm
  real top_p, bottom_p, top_n, bottom_n;
  real positive, negative, level, midpoint, x;
  real over_v, under_v, released_at, last_rise, period_ns;
  bit restart;
  logic over_next, under_next, zc_next, ready_next;

  initial begin
    over = 1'b0;
    under = 1'b0;
    zc = 1'b0;
    ready = 1'b0;
    over_next = 1'b0;
    under_next = 1'b0;
    zc_next = 1'b0;
    ready_next = 1'b0;
    restart = 1;
    released_at = 0.0;
    last_rise = -1.0;
    period_ns = clock_period_s * 1.0e9;
  end

  // pd turns the outputs off at once, and the bias needs ready_delay_s after it falls
  always @(pd) begin
    if (pd !== 1'b0) begin
      over = 1'b0;
      under = 1'b0;
      zc = 1'b0;
      ready = 1'b0;
    end else begin
      released_at = $realtime * 1.0e-9;
    end
  end

  // decisions on the rising edge, outputs half a period later
  always @(posedge clk) begin
    // a clock that stopped keeps the period it had
    if (last_rise >= 0.0 && $realtime - last_rise < 2.0e9 * clock_period_s) period_ns = $realtime - last_rise;
    last_rise = $realtime;
    if (pd !== 1'b0 || $realtime * 1.0e-9 - released_at < ready_delay_s) begin
      restart = 1;
      over_next = 1'b0;
      under_next = 1'b0;
      zc_next = 1'b0;
      ready_next = 1'b0;
    end else begin
      if (clear === 1'b1 || restart) begin
        top_p = vop - vcm;
        bottom_p = top_p;
        top_n = von - vcm;
        bottom_n = top_n;
        restart = 0;
      end
      if (vop - vcm > top_p) top_p = vop - vcm;
      if (vop - vcm < bottom_p) bottom_p = vop - vcm;
      if (von - vcm > top_n) top_n = von - vcm;
      if (von - vcm < bottom_n) bottom_n = von - vcm;

      // highest and lowest x = vop - von since the last clear; the output dc cancels in level
      positive = top_p - bottom_n;
      negative = bottom_p - top_n;
      level = (positive - negative) / 2.0;
      midpoint = (positive + negative) / 2.0;
      x = vop - von;

      over_v = 0.64 * vref * 10.0 ** (over_error_db / 20.0);
      under_v = 0.32 * vref * 10.0 ** (under_error_db / 20.0);
      over_next = level > over_v;
      under_next = level < under_v;
      // x on the midpoint, as just after a clear, keeps the last sign
      if (x > midpoint) zc_next = 1'b1;
      else if (x < midpoint) zc_next = 1'b0;
      ready_next = 1'b1;
    end

    #(period_ns / 2.0);
    if (pd === 1'b0) begin
      over = over_next;
      under = under_next;
      zc = zc_next;
      ready = ready_next;
    end
  end

endmodule
