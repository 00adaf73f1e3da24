`timescale 1ps/1fs

// frequency = vco_scale f(band, vtune), interpolated in vtune on the fit table
// osc toggles each time the phase, the integral of frequency, gains half a cycle
module ring_model (
  input logic vco_en,
  input logic ready,
  input logic [3:0] band,
  input int revision,
  input real base_time,
  input real offset,
  input real slope,
  input real amplitude0,
  input real amplitude1,
  input real amplitude2,
  input real rate0,
  input real rate1,
  input real rate2,
  output logic osc,
  output real frequency,
  output real phase
);
  import model_fit::*;

  localparam int REPLANS = 100000;

  real scale, vdd, lead;

  // vtune(t) as the filter last gave it, held while a half cycle is planned
  int seen_revision, seen_band;
  real seen_base, seen_offset, seen_slope;
  real seen_amplitude [0:2];
  real seen_rate [0:2];

  function automatic void take_trajectory();
    seen_revision = revision;
    seen_band = $isunknown(band) ? 0 : int'(band);
    seen_base = base_time;
    seen_offset = offset;
    seen_slope = slope;
    seen_amplitude[0] = amplitude0;
    seen_amplitude[1] = amplitude1;
    seen_amplitude[2] = amplitude2;
    seen_rate[0] = rate0;
    seen_rate[1] = rate1;
    seen_rate[2] = rate2;
  endfunction

  function automatic real rate_at(input real time_s);
    real elapsed, level;
    elapsed = time_s - seen_base;
    level = seen_offset + seen_slope * elapsed;
    for (int k = 0; k < 3; k++) level += seen_amplitude[k] * $exp(-seen_rate[k] * elapsed);
    level = level < 0.0 ? 0.0 : level > vdd ? vdd : level;
    return scale * vco_hz(seen_band, level);
  endfunction

  // cycles gained over a span, Simpson's rule on two panels
  function automatic real cycles_over(input real start_s, input real span, input real first, input real last);
    return span / 12.0 * (first + 4.0 * rate_at(start_s + 0.25 * span) + 2.0 * rate_at(start_s + 0.5 * span)
                          + 4.0 * rate_at(start_s + 0.75 * span) + last);
  endfunction

  // time to gain the given cycles, by Newton steps on cycles_over
  function automatic real time_for(input real start_s, input real cycles, input real first);
    real span, last;
    span = cycles / first;
    for (int step = 0; step < 2; step++) begin
      last = rate_at(start_s + span);
      span = span + (cycles - cycles_over(start_s, span, first, last)) / last;
    end
    return span;
  endfunction

  // a new trajectory or band ends the wait early and the rest is planned again, because the pump
  // moves vtune by tens of mV within a half cycle. The delay is rounded to 1 fs, so the phase
  // gained beyond the target is handed to the next half cycle.
  task automatic gain(input real cycles, output real excess);
    real target, start, now, span, first;
    bit reached;
    target = cycles;
    take_trajectory();
    start = $realtime;
    first = rate_at(start * 1.0e-12);
    for (int plan = 0; plan < REPLANS; plan++) begin
      span = time_for(start * 1.0e-12, target, first);
      reached = 0;
      fork
        begin
          #(span * 1.0e12);
          reached = 1;
        end
        wait (revision != seen_revision || band !== 4'(seen_band));
      join_any
      disable fork;
      now = $realtime;
      if (reached) begin
        frequency = rate_at(now * 1.0e-12);
        excess = ((now - start) * 1.0e-12 - span) * frequency;
        return;
      end
      target -= cycles_over(start * 1.0e-12, (now - start) * 1.0e-12, first, rate_at(now * 1.0e-12));
      take_trajectory();
      start = now;
      first = rate_at(start * 1.0e-12);
    end
    $fatal(1, "ring: more than %0d new trajectories in one half cycle", REPLANS);
  endtask

  // the first rising edge comes this many cycles after the start, then every cycle
  task automatic preset(input real cycles);
    lead = cycles;
  endtask

  initial begin
    real carry;
    osc = 1'b0;
    frequency = 0.0;
    phase = 0.0;
    lead = 0.0;
    wait (loaded);
    vdd = scalar(VDD_V);
    if (!$value$plusargs("vco_scale=%f", scale)) scale = 1.0;
    if (scale <= 0.0) $fatal(1, "vco_scale must be positive");

    forever begin
      wait (vco_en === 1'b1 && ready === 1'b1);
      carry = 0.0;
      if (lead > 0.0) begin
        gain(lead, carry);
        phase += lead;
      end
      lead = 0.0;
      if (vco_en === 1'b1 && ready === 1'b1) osc = 1'b1;

      while (vco_en === 1'b1 && ready === 1'b1) begin
        gain(0.5 - carry, carry);
        phase += 0.5;
        if (vco_en === 1'b1 && ready === 1'b1) osc = !osc;
      end
      osc = 1'b0;
    end
  end
endmodule
