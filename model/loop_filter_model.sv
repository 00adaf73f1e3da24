`timescale 1ps/1fs

// c2 dvctrl/dt  = i - (vctrl - c1_top) / r1 - (vctrl - vtune) / r3
// c1 dc1_top/dt = (vctrl - c1_top) / r1 + hold (precharge_v - c1_top) / precharge_ohm
// c3 dvtune/dt  = (vctrl - vtune) / r3
module loop_filter_model (
  input logic hold,
  input logic hold_b,
  input real current,
  output real vctrl,
  output real c1_top,
  output real vtune,
  output int revision,
  output real base_time,
  output real offset,
  output real slope,
  output real amplitude0,
  output real amplitude1,
  output real amplitude2,
  output real rate0,
  output real rate1,
  output real rate2
);
  import model_fit::*;

  localparam real REFRESH_PS = 1000.0;

  real capacitance [0:2];
  real conductance [0:2][0:2];
  real basis [0:1][0:2][0:2];
  real rates [0:1][0:2];
  real modal [0:2];
  real drive [0:2];
  real node [0:2];
  real vdd, precharge_v, precharge_g, last_time, last_current;
  int active;
  bit started = 0;
  bit refresh = 0;

  // eigenvectors of the symmetric C^-1/2 G C^-1/2 by cyclic Jacobi rotations
  function automatic void decompose(input int with_hold);
    real a [0:2][0:2];
    real v [0:2][0:2];
    real theta, t, c, s, off, size, kp, kq;
    int p, q;
    for (int i = 0; i < 3; i++)
      for (int j = 0; j < 3; j++) begin
        a[i][j] = (conductance[i][j] + (with_hold != 0 && i == 1 && j == 1 ? precharge_g : 0.0))
                  / $sqrt(capacitance[i] * capacitance[j]);
        v[i][j] = i == j ? 1.0 : 0.0;
      end
    for (int sweep = 0; sweep < 50; sweep++) begin
      off = a[0][1] * a[0][1] + a[0][2] * a[0][2] + a[1][2] * a[1][2];
      size = a[0][0] * a[0][0] + a[1][1] * a[1][1] + a[2][2] * a[2][2];
      if (off <= 1.0e-32 * size) break;
      for (int pair = 0; pair < 3; pair++) begin
        p = pair == 2 ? 1 : 0;
        q = pair == 0 ? 1 : 2;
        if (a[p][q] != 0.0) begin
          theta = (a[q][q] - a[p][p]) / (2.0 * a[p][q]);
          t = 1.0 / ((theta < 0.0 ? -theta : theta) + $sqrt(theta * theta + 1.0));
          if (theta < 0.0) t = -t;
          c = 1.0 / $sqrt(t * t + 1.0);
          s = t * c;
          for (int k = 0; k < 3; k++) begin
            kp = a[k][p];
            kq = a[k][q];
            a[k][p] = c * kp - s * kq;
            a[k][q] = s * kp + c * kq;
          end
          for (int k = 0; k < 3; k++) begin
            kp = a[p][k];
            kq = a[q][k];
            a[p][k] = c * kp - s * kq;
            a[q][k] = s * kp + c * kq;
          end
          for (int k = 0; k < 3; k++) begin
            kp = v[k][p];
            kq = v[k][q];
            v[k][p] = c * kp - s * kq;
            v[k][q] = s * kp + c * kq;
          end
        end
      end
    end
    size = 0.0;
    for (int k = 0; k < 3; k++) if (a[k][k] > size) size = a[k][k];
    for (int k = 0; k < 3; k++) begin
      // the total charge is a pure integrator when hold is low
      rates[with_hold][k] = a[k][k] < 1.0e-9 * size ? 0.0 : a[k][k];
      for (int i = 0; i < 3; i++) basis[with_hold][i][k] = v[i][k];
    end
  endfunction

  function automatic void to_modal();
    for (int k = 0; k < 3; k++) begin
      modal[k] = 0.0;
      for (int i = 0; i < 3; i++) modal[k] += basis[active][i][k] * $sqrt(capacitance[i]) * node[i];
    end
  endfunction

  function automatic void to_nodes();
    for (int i = 0; i < 3; i++) begin
      node[i] = 0.0;
      for (int k = 0; k < 3; k++) node[i] += basis[active][i][k] * modal[k];
      node[i] = node[i] / $sqrt(capacitance[i]);
    end
  endfunction

  // exact for a current held since the last event
  function automatic void advance(input real step);
    real decay;
    if (step <= 0.0) return;
    for (int k = 0; k < 3; k++)
      if (rates[active][k] == 0.0)
        modal[k] += drive[k] * step;
      else begin
        decay = $exp(-rates[active][k] * step);
        modal[k] = modal[k] * decay + drive[k] * (1.0 - decay) / rates[active][k];
      end
  endfunction

  function automatic void set_drive(input real pump_current);
    real source [0:2];
    source[0] = pump_current;
    source[1] = active != 0 ? precharge_g * precharge_v : 0.0;
    source[2] = 0.0;
    for (int k = 0; k < 3; k++) begin
      drive[k] = 0.0;
      for (int i = 0; i < 3; i++) drive[k] += basis[active][i][k] * source[i] / $sqrt(capacitance[i]);
    end
  endfunction

  // the trajectory of vtune is published with it, and its revision counts real changes only
  function automatic void publish(input bit changed);
    real weight [0:2];
    real level, gain;
    bit clamped;
    to_nodes();
    clamped = 0;
    for (int i = 0; i < 3; i++)
      if (node[i] < 0.0 || node[i] > vdd) begin
        node[i] = node[i] < 0.0 ? 0.0 : vdd;
        clamped = 1;
      end
    if (clamped) to_modal();
    if (changed || clamped) revision++;
    vctrl = node[0];
    c1_top = node[1];
    vtune = node[2];

    level = 0.0;
    gain = 0.0;
    for (int k = 0; k < 3; k++) begin
      weight[k] = basis[active][2][k] / $sqrt(capacitance[2]);
      if (rates[active][k] == 0.0) begin
        level += weight[k] * modal[k];
        gain += weight[k] * drive[k];
      end else
        level += weight[k] * drive[k] / rates[active][k];
    end
    base_time = last_time;
    offset = level;
    slope = gain;
    amplitude0 = rates[active][0] == 0.0 ? 0.0 : weight[0] * (modal[0] - drive[0] / rates[active][0]);
    amplitude1 = rates[active][1] == 0.0 ? 0.0 : weight[1] * (modal[1] - drive[1] / rates[active][1]);
    amplitude2 = rates[active][2] == 0.0 ? 0.0 : weight[2] * (modal[2] - drive[2] / rates[active][2]);
    rate0 = rates[active][0];
    rate1 = rates[active][1];
    rate2 = rates[active][2];
  endfunction

  function automatic void update();
    real now;
    int with_hold;
    bit changed;
    // copied before scaling, because Verilator 5.046 truncates $realtime to an integer in a product
    now = $realtime;
    now = now * 1.0e-12;
    advance(now - last_time);
    last_time = now;
    with_hold = hold !== 1'b0 ? 1 : 0;
    changed = with_hold != active || current != last_current;
    if (with_hold != active) begin
      to_nodes();
      active = with_hold;
      to_modal();
    end
    last_current = current;
    set_drive(current);
    publish(changed);
  endfunction

  task automatic preset(input real vctrl_v, input real c1_top_v, input real vtune_v);
    last_time = $realtime;
    last_time = last_time * 1.0e-12;
    active = hold !== 1'b0 ? 1 : 0;
    node[0] = vctrl_v;
    node[1] = c1_top_v;
    node[2] = vtune_v;
    to_modal();
    last_current = current;
    set_drive(current);
    publish(1);
  endtask

  initial begin
    wait (loaded);
    capacitance[0] = scalar(C2_F);
    capacitance[1] = scalar(C1_F);
    capacitance[2] = scalar(C3_F);
    for (int i = 0; i < 3; i++)
      for (int j = 0; j < 3; j++) conductance[i][j] = 0.0;
    conductance[0][0] = 1.0 / scalar(R1_OHM) + 1.0 / scalar(R3_OHM);
    conductance[0][1] = -1.0 / scalar(R1_OHM);
    conductance[1][0] = conductance[0][1];
    conductance[0][2] = -1.0 / scalar(R3_OHM);
    conductance[2][0] = conductance[0][2];
    conductance[1][1] = 1.0 / scalar(R1_OHM);
    conductance[2][2] = 1.0 / scalar(R3_OHM);
    vdd = scalar(VDD_V);
    precharge_v = scalar(PRECHARGE_V);
    precharge_g = 1.0 / scalar(PRECHARGE_OHM);
    decompose(0);
    decompose(1);

    // start precharged, as after a long hold
    active = 1;
    last_time = 0.0;
    for (int i = 0; i < 3; i++) node[i] = precharge_v;
    to_modal();
    revision = 0;
    last_current = 0.0;
    set_drive(0.0);
    publish(1);
    started = 1;
  end

  // the nodes move between pump events, so they are published again every ns for their readers
  always #(REFRESH_PS) refresh = !refresh;

  always @(current or hold or refresh)
    if (started) update();
endmodule
