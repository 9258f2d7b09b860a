// Real-number model of the popfe channel, from the pad's charge to hit, in both modes.
`timescale 1ns/1ps

package popfe_model_pkg;

  localparam real ELECTRON = 1.602177e-19;

  // PAD PULSE
  // 10% of the charge in a 1 ns electron spike, the ions' 90% falling linearly over 40 ns
  localparam real SPIKE_SHARE = 0.1;
  localparam real SPIKE_NS = 1.0;
  localparam real ION_NS = 40.0;

  // MODE CONSTANTS
  // Index 1 is fast mode, 0 slow. Units are electrons, mV above the idle vout, and ns.
  real gain[2];           // mV/e, charge gain of the loop
  real rise_ns[2];        // 1/omega_n of the closed loop's rise
  real damping[2];        // damping ratio of that rise
  real lag_ns[2];         // Krummenacher tail node's lag behind vout
  real return_ns[2];      // small-signal return time constant
  real slope[2];          // mV/ns, large-signal return (I_K/2 on Cf)
  real clip_mv[2];        // output ceiling above the baseline
  real base_v[2];         // idle vout, V
  real noise_mv[2];       // rms noise at vout
  real noise_ns[2];       // its correlation time, from the median frequency of its power
  real trip_rise_mv[2];   // rising trip against vth
  real trip_fall_mv[2];   // falling trip against vth
  real delay_ns[2];       // discriminator delay once the overdrive area is reached
  real delay_area[2];     // mV ns of overdrive before the inverter switches
  real fall_delay_ns[2];  // from the falling trip to hit's fall

  bit loaded = 0;

  // PARAMETER FILE
  // Lines "name_fast value" or "name_slow value"; '#' starts a comment line. Every constant of both
  // modes must be given, or the run stops.
  task automatic load(input string path);
    integer fd, count, mode, seen;
    string line, key, name;
    real value;
    seen = 0;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "popfe_model: no parameter file %s", path);
    while ($fgets(line, fd)) begin
      if (line.len() < 2 || line.substr(0, 0) == "#") continue;
      count = $sscanf(line, "%s %f", key, value);
      if (count != 2) $fatal(1, "popfe_model: unreadable line in %s: %s", path, line);
      if (key.len() > 5 && key.substr(key.len() - 5, key.len() - 1) == "_fast") begin
        mode = 1;
        name = key.substr(0, key.len() - 6);
      end else if (key.len() > 5 && key.substr(key.len() - 5, key.len() - 1) == "_slow") begin
        mode = 0;
        name = key.substr(0, key.len() - 6);
      end else begin
        $fatal(1, "popfe_model: %s names no mode in %s", key, path);
      end
      if (name == "gain_mv_per_e") gain[mode] = value;
      else if (name == "rise_ns") rise_ns[mode] = value;
      else if (name == "damping") damping[mode] = value;
      else if (name == "lag_ns") lag_ns[mode] = value;
      else if (name == "return_ns") return_ns[mode] = value;
      else if (name == "slope_mv_per_ns") slope[mode] = value;
      else if (name == "clip_mv") clip_mv[mode] = value;
      else if (name == "base_v") base_v[mode] = value;
      else if (name == "noise_mv") noise_mv[mode] = value;
      else if (name == "noise_ns") noise_ns[mode] = value;
      else if (name == "trip_rise_mv") trip_rise_mv[mode] = value;
      else if (name == "trip_fall_mv") trip_fall_mv[mode] = value;
      else if (name == "delay_ns") delay_ns[mode] = value;
      else if (name == "delay_area_mv_ns") delay_area[mode] = value;
      else if (name == "fall_delay_ns") fall_delay_ns[mode] = value;
      else $fatal(1, "popfe_model: unknown constant %s in %s", key, path);
      seen = seen + 1;
    end
    $fclose(fd);
    if (seen != 30) $fatal(1, "popfe_model: %0d constants in %s, 30 expected", seen, path);
    for (mode = 0; mode < 2; mode = mode + 1)
      if (gain[mode] <= 0 || rise_ns[mode] <= 0 || damping[mode] <= 0 || lag_ns[mode] <= 0
          || return_ns[mode] <= 0 || slope[mode] <= 0 || clip_mv[mode] <= 0 || noise_mv[mode] < 0
          || noise_ns[mode] <= 0
          || delay_area[mode] < 0 || delay_ns[mode] < 0 || fall_delay_ns[mode] < 0)
        $fatal(1, "popfe_model: a constant of mode %0d in %s is out of range", mode, path);
    loaded = 1;
  endtask

  // PAD CURRENT
  // electrons per ns drawn from the input, t_ns after the pulse starts; share is the spike's part
  // (1 for a delta-like pulse)
  function automatic real pad_current(input real q_e, input real share, input real t_ns);
    real current;
    current = 0.0;
    if (t_ns >= 0 && t_ns < SPIKE_NS)
      current = share * q_e * 4.0 / SPIKE_NS * (t_ns < SPIKE_NS / 2 ? t_ns : SPIKE_NS - t_ns) / SPIKE_NS;
    if (t_ns >= 0 && t_ns < ION_NS)
      current = current + (1.0 - share) * q_e * 2.0 / ION_NS * (1.0 - t_ns / ION_NS);
    return current;
  endfunction

  // CHANNEL EQUATIONS
  // charge: electrons on Cf not yet returned; rise, rate: the loop's output and its slope;
  // lag: vout as the Krummenacher tail sees it.
  //   d charge/dt = i_pad - (slope/gain) tanh(lag / (slope return_ns))
  //   rise'' + 2 damping rise'/rise_ns + rise/rise_ns^2 = gain charge/rise_ns^2
  //   d lag/dt = (rise - lag)/lag_ns
  // The return is exponential (return_ns) for small signals and the constant current I_K/2, a slope
  // of slope mV/ns, for large ones.
  task automatic advance(inout real charge, inout real rise, inout real rate, inout real lag,
                         input real current, input integer m, input real dt);
    charge = charge + (current - slope[m] / gain[m] * $tanh(lag / (slope[m] * return_ns[m]))) * dt;
    rate = rate + ((gain[m] * charge - rise) / (rise_ns[m] * rise_ns[m]) - 2.0 * damping[m] * rate / rise_ns[m]) * dt;
    rise = rise + rate * dt;
    lag = lag + (rise - lag) * dt / lag_ns[m];
  endtask

  function automatic real output_mv(input real rise, input integer m);
    return rise < clip_mv[m] ? rise : clip_mv[m];
  endfunction

  // DISCRIMINATOR
  // hit rises delay_ns after the overdrive above the rising trip has built up delay_area, and
  // falls fall_delay_ns after vout goes under the falling trip. A switch once started completes.
  // timer < 0: no switch under way.
  task automatic discriminate(inout bit hit, inout real area, inout real timer,
                              input real v_mv, input real vth_mv, input integer m, input real dt);
    real over;
    if (timer >= 0) begin
      timer = timer - dt;
      if (timer <= 0) begin
        hit = !hit;
        timer = -1;
        area = 0;
      end
    end else if (!hit) begin
      over = v_mv - (vth_mv + trip_rise_mv[m]);
      area = over > 0 ? area + over * dt : 0;
      if (area >= delay_area[m] && over > 0) timer = delay_ns[m];
    end else if (v_mv < vth_mv + trip_fall_mv[m]) begin
      timer = fall_delay_ns[m];
    end
  endtask

  // NOISELESS RESPONSES
  // One pad pulse of q_e, or two spaced apart, stepped at dt_ns; the number of hit edges and the
  // first leading and trailing edge times (ns from the first pulse, -1 where none).
  task automatic respond(input real q_e, input real share, input real spacing_ns, input real q2_e,
                         input integer m,
                         input real vth_mv, input real stop_ns, input real dt_ns,
                         output integer rising, output real lead_ns, output real trail_ns,
                         output real peak_mv, output real peak_ns);
    real charge, rise, rate, lag, area, timer, t, current, v;
    bit hit, was;
    charge = 0; rise = 0; rate = 0; lag = 0; area = 0; timer = -1; hit = 0;
    rising = 0; lead_ns = -1; trail_ns = -1; peak_mv = 0; peak_ns = 0;
    for (t = 0; t < stop_ns; t = t + dt_ns) begin
      current = pad_current(q_e, share, t + dt_ns / 2);
      if (spacing_ns > 0) current = current + pad_current(q2_e, share, t + dt_ns / 2 - spacing_ns);
      advance(charge, rise, rate, lag, current, m, dt_ns);
      v = output_mv(rise, m);
      if (v > peak_mv) begin
        peak_mv = v;
        peak_ns = t + dt_ns;
      end
      was = hit;
      discriminate(hit, area, timer, v, vth_mv, m, dt_ns);
      if (hit && !was) begin
        rising = rising + 1;
        if (lead_ns < 0) lead_ns = t + dt_ns;
      end
      if (!hit && was && trail_ns < 0) trail_ns = t + dt_ns;
    end
  endtask

  // THRESHOLD OF A CHARGE
  // vth in volts at which a pad pulse of q_e just fires, noise off: a bisection to 0.01 mV.
  task automatic threshold_v(input real q_e, input bit fast, output real vth);
    integer m, rising, i;
    real low, high, middle, lead, trail, peak, peak_at;
    m = fast ? 1 : 0;
    if (!loaded) $fatal(1, "popfe_model: threshold_v before the parameters were loaded");
    low = -trip_rise_mv[m];
    high = clip_mv[m];
    for (i = 0; i < 24; i = i + 1) begin
      middle = (low + high) / 2;
      respond(q_e, SPIKE_SHARE, 0, 0, m, middle, 400.0 + q_e / 20.0, 0.1, rising, lead, trail, peak, peak_at);
      if (rising > 0) low = middle; else high = middle;
    end
    vth = base_v[m] + low / 1000.0;
  endtask

endpackage

// PAD
// Pulses add up, so they may overlap. The current steps every 0.1 ns at the middle of each step,
// which carries the piecewise-linear pulse's charge exactly.
module popfe_pad (output real i_pad);
  import popfe_model_pkg::*;
  localparam real STEP_NS = 0.1;
  initial i_pad = 0.0;

  task automatic pulse(input real q_e, input real share = SPIKE_SHARE);
    real t, present, previous;
    previous = 0.0;
    for (t = 0; t < ION_NS; t = t + STEP_NS) begin
      present = pad_current(q_e, share, t + STEP_NS / 2) * ELECTRON * 1e9;
      i_pad = i_pad + present - previous;
      previous = present;
      #(STEP_NS);
    end
    i_pad = i_pad - previous;
    if (i_pad < 1e-18 && i_pad > -1e-18) i_pad = 0.0;
  endtask
endmodule

// CHANNEL
// i_pad: amperes drawn from the input; vth and vout in volts. Parameters come from the file given
// by +params=FILE (default model/popfe_tt.params); +seed=N seeds the noise and +noise=0 turns it off.
// The state advances at every change of an input and on its own steps, 0.1 ns while a pulse's rise
// lasts and 2 ns on the return; at rest it waits for the next input, so noise is simulated only
// while the channel is away from rest and a noise hit at a threshold far below the ENC is not modelled.
module popfe_model (input real i_pad, input logic fast, input logic pd, input real vth,
                    output logic hit, output real vout);
  import popfe_model_pkg::*;

  localparam real FINE_NS = 0.1;
  localparam real COARSE_NS = 2.0;
  localparam real FINE_SPAN_NS = 200.0;

  string params_path;
  integer seed, noisy;
  real charge, rise, rate, lag, noise, area, timer;
  real held_current, last_time, last_input, step_ns, elapsed, dt, v_mv, vth_mv, a;
  bit hit_state;
  integer m;

  initial begin
    if (!$value$plusargs("params=%s", params_path)) params_path = "model/popfe_tt.params";
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("noise=%d", noisy)) noisy = 1;
    load(params_path);
    charge = 0; rise = 0; rate = 0; lag = 0; noise = 0; area = 0; timer = -1;
    hit_state = 0;
    hit = 0;
    held_current = 0;
    last_time = 0;
    last_input = -1e9;
    m = 1;
    vout = base_v[1];
  end

  function automatic bit at_rest();
    return held_current == 0 && timer < 0 && charge < 0.01 && charge > -0.01 && rise < 1e-3
           && rise > -1e-3 && rate < 1e-6 && rate > -1e-6 && lag < 1e-3 && lag > -1e-3;
  endfunction

  // STATE UPDATE over the time since the last one, with the current that held meanwhile
  task automatic update();
    elapsed = $realtime - last_time;
    last_time = $realtime;
    while (elapsed > 1e-6) begin
      dt = elapsed < COARSE_NS ? elapsed : COARSE_NS;
      elapsed = elapsed - dt;
      advance(charge, rise, rate, lag, held_current / ELECTRON * 1e-9, m, dt);
      if (noisy != 0 && noise_mv[m] > 0) begin
        // first-order noise with the spectrum's median frequency as its corner
        a = $exp(-dt / noise_ns[m]);
        noise = a * noise + noise_mv[m] * $sqrt(1.0 - a * a) * $dist_normal(seed, 0, 1000000) / 1.0e6;
      end
      v_mv = output_mv(rise, m) + noise;
      vth_mv = (vth - base_v[m]) * 1000.0;
      discriminate(hit_state, area, timer, v_mv, vth_mv, m, dt);
    end
    if (pd) begin
      hit_state = 0;
      timer = -1;
      area = 0;
    end
    vout = base_v[m] + (output_mv(rise, m) + noise) / 1000.0;
    hit = hit_state;
  endtask

  always begin
    #0;
    if (!loaded) @(loaded);
    update();
    m = fast ? 1 : 0;
    held_current = i_pad;
    if (held_current != 0) last_input = $realtime;
    if (at_rest() && !hit_state) begin
      noise = 0;
      vth_mv = (vth - base_v[m]) * 1000.0;
      if (!pd && vth_mv + trip_rise_mv[m] < 0) hit_state = 1;
      hit = hit_state;
      vout = base_v[m];
      @(i_pad or fast or pd or vth);
    end else begin
      step_ns = ($realtime - last_input < FINE_SPAN_NS || timer >= 0) ? FINE_NS : COARSE_NS;
      fork
        #(step_ns);
        @(i_pad or fast or pd or vth);
      join_any
      disable fork;
    end
  end
endmodule
