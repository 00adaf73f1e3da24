`timescale 1ps/1fs

// up rises pfd_delay_s after ref_clk rises, down after fb_clk rises,
// both fall reset_delay_s after both are high, both low while hold is high
module pfd_model (
  input logic ref_clk,
  input logic fb_clk,
  input logic hold,
  output logic up,
  output logic down
);
  import model_fit::*;

  real delay_ps, reset_ps;

  initial begin
    up = 1'b0;
    down = 1'b0;
    wait (loaded);
    delay_ps = scalar(PFD_DELAY_S) * 1.0e12;
    reset_ps = scalar(RESET_DELAY_S) * 1.0e12;
  end

  always @(posedge ref_clk)
    if (hold === 1'b0) begin
      #(delay_ps);
      if (hold === 1'b0) up = 1'b1;
    end

  always @(posedge fb_clk)
    if (hold === 1'b0) begin
      #(delay_ps);
      if (hold === 1'b0) down = 1'b1;
    end

  // the reset waits in its own process, because Verilator 5.046 missed the fall of up and down
  // when the process that they had woken wrote them after its delay
  event both_high;

  always @(posedge up or posedge down)
    if (up && down) -> both_high;

  always @(both_high) begin
    #(reset_ps);
    up = 1'b0;
    down = 1'b0;
  end

  always @(posedge hold) begin
    up = 1'b0;
    down = 1'b0;
  end
endmodule
