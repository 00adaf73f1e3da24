`timescale 1ps/1fs

// fb_clk rises divider_delay_s after every (8 + n)th osc rising edge and falls
// after half as many, but never less than 1 ns after it rose
module divider_model (
  input logic osc,
  input logic [2:0] n,
  output logic fb_clk
);
  import model_fit::*;

  localparam real MINIMUM_HIGH_PS = 1000.0;

  real delay_ps, rose_at;
  int remaining, ratio, since;
  event rise, fall;

  initial begin
    fb_clk = 1'b0;
    remaining = 1;
    ratio = 8;
    since = 0;
    rose_at = 0.0;
    wait (loaded);
    delay_ps = scalar(DIVIDER_DELAY_S) * 1.0e12;
  end

  // the next rising osc edge that gives an fb_clk edge, counting from 1
  task automatic preset(input int edges);
    remaining = edges;
  endtask

  always @(posedge osc) begin
    remaining--;
    since++;
    if (remaining <= 0) begin
      ratio = 8 + ($isunknown(n) ? 0 : int'(n));
      remaining = ratio;
      since = 0;
      -> rise;
    end else if (since == ratio / 2)
      -> fall;
  end

  always @(rise) begin
    #(delay_ps);
    fb_clk = 1'b1;
    rose_at = $realtime;
  end

  always @(fall) begin
    real now;
    #(delay_ps);
    now = $realtime;
    if (now < rose_at + MINIMUM_HIGH_PS) #(rose_at + MINIMUM_HIGH_PS - now);
    fb_clk = 1'b0;
  end
endmodule
