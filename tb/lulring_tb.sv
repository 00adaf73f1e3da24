`timescale 1ps/1fs

module lulring_tb #(
  parameter int ICP_SCALE = 123
);

  localparam int STDERR = 32'h8000_0002;
  localparam real LOCK_LIMIT_S = 25.0e-6;
  localparam int LOCK_CYCLES = 1400;
  localparam real VTUNE_HOLD_V = 0.010;
  localparam int BIAS_CYCLES = 50;
  localparam int PRECHARGE_CYCLES = 100;
  localparam int SEARCH_STEP_CYCLES = 68;
  localparam int STEP_WINDOW_CYCLES = 256;
  localparam int MEASURE_STEP_CYCLES = STEP_WINDOW_CYCLES + 4;
  localparam int PUMP_CYCLES = 17;
  localparam int RELEASE_CYCLES = 4;
  localparam int WINDOW_CYCLES = 32;

  localparam logic [2:0] CTRL = 3'd0;
  localparam logic [2:0] NDIV = 3'd1;
  localparam logic [2:0] BAND = 3'd2;
  localparam logic [2:0] ICP = 3'd3;
  localparam logic [2:0] STATUS = 3'd4;
  localparam logic [2:0] COUNT = 3'd5;
  localparam logic [2:0] STEP = 3'd6;

  localparam logic [15:0] ENABLE = 16'h0001;
  localparam logic [15:0] AUTO_BAND = 16'h0002;
  localparam logic [15:0] AUTO_ICP = 16'h0004;
  localparam logic [15:0] AUTO_RECAL = 16'h0008;
  localparam logic [15:0] RESTART = 16'h0010;

  localparam logic [3:0] LOCK = 4'd0;
  localparam logic [3:0] LOSS_OF_LOCK = 4'd1;
  localparam logic [3:0] CAL_DONE = 4'd2;
  localparam logic [3:0] CAL_FAIL = 4'd3;
  localparam logic [3:0] N_ERROR = 4'd4;
  localparam logic [3:0] ICP_ERROR = 4'd5;

  localparam int OFF = 0;
  localparam int PRECHARGE = 2;
  localparam int SEARCH = 3;
  localparam int MEASURE = 4;
  localparam int PUMP = 5;
  localparam int TRACK = 7;

  logic        ref_clk;
  logic        rst_n = 1'b1;
  logic [2:0]  address = STATUS;
  logic [15:0] write_data = 16'd0;
  logic        write_enable = 1'b0;
  logic [15:0] read_data;
  logic        fb_clk;
  logic        lock;

  // the model's own default may lag the controller's
  lulring_model #(.ICP_SCALE(ICP_SCALE)) dut (
    .ref_clk, .rst_n, .address, .write_data, .write_enable, .read_data, .fb_clk, .lock
  );

  // reference, 50 MHz or 70 MHz
  bit fast_reference = 1'b0;

  initial begin
    ref_clk = 1'b0;
    forever begin
      if (fast_reference) #7143;
      else                #10000;
      ref_clk = !ref_clk;
    end
  end

  string case_name = "";
  bit    known_case = 1'b0;
  int    failures = 0;
  real   vco_scale = 1.0;
  real   precharge_v;
  real   window_low_v;
  real   window_high_v;
  real   reference_hz;
  int    cycle;
  int    cycle_limit = 4000;
  bit    monitoring = 1'b0;
  bit    verbose = 1'b0;

  function automatic void check(input bit condition, input string message);
    if (!condition) begin
      failures++;
      $fdisplay(STDERR, "%s: %s", case_name, message);
    end
  endfunction

  bit finished = 1'b0;

  function automatic void finish_run();
    if (finished) return;
    finished = 1'b1;
    $display("failures = %0d", failures);
    $display("cases = %0d", known_case ? 1 : 0);
    $finish(0);
  endfunction

  // after $finish Verilator runs on to the next wait, so a case that cannot go on waits here
  task automatic stop_run();
    finish_run();
    @(posedge ref_clk);
  endtask

  // cycle bound
  always @(posedge ref_clk) begin
    cycle <= cycle + 1;
    if (cycle == cycle_limit) begin
      check(1'b0, $sformatf("stopped at the bound of %0d reference cycles", cycle_limit));
      finish_run();
    end
  end

  // register access, moved off the falling edge so the status sampler sees a settled bus
  task automatic write_register(input logic [2:0] where, input logic [15:0] value);
    @(negedge ref_clk);
    #2;
    address = where;
    write_data = value;
    write_enable = 1'b1;
    @(negedge ref_clk);
    #2;
    address = STATUS;
    write_data = 16'd0;
    write_enable = 1'b0;
  endtask

  task automatic read_register(input logic [2:0] where, output logic [15:0] value);
    @(negedge ref_clk);
    #2;
    address = where;
    #1;
    value = read_data;
    address = STATUS;
  endtask

  // status sampled every cycle while the bus is idle
  logic [3:0] state_bits;
  int         state_seen;

  always @(negedge ref_clk) begin
    #1;
    if (address == STATUS && !write_enable) state_bits <= read_data[11:8];
  end

  assign state_seen = int'(state_bits);

  // monitors kept through every case
  real pd_fall_time;
  real vco_en_rise_time;
  real hold_fall_time;
  real hold_rise_time;
  real n_change_time;
  real lock_fall_time;
  real lock_rise_time;
  real release_time;
  int  hold_rises;
  int  vtune_misses;
  int  ratio_misses;
  int  fb_edges;

  always @(negedge dut.analog.pd) pd_fall_time <= $realtime;

  always @(posedge dut.analog.vco_en) vco_en_rise_time <= $realtime;

  always @(negedge dut.analog.hold) hold_fall_time <= $realtime;

  always @(negedge lock) lock_fall_time <= $realtime;

  always @(posedge lock) lock_rise_time <= $realtime;

  always @(posedge fb_clk) fb_edges <= fb_edges + 1;

  always @(posedge dut.analog.hold) begin
    hold_rise_time <= $realtime;
    if (monitoring) hold_rises <= hold_rises + 1;
  end

  always @(dut.analog.hold)
    if (monitoring && ref_clk !== 1'b0)
      check(1'b0, "hold moved off the falling edge of ref_clk");

  always @(dut.analog.band)
    if (monitoring && dut.analog.hold !== 1'b1)
      check(1'b0, $sformatf("band changed to %0d while hold was low", dut.analog.band));

  always @(dut.analog.n) begin
    n_change_time = $realtime;
    if (monitoring && dut.analog.hold !== 1'b1)
      check(1'b0, $sformatf("n changed to %0d while hold was low", dut.analog.n));
  end

  always @(ref_clk) begin
    #1;
    if (monitoring && dut.analog.hold_b !== !dut.analog.hold)
      check(1'b0, "hold and hold_b not complementary");
  end

  // every count runs at n = 0 with vtune held at the precharge level
  always @(posedge ref_clk)
    if (monitoring && (state_seen == SEARCH || state_seen == MEASURE)) begin
      if (dut.analog.vtune > precharge_v + VTUNE_HOLD_V
          || dut.analog.vtune < precharge_v - VTUNE_HOLD_V) begin
        if (vtune_misses == 0)
          check(1'b0, $sformatf("vtune %.4f V during a count, more than 10 mV from %.3f V",
                                dut.analog.vtune, precharge_v));
        vtune_misses <= vtune_misses + 1;
      end
      if (dut.analog.n !== 3'd0) begin
        if (ratio_misses == 0)
          check(1'b0, $sformatf("n = %0d during a count", dut.analog.n));
        ratio_misses <= ratio_misses + 1;
      end
    end

  // the lower band of the pair counted for STEP, 14 when the search ends at 15
  int step_band;

  always @(posedge ref_clk)
    if (state_seen == PRECHARGE)
      step_band <= 16;
    else if (state_seen == MEASURE && int'(dut.analog.band) < step_band)
      step_band <= int'(dut.analog.band);

  function automatic bit flag(input logic [15:0] value, input logic [3:0] index);
    return value[index];
  endfunction

  function automatic int state_of(input logic [15:0] value);
    return int'({flag(value, 4'd11), flag(value, 4'd10), flag(value, 4'd9), flag(value, 4'd8)});
  endfunction

  // vtune stays in the window from lock until the next hold, unless a case disturbs the loop
  bit disturbed = 1'b0;
  bit locked_since_hold;
  int window_misses;

  always @(posedge ref_clk) begin
    if (lock === 1'b1 && dut.analog.hold === 1'b0) locked_since_hold <= 1'b1;
    if (dut.analog.hold !== 1'b0) locked_since_hold <= 1'b0;
    if (monitoring && locked_since_hold && !disturbed
        && (dut.analog.vtune < window_low_v || dut.analog.vtune > window_high_v)) begin
      if (window_misses == 0)
        check(1'b0, $sformatf("vtune %.3f V left the window after lock", dut.analog.vtune));
      window_misses <= window_misses + 1;
    end
  end

  // fit file, of which the bench needs the band frequencies at the precharge level
  real band_table [16];
  real vco_grid [256];
  real vco_table [16][256];
  int  vco_points [16];

  function automatic real table_hz(input logic [3:0] row, input real vtune);
    int low;
    real fraction;
    low = 0;
    while (low < vco_points[row] - 2 && vco_grid[low + 1] < vtune) low++;
    fraction = (vtune - vco_grid[low]) / (vco_grid[low + 1] - vco_grid[low]);
    fraction = fraction < 0.0 ? 0.0 : fraction > 1.0 ? 1.0 : fraction;
    return vco_table[row][low] + fraction * (vco_table[row][low + 1] - vco_table[row][low]);
  endfunction

  task automatic read_fit();
    string path, line, key;
    int fd, fields, row;
    real first, second, third;
    int seen;

    if (!$value$plusargs("fit=%s", path)) path = "";
    fd = $fopen(path, "r");
    if (fd == 0) begin
      check(1'b0, $sformatf("cannot open the fit file '%s'", path));
      stop_run();
    end
    seen = 0;
    for (int b = 0; b < 16; b++) vco_points[b] = 0;
    while ($fgets(line, fd) > 0) begin
      key = "";
      fields = $sscanf(line, "%s %f", key, first);
      if (key == "precharge_v" && fields == 2) begin precharge_v = first; seen += 1; end
      if (key == "window_low_v" && fields == 2) begin window_low_v = first; seen += 2; end
      if (key == "window_high_v" && fields == 2) begin window_high_v = first; seen += 4; end
      if (key == "reference_hz" && fields == 2) begin reference_hz = first; seen += 8; end
      if (key == "vco" && $sscanf(line, "%s %f %f %f", key, first, second, third) == 4) begin
        row = $rtoi(first);
        if (row >= 0 && row < 16 && vco_points[row] < 256) begin
          vco_grid[vco_points[row]] = second;
          vco_table[row][vco_points[row]] = third;
          vco_points[row]++;
        end
      end
    end
    $fclose(fd);

    check(seen == 15, $sformatf("fit file '%s' lacks one of precharge_v, window_low_v, window_high_v, %s",
                                path, "reference_hz"));
    for (int b = 0; b < 16; b++)
      check(vco_points[b] >= 2 && vco_points[b] == vco_points[0],
            $sformatf("fit vco table row %0d is short", b));
    if (failures != 0) stop_run();
  endtask

  // expectations from the fit
  function automatic real band_hz(input int which);
    return which >= 0 && which < 16 ? band_table[which] : 0.0;
  endfunction

  function automatic real distance(input real a, input real b);
    return a > b ? a - b : b - a;
  endfunction

  // exact count of a band at the precharge level, with the divider at 8
  function automatic real count_of(input int which, input int cycles);
    return band_hz(which) * real'(cycles) / (8.0 * reference_hz);
  endfunction

  // the highest band at or below the target at vdd/2, or band 0
  function automatic int searched_band(input real target_hz);
    int best;
    best = 0;
    for (int b = 1; b < 16; b++)
      if (band_hz(b) <= target_hz) best = b;
    return best;
  endfunction

  // the closer of the searched band and the one above it at vdd/2, the searched band on a tie
  function automatic int expected_band(input real target_hz);
    int best;
    best = searched_band(target_hz);
    if (best < 15 && 2.0 * target_hz > band_hz(best) + band_hz(best + 1)) return best + 1;
    return best;
  endfunction

  // A count can read the integer on either side of its exact value, which may be off by half a
  // count more for vtune within 10 mV of the precharge level. A band next to the searched one is
  // accepted only if such a count would end the search there.
  function automatic bit search_fits(input int chosen, input real target_hz);
    int best;
    real target;
    best = searched_band(target_hz);
    target = target_hz * 8.0 / reference_hz;
    if (chosen == best) return 1'b1;
    if (chosen == best + 1) return chosen < 16 && count_of(chosen, 64) - 0.5 < target + 1.0;
    if (chosen == best - 1) return chosen >= 0 && count_of(best, 64) + 0.5 > target;
    return 1'b0;
  endfunction

  // The two counts of 256 cycles are read in the same way, so their sum can lie up to three counts
  // either side of its exact value. A band is accepted if such a sum would keep it against 64 N
  // after a search that could end there or one below. A search at 15 always stays there.
  function automatic bit band_fits(input int chosen, input real target_hz);
    real pair_target;
    pair_target = target_hz * STEP_WINDOW_CYCLES / 4.0 / reference_hz;
    if (chosen == 15 && search_fits(15, target_hz)) return 1'b1;
    if (chosen < 15 && search_fits(chosen, target_hz)
        && count_of(chosen, STEP_WINDOW_CYCLES) + count_of(chosen + 1, STEP_WINDOW_CYCLES) + 3.0 > pair_target) return 1'b1;
    if (chosen > 0 && search_fits(chosen - 1, target_hz)
        && count_of(chosen - 1, STEP_WINDOW_CYCLES) + count_of(chosen, STEP_WINDOW_CYCLES) - 2.0 < pair_target) return 1'b1;
    return 1'b0;
  endfunction

  // round(0.6 N)
  function automatic int default_icp(input int ratio);
    return (6 * ratio + 5) / 10;
  endfunction

  function automatic int expected_icp(input int step, input int ratio);
    int code;
    if (step < 2) return default_icp(ratio);
    code = (2 * ICP_SCALE * ratio + 8 * step) / (16 * step);
    return code < 1 ? 1 : code > 15 ? 15 : code;
  endfunction

  function automatic bit icp_fits(input int code, input int auto_code);
    return 5 * code >= 4 * auto_code && 4 * code <= 5 * auto_code;
  endfunction

  // STEP counts the searched or manual band and the one above it (14 and 15 at the top) over
  // 256 cycles
  function automatic real step_of(input int chosen);
    int lower;
    lower = chosen == 15 ? 14 : chosen;
    return count_of(lower + 1, STEP_WINDOW_CYCLES) - count_of(lower, STEP_WINDOW_CYCLES);
  endfunction

  function automatic bit step_fits(input int step, input int chosen);
    return distance(real'(step), step_of(chosen)) <= 2.0;
  endfunction

  // The synchroniser must have come out of its start-up state first, so that its output
  // falls with rst_n even in a two-state simulator.
  task automatic reset_pulse();
    monitoring = 1'b0;
    repeat (3) @(posedge ref_clk);
    #3100;
    rst_n = 1'b0;
    repeat (4) @(posedge ref_clk);
    #7300;
    rst_n = 1'b1;
    release_time = $realtime;
    monitoring = 1'b1;
  endtask

  // control and NDIV are written during the bias wait, where no restart is taken
  task automatic start(input int ratio, input logic [15:0] control);
    reset_pulse();
    repeat (4) @(posedge ref_clk);
    if (control != (ENABLE | AUTO_BAND | AUTO_ICP)) write_register(CTRL, control);
    if (ratio != 8) write_register(NDIV, 16'(ratio));
  endtask

  task automatic wait_lock(input int limit, output bit locked);
    int waited;
    waited = 0;
    while (lock !== 1'b1 && waited < limit) begin
      @(posedge ref_clk);
      waited++;
    end
    locked = lock === 1'b1;
  endtask

  task automatic wait_release(input int limit, output bit released);
    int waited;
    waited = 0;
    while (dut.analog.hold !== 1'b0 && waited < limit) begin
      @(posedge ref_clk);
      waited++;
    end
    released = dut.analog.hold === 1'b0;
  endtask

  task automatic wait_unlock(input int limit, output bit unlocked);
    int waited;
    waited = 0;
    while (lock !== 1'b0 && waited < limit) begin
      @(posedge ref_clk);
      waited++;
    end
    unlocked = lock === 1'b0;
  endtask

  task automatic wait_restart(input int limit, output bit restarted);
    int waited;
    waited = 0;
    while (dut.analog.hold !== 1'b1 && waited < limit) begin
      @(posedge ref_clk);
      waited++;
    end
    restarted = dut.analog.hold === 1'b1;
  endtask

  // every later check of a case needs the lock, so a case ends at the first one missed
  task automatic expect_lock(input string what);
    bit locked;
    wait_lock(LOCK_CYCLES, locked);
    check(locked, $sformatf("no lock %s", what));
    if (!locked) stop_run();
  endtask

  task automatic expect_restart(input string what);
    @(negedge ref_clk);
    @(negedge ref_clk);
    #5;
    check(dut.analog.hold === 1'b1 && state_seen == PRECHARGE && lock === 1'b0,
          $sformatf("%s did not return to the precharge", what));
  endtask

  task automatic expect_no_restart(input string what, input int cycles);
    int rises;
    rises = hold_rises;
    repeat (cycles) @(posedge ref_clk);
    check(hold_rises == rises && dut.analog.hold === 1'b0, $sformatf("%s restarted the sequence", what));
  endtask

  task automatic check_vtune_window(input string what);
    check(dut.analog.vtune >= window_low_v && dut.analog.vtune <= window_high_v,
          $sformatf("vtune %.3f V outside the window %s", dut.analog.vtune, what));
  endtask

  // the state after lock at the given N with automatic band and pump code
  task automatic check_locked(input int ratio, input bit automatic_icp, input string what);
    logic [15:0] status, value, step_value;
    real target_hz;
    target_hz = ratio * reference_hz;

    read_register(STATUS, status);
    check(flag(status, LOCK) && flag(status, CAL_DONE) && !flag(status, CAL_FAIL)
          && state_of(status) == TRACK,
          $sformatf("status %04h after lock %s", status, what));
    read_register(NDIV, value);
    check(int'(value) == ratio, $sformatf("NDIV reads %0d %s", value, what));
    check(int'(dut.analog.n) == ratio - 8, $sformatf("n = %0d %s", dut.analog.n, what));

    read_register(BAND, value);
    check(value == 16'(dut.analog.band),
          $sformatf("BAND reads %0d, band in use %0d", value, dut.analog.band));
    check(band_fits(int'(dut.analog.band), target_hz),
          $sformatf("band %0d chosen for %.1f MHz, expected %0d %s", dut.analog.band,
                    target_hz / 1.0e6, expected_band(target_hz), what));

    check(int'(dut.analog.band) == step_band || int'(dut.analog.band) == step_band + 1,
          $sformatf("band %0d in use after counting bands %0d and %0d %s", dut.analog.band, step_band,
                    step_band + 1, what));
    read_register(STEP, step_value);
    check(step_fits(int'($signed(step_value)), step_band),
          $sformatf("STEP %0d counts does not match the band step of the fit %s", $signed(step_value), what));
    read_register(ICP, value);
    check(value == 16'(dut.analog.icp), $sformatf("ICP reads %0d, code in use %0d", value, dut.analog.icp));
    if (automatic_icp)
      check(int'(value) == expected_icp(int'($signed(step_value)), ratio),
            $sformatf("pump code %0d for STEP %0d at N = %0d, expected %0d %s", value, $signed(step_value),
                      ratio, expected_icp(int'($signed(step_value)), ratio), what));
    read_register(COUNT, value);
    check(int'(value) == WINDOW_CYCLES, $sformatf("COUNT reads %0d after lock %s", value, what));
    check_vtune_window(what);
  endtask

  task automatic check_lock_holds(input int windows, input string what);
    int falls, edges;
    real fell;
    fell = lock_fall_time;
    falls = 0;
    @(posedge ref_clk);
    edges = fb_edges;
    repeat (windows * WINDOW_CYCLES) begin
      @(posedge ref_clk);
      if (lock !== 1'b1) falls++;
    end
    check(falls == 0 && lock_fall_time == fell, $sformatf("lock dropped %s", what));
    check(distance(real'(fb_edges - edges), real'(windows * WINDOW_CYCLES)) <= 1.0,
          $sformatf("%0d fb_clk edges in %0d reference cycles %s", fb_edges - edges,
                    windows * WINDOW_CYCLES, what));
    check_vtune_window(what);
  endtask

  function automatic real cycles_between(input real from, input real to);
    return (to - from) * reference_hz * 1.0e-12;
  endfunction

  // the auto code from the last STEP
  task automatic read_auto(input int ratio, output int code);
    logic [15:0] value;
    read_register(STEP, value);
    code = expected_icp(int'($signed(value)), ratio);
  endtask

  // After a calibration with auto_icp clear, the stored code stays in use if it fits the new auto
  // code. Otherwise the auto code replaces it and icp_error is set.
  int stored;

  task automatic check_manual(input int ratio, input string what);
    logic [15:0] value, status;
    int auto_code;
    bit replaced;
    read_auto(ratio, auto_code);
    replaced = !icp_fits(stored, auto_code);
    if (replaced) stored = auto_code;
    read_register(ICP, value);
    check(int'(value) == stored && int'(dut.analog.icp) == stored,
          $sformatf("ICP reads %0d and pump code %0d with auto code %0d, expected %0d %s", value,
                    dut.analog.icp, auto_code, stored, what));
    read_register(STATUS, status);
    if (replaced)
      check(flag(status, ICP_ERROR), $sformatf("icp_error clear after the stored code was replaced %s", what));
  endtask

  // the band kept from the counts the controller read, where COUNT in the pump step is the upper one
  task automatic check_choice(input int high, input int step, input int ratio, input string what);
    int low, kept;
    low = high - step;
    kept = low + high < STEP_WINDOW_CYCLES / 4 * ratio ? step_band + 1 : step_band;
    // with 14 and 15 counted the search may have ended at 15, which is kept as it is
    check(int'(dut.analog.band) == kept || (step_band == 14 && dut.analog.band == 4'd15),
          $sformatf("band %0d in use after counts %0d and %0d of bands %0d and %0d at N = %0d %s",
                    dut.analog.band, low, high, step_band, step_band + 1, ratio, what));
  endtask

  function automatic void report(input string what);
    if (verbose)
      $fdisplay(STDERR, "%s: %s", case_name, what);
  endfunction

  // cases
  task automatic cold_start(input int ratio);
    bit locked;
    real lock_s, precharge_to_release, windows, target_hz;
    int upper, high;
    logic [15:0] value, step_value;

    target_hz = ratio * reference_hz;
    start(ratio, ENABLE | AUTO_BAND | AUTO_ICP);

    // in the pump step COUNT holds the count of 256 cycles of the upper band of the pair
    while (state_seen != PUMP && lock !== 1'b1) @(posedge ref_clk);
    read_register(COUNT, value);
    upper = step_band + 1;
    check(distance(real'(value), count_of(upper, STEP_WINDOW_CYCLES)) <= 1.5,
          $sformatf("COUNT reads %0d in the pump step, band %0d counts %.2f over %0d cycles", value,
                    upper, count_of(upper, STEP_WINDOW_CYCLES), STEP_WINDOW_CYCLES));
    high = int'(value);

    wait_lock(LOCK_CYCLES, locked);
    lock_s = ($realtime - release_time) * 1.0e-12;
    check(locked, "no lock");
    if (!locked) stop_run();
    check(lock_s <= LOCK_LIMIT_S, $sformatf("lock %.2f us after reset", lock_s * 1.0e6));

    check(distance(cycles_between(pd_fall_time, vco_en_rise_time), real'(BIAS_CYCLES)) < 0.01,
          $sformatf("bias wait of %.2f cycles", cycles_between(pd_fall_time, vco_en_rise_time)));
    precharge_to_release = cycles_between(vco_en_rise_time, hold_fall_time);
    check(distance(precharge_to_release, PRECHARGE_CYCLES + 4 * SEARCH_STEP_CYCLES + 2 * MEASURE_STEP_CYCLES
                                         + PUMP_CYCLES + RELEASE_CYCLES + 0.5) < 0.01,
          $sformatf("hold fell %.2f cycles after vco_en rose", precharge_to_release));
    if (ratio != 8)
      check(cycles_between(n_change_time, hold_fall_time) >= RELEASE_CYCLES,
            $sformatf("n set only %.2f cycles before hold fell",
                      cycles_between(n_change_time, hold_fall_time)));

    // lock comes at the end of a window, the fourth good one at the earliest
    windows = cycles_between(hold_fall_time, lock_rise_time) + 0.5;
    windows = windows / WINDOW_CYCLES;
    check(distance(windows, $floor(windows + 0.5)) < 0.01 && windows > 3.9,
          $sformatf("lock rose %.2f windows after hold fell", windows));

    check_locked(ratio, 1'b1, "at cold start");
    read_register(STEP, step_value);
    check_choice(high, int'($signed(step_value)), ratio, "at cold start");
    report($sformatf("N = %0d, lock %.2f us, band %0d (expected %0d), icp %0d, STEP %0d (fit %.2f), vtune %.3f V",
                     ratio, lock_s * 1.0e6, dut.analog.band, expected_band(target_hz), dut.analog.icp,
                     $signed(step_value), step_of(step_band), dut.analog.vtune));
    check_lock_holds(8, "after cold start");
  endtask

  task automatic refused_ndiv();
    logic [15:0] value, status;
    int refused [3] = '{7, 15, 0};

    start(8, ENABLE | AUTO_BAND | AUTO_ICP);
    expect_lock("at N = 8");
    foreach (refused[k]) begin
      write_register(NDIV, 16'(refused[k]));
      read_register(NDIV, value);
      check(value == 16'd8, $sformatf("NDIV reads %0d after a write of %0d", value, refused[k]));
      read_register(STATUS, status);
      check(flag(status, N_ERROR), $sformatf("n_error clear after a write of %0d", refused[k]));
      expect_no_restart($sformatf("refused NDIV %0d", refused[k]), 3 * WINDOW_CYCLES);
      check(lock === 1'b1 && int'(dut.analog.n) == 0,
            $sformatf("lock or n moved after NDIV %0d", refused[k]));
    end

    write_register(NDIV, 16'd9);
    read_register(STATUS, status);
    check(!flag(status, N_ERROR), "n_error still set after NDIV 9 was accepted");
    expect_restart("NDIV 9");
    expect_lock("at N = 9");
    check_locked(9, 1'b1, "at N = 9");
  endtask

  task automatic refused_icp();
    logic [15:0] value, status;
    int early [3] = '{3, 7, 8};
    int refused [3] = '{0, 15, 10};
    int auto_code;

    // before the first STEP the range is 0.4 N to 0.8 N, codes 4 to 6 at N = 8
    reset_pulse();
    repeat (3) @(posedge ref_clk);
    read_register(ICP, value);
    check(value == 16'd8 && dut.analog.icp == 4'd8, $sformatf("ICP reads %0d after reset", value));
    foreach (early[k]) begin
      write_register(ICP, 16'(early[k]));
      read_register(STATUS, status);
      check(flag(status, ICP_ERROR), $sformatf("icp_error clear after ICP %0d before the first STEP", early[k]));
    end
    write_register(ICP, 16'd5);
    read_register(STATUS, status);
    check(!flag(status, ICP_ERROR), "ICP 5 refused before the first STEP");
    read_register(ICP, value);
    check(value == 16'd8 && dut.analog.icp == 4'd8, $sformatf("ICP reads %0d with auto_icp set", value));

    expect_lock("at N = 8");
    check_locked(8, 1'b1, "at N = 8");
    read_auto(8, auto_code);
    check(auto_code >= 4 && auto_code <= 7, $sformatf("auto code %0d at N = 8, the case needs 4 to 7", auto_code));

    // a stored code in range and unlike the auto code is used once auto_icp is clear; 5 or 6 lies
    // inside both the range before the first STEP and 0.8 to 1.25 times an auto code of 4 to 7
    stored = (auto_code == 5 || auto_code == 7) ? 6 : 5;
    write_register(ICP, 16'(stored));
    read_register(STATUS, status);
    check(!flag(status, ICP_ERROR), $sformatf("ICP %0d refused with auto code %0d", stored, auto_code));
    check(int'(dut.analog.icp) == auto_code, "a write with auto_icp set changed the pump code");
    write_register(CTRL, ENABLE | AUTO_BAND);
    read_register(STATUS, status);
    check(!flag(status, ICP_ERROR), $sformatf("icp_error set by clearing auto_icp with ICP %0d", stored));
    expect_restart("clearing auto_icp");
    expect_lock("with auto_icp clear");
    check_manual(8, "with auto_icp clear");
    read_auto(8, auto_code);

    foreach (refused[k]) begin
      int code;
      code = refused[k];
      check(!icp_fits(code, auto_code), $sformatf("ICP %0d fits auto code %0d, the case needs it refused",
                                                   code, auto_code));
      write_register(ICP, 16'(code));
      read_register(STATUS, status);
      check(flag(status, ICP_ERROR), $sformatf("icp_error clear after ICP %0d at N = 8", code));
      read_register(ICP, value);
      check(int'(value) == stored && int'(dut.analog.icp) == stored,
            $sformatf("ICP reads %0d after ICP %0d", value, code));
      expect_no_restart($sformatf("refused ICP %0d", code), WINDOW_CYCLES);
    end

    // the controller's own code, written back, takes effect at once
    write_register(ICP, 16'(auto_code));
    check(int'(dut.analog.icp) == auto_code, $sformatf("pump code %0d right after ICP %0d", dut.analog.icp,
                                                       auto_code));
    read_register(STATUS, status);
    check(!flag(status, ICP_ERROR),
          $sformatf("icp_error still set after the auto code %0d was written", auto_code));
    expect_no_restart($sformatf("ICP %0d", auto_code), 2 * WINDOW_CYCLES);
    check(lock === 1'b1, $sformatf("lock lost after ICP %0d", auto_code));
  endtask

  task automatic icp_recheck();
    logic [15:0] status;
    int auto_code, code;

    // clearing auto_icp at N = 14 with the reset value stored
    start(14, ENABLE | AUTO_BAND | AUTO_ICP);
    expect_lock("at N = 14");
    check_locked(14, 1'b1, "at N = 14");
    read_auto(14, auto_code);
    write_register(CTRL, ENABLE | AUTO_BAND);
    read_register(STATUS, status);
    check(flag(status, ICP_ERROR) == !icp_fits(8, auto_code),
          $sformatf("icp_error %0d after clearing auto_icp with ICP 8 and auto code %0d", flag(status, ICP_ERROR),
                    auto_code));
    stored = icp_fits(8, auto_code) ? 8 : auto_code;
    expect_restart("clearing auto_icp");
    expect_lock("at N = 14 with auto_icp clear");
    check_manual(14, "at N = 14 with auto_icp clear");

    // the highest code in range at N = 14, then out of range at N = 8
    read_auto(14, auto_code);
    code = (5 * auto_code) / 4;
    code = code > 15 ? 15 : code;
    write_register(ICP, 16'(code));
    read_register(STATUS, status);
    check(!flag(status, ICP_ERROR), $sformatf("ICP %0d refused with auto code %0d", code, auto_code));
    check(int'(dut.analog.icp) == code, $sformatf("pump code %0d after ICP %0d", dut.analog.icp, code));
    stored = code;
    write_register(NDIV, 16'd8);
    expect_restart("NDIV 8");
    expect_lock("at N = 8 after the recheck");
    read_auto(8, auto_code);
    check(!icp_fits(stored, auto_code), $sformatf("ICP %0d fits auto code %0d at N = 8, the case needs it out",
                                                 stored, auto_code));
    check_manual(8, "at N = 8 after the recheck");
    check_locked(8, 1'b0, "at N = 8 after the recheck");

    // no check while auto_icp is set
    write_register(ICP, 16'(auto_code));
    read_register(STATUS, status);
    check(!flag(status, ICP_ERROR), $sformatf("the auto code %0d refused at N = 8", auto_code));
    write_register(CTRL, ENABLE | AUTO_BAND | AUTO_ICP);
    expect_restart("setting auto_icp");
    write_register(NDIV, 16'd14);
    expect_lock("at N = 14 with auto_icp set");
    read_register(STATUS, status);
    check(!flag(status, ICP_ERROR), "icp_error set by NDIV 14 while auto_icp was set");
    check_locked(14, 1'b1, "at N = 14 with auto_icp set");
  endtask

  // a ring scaled so that the auto code at N = 14 leaves ICP 8 out of range
  task automatic icp_replaced();
    logic [15:0] status;
    int auto_code;

    start(14, ENABLE | AUTO_BAND | AUTO_ICP);
    expect_lock("at N = 14");
    check_locked(14, 1'b1, "at N = 14");
    read_auto(14, auto_code);
    check(!icp_fits(8, auto_code),
          $sformatf("ICP 8 fits auto code %0d, the ring scale misses the case", auto_code));

    write_register(CTRL, ENABLE | AUTO_BAND);
    read_register(STATUS, status);
    check(flag(status, ICP_ERROR), $sformatf("icp_error clear after clearing auto_icp with ICP 8, auto code %0d",
                                             auto_code));
    stored = icp_fits(8, auto_code) ? 8 : auto_code;
    expect_restart("clearing auto_icp");
    expect_lock("with auto_icp clear");
    check_manual(14, "with auto_icp clear");
    read_register(STATUS, status);
    check(flag(status, ICP_ERROR), "icp_error cleared by the calibration");
    check_locked(14, 1'b0, "with auto_icp clear");
  endtask

  task automatic calibration_fails();
    bit released;
    logic [15:0] status;

    check(band_hz(15) < 0.8 * 14 * reference_hz, "vco_scale leaves band 15 too close to 700 MHz");
    start(14, ENABLE | AUTO_BAND | AUTO_ICP);
    wait_release(1500, released);
    check(released, "loop not released after a failed calibration");
    read_register(STATUS, status);
    check(flag(status, CAL_DONE) && flag(status, CAL_FAIL),
          $sformatf("status %04h after a search that cannot succeed", status));
    check(dut.analog.band == 4'd15, $sformatf("band %0d with every band too slow", dut.analog.band));
    repeat (8 * WINDOW_CYCLES) @(posedge ref_clk);
    check(lock === 1'b0 && dut.analog.hold === 1'b0 && state_seen == TRACK,
          "loop not left released and unlocked after the failed calibration");
  endtask

  // every band on one curve, its vdd/2 frequency a little under the target at N = 11
  task automatic step_too_small();
    bit released;
    logic [15:0] status, value;

    check(band_hz(0) == band_hz(15) && band_hz(15) < 11 * reference_hz
          && count_of(15, STEP_WINDOW_CYCLES) > 30 * 11 + 4, "the ring table is not flat a little under 550 MHz");
    start(11, ENABLE | AUTO_BAND | AUTO_ICP);
    wait_release(1500, released);
    check(released, "loop not released after a calibration with no band step");
    read_register(STATUS, status);
    check(flag(status, CAL_DONE) && flag(status, CAL_FAIL),
          $sformatf("status %04h after a calibration with no band step", status));
    read_register(STEP, value);
    check($signed(value) < 16'sd2 && $signed(value) > -16'sd2,
          $sformatf("STEP %0d on a flat ring", $signed(value)));
    check(int'(dut.analog.icp) == default_icp(11), $sformatf("pump code %0d with STEP %0d at N = 11",
                                                              dut.analog.icp, $signed(value)));
    check(dut.analog.band == 4'd15, $sformatf("band %0d with every band under the target", dut.analog.band));
    expect_lock("on a flat ring");
    check_vtune_window("on a flat ring");
  endtask

  task automatic band_edge(input int edge_band, input bit in_range, input int ratio);
    bit released, locked;
    logic [15:0] status, high, value;
    real target_hz, offset;

    target_hz = ratio * reference_hz;
    offset = (target_hz - band_hz(edge_band)) / band_hz(edge_band);
    check(distance(offset, in_range ? 0.02 : edge_band == 0 ? -0.10 : 0.10) < 0.001,
          $sformatf("vco_scale puts the target %.2f%% off band %0d", offset * 100.0, edge_band));

    start(ratio, ENABLE | AUTO_BAND | AUTO_ICP);
    while (state_seen != PUMP && dut.analog.hold !== 1'b0) @(posedge ref_clk);
    read_register(COUNT, high);
    wait_release(1500, released);
    check(released, "loop not released");
    read_register(STATUS, status);
    check(flag(status, CAL_DONE), "cal_done clear");
    check(flag(status, CAL_FAIL) == !in_range, $sformatf("cal_fail %0d with the target %.1f%% off band %0d",
                                                         flag(status, CAL_FAIL), offset * 100.0, edge_band));
    check(int'(dut.analog.band) == edge_band, $sformatf("band %0d chosen", dut.analog.band));
    check(step_band == (edge_band == 15 ? 14 : edge_band), $sformatf("bands %0d and %0d counted for STEP",
                                                                      step_band, step_band + 1));
    read_register(STEP, value);
    check_choice(int'(high), int'($signed(value)), ratio, "at the edge");
    if (in_range) begin
      wait_lock(1000, locked);
      check(locked, "no lock with the target inside the range");
    end
  endtask

  // A ring scaled to put the target a fraction of the band step above a band at vdd/2, then one
  // calibration checked against the fit and against the counts the controller read. With
  // auto_band clear the band is written first and must stay whatever the counts say.
  task automatic band_choice(input int ratio, input int lower, input real fraction, input bit automatic_band,
                             input int expected);
    bit released;
    logic [15:0] status, high, value;
    real target_hz, place;
    int step;

    target_hz = ratio * reference_hz;
    place = (target_hz - band_hz(lower)) / (band_hz(lower + 1) - band_hz(lower));
    check(distance(place, fraction) < 0.001,
          $sformatf("vco_scale puts the target %.3f of a step above band %0d", place, lower));
    check(expected_band(target_hz) == (automatic_band ? expected : lower + 1),
          $sformatf("the fit expects band %0d", expected_band(target_hz)));

    if (automatic_band) begin
      start(ratio, ENABLE | AUTO_BAND | AUTO_ICP);
    end else begin
      start(ratio, ENABLE | AUTO_ICP);
      write_register(BAND, 16'(lower));
    end
    while (state_seen != PUMP && dut.analog.hold !== 1'b0) @(posedge ref_clk);
    read_register(COUNT, high);
    wait_release(1500, released);
    check(released, "loop not released");

    read_register(STATUS, status);
    check(flag(status, CAL_DONE) && !flag(status, CAL_FAIL), $sformatf("status %04h after the calibration", status));
    check(step_band == lower, $sformatf("bands %0d and %0d counted for STEP", step_band, step_band + 1));
    read_register(STEP, value);
    step = int'($signed(value));
    check(step_fits(step, lower), $sformatf("STEP %0d, %.2f from the fit", step, step_of(lower)));
    if (automatic_band)
      check_choice(int'(high), step, ratio, "after the calibration");
    else
      check(2 * int'(high) - step < STEP_WINDOW_CYCLES / 4 * ratio,
            $sformatf("counts %0d and %0d would keep band %0d anyway, the case needs the upper band closer",
                      int'(high) - step, high, lower));
    check(int'(dut.analog.band) == expected, $sformatf("band %0d in use, expected %0d", dut.analog.band, expected));
    read_register(BAND, value);
    check(int'(value) == expected, $sformatf("BAND reads %0d, expected %0d", value, expected));
    report($sformatf("N = %0d, band %0d, counts %0d and %0d against %0d", ratio, dut.analog.band,
                     int'(high) - step, high, STEP_WINDOW_CYCLES / 4 * ratio));

    expect_lock($sformatf("in band %0d", expected));
    check_vtune_window($sformatf("in band %0d", expected));
  endtask

  task automatic loss_of_lock();
    logic [15:0] status;
    bit unlocked;

    start(11, ENABLE | AUTO_BAND | AUTO_ICP);
    expect_lock("at N = 11");
    read_register(STATUS, status);
    check(!flag(status, LOSS_OF_LOCK), "loss_of_lock set before any loss");

    // 770 MHz lies far above the band in use
    disturbed = 1'b1;
    fast_reference = 1'b1;
    wait_unlock(3 * WINDOW_CYCLES, unlocked);
    check(unlocked, "lock held with the reference at 70 MHz");
    read_register(STATUS, status);
    check(flag(status, LOSS_OF_LOCK), "loss_of_lock clear after lock was lost");
    expect_no_restart("a lost lock with auto_recal clear", 8 * WINDOW_CYCLES);

    fast_reference = 1'b0;
    expect_lock("after the reference came back");
    read_register(STATUS, status);
    check(flag(status, LOSS_OF_LOCK), "loss_of_lock not sticky");
    write_register(STATUS, 16'hfffd);
    read_register(STATUS, status);
    check(flag(status, LOSS_OF_LOCK), "loss_of_lock cleared by a write of 0");
    write_register(STATUS, 16'h0002);
    read_register(STATUS, status);
    check(!flag(status, LOSS_OF_LOCK), "loss_of_lock not cleared by a write of 1");
    check(lock === 1'b1, "lock dropped by the status write");
  endtask

  task automatic recalibration();
    logic [15:0] status;
    real restart_cycles;
    int rises;
    bit unlocked, restarted;

    start(11, ENABLE | AUTO_BAND | AUTO_ICP | AUTO_RECAL);
    rises = hold_rises;
    expect_lock("at N = 11");
    check(hold_rises == rises, "the sequence restarted before lock");

    disturbed = 1'b1;
    fast_reference = 1'b1;
    reference_hz = 1.0e12 / 14286.0;
    wait_unlock(3 * WINDOW_CYCLES, unlocked);
    check(unlocked, "lock held with the reference at 70 MHz");
    wait_restart(3 * WINDOW_CYCLES, restarted);
    check(restarted, "no restart after lock was lost with auto_recal set");
    if (!restarted) stop_run();
    #1;
    restart_cycles = cycles_between(lock_fall_time, hold_rise_time);
    check(restart_cycles > 31.9 && restart_cycles < 32.6,
          $sformatf("restart %.2f cycles after lock fell, expected one window", restart_cycles));
    #5;
    read_register(STATUS, status);
    check(flag(status, LOSS_OF_LOCK) && !flag(status, CAL_DONE) && state_of(status) == PRECHARGE,
          $sformatf("status %04h after the restart", status));
    expect_lock("at 70 MHz after the restart");
    check_locked(11, 1'b1, "at 70 MHz after the restart");
  endtask

  task automatic reset_in_search();
    bit locked;
    real lock_s;
    logic [15:0] value;

    start(14, ENABLE | AUTO_BAND | AUTO_ICP);
    while (state_seen != SEARCH) @(posedge ref_clk);
    repeat (150) @(posedge ref_clk);
    #4321;
    monitoring = 1'b0;
    rst_n = 1'b0;
    #1;
    check(dut.analog.pd === 1'b1 && dut.analog.vco_en === 1'b0 && dut.analog.hold === 1'b1
          && dut.analog.hold_b === 1'b0 && lock === 1'b0, "outputs not in their reset state during reset");
    repeat (3) @(posedge ref_clk);
    read_register(NDIV, value);
    check(value == 16'd8, $sformatf("NDIV reads %0d in reset", value));
    read_register(STATUS, value);
    check(value == 16'd0, $sformatf("STATUS reads %04h in reset", value));

    #2700;
    rst_n = 1'b1;
    release_time = $realtime;
    monitoring = 1'b1;
    repeat (4) @(posedge ref_clk);
    write_register(NDIV, 16'd14);
    wait_lock(LOCK_CYCLES, locked);
    lock_s = ($realtime - release_time) * 1.0e-12;
    check(locked && lock_s <= LOCK_LIMIT_S, $sformatf("no lock within 25 us of the second reset (%.2f us)",
                                                      lock_s * 1.0e6));
    check_locked(14, 1'b1, "after the second reset");
  endtask

  task automatic writes_ndiv_band();
    logic [15:0] value;
    int expected;

    start(11, ENABLE | AUTO_BAND | AUTO_ICP);
    expect_lock("at N = 11");

    write_register(NDIV, 16'd12);
    expect_restart("NDIV 12");
    expect_lock("at N = 12");
    check_locked(12, 1'b1, "at N = 12");

    // one band above the expected one locks with vtune under vdd/2
    expected = expected_band(12 * reference_hz);
    write_register(BAND, 16'(expected + 1));
    expect_no_restart("BAND with auto_band set", 3 * WINDOW_CYCLES);

    write_register(CTRL, ENABLE | AUTO_ICP);
    expect_restart("clearing auto_band");
    expect_lock("one band above the expected one");
    read_register(BAND, value);
    check(int'(value) == expected + 1 && int'(dut.analog.band) == expected + 1,
          $sformatf("BAND reads %0d after BAND %0d", value, expected + 1));
    read_register(STEP, value);
    check(step_fits(int'($signed(value)), expected + 1),
          $sformatf("STEP %0d from a manual band, %.2f from the fit", $signed(value), step_of(expected + 1)));
    check(int'(dut.analog.icp) == expected_icp(int'($signed(value)), 12),
          $sformatf("pump code %0d from STEP %0d", dut.analog.icp, $signed(value)));

    write_register(BAND, 16'(expected));
    expect_restart("BAND with auto_band clear");
    expect_lock("in the expected band");
    check(int'(dut.analog.band) == expected, $sformatf("band %0d after BAND %0d", dut.analog.band, expected));
    check_vtune_window("in the expected band");
  endtask

  task automatic writes_ctrl();
    logic [15:0] value;
    bit locked;
    real lock_s;
    int auto_code;

    start(12, ENABLE | AUTO_BAND | AUTO_ICP);
    expect_lock("at N = 12");

    read_auto(12, auto_code);
    stored = icp_fits(8, auto_code) ? 8 : auto_code;
    write_register(CTRL, ENABLE | AUTO_BAND);
    expect_restart("clearing auto_icp");
    expect_lock("with auto_icp clear");
    check_manual(12, "with auto_icp clear");
    check(band_fits(int'(dut.analog.band), 12 * reference_hz), "band with auto_icp clear");

    // STEP is measured with both clear as well
    write_register(BAND, 16'(expected_band(12 * reference_hz)));
    write_register(CTRL, ENABLE);
    expect_restart("clearing auto_band");
    expect_lock("with both clear");
    check(int'(dut.analog.band) == expected_band(12 * reference_hz),
          $sformatf("band %0d with both clear", dut.analog.band));
    check_manual(12, "with both clear");
    read_register(STEP, value);
    check(step_fits(int'($signed(value)), int'(dut.analog.band)),
          $sformatf("STEP %0d with both clear, %.2f from the fit", $signed(value),
                    step_of(int'(dut.analog.band))));

    write_register(CTRL, ENABLE | AUTO_BAND | AUTO_ICP);
    expect_restart("setting auto_band and auto_icp");
    expect_lock("after setting auto_band and auto_icp");

    write_register(CTRL, ENABLE | AUTO_BAND | AUTO_ICP | RESTART);
    expect_restart("restart");
    read_register(CTRL, value);
    check(value == (ENABLE | AUTO_BAND | AUTO_ICP), $sformatf("CTRL reads %04h after restart", value));
    expect_lock("after restart");
    check_locked(12, 1'b1, "after restart");

    write_register(CTRL, AUTO_BAND | AUTO_ICP);
    @(posedge ref_clk);
    #5;
    check(dut.analog.pd === 1'b1 && dut.analog.vco_en === 1'b0 && dut.analog.hold === 1'b1 && lock === 1'b0,
          "enable clear did not turn the loop off");
    repeat (20) @(posedge ref_clk);
    check(state_seen == OFF && dut.analog.pd === 1'b1, "sequencer left the off state with enable clear");
    write_register(CTRL, ENABLE | AUTO_BAND | AUTO_ICP);
    release_time = $realtime;
    wait_lock(LOCK_CYCLES, locked);
    lock_s = ($realtime - release_time) * 1.0e-12;
    check(locked && lock_s <= LOCK_LIMIT_S,
          $sformatf("no lock within 25 us of enable (%.2f us)", lock_s * 1.0e6));
  endtask

  task automatic vtune_held();
    logic [15:0] manual;
    int misses;
    real pushed;

    manual = 16'(expected_band(14 * reference_hz) + 2);
    start(14, ENABLE | AUTO_ICP);
    write_register(BAND, manual);
    repeat (3) @(posedge ref_clk);
    while (dut.analog.hold !== 1'b0) @(posedge ref_clk);
    repeat (150) @(posedge ref_clk);
    pushed = dut.analog.vtune;
    // a band step is about 0.1 V of vtune on the typical fit, so two bands push it 0.1 V or more
    check(distance(pushed, precharge_v) > 0.1, $sformatf("vtune only reached %.3f V two bands off", pushed));

    misses = vtune_misses;
    write_register(CTRL, ENABLE | AUTO_BAND | AUTO_ICP);
    expect_restart("setting auto_band");
    expect_lock("after the search from two bands off");
    check(band_fits(int'(dut.analog.band), 14 * reference_hz),
          $sformatf("band %0d chosen, expected %0d", dut.analog.band, expected_band(14 * reference_hz)));
    check(vtune_misses == misses, $sformatf("vtune off by more than 10 mV in %0d count cycles",
                                            vtune_misses - misses));
    check_locked(14, 1'b1, "after the search from two bands off");
  endtask


  // A small band step, about 20 counts over 256 cycles as at ss and 125 C, read to within a count
  // of the fit, with the pump code of that reading. A count either way moves the code by one at
  // most, which is the resolution the bandwidth rows are judged at.
  task automatic step_resolution(input int ratio);
    bit locked;
    int step, code;
    logic [15:0] value;

    check(step_of(searched_band(ratio * reference_hz)) < 24.0,
          $sformatf("the band step is %.2f counts, the case needs under 24",
                    step_of(searched_band(ratio * reference_hz))));
    start(ratio, ENABLE | AUTO_BAND | AUTO_ICP);
    wait_lock(LOCK_CYCLES, locked);
    check(locked, "no lock");
    if (!locked) stop_run();
    read_register(STEP, value);
    step = int'($signed(value));
    check(distance(real'(step), step_of(step_band)) <= 1.0,
          $sformatf("STEP %0d counts against %.2f from the fit", step, step_of(step_band)));
    read_register(ICP, value);
    code = int'(value);
    check(code == expected_icp(step, ratio), $sformatf("pump code %0d for STEP %0d, expected %0d", code, step,
                                                        expected_icp(step, ratio)));
    check(distance(real'(expected_icp(step + 1, ratio)), real'(code)) <= 1.0
          && distance(real'(expected_icp(step - 1, ratio)), real'(code)) <= 1.0,
          $sformatf("codes %0d and %0d for STEP %0d and %0d, against %0d", expected_icp(step - 1, ratio),
                    expected_icp(step + 1, ratio), step - 1, step + 1, code));
    report($sformatf("band %0d, STEP %0d (fit %.2f), icp %0d", dut.analog.band, step, step_of(step_band), code));
  endtask

  // A ring with the band step of the regulated ring or wider, 35 to 100 counts of 256 cycles.
  // The rule's code must lie inside 1 to 15 before the clamp, and the code of the fit's exact
  // step must be within one of it.
  task automatic band_step(input int ratio);
    int step, code, rule, exact;
    real fit_step;
    logic [15:0] value;

    fit_step = step_of(searched_band(ratio * reference_hz));
    check(fit_step >= 33.0 && fit_step <= 102.0,
          $sformatf("the band step is %.2f counts, the case needs 35 to 100", fit_step));
    cold_start(ratio);
    read_register(STEP, value);
    step = int'($signed(value));
    read_register(ICP, value);
    code = int'(value);
    rule = step < 2 ? 0 : (2 * ICP_SCALE * ratio + 8 * step) / (16 * step);
    check(rule >= 1 && rule <= 15, $sformatf("the rule gives %0d for STEP %0d at N = %0d, outside 1 to 15",
                                             rule, step, ratio));
    check(code == rule, $sformatf("pump code %0d for STEP %0d at N = %0d, the rule gives %0d", code, step,
                                  ratio, rule));
    exact = int'($floor(ICP_SCALE * ratio / (8.0 * step_of(step_band)) + 0.5));
    check(distance(real'(exact), real'(code)) <= 1.0,
          $sformatf("pump code %0d against %0d from the fit's step of %.2f counts", code, exact,
                    step_of(step_band)));
    report($sformatf("ICP_SCALE %0d, N = %0d, STEP %0d (fit %.2f), icp %0d", ICP_SCALE, ratio, step,
                     step_of(step_band), code));
  endtask

  initial begin
    if (!$value$plusargs("case=%s", case_name)) case_name = "";
    verbose = $test$plusargs("verbose") != 0;
    read_fit();
    if (!$value$plusargs("vco_scale=%f", vco_scale)) vco_scale = 1.0;
    for (int b = 0; b < 16; b++) band_table[b] = vco_scale * table_hz(4'(b), precharge_v);
    known_case = 1'b1;

    #1000;
    if (case_name == "cold_start_n8") begin
      cycle_limit = 3000;
      cold_start(8);
    end else if (case_name == "cold_start_n11") begin
      cycle_limit = 3000;
      cold_start(11);
    end else if (case_name == "cold_start_n14") begin
      cycle_limit = 3000;
      cold_start(14);
    end else if (case_name == "step_resolution") begin
      cycle_limit = 3000;
      step_resolution(8);
    end else if (case_name == "band_step_n8") begin
      cycle_limit = 3000;
      band_step(8);
    end else if (case_name == "band_step_n11") begin
      cycle_limit = 3000;
      band_step(11);
    end else if (case_name == "band_step_n14") begin
      cycle_limit = 3000;
      band_step(14);
    end else if (case_name == "refused_ndiv") begin
      cycle_limit = 5000;
      refused_ndiv();
    end else if (case_name == "refused_icp") begin
      cycle_limit = 5000;
      refused_icp();
    end else if (case_name == "icp_recheck") begin
      cycle_limit = 10000;
      icp_recheck();
    end else if (case_name == "icp_replaced") begin
      cycle_limit = 5000;
      icp_replaced();
    end else if (case_name == "calibration_fails") begin
      cycle_limit = 3000;
      calibration_fails();
    end else if (case_name == "step_too_small") begin
      cycle_limit = 3000;
      step_too_small();
    end else if (case_name == "band0_inside") begin
      cycle_limit = 3000;
      band_edge(0, 1'b1, 8);
    end else if (case_name == "band0_outside") begin
      cycle_limit = 3000;
      band_edge(0, 1'b0, 8);
    end else if (case_name == "band15_inside") begin
      cycle_limit = 3000;
      band_edge(15, 1'b1, 14);
    end else if (case_name == "band15_outside") begin
      cycle_limit = 3000;
      band_edge(15, 1'b0, 14);
    end else if (case_name == "closer_lower") begin
      cycle_limit = 3000;
      band_choice(14, 8, 0.4, 1'b1, 8);
    end else if (case_name == "closer_upper") begin
      cycle_limit = 3000;
      band_choice(14, 8, 0.6, 1'b1, 9);
    end else if (case_name == "closer_band15") begin
      cycle_limit = 3000;
      band_choice(14, 14, 1.0, 1'b1, 15);
    end else if (case_name == "closer_band0") begin
      cycle_limit = 3000;
      band_choice(8, 0, -0.1, 1'b1, 0);
    end else if (case_name == "closer_manual") begin
      cycle_limit = 3000;
      band_choice(14, 8, 0.6, 1'b0, 8);
    end else if (case_name == "loss_of_lock") begin
      cycle_limit = 6000;
      loss_of_lock();
    end else if (case_name == "recalibration") begin
      cycle_limit = 5000;
      recalibration();
    end else if (case_name == "reset_in_search") begin
      cycle_limit = 4000;
      reset_in_search();
    end else if (case_name == "writes_ndiv_band") begin
      cycle_limit = 9000;
      writes_ndiv_band();
    end else if (case_name == "writes_ctrl") begin
      cycle_limit = 12000;
      writes_ctrl();
    end else if (case_name == "vtune_held") begin
      cycle_limit = 4000;
      vtune_held();
    end else begin
      known_case = 1'b0;
      check(1'b0, "unknown case");
    end
    if (verbose) $fdisplay(STDERR, "%s: ended after %0d reference cycles", case_name, cycle);
    finish_run();
  end

endmodule
