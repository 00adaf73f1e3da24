`timescale 1ps/1fs

package model_check;

  localparam int BAND_CHANGE = 0;
  localparam int N_CHANGE = 1;
  localparam int VTUNE_WINDOW = 2;
  localparam int LOCK_PHASE_ERROR = 3;
  localparam int LOCK_FREQUENCY_ERROR = 4;
  localparam int CHECKS = 5;

  int failures [0:CHECKS-1] = '{0, 0, 0, 0, 0};

  function automatic string check_name(input int index);
    case (index)
      0: return "band_change";
      1: return "n_change";
      2: return "vtune_window";
      3: return "lock_phase_error";
      default: return "lock_frequency_error";
    endcase
  endfunction

  function automatic void fail(input int index);
    real now;
    now = $realtime;
    failures[index]++;
    $fdisplay(32'h8000_0002, "assertion: %s at %0.3f ns", check_name(index), now / 1.0e3);
  endfunction

  function automatic int total();
    int sum;
    sum = 0;
    for (int k = 0; k < CHECKS; k++) sum += failures[k];
    return sum;
  endfunction

  function automatic void summary();
    for (int k = 0; k < CHECKS; k++) $display("assertion %s = %0d", check_name(k), failures[k]);
    $display("assertions = %0d", total());
  endfunction

endpackage
