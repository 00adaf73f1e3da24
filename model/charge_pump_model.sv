`timescale 1ps/1fs

// current into vctrl = IUP(icp, vctrl) up - IDOWN(icp, vctrl) down, zero while hold is high
module charge_pump_model (
  input logic up,
  input logic down,
  input logic hold,
  input logic [3:0] icp,
  input real vctrl,
  output real current
);
  import model_fit::*;

  bit started = 0;

  initial begin
    current = 0.0;
    wait (loaded);
    started = 1;
  end

  always @(up or down or hold or icp or vctrl or started)
    if (!started || hold !== 1'b0 || $isunknown(icp))
      current = 0.0;
    else
      current = (up === 1'b1 ? up_a(int'(icp), vctrl) : 0.0) - (down === 1'b1 ? down_a(int'(icp), vctrl) : 0.0);
endmodule
