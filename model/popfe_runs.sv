// Runs of the channel model alone: peaking, time over threshold, double-pulse resolution, time walk
// and S-curves.
`timescale 1ns/1ps

module popfe_runs;
  import popfe_model_pkg::*;

  real i_pad, vth, vout;
  logic fast, pd, hit;
  popfe_pad pad (.i_pad(i_pad));
  popfe_model channel (.i_pad(i_pad), .fast(fast), .pd(pd), .vth(vth), .hit(hit), .vout(vout));

  // HIT EDGES
  integer edges;
  real lead_time, trail_time;
  always @(posedge hit) begin
    edges = edges + 1;
    if (lead_time < 0) lead_time = $realtime;
  end
  always @(negedge hit) if (trail_time < 0) trail_time = $realtime;

  // PEAK OF VOUT
  real peak_v, peak_time;
  always @(vout) if (vout > peak_v) begin
    peak_v = vout;
    peak_time = $realtime;
  end

  task automatic settle();
    #5000;
    while (channel.held_current != 0 || !channel.at_rest() || hit) #1000;
  endtask

  task automatic start();
    edges = 0;
    lead_time = -1;
    trail_time = -1;
    peak_v = -1e9;
    peak_time = -1;
  endtask

  // ONE PULSE, or two spacing_ns apart; figures are ns from the first pulse's start
  real t0;
  task automatic shoot(input real q_e, input real share, input real spacing_ns);
    settle();
    start();
    t0 = $realtime;
    fork
      pad.pulse(q_e, share);
      if (spacing_ns > 0) begin
        #(spacing_ns);
        pad.pulse(q_e, share);
      end
    join
    settle();
  endtask

  string job, name, mode_name;
  integer m, i, k, trials, hits, seed_base, points;
  real q, low, high, middle, charges[0:63], sum_p, vth_for;
  real thresholds[0:2];

  initial begin
    if (!$value$plusargs("job=%s", job)) $fatal(1, "popfe_runs: no +job=");
    pd = 0;
    fast = 1;
    vth = 1.8;
    #1;
    for (m = 1; m >= 0; m = m - 1) begin
      fast = m;
      mode_name = m ? "fast" : "slow";

      if (job == "peak") begin
        // 4000 e pad pulse with its ion tail, no noise: time from its start to vout's maximum
        vth = 1.8;
        shoot(4000, SPIKE_SHARE, 0);
        if (peak_time < 0) $fatal(1, "popfe_runs: no peak");
        $display("model_peak_%s_ns = %.3f", mode_name, peak_time - t0);
        $display("model_peak4000_%s_mv = %.3f", mode_name, (peak_v - base_v[m]) * 1000);
      end

      else if (job == "pulse") begin
        // time over threshold at the 1000 e threshold, and the double-pulse resolution at 4000 e
        threshold_v(1000, m, vth);
        $display("vth1000_%s_mv = %.3f", mode_name, (vth - base_v[m]) * 1000);
        foreach (charges[i]) charges[i] = 0;
        charges[0] = 4000; charges[1] = 50000;
        for (i = 0; i < 2; i = i + 1) begin
          shoot(charges[i], SPIKE_SHARE, 0);
          if (edges != 1 || trail_time < 0) $fatal(1, "popfe_runs: %0d edges from %g e", edges, charges[i]);
          $display("tot%0d_%s_us = %.4f", $rtoi(charges[i]), mode_name, (trail_time - lead_time) / 1000);
        end
        low = 0;
        high = 5000;
        shoot(4000, SPIKE_SHARE, high);
        if (edges != 2) $fatal(1, "popfe_runs: two 4000 e pulses 5 us apart gave %0d hits", edges);
        for (i = 0; i < 14; i = i + 1) begin
          middle = (low + high) / 2;
          shoot(4000, SPIKE_SHARE, middle);
          if (edges >= 2) high = middle; else low = middle;
        end
        $display("dpr_%s_us = %.4f", mode_name, high / 1000);
      end

      else $fatal(1, "popfe_runs: unknown job %s", job);
    end
    $finish;
  end
endmodule
