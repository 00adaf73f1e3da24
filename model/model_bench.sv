`timescale 1ps/1fs

module model_bench #(
  parameter int ICP_SCALE = 123
);
  import model_fit::*;
  import model_check::*;

  localparam real RESET_PS = 100.0e3;
  localparam real BOUND_PS = 60.0e6;

  string mode;
  real period_ps;
  bit lock_clock = 0;

  // macro from reset
  logic ref_clk = 1'b0, rst_n = 1'b1, write_enable = 1'b0;
  logic [2:0] address = 3'd0;
  logic [15:0] write_data = 16'd0;
  logic [15:0] read_data;
  logic fb_clk, lock;

  lulring_model #(.ICP_SCALE(ICP_SCALE)) dut (.ref_clk, .rst_n, .address, .write_data, .write_enable, .read_data, .fb_clk, .lock);

  // loop alone, for the step response
  logic step_ref = 1'b0, step_pd = 1'b1, step_vco_en = 1'b0, step_hold = 1'b1, step_hold_b = 1'b0;
  logic [3:0] step_band = 4'd0, step_icp = 4'd0;
  logic [2:0] step_n = 3'd0;
  logic step_fb;
  bit printing = 0;
  real start_ps;

  loop_model analog (
    .ref_clk(step_ref), .pd(step_pd), .vco_en(step_vco_en), .hold(step_hold), .hold_b(step_hold_b),
    .band(step_band), .icp(step_icp), .n(step_n), .fb_clk(step_fb)
  );

  function automatic int integer_plusarg(input string name);
    int value;
    if (!$value$plusargs({name, "=%d"}, value)) $fatal(1, "missing +%s=", name);
    return value;
  endfunction

  function automatic real real_plusarg(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "missing +%s=", name);
    return value;
  endfunction

  initial begin
    wait (lock_clock);
    #(period_ps / 4.0);
    forever begin
      ref_clk = 1'b1;
      #(period_ps / 2.0);
      ref_clk = 1'b0;
      #(period_ps / 2.0);
    end
  end

  always @(posedge step_ref) if (printing) $display("ref %0.4f", $realtime - start_ps);

  always @(posedge step_fb) if (printing) $display("fb %0.4f", $realtime - start_ps);

  // spread of the phase error once the loop has settled after lock
  bit watching = 0;
  real lowest = 1.0, highest = -1.0;

  always @(dut.analog.measured)
    if (watching) begin
      if (dut.analog.phase_error < lowest) lowest = dut.analog.phase_error;
      if (dut.analog.phase_error > highest) highest = dut.analog.phase_error;
    end

  task automatic run_lock();
    int ratio;
    real after_ps, lock_ps, finish_ps;
    bit locked;
    logic [15:0] band, icp, status, step;

    ratio = integer_plusarg("ratio");
    if (!$value$plusargs("after_us=%f", after_ps)) after_ps = 5.0;
    after_ps = after_ps * 1.0e6;
    lock_clock = 1;

    // rst_n falls after time 0 so that every simulator sees the edge, and is released
    // between reference edges, and NDIV is written once the synchroniser has let go
    #1;
    rst_n = 1'b0;
    #(RESET_PS - 1.0);
    rst_n = 1'b1;
    repeat (4) @(negedge ref_clk);
    address = 3'd1;
    write_data = 16'(ratio);
    write_enable = 1'b1;
    @(negedge ref_clk);
    write_enable = 1'b0;
    #1;
    if (read_data[3:0] != 4'(ratio)) $fatal(1, "NDIV reads %0d after writing %0d", read_data[3:0], ratio);
    address = 3'd0;

    fork
      @(posedge lock);
      #(RESET_PS + BOUND_PS - $realtime);
    join_any
    disable fork;
    locked = lock === 1'b1;
    lock_ps = locked ? $realtime - RESET_PS : BOUND_PS;

    // keep running locked to give the assertions time, and watch the last 2 us
    finish_ps = $realtime + after_ps;
    if (finish_ps > RESET_PS + BOUND_PS) finish_ps = RESET_PS + BOUND_PS;
    if (locked && finish_ps - 2.0e6 > $realtime) #(finish_ps - 2.0e6 - $realtime);
    watching = locked;
    if (locked && finish_ps > $realtime) #(finish_ps - $realtime);
    watching = 0;

    address = 3'd2;
    #1;
    band = read_data;
    address = 3'd3;
    #1;
    icp = read_data;
    address = 3'd4;
    #1;
    status = read_data;
    address = 3'd6;
    #1;
    step = read_data;
    $display("result lock_us=%0.4f locked=%0d band=%0d icp=%0d step=%0d vtune=%0.6f cal_fail=%0d lock=%0d error_ps=%0.4f spread_ps=%0.4f",
             lock_ps * 1.0e-6, locked, band[3:0], icp[3:0], $signed(step), dut.analog.vtune, status[3], status[0],
             dut.analog.phase_error * 1.0e12, highest > lowest ? (highest - lowest) * 1.0e12 : 0.0);
  endtask

  task automatic run_step();
    int ratio, step_cycle, cycles, whole;
    real vctrl, c1_top, vtune, reference_s, cycles_to_fb, step_s, edge_ps;

    step_band = 4'(integer_plusarg("band"));
    step_icp = 4'(integer_plusarg("icp"));
    ratio = integer_plusarg("ratio");
    if (ratio < 8 || ratio > 15) $fatal(1, "ratio %0d is not 8 to 15", ratio);
    step_n = 3'(ratio - 8);
    vctrl = real_plusarg("vctrl");
    c1_top = real_plusarg("c1_top");
    vtune = real_plusarg("vtune");
    reference_s = real_plusarg("reference_s");
    step_cycle = integer_plusarg("step_cycle");
    cycles = integer_plusarg("cycles");
    if (!$value$plusargs("cycles_to_fb=%f", cycles_to_fb)) cycles_to_fb = 0.0;
    if (!$value$plusargs("step_s=%f", step_s)) step_s = 1.0e-9;
    if (reference_s < 0.0 || cycles_to_fb < 0.0) $fatal(1, "reference_s and cycles_to_fb must not be negative");

    // bias started, hold released, then the loop starts from the given state
    step_pd = 1'b0;
    start_ps = scalar(BIAS_START_S) * 1.0e12 + 100.0e3;
    #(start_ps - 10.0e3);
    step_hold = 1'b0;
    step_hold_b = 1'b1;
    #(10.0e3);
    analog.filter.preset(vctrl, c1_top, vtune);
    whole = $rtoi(cycles_to_fb);
    analog.ring.preset(cycles_to_fb - whole);
    analog.divider.preset(whole + 1);
    printing = 1;
    step_vco_en = 1'b1;

    for (int k = 0; k < cycles; k++) begin
      edge_ps = start_ps + reference_s * 1.0e12 + k * period_ps + (k >= step_cycle ? step_s * 1.0e12 : 0.0);
      #(edge_ps - $realtime);
      step_ref = 1'b1;
      #(period_ps / 2.0);
      step_ref = 1'b0;
    end
    #(period_ps / 2.0);
    printing = 0;
    $display("result cycles=%0d", cycles);
  endtask

  initial begin
    wait (loaded);
    period_ps = 1.0e12 / scalar(REFERENCE_HZ);
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "missing +mode=lock or +mode=step");
    if (mode == "lock") run_lock();
    else if (mode == "step") run_step();
    else $fatal(1, "unknown mode %s", mode);
    summary();
    $finish;
  end
endmodule
