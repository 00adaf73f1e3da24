`timescale 1ps/1fs

// ready = pd low for bias_start_s
module bias_model (
  input logic pd,
  output logic ready
);
  import model_fit::*;

  real start_ps;

  initial begin
    ready = 1'b0;
    wait (loaded);
    start_ps = scalar(BIAS_START_S) * 1.0e12;

    forever begin
      wait (pd === 1'b0);
      fork
        #(start_ps);
        wait (pd !== 1'b0);
      join_any
      disable fork;
      if (pd === 1'b0) begin
        ready = 1'b1;
        wait (pd !== 1'b0);
      end
      ready = 1'b0;
    end
  end
endmodule
