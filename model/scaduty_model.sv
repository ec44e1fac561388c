// Real-number model of the scaduty ramp, comparator, driver and detector.
`timescale 1ns / 1ps

module scaduty_model (
  input  logic       clk,
  input  real        env,      // V
  input  logic [5:0] trim,
  input  logic       hold,     // detector precharge
  input  logic       strobe,
  output logic       high,     // detector decision, average above the divider
  output real        duty,     // duty of the period just ended
  output real        average   // second filter section, V
);

  // PARAMETERS
  // A testbench may overwrite any parameter by hierarchical assignment after time 0, before the first clock edge.
  real vdd;                // V, supply and pwm high level
  real vbot;               // V, ramp bottom while the ramp runs
  real slope_base;         // V/s, ramp slope at code 0
  real slope_bit [0:5];    // V/s, slope added by each trim bit
  real ramp_step;          // V, Vped, ramp start above vbot at the end of rst
  real comparator_offset;  // V, Vos, the comparator trips at ramp = env - Vos
  real t_reset;            // s, rising clock edge to the end of rst
  real t_rise;             // s, end of rst to pwm rising
  real t_fall;             // s, ramp crossing (with Vos) to pwm falling
  real t_cut;              // s, latest pwm fall after the next rising clock edge
  real t_area;             // s, pwm pulse area over vdd, less its width at 50%
  real r1_c1;              // s, first section
  real r2_c1;              // s, second resistor into the first capacitor
  real r2_c2;              // s, second section
  real divider;            // reference over vdd
  real strongarm_offset;   // V, latch input filt2 - ref2 at which the decision flips

  task automatic require(input string name, output real value);
    if (!$value$plusargs({name, "=%g"}, value))
      $fatal(1, "scaduty_model: no +%s=VALUE", name);
  endtask

  initial begin
    require("vdd", vdd);
    require("vbot", vbot);
    require("slope_base", slope_base);
    require("slope_bit0", slope_bit[0]);
    require("slope_bit1", slope_bit[1]);
    require("slope_bit2", slope_bit[2]);
    require("slope_bit3", slope_bit[3]);
    require("slope_bit4", slope_bit[4]);
    require("slope_bit5", slope_bit[5]);
    require("ramp_step", ramp_step);
    require("comparator_offset", comparator_offset);
    require("t_reset", t_reset);
    require("t_rise", t_rise);
    require("t_fall", t_fall);
    require("t_cut", t_cut);
    require("t_area", t_area);
    require("r1_c1", r1_c1);
    require("r2_c1", r2_c1);
    require("r2_c2", r2_c2);
    require("divider", divider);
    require("strongarm_offset", strongarm_offset);
  end

  // RAMP, COMPARATOR AND DRIVER
  // The ramp runs from the end of rst at vbot + Vped with slope S(code), so
  //   D = (Venv - Vbot - Vped - Vos) / (S T) + (t_fall - t_rise) / T,
  // and the next blank ends the pulse at the latest.
  function automatic real slope(input logic [5:0] code);
    slope = slope_base;
    for (int i = 0; i < 6; i++)
      if (code[i]) slope += slope_bit[i];
  endfunction

  real edge_time;          // s, rising clock edge that started this period
  real pulse_up;           // s after that edge, pwm rises
  real pulse_down;         // s after that edge, pwm falls at 50%
  logic pulse_valid;

  initial begin
    edge_time   = -1.0;
    pulse_valid = 1'b0;
  end

  // env and trim are sampled at the end of rst, when the ramp starts, so a
  // code or envelope change at the clock edge applies to the same period.
  always @(posedge clk) begin : ramp_start
    real s, crossing;

    #(t_reset * 1e9);
    s = slope(trim);
    crossing = (env - vbot - ramp_step - comparator_offset) / s;
    pulse_up = t_reset + t_rise;
    if (crossing <= 0.0 || crossing + t_fall <= t_rise)
      pulse_down = pulse_up;   // comparator already tripped, no pulse
    else
      pulse_down = t_reset + crossing + t_fall;
    pulse_valid = 1'b1;
  end

  // FILTER
  // Two sections driven by pwm, x = [filt1, filt2]. For a constant input u over
  // h, x(h) = u + exp(A h) (x(0) - u), with
  //   A = [-(1/r1_c1 + 1/r2_c1), 1/r2_c1; 1/r2_c2, -1/r2_c2].
  real filt1, filt2, overhang;

  task automatic settle(input real u, input real h);
    real a11, a12, a21, a22, trace, det, root, l1, l2, e1, e2, p11, p12, p21, p22, d1, d2;

    if (h <= 0.0) return;
    a11 = -(1.0 / r1_c1 + 1.0 / r2_c1);
    a12 = 1.0 / r2_c1;
    a21 = 1.0 / r2_c2;
    a22 = -1.0 / r2_c2;
    trace = a11 + a22;
    det = a11 * a22 - a12 * a21;
    root = $sqrt(trace * trace / 4.0 - det);
    l1 = trace / 2.0 + root;
    l2 = trace / 2.0 - root;
    e1 = $exp(l1 * h);
    e2 = $exp(l2 * h);

    // exp(A h) = (e1 (A - l2 I) - e2 (A - l1 I)) / (l1 - l2)
    p11 = (e1 * (a11 - l2) - e2 * (a11 - l1)) / (l1 - l2);
    p12 = (e1 - e2) * a12 / (l1 - l2);
    p21 = (e1 - e2) * a21 / (l1 - l2);
    p22 = (e1 * (a22 - l2) - e2 * (a22 - l1)) / (l1 - l2);

    d1 = filt1 - u;
    d2 = filt2 - u;
    filt1 = u + p11 * d1 + p12 * d2;
    filt2 = u + p21 * d1 + p22 * d2;
  endtask

  // PERIOD CLOSE
  // At each rising edge the period just ended is integrated. The area of a
  // pulse is its 50% width plus t_area, and a pulse cut by the blank after
  // the edge runs on into the next period as overhang.
  initial begin
    filt1    = 0.0;
    filt2    = 0.0;
    overhang = 0.0;
    duty     = 0.0;
    average  = 0.0;
    high     = 1'b0;
  end

  always @(posedge clk) begin : period_close
    real now, period, down, area_end;

    now = $realtime * 1e-9;
    if (edge_time >= 0.0 && pulse_valid) begin
      period = now - edge_time;
      down = pulse_down < period + t_cut ? pulse_down : period + t_cut;
      duty = (down - pulse_up) / period;
      area_end = down > pulse_up ? down + t_area : pulse_up;

      if (hold) begin
        filt1 = divider * vdd;
        filt2 = divider * vdd;
        overhang = 0.0;
      end else begin
        settle(vdd, overhang);
        if (area_end <= period) begin
          settle(0.0, pulse_up - overhang);
          settle(vdd, area_end - pulse_up);
          settle(0.0, period - area_end);
          overhang = 0.0;
        end else begin
          settle(0.0, pulse_up - overhang);
          settle(vdd, period - pulse_up);
          overhang = area_end - period;
        end
      end
      average = filt2;
    end else if (hold) begin
      filt1 = divider * vdd;
      filt2 = divider * vdd;
      average = filt2;
    end
    edge_time = now;
    pulse_valid = 1'b0;
  end

  // DETECTOR
  // The StrongARM decides as strobe rises, on the filter state of the last
  // clock edge, and the SR latch holds high until the next strobe.
  always @(posedge strobe)
    high <= (filt2 - divider * vdd > strongarm_offset);

endmodule
