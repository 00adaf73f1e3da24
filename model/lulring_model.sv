`timescale 1ps/1fs

module lulring_model #(
  parameter int ICP_SCALE = 123
) (
  input logic ref_clk,
  input logic rst_n,
  input logic [2:0] address,
  input logic [15:0] write_data,
  input logic write_enable,
  output logic [15:0] read_data,
  output logic fb_clk,
  output logic lock
);
  import model_fit::*;
  import model_check::*;

  logic pd, vco_en, hold, hold_b;
  logic [3:0] band, icp;
  logic [2:0] n;

  lulring_control #(.ICP_SCALE(ICP_SCALE)) control (
    .ref_clk, .rst_n, .fb_clk, .address, .write_data, .write_enable, .read_data,
    .pd, .vco_en, .hold, .hold_b, .band, .icp, .n, .lock
  );

  loop_model analog (.ref_clk, .pd, .vco_en, .hold, .hold_b, .band, .icp, .n, .fb_clk);

  real window_low, window_high, reference_period;
  bit locked_since_hold = 0, outside = 0, phase_bad = 0, frequency_bad = 0;

  initial begin
    wait (loaded);
    window_low = scalar(WINDOW_LOW_V);
    window_high = scalar(WINDOW_HIGH_V);
    reference_period = 1.0 / scalar(REFERENCE_HZ);
  end

  // vtune inside the window from the first lock until the next hold
  always @(posedge lock) if (hold === 1'b0) locked_since_hold = 1;

  always @(posedge hold) locked_since_hold = 0;

  always @(analog.vtune or locked_since_hold) begin
    if (locked_since_hold && !outside && (analog.vtune < window_low || analog.vtune > window_high)) fail(VTUNE_WINDOW);
    outside = locked_since_hold && (analog.vtune < window_low || analog.vtune > window_high);
  end

  // phase and frequency while lock is asserted
  always @(analog.measured) begin
    if (lock === 1'b1 && !phase_bad && (analog.phase_error >= 1.0e-9 || analog.phase_error <= -1.0e-9)) fail(LOCK_PHASE_ERROR);
    phase_bad = lock === 1'b1 && (analog.phase_error >= 1.0e-9 || analog.phase_error <= -1.0e-9);
  end

  function automatic bit off_frequency();
    real error;
    error = reference_period / analog.fb_period - 1.0;
    return error >= 0.01 || error <= -0.01;
  endfunction

  always @(analog.period_measured) begin
    if (lock === 1'b1 && !frequency_bad && off_frequency()) fail(LOCK_FREQUENCY_ERROR);
    frequency_bad = lock === 1'b1 && off_frequency();
  end
endmodule
