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

  // CHARGES
  localparam integer SCURVE_POINTS = 17;  // -4 to +4 ENC in half steps
  localparam integer WALK_POINTS = 22;
  real scurve_thresholds[3] = '{600.0, 1000.0, 2000.0};
  real walk_charges[WALK_POINTS] = '{1200, 1250, 1300, 1400, 1500, 1600, 1800, 2000, 2500, 3000, 4000,
                                     5000, 6000, 8000, 10000, 12000, 15000, 20000, 25000, 30000,
                                     40000, 50000};

  // DOUBLE-PULSE RESOLUTION
  // The spacing is scanned upwards in coarse steps to the first one that gives two hits, then
  // bisected inside that step, so a merged pair at a large spacing cannot be skipped.
  localparam real DPR_Q_E = 4000.0;
  localparam real DPR_STEP_NS = 100.0;
  localparam real DPR_LIMIT_NS = 10000.0;

  task automatic resolve(output real spacing_ns);
    real low, high, middle;
    integer i;
    high = DPR_STEP_NS;
    shoot(DPR_Q_E, SPIKE_SHARE, high);
    while (edges < 2) begin
      if (edges != 1) $fatal(1, "popfe_runs: two %g e pulses %g ns apart gave %0d hits", DPR_Q_E, high, edges);
      high = high + DPR_STEP_NS;
      if (high > DPR_LIMIT_NS) $fatal(1, "popfe_runs: no second hit up to %g ns", DPR_LIMIT_NS);
      shoot(DPR_Q_E, SPIKE_SHARE, high);
    end
    low = high - DPR_STEP_NS;
    for (i = 0; i < 10; i = i + 1) begin
      middle = (low + high) / 2;
      shoot(DPR_Q_E, SPIKE_SHARE, middle);
      if (edges >= 2) high = middle; else low = middle;
    end
    spacing_ns = high;
  endtask

  string job, mode_name;
  integer m, i, j, k, trials, hits, doubles, seed;
  real enc_fast, enc_slow, enc[2], q, spacing;

  initial begin
    if (!$value$plusargs("job=%s", job)) $fatal(1, "popfe_runs: no +job=");
    if (job != "peak" && job != "scurve" && job != "timewalk")
      $fatal(1, "popfe_runs: unknown job %s", job);
    if (job == "scurve") begin
      if (!$value$plusargs("trials=%d", trials) || trials < 1) $fatal(1, "popfe_runs: no +trials=");
      if (!$value$plusargs("enc_fast_e=%f", enc_fast) || enc_fast <= 0) $fatal(1, "popfe_runs: no +enc_fast_e=");
      if (!$value$plusargs("enc_slow_e=%f", enc_slow) || enc_slow <= 0) $fatal(1, "popfe_runs: no +enc_slow_e=");
      enc[1] = enc_fast;
      enc[0] = enc_slow;
      if (!$value$plusargs("seed=%d", seed)) $fatal(1, "popfe_runs: no +seed=");
    end
    pd = 0;
    fast = 1;
    vth = 1.8;
    #1;

    // The model reads +seed and +noise itself. The S-curves need the noise on and an explicit seed,
    // so a rerun repeats them; the other runs are noiseless whatever +noise says.
    if (job == "scurve" && (channel.noisy == 0 || noise_mv[0] <= 0 || noise_mv[1] <= 0))
      $fatal(1, "popfe_runs: S-curves with the noise off");
    if (job != "scurve") channel.noisy = 0;

    for (m = 1; m >= 0; m = m - 1) begin
      fast = m;
      mode_name = m ? "fast" : "slow";

      if (job == "peak") begin
        // 4000 e pad pulse with its ion tail: time from its start to vout's maximum
        vth = 1.8;
        shoot(4000, SPIKE_SHARE, 0);
        if (peak_time < 0) $fatal(1, "popfe_runs: no peak");
        $display("model_peak_%s_ns = %.3f", mode_name, peak_time - t0);
        $display("model_peak4000_%s_mv = %.3f", mode_name, (peak_v - base_v[m]) * 1000);
      end

      else if (job == "scurve") begin
        for (j = 0; j < 3; j = j + 1) begin
          threshold_v(scurve_thresholds[j], m, vth);
          for (k = 0; k < SCURVE_POINTS; k = k + 1) begin
            q = $floor(scurve_thresholds[j] + (k - (SCURVE_POINTS - 1) / 2) * 0.5 * enc[m] + 0.5);
            hits = 0;
            doubles = 0;
            for (i = 0; i < trials; i = i + 1) begin
              shoot(q, SPIKE_SHARE, 0);
              if (edges >= 1) hits = hits + 1;
              if (edges >= 2) doubles = doubles + 1;
            end
            $display("scurve %s %0.0f %.4f %0.0f %0d %0d %0d", mode_name, scurve_thresholds[j],
                     (vth - base_v[m]) * 1000, q, trials, hits, doubles);
          end
        end
      end

      else begin
        threshold_v(1000, m, vth);
        for (k = 0; k < WALK_POINTS; k = k + 1) begin
          shoot(walk_charges[k], SPIKE_SHARE, 0);
          if (edges != 1 || trail_time < 0)
            $fatal(1, "popfe_runs: %0d hit edges from %g e", edges, walk_charges[k]);
          $display("walk %s 1000 %.4f %0.0f %.3f %.3f", mode_name, (vth - base_v[m]) * 1000,
                   walk_charges[k], lead_time - t0, trail_time - lead_time);
        end
        resolve(spacing);
        $display("dpr %s 1000 %.4f %0.0f %.2f", mode_name, (vth - base_v[m]) * 1000, DPR_Q_E, spacing);
      end
    end
    $display("done %s", job);
    $finish;
  end
endmodule
