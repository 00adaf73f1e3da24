`timescale 1ps/1fs

module lulring_reset_tb #(
  parameter int ICP_SCALE = 123
);

  localparam int STDERR = 32'h8000_0002;

  logic        ref_clk;
  logic        fb_clk;
  logic        rst_n = 1'b1;
  logic [2:0]  address = 3'd0;
  logic [15:0] write_data = 16'd0;
  logic        write_enable = 1'b0;
  logic [15:0] read_data;
  logic        pd, vco_en, hold, hold_b, lock;
  logic [3:0]  band, icp;
  logic [2:0]  n;

  lulring_control #(.ICP_SCALE(ICP_SCALE)) dut (.*);

  // fb_clk runs unrelated to the reference, as with the loop open
  initial begin
    ref_clk = 1'b0;
    forever #10000 ref_clk = !ref_clk;
  end

  initial begin
    fb_clk = 1'b0;
    forever #6133 fb_clk = !fb_clk;
  end

  // each output and each address is counted once, however often it is unknown
  bit unknown [16];
  int unknown_outputs = 0;

  function automatic void expect_known(input logic [3:0] index, input bit is_unknown, input string name);
    if (is_unknown && !unknown[index]) begin
      unknown[index] = 1'b1;
      unknown_outputs++;
      $fdisplay(STDERR, "reset: %s unknown at %0.1f ns", name, $realtime / 1000.0);
    end
  endfunction

  task automatic check_outputs();
    expect_known(4'd0, $isunknown(pd), "pd");
    expect_known(4'd1, $isunknown(vco_en), "vco_en");
    expect_known(4'd2, $isunknown(hold), "hold");
    expect_known(4'd3, $isunknown(hold_b), "hold_b");
    expect_known(4'd4, $isunknown(band), "band");
    expect_known(4'd5, $isunknown(icp), "icp");
    expect_known(4'd6, $isunknown(n), "n");
    expect_known(4'd7, $isunknown(lock), "lock");
    for (int where = 0; where < 8; where++) begin
      address = 3'(where);
      #1;
      expect_known(4'(8 + where), $isunknown(read_data), $sformatf("read_data at address %0d", where));
    end
    address = 3'd0;
  endtask

  // checked in reset, after release and then through the whole sequence
  initial begin
    #3700;
    rst_n = 1'b0;
    #45000;
    check_outputs();
    #50000;
    rst_n = 1'b1;
    repeat (6) @(posedge ref_clk);
    #3000;
    repeat (20) begin
      check_outputs();
      repeat (40) @(posedge ref_clk);
      #3000;
    end

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
