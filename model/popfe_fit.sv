// Fit of the model's small-signal shape to a transistor run's 300 e delta-like pulse.
`timescale 1ns/1ps

module popfe_fit;
  import popfe_model_pkg::*;

  localparam real FIT_Q = 300.0;
  localparam real FIT_DT = 0.5;
  localparam real FIT_STOP = 2500.0;
  localparam integer FEATURES = 5;
  localparam integer DIMENSIONS = 4;

  // MEASURED FIGURES
  // From benches/model.tcl: the 300 e pulse's height and its times (ns from the pulse's start) of
  // the peak, of 50% on the rise and of 90%, 50% and 10% on the return; the other constants pass
  // through to the parameter file.
  real amp_mv[2], target[2][FEATURES];
  localparam integer PASSED = 10;
  real passed[2][PASSED];
  string passed_names[PASSED] = '{"slope_mv_per_ns", "clip_mv", "base_v", "noise_mv", "noise_ns",
                                  "trip_rise_mv", "trip_fall_mv", "delay_ns", "delay_area_mv_ns",
                                  "fall_delay_ns"};
  bit have[2][16];

  task automatic read_figures(input string path);
    integer fd, count, mode, i, index;
    string line, key, name;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "popfe_fit: no figure file %s", path);
    while ($fgets(line, fd)) begin
      if (line.len() < 2 || line.substr(0, 0) == "#") continue;
      count = $sscanf(line, "%s %f", key, value);
      if (count != 2) $fatal(1, "popfe_fit: unreadable line in %s: %s", path, line);
      if (key.len() > 5 && key.substr(key.len() - 5, key.len() - 1) == "_fast") mode = 1;
      else if (key.len() > 5 && key.substr(key.len() - 5, key.len() - 1) == "_slow") mode = 0;
      else $fatal(1, "popfe_fit: %s names no mode", key);
      name = key.substr(0, key.len() - 6);
      index = -1;
      if (name == "amp300_mv") begin amp_mv[mode] = value; index = 0; end
      else if (name == "peak300_ns") begin target[mode][0] = value; index = 1; end
      else if (name == "rise50_300_ns") begin target[mode][1] = value; index = 2; end
      else if (name == "fall90_300_ns") begin target[mode][2] = value; index = 3; end
      else if (name == "fall50_300_ns") begin target[mode][3] = value; index = 4; end
      else if (name == "fall10_300_ns") begin target[mode][4] = value; index = 5; end
      else
        for (i = 0; i < PASSED; i = i + 1)
          if (name == passed_names[i]) begin
            passed[mode][i] = value;
            index = 6 + i;
          end
      if (index < 0) $fatal(1, "popfe_fit: unknown figure %s", key);
      have[mode][index] = 1;
    end
    $fclose(fd);
    for (mode = 0; mode < 2; mode = mode + 1)
      for (i = 0; i < 6 + PASSED; i = i + 1)
        if (!have[mode][i]) $fatal(1, "popfe_fit: figure %0d of mode %0d missing in %s", i, mode, path);
    for (mode = 0; mode < 2; mode = mode + 1) begin
      if (amp_mv[mode] <= 0) $fatal(1, "popfe_fit: no pulse height in mode %0d", mode);
      for (i = 1; i < FEATURES; i = i + 1)
        if (!(target[mode][i] > 0 && (i == 1 ? target[mode][1] < target[mode][0]
                                             : target[mode][i] > target[mode][i == 2 ? 0 : i - 1])))
          $fatal(1, "popfe_fit: the 300 e pulse's times of mode %0d are out of order", mode);
    end
  endtask

  // MODEL FEATURES
  // The same five times from the model's own response, crossings interpolated between steps.
  real trace[0:5999], f[FEATURES], height;

  task automatic features(input integer m);
    real charge, rise, rate, lag, t, peak;
    integer n, i, top;
    charge = 0; rise = 0; rate = 0; lag = 0;
    n = $rtoi(FIT_STOP / FIT_DT);
    peak = 0; top = 0;
    for (i = 0; i < n; i = i + 1) begin
      t = i * FIT_DT;
      advance(charge, rise, rate, lag, pad_current(FIT_Q, 1.0, t + FIT_DT / 2), m, FIT_DT);
      trace[i] = output_mv(rise, m);
      if (trace[i] > peak) begin peak = trace[i]; top = i; end
      if (i > top + 10 && trace[i] < 0.09 * peak) break;
    end
    n = i < n ? i + 1 : n;
    height = peak;
    f[0] = (top + 1) * FIT_DT;
    f[1] = crossing(0, top, 0.5 * peak);
    f[2] = crossing(top, n - 1, 0.9 * peak);
    f[3] = crossing(top, n - 1, 0.5 * peak);
    f[4] = crossing(top, n - 1, 0.1 * peak);
  endtask

  function automatic real crossing(input integer from, input integer to, input real level);
    integer i;
    for (i = from; i < to; i = i + 1)
      if ((trace[i] - level) * (trace[i + 1] - level) <= 0 && trace[i] != trace[i + 1])
        return (i + 1 + (level - trace[i]) / (trace[i + 1] - trace[i])) * FIT_DT;
    return 2.0 * FIT_STOP;
  endfunction

  // COST: squared relative misses of the five times
  // p: ln rise, damping, ln lag, ln return
  real p[DIMENSIONS];

  task automatic cost(input integer m, output real c);
    integer i;
    if (p[1] < 0.2 || p[1] > 2.0 || p[0] < -3 || p[0] > 6 || p[2] < -3 || p[2] > 8 || p[3] < 0 || p[3] > 9) begin
      c = 1e9;
      return;
    end
    rise_ns[m] = $exp(p[0]);
    damping[m] = p[1];
    lag_ns[m] = $exp(p[2]);
    return_ns[m] = $exp(p[3]);
    features(m);
    c = 0;
    for (i = 0; i < FEATURES; i = i + 1) c = c + ((f[i] - target[m][i]) / target[m][i]) ** 2;
  endtask

  // NELDER-MEAD over p, from p's value on entry
  real simplex[DIMENSIONS + 1][DIMENSIONS], value[DIMENSIONS + 1];
  real centre[DIMENSIONS], trial[DIMENSIONS], expanded[DIMENSIONS];
  real step[DIMENSIONS] = '{0.5, 0.2, 0.5, 0.3};

  real evaluated;

  task automatic evaluate(input integer m, input integer which, input integer row);
    integer j;
    for (j = 0; j < DIMENSIONS; j = j + 1)
      p[j] = which == 0 ? simplex[row][j] : which == 1 ? trial[j] : expanded[j];
    cost(m, evaluated);
  endtask

  task automatic minimise(input integer m, output real best_cost);
    real trial_cost, expanded_cost, swap;
    integer i, j, k, iteration, worst;
    for (i = 0; i <= DIMENSIONS; i = i + 1) begin
      for (j = 0; j < DIMENSIONS; j = j + 1) simplex[i][j] = p[j] + (i == j + 1 ? step[j] : 0.0);
    end
    for (i = 0; i <= DIMENSIONS; i = i + 1) begin evaluate(m, 0, i); value[i] = evaluated; end
    for (iteration = 0; iteration < 400; iteration = iteration + 1) begin
      // order best first
      for (i = 0; i <= DIMENSIONS; i = i + 1)
        for (k = i + 1; k <= DIMENSIONS; k = k + 1)
          if (value[k] < value[i]) begin
            swap = value[i]; value[i] = value[k]; value[k] = swap;
            for (j = 0; j < DIMENSIONS; j = j + 1) begin
              swap = simplex[i][j]; simplex[i][j] = simplex[k][j]; simplex[k][j] = swap;
            end
          end
      if (value[DIMENSIONS] - value[0] < 1e-9) break;
      worst = DIMENSIONS;
      for (j = 0; j < DIMENSIONS; j = j + 1) begin
        centre[j] = 0;
        for (i = 0; i < DIMENSIONS; i = i + 1) centre[j] = centre[j] + simplex[i][j] / DIMENSIONS;
        trial[j] = 2.0 * centre[j] - simplex[worst][j];
        expanded[j] = 3.0 * centre[j] - 2.0 * simplex[worst][j];
      end
      evaluate(m, 1, 0); trial_cost = evaluated;
      if (trial_cost < value[0]) begin
        evaluate(m, 2, 0); expanded_cost = evaluated;
        for (j = 0; j < DIMENSIONS; j = j + 1)
          simplex[worst][j] = expanded_cost < trial_cost ? expanded[j] : trial[j];
        value[worst] = expanded_cost < trial_cost ? expanded_cost : trial_cost;
      end else if (trial_cost < value[DIMENSIONS - 1]) begin
        for (j = 0; j < DIMENSIONS; j = j + 1) simplex[worst][j] = trial[j];
        value[worst] = trial_cost;
      end else begin
        for (j = 0; j < DIMENSIONS; j = j + 1) trial[j] = 0.5 * (centre[j] + simplex[worst][j]);
        evaluate(m, 1, 0); trial_cost = evaluated;
        if (trial_cost < value[worst]) begin
          for (j = 0; j < DIMENSIONS; j = j + 1) simplex[worst][j] = trial[j];
          value[worst] = trial_cost;
        end else begin
          for (i = 1; i <= DIMENSIONS; i = i + 1) begin
            for (j = 0; j < DIMENSIONS; j = j + 1) simplex[i][j] = 0.5 * (simplex[0][j] + simplex[i][j]);
            begin evaluate(m, 0, i); value[i] = evaluated; end
          end
        end
      end
    end
    k = 0;
    for (i = 1; i <= DIMENSIONS; i = i + 1) if (value[i] < value[k]) k = i;
    for (j = 0; j < DIMENSIONS; j = j + 1) p[j] = simplex[k][j];
    best_cost = value[k];
  endtask

  // FIT
  // The return's large-signal slope enters the shape through tanh, so gain is set from the height
  // and the shape fitted again with it.
  string figures_path, params_path;
  integer fd, m, pass, i;
  real fit_cost;
  string mode_name;

  initial begin
    // the figures that a parameter file's constants give, in the figure file's lines
    if ($value$plusargs("features_of=%s", params_path)) begin
      load(params_path);
      for (m = 1; m >= 0; m = m - 1) begin
        mode_name = m ? "fast" : "slow";
        features(m);
        $display("amp300_mv_%s %.6g", mode_name, height);
        $display("peak300_ns_%s %.6g", mode_name, f[0]);
        $display("rise50_300_ns_%s %.6g", mode_name, f[1]);
        $display("fall90_300_ns_%s %.6g", mode_name, f[2]);
        $display("fall50_300_ns_%s %.6g", mode_name, f[3]);
        $display("fall10_300_ns_%s %.6g", mode_name, f[4]);
        $display("slope_mv_per_ns_%s %.6g", mode_name, slope[m]);
        $display("clip_mv_%s %.6g", mode_name, clip_mv[m]);
        $display("base_v_%s %.6g", mode_name, base_v[m]);
        $display("noise_mv_%s %.6g", mode_name, noise_mv[m]);
        $display("noise_ns_%s %.6g", mode_name, noise_ns[m]);
        $display("trip_rise_mv_%s %.6g", mode_name, trip_rise_mv[m]);
        $display("trip_fall_mv_%s %.6g", mode_name, trip_fall_mv[m]);
        $display("delay_ns_%s %.6g", mode_name, delay_ns[m]);
        $display("delay_area_mv_ns_%s %.6g", mode_name, delay_area[m]);
        $display("fall_delay_ns_%s %.6g", mode_name, fall_delay_ns[m]);
      end
      $finish;
    end
    if (!$value$plusargs("figures=%s", figures_path)) $fatal(1, "popfe_fit: no +figures=FILE");
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "popfe_fit: no +params=FILE");
    read_figures(figures_path);
    for (m = 0; m < 2; m = m + 1) begin
      slope[m] = passed[m][0];
      clip_mv[m] = passed[m][1];
      if (slope[m] <= 0 || clip_mv[m] <= 0) $fatal(1, "popfe_fit: no return slope or ceiling in mode %0d", m);
      gain[m] = amp_mv[m] / FIT_Q;
      p[0] = $ln(target[m][0] / 4.0);
      p[1] = 0.7;
      p[2] = $ln(2.0 * target[m][0]);
      p[3] = $ln(target[m][4] - target[m][0]);
      for (pass = 0; pass < 2; pass = pass + 1) begin
        minimise(m, fit_cost);
        cost(m, fit_cost);
        gain[m] = gain[m] * amp_mv[m] / height;
      end
      mode_name = m ? "fast" : "slow";
      $display("fit_cost_%s = %g", mode_name, fit_cost);
      $display("gain_mv_per_e_%s = %.6g", mode_name, gain[m]);
      $display("rise_ns_%s = %.6g", mode_name, rise_ns[m]);
      $display("damping_%s = %.6g", mode_name, damping[m]);
      $display("lag_ns_%s = %.6g", mode_name, lag_ns[m]);
      $display("return_ns_%s = %.6g", mode_name, return_ns[m]);
      for (i = 0; i < FEATURES; i = i + 1)
        $display("fit_time%0d_%s_ns = %.2f", i, mode_name, f[i]);
    end
    fd = $fopen(params_path, "w");
    if (fd == 0) $fatal(1, "popfe_fit: cannot write %s", params_path);
    $fdisplay(fd, "# popfe model constants, written by model/popfe_fit.sv from benches/model.tcl's transistor runs");
    for (m = 1; m >= 0; m = m - 1) begin
      mode_name = m ? "fast" : "slow";
      $fdisplay(fd, "gain_mv_per_e_%s %.6g", mode_name, gain[m]);
      $fdisplay(fd, "rise_ns_%s %.6g", mode_name, rise_ns[m]);
      $fdisplay(fd, "damping_%s %.6g", mode_name, damping[m]);
      $fdisplay(fd, "lag_ns_%s %.6g", mode_name, lag_ns[m]);
      $fdisplay(fd, "return_ns_%s %.6g", mode_name, return_ns[m]);
      for (i = 0; i < PASSED; i = i + 1) $fdisplay(fd, "%s_%s %.6g", passed_names[i], mode_name, passed[m][i]);
    end
    $fclose(fd);
    $finish;
  end
endmodule
