`timescale 1ps/1fs

module lulring_control #(
  parameter int ICP_SCALE = 123
) (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        fb_clk,
  input  logic [2:0]  address,
  input  logic [15:0] write_data,
  input  logic        write_enable,
  output logic [15:0] read_data,
  output logic        pd,
  output logic        vco_en,
  output logic        hold,
  output logic        hold_b,
  output logic [3:0]  band,
  output logic [3:0]  icp,
  output logic [2:0]  n,
  output logic        lock
);

  localparam int COUNT_BITS = 10;
  localparam logic [8:0] BIAS_CYCLES = 9'd50;
  localparam logic [8:0] PRECHARGE_CYCLES = 9'd100;
  localparam logic [8:0] SETTLE_CYCLES = 9'd4;
  localparam logic [8:0] SEARCH_CYCLES = 9'd64;
  localparam logic [8:0] STEP_CYCLES = 9'd256;
  localparam logic [8:0] PUMP_CYCLES = 9'd17;
  localparam logic [8:0] RELEASE_CYCLES = 9'd4;
  localparam logic [8:0] WINDOW_CYCLES = 9'd32;

  typedef enum logic [3:0] {
    OFF       = 4'd0,
    BIAS      = 4'd1,
    PRECHARGE = 4'd2,
    SEARCH    = 4'd3,
    MEASURE   = 4'd4,
    PUMP      = 4'd5,
    RELEASE   = 4'd6,
    TRACK     = 4'd7
  } state_t;

  // reset synchronisers
  logic [1:0] ref_reset_sync;
  logic [1:0] fb_reset_sync;
  logic       ref_reset_n;
  logic       fb_reset_n;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) ref_reset_sync <= 2'b00;
    else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};

  always_ff @(posedge fb_clk or negedge rst_n)
    if (!rst_n) fb_reset_sync <= 2'b00;
    else        fb_reset_sync <= {fb_reset_sync[0], 1'b1};

  assign ref_reset_n = ref_reset_sync[1];
  assign fb_reset_n = fb_reset_sync[1];

  // feedback edge counter
  logic [COUNT_BITS-1:0] fb_count;
  logic [COUNT_BITS-1:0] fb_count_next;
  logic [COUNT_BITS-1:0] fb_gray;

  assign fb_count_next = fb_count + COUNT_BITS'(1);

  always_ff @(posedge fb_clk or negedge fb_reset_n)
    if (!fb_reset_n) begin
      fb_count <= '0;
      fb_gray <= '0;
    end else begin
      fb_count <= fb_count_next;
      fb_gray <= fb_count_next ^ (fb_count_next >> 1);
    end

  // The Gray code is captured on the falling edge of ref_clk, half a period away from the
  // fb_clk edges of a locked loop, and retimed on the rising edge, so the decode and the
  // counts that follow get a whole period. Every count lags the rising-edge logic by one and
  // a half reference cycles.
  logic [COUNT_BITS-1:0] gray_capture;
  logic [COUNT_BITS-1:0] gray_sync;
  logic [COUNT_BITS-1:0] edges;

  always_ff @(negedge ref_clk or negedge ref_reset_n)
    if (!ref_reset_n) gray_capture <= '0;
    else              gray_capture <= fb_gray;

  always_ff @(posedge ref_clk or negedge ref_reset_n)
    if (!ref_reset_n) gray_sync <= '0;
    else              gray_sync <= gray_capture;

  always_comb
    for (int i = 0; i < COUNT_BITS; i++)
      edges[i] = ^(gray_sync >> i);

  // registers
  logic       enable;
  logic       auto_band;
  logic       auto_icp;
  logic       auto_recal;
  logic [3:0] ndiv;
  logic [3:0] band_setting;
  logic [3:0] icp_setting;
  logic       n_error;
  logic       icp_error;

  state_t                 state;
  logic                   loss_of_lock;
  logic                   cal_done;
  logic                   cal_fail;
  logic [COUNT_BITS-1:0]  last_count;
  logic signed [15:0]     step;
  logic [3:0]             auto_code;
  logic                   auto_valid;

  // round(0.6 N)
  function automatic logic [3:0] default_code(input logic [3:0] ratio);
    case (ratio)
      4'd8, 4'd9:   return 4'd5;
      4'd10:        return 4'd6;
      4'd11, 4'd12: return 4'd7;
      default:      return 4'd8;
    endcase
  endfunction

  // 0.8 to 1.25 of the auto code, or 0.4 N to 0.8 N before the first STEP
  function automatic logic icp_fits(input logic [3:0] code, input logic [3:0] reference,
                                    input logic [3:0] ratio, input logic measured);
    logic [7:0] code_wide;
    logic [7:0] reference_wide;
    logic [7:0] ratio_wide;
    code_wide = {4'd0, code};
    reference_wide = {4'd0, reference};
    ratio_wide = {4'd0, ratio};
    if (measured)
      return 8'd5 * code_wide >= 8'd4 * reference_wide && 8'd4 * code_wide <= 8'd5 * reference_wide;
    return 8'd5 * code_wide >= 8'd2 * ratio_wide && 8'd5 * code_wide <= 8'd4 * ratio_wide;
  endfunction

  // bus decode
  logic write_ctrl;
  logic write_ndiv;
  logic write_band;
  logic write_icp;
  logic write_status;
  logic ndiv_accepted;
  logic icp_accepted;
  logic ctrl_changes_mode;
  logic restart_request;
  logic enable_next;

  assign write_ctrl = write_enable && address == 3'd0;
  assign write_ndiv = write_enable && address == 3'd1;
  assign write_band = write_enable && address == 3'd2;
  assign write_icp = write_enable && address == 3'd3;
  assign write_status = write_enable && address == 3'd4;

  assign ndiv_accepted = write_ndiv && write_data[15:4] == 12'd0
                         && write_data[3:0] >= 4'd8 && write_data[3:0] <= 4'd14;
  assign icp_accepted = write_icp && write_data[15:4] == 12'd0
                        && icp_fits(write_data[3:0], auto_code, ndiv, auto_valid);
  assign ctrl_changes_mode = write_ctrl && (write_data[0] != enable || write_data[1] != auto_band
                                            || write_data[2] != auto_icp);
  assign restart_request = ndiv_accepted || (write_band && !auto_band) || ctrl_changes_mode
                           || (write_ctrl && write_data[4]);
  assign enable_next = write_ctrl ? write_data[0] : enable;

  // end of calibration
  logic       finishing;
  logic [3:0] auto_next;
  logic [3:0] manual_next;
  logic       manual_kept;
  logic [3:0] manual_code;

  assign manual_next = icp_accepted ? write_data[3:0] : icp_setting;
  assign manual_kept = icp_fits(manual_next, auto_next, ndiv, 1'b1);
  assign manual_code = manual_kept ? manual_next : auto_next;

  always_ff @(posedge ref_clk or negedge ref_reset_n)
    if (!ref_reset_n) begin
      enable <= 1'b1;
      auto_band <= 1'b1;
      auto_icp <= 1'b1;
      auto_recal <= 1'b0;
      ndiv <= 4'd8;
      band_setting <= 4'd8;
      icp_setting <= 4'd8;
      n_error <= 1'b0;
      icp_error <= 1'b0;
    end else begin
      if (write_ctrl) begin
        enable <= write_data[0];
        auto_band <= write_data[1];
        auto_icp <= write_data[2];
        auto_recal <= write_data[3];
        if (auto_icp && !write_data[2] && !icp_fits(icp_setting, auto_code, ndiv, auto_valid)) begin
          icp_setting <= auto_valid ? auto_code : default_code(ndiv);
          icp_error <= 1'b1;
        end
      end

      // the stored code is checked against the new N when the calibration it starts ends
      if (write_ndiv) begin
        n_error <= !ndiv_accepted;
        if (ndiv_accepted)
          ndiv <= write_data[3:0];
      end

      if (write_band)
        band_setting <= write_data[3:0];

      if (write_icp) begin
        icp_error <= !icp_accepted;
        if (icp_accepted)
          icp_setting <= write_data[3:0];
      end

      if (finishing && !auto_icp && !manual_kept) begin
        icp_setting <= auto_next;
        icp_error <= 1'b1;
      end
    end

  // counts
  logic [COUNT_BITS-1:0] window_start;
  logic [COUNT_BITS-1:0] window_count;
  logic [COUNT_BITS-1:0] target;
  logic                  keep;
  logic [3:0]            search_chosen;

  logic [8:0]            timer;
  logic [1:0]            bit_index;
  logic [3:0]            chosen;
  logic [3:0]            selected;
  logic                  searched;
  logic                  measuring_upper;
  logic [COUNT_BITS-1:0] count_low;
  logic [COUNT_BITS-1:0] count_high;

  assign window_count = edges - window_start;
  assign target = {3'd0, ndiv, 3'd0};
  assign keep = window_count <= target;
  assign search_chosen = keep ? band : chosen;

  // step and edge checks, on counts of 256 cycles
  logic signed [15:0]    step_measured;
  logic [COUNT_BITS-1:0] fast_limit;
  logic [COUNT_BITS-1:0] slow_limit;
  logic                  edge_fail;

  assign step_measured = 16'($signed({1'b0, count_high})) - 16'($signed({1'b0, count_low}));
  assign fast_limit = {1'd0, ndiv, 5'd0} + {5'd0, ndiv, 1'd0};
  assign slow_limit = {1'd0, ndiv, 5'd0} - {5'd0, ndiv, 1'd0};
  assign edge_fail = searched && ((selected == 4'd0 && count_low > fast_limit)
                                  || (selected == 4'd15 && count_high < slow_limit));

  // The upper band is kept when the target, 32 N in 256 cycles, lies above the midpoint of the
  // two counts, which puts the lock within half a band step of vdd/2. A tie keeps the lower band.
  logic [COUNT_BITS:0] pair_sum;
  logic                take_upper;
  logic [3:0]          band_kept;

  assign pair_sum = {1'b0, count_low} + {1'b0, count_high};
  assign take_upper = searched && selected != 4'd15 && pair_sum < {1'd0, ndiv, 6'd0};
  assign band_kept = take_upper ? selected + 4'd1 : selected;

  // pump code from the band step
  logic [COUNT_BITS:0] step_magnitude;
  logic [23:0]         pump_numerator;
  logic [23:0]         pump_sum;
  logic [23:0]         pump_trial;
  logic [3:0]          pump_code;

  assign step_magnitude = step[COUNT_BITS:0];
  assign pump_numerator = 24'(ICP_SCALE) * {20'd0, ndiv};
  assign pump_trial = pump_sum + (24'(step_magnitude) << 3);
  assign auto_next = step < 16'sd2 ? default_code(ndiv) : pump_code;

  assign finishing = enable_next && !restart_request && state == PUMP && timer == PUMP_CYCLES - 9'd1;

  // sequencer and lock detector
  logic [2:0] good_windows;
  logic       missed_window;

  always_ff @(posedge ref_clk or negedge ref_reset_n)
    if (!ref_reset_n) begin
      state <= OFF;
      timer <= '0;
      pd <= 1'b1;
      vco_en <= 1'b0;
      band <= 4'd0;
      n <= 3'd0;
      icp <= 4'd8;
      lock <= 1'b0;
      loss_of_lock <= 1'b0;
      cal_done <= 1'b0;
      cal_fail <= 1'b0;
      last_count <= '0;
      step <= '0;
      auto_code <= 4'd8;
      auto_valid <= 1'b0;
      window_start <= '0;
      bit_index <= '0;
      chosen <= '0;
      selected <= '0;
      searched <= 1'b0;
      measuring_upper <= 1'b0;
      count_low <= '0;
      count_high <= '0;
      pump_code <= 4'd1;
      pump_sum <= '0;
      good_windows <= '0;
      missed_window <= 1'b0;
    end else begin
      timer <= timer + 9'd1;

      // a loss of lock in the same cycle wins over the clear
      if (write_status && write_data[1])
        loss_of_lock <= 1'b0;

      if (!enable_next) begin
        state <= OFF;
        timer <= '0;
        pd <= 1'b1;
        vco_en <= 1'b0;
        lock <= 1'b0;
      end else if (restart_request && state != OFF && state != BIAS) begin
        state <= PRECHARGE;
        timer <= '0;
        lock <= 1'b0;
        cal_done <= 1'b0;
        cal_fail <= 1'b0;
      end else
        case (state)
          OFF: begin
            state <= BIAS;
            timer <= '0;
            pd <= 1'b0;
          end

          BIAS:
            if (timer == BIAS_CYCLES - 9'd1) begin
              state <= PRECHARGE;
              timer <= '0;
              vco_en <= 1'b1;
              cal_done <= 1'b0;
              cal_fail <= 1'b0;
            end

          PRECHARGE:
            if (timer == PRECHARGE_CYCLES - 9'd1) begin
              timer <= '0;
              n <= 3'd0;
              searched <= auto_band;
              measuring_upper <= 1'b0;
              if (auto_band) begin
                state <= SEARCH;
                band <= 4'd8;
                bit_index <= 2'd3;
                chosen <= 4'd0;
              end else begin
                state <= MEASURE;
                selected <= band_setting;
                band <= band_setting == 4'd15 ? 4'd14 : band_setting;
              end
            end

          SEARCH: begin
            if (timer == SETTLE_CYCLES - 9'd1)
              window_start <= edges;

            if (timer == SETTLE_CYCLES + SEARCH_CYCLES - 9'd1) begin
              timer <= '0;
              last_count <= window_count;
              chosen <= search_chosen;
              if (bit_index != 2'd0) begin
                bit_index <= bit_index - 2'd1;
                band <= search_chosen | (4'd1 << (bit_index - 2'd1));
              end else begin
                state <= MEASURE;
                selected <= search_chosen;
                band <= search_chosen == 4'd15 ? 4'd14 : search_chosen;
              end
            end
          end

          // the selected band and the one above (14 and 15 at the top)
          MEASURE: begin
            if (timer == SETTLE_CYCLES - 9'd1)
              window_start <= edges;

            if (timer == SETTLE_CYCLES + STEP_CYCLES - 9'd1) begin
              timer <= '0;
              last_count <= window_count;
              if (!measuring_upper) begin
                count_low <= window_count;
                band <= band + 4'd1;
                measuring_upper <= 1'b1;
              end else begin
                count_high <= window_count;
                state <= PUMP;
              end
            end
          end

          PUMP: begin
            if (timer == 9'd0) begin
              band <= band_kept;
              step <= step_measured;
              cal_done <= 1'b1;
              cal_fail <= step_measured < 16'sd2 || edge_fail;
            end

            // Code k is kept while (2k - 1) 4 STEP <= ICP_SCALE N, which rounds
            // ICP_SCALE N / (8 STEP) to the nearest code, one trial a cycle.
            if (timer == 9'd1) begin
              pump_code <= 4'd1;
              pump_sum <= 24'(step_magnitude) << 2;
            end else if (pump_code != 4'd15 && pump_trial <= pump_numerator) begin
              pump_code <= pump_code + 4'd1;
              pump_sum <= pump_trial;
            end

            if (finishing) begin
              state <= RELEASE;
              timer <= '0;
              auto_code <= auto_next;
              auto_valid <= 1'b1;
              icp <= auto_icp ? auto_next : manual_code;
              n <= 3'(ndiv - 4'd8);
            end
          end

          RELEASE:
            if (timer == RELEASE_CYCLES - 9'd1) begin
              state <= TRACK;
              timer <= '0;
              window_start <= edges;
              good_windows <= '0;
              missed_window <= 1'b0;
            end

          TRACK:
            if (timer == WINDOW_CYCLES - 9'd1) begin
              timer <= '0;
              window_start <= edges;
              last_count <= window_count;
              if (window_count == COUNT_BITS'(WINDOW_CYCLES)) begin
                missed_window <= 1'b0;
                if (good_windows == 3'd3) lock <= 1'b1;
                else                      good_windows <= good_windows + 3'd1;
              end else begin
                good_windows <= '0;
                if (lock) begin
                  lock <= 1'b0;
                  loss_of_lock <= 1'b1;
                  missed_window <= 1'b1;
                end else if (missed_window && auto_recal) begin
                  state <= PRECHARGE;
                  missed_window <= 1'b0;
                  cal_done <= 1'b0;
                  cal_fail <= 1'b0;
                end
              end
            end

          default: begin
            state <= OFF;
            timer <= '0;
            pd <= 1'b1;
            vco_en <= 1'b0;
          end
        endcase

      // a manual pump code takes effect at once
      if (icp_accepted && !auto_icp && !finishing)
        icp <= write_data[3:0];
    end

  // hold moves on the falling edge, so the pfd and pump are released half a period before
  // the next reference edge
  always_ff @(negedge ref_clk or negedge ref_reset_n)
    if (!ref_reset_n) hold <= 1'b1;
    else              hold <= state != TRACK;

  assign hold_b = !hold;

  // read back
  always_comb
    case (address)
      3'd0:    read_data = {11'd0, 1'b0, auto_recal, auto_icp, auto_band, enable};
      3'd1:    read_data = {12'd0, ndiv};
      3'd2:    read_data = {12'd0, band};
      3'd3:    read_data = {12'd0, icp};
      3'd4:    read_data = {4'd0, state, 2'd0, icp_error, n_error, cal_fail, cal_done, loss_of_lock, lock};
      3'd5:    read_data = {{(16 - COUNT_BITS){1'b0}}, last_count};
      3'd6:    read_data = step;
      default: read_data = 16'd0;
    endcase

endmodule
