`timescale 1ps/1fs

module loop_model (
  input logic ref_clk,
  input logic pd,
  input logic vco_en,
  input logic hold,
  input logic hold_b,
  input logic [3:0] band,
  input logic [3:0] icp,
  input logic [2:0] n,
  output logic fb_clk
);
  import model_fit::*;
  import model_check::*;

  logic ready, up, down, osc;
  real current, vctrl, c1_top, vtune, frequency, phase;
  real base_time, offset, slope, amplitude0, amplitude1, amplitude2, rate0, rate1, rate2;
  int revision;

  bias_model bias (.pd, .ready);

  pfd_model pfd (.ref_clk, .fb_clk, .hold, .up, .down);

  charge_pump_model pump (.up, .down, .hold, .icp, .vctrl, .current);

  loop_filter_model filter (
    .hold, .hold_b, .current, .vctrl, .c1_top, .vtune, .revision,
    .base_time, .offset, .slope, .amplitude0, .amplitude1, .amplitude2, .rate0, .rate1, .rate2
  );

  ring_model ring (
    .vco_en, .ready, .band, .revision,
    .base_time, .offset, .slope, .amplitude0, .amplitude1, .amplitude2, .rate0, .rate1, .rate2,
    .osc, .frequency, .phase
  );

  divider_model divider (.osc, .n, .fb_clk);

  // phase error of each fb_clk edge against the reference edge within half a period
  real half_period_ps, ref_at, fb_at, phase_error, fb_period;
  bit ref_seen = 0, fb_seen = 0;
  event measured, period_measured;

  // every block waits for this one read of the fit
  initial load_from_plusarg();

  initial begin
    phase_error = 0.0;
    fb_period = 0.0;
    wait (loaded);
    half_period_ps = 0.5e12 / scalar(REFERENCE_HZ);
  end

  always @(posedge ref_clk) begin
    ref_at = $realtime;
    ref_seen = 1;
    if (fb_seen && ref_at - fb_at < half_period_ps) begin
      phase_error = (fb_at - ref_at) * 1.0e-12;
      -> measured;
    end
  end

  always @(posedge fb_clk) begin
    real now;
    now = $realtime;
    if (fb_seen) begin
      fb_period = (now - fb_at) * 1.0e-12;
      -> period_measured;
    end
    fb_at = now;
    fb_seen = 1;
    if (ref_seen && fb_at - ref_at < half_period_ps) begin
      phase_error = (fb_at - ref_at) * 1.0e-12;
      -> measured;
    end
  end

  // band and n move only under hold
  logic [3:0] last_band;
  logic [2:0] last_n;
  real hold_changed_at = -1.0;

  always @(hold) hold_changed_at = $realtime;

  always @(band) begin
    if ($realtime > 0.0 && !$isunknown(last_band) && hold === 1'b0 && $realtime != hold_changed_at) fail(BAND_CHANGE);
    last_band = band;
  end

  always @(n) begin
    if ($realtime > 0.0 && !$isunknown(last_n) && hold === 1'b0 && $realtime != hold_changed_at) fail(N_CHANGE);
    last_n = n;
  end
endmodule
