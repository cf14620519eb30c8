// Real-number model of the Squill channel.
//
// Each photon adds the slow shaper's analytic pulse response, a sum of decaying exponentials, so the
// shaper output is evaluated only at the moments the stretcher needs it. The trigger is the photon's
// time over threshold after a fixed delay, the stretcher tracks, keeps the running peak in write and
// reads it out with its fitted offset, gain and droop, and the RTL sequencer drives the phases.
`timescale 1ns / 1ps

module channel_model (
    input  logic clk,
    input  logic rst_n,
    input  logic read_req,
    output logic trk_n,
    output logic wr_n,
    output logic rd,
    output logic valid,
    output logic trig_out,
    output logic pileup,
    output real  out_v
);

  // Parameters
  // Defaults are the typical-corner fits of `signoff sim signoff/squill.toml model --corner typ`, so the model
  // stands for the channel at typ with the extracted stretcher core. A bench overrides any of them with a
  // plusarg of the same name, as the model bench does with the fits of each corner.
  real gain_uv_per_e = 119.963;         // held value per electron at OUT
  real baseline_v = 0.396056;           // held value at zero charge
  real full_scale_v = 1.2;              // 10000 e, the specification's full scale
  real threshold_e = 337.5;             // trigger threshold
  real trigger_delay_ns = 18.6424;      // photon arrival to TRIG rising, at 5000 e
  real trigger_resolve_ns = 125.872;    // TRIG width at 5000 e, closer photons give one TRIG pulse
  real shaper_gain_uv_per_e = 119.856;  // SHOUT peak above its baseline per electron
  real shaper_baseline_v = 0.396721;    // SHOUT with no pulse
  real differentiator_tau_ns = 96.0189; // S1 pole
  real differentiator_zero_hz = 0.0038; // S1 zero, at DC because CIN blocks the preamplifier's level
  real real_pole_tau_ns = 95.5234;      // S2 pole
  real first_pair_mhz = 1.3366;         // S3 pair
  real first_pair_q = 0.535054;
  real second_pair_mhz = 1.70063;       // S4 pair
  real second_pair_q = 0.787859;
  real shaper_delay_ns = 22.3936;       // the amplifiers' delay, photon arrival to the start of the pulse
  real droop_mv_per_us = -0.000319;     // held value in gap and read, negative when it rises
  real preamp_decay_us = 1000.0;        // bench preamplifier, 1 uF and 1 kOhm

  // Numerical settings, not fitted
  int track_follow = 1;                 // 0 leaves out_v alone in track, which speeds up long records
  localparam real MEMORY_NS = 5000.0;   // all but the preamplifier's pole have died out after this
  localparam int RECENT = 256;          // photons within MEMORY_NS, 50 at 10 Mcps
  localparam real CLOCK_NS = 50.0;
  localparam int NEWTON_STEPS = 12;

  initial begin
    void'($value$plusargs("gain_uv_per_e=%f", gain_uv_per_e));
    void'($value$plusargs("baseline_v=%f", baseline_v));
    void'($value$plusargs("full_scale_v=%f", full_scale_v));
    void'($value$plusargs("threshold_e=%f", threshold_e));
    void'($value$plusargs("trigger_delay_ns=%f", trigger_delay_ns));
    void'($value$plusargs("trigger_resolve_ns=%f", trigger_resolve_ns));
    void'($value$plusargs("shaper_gain_uv_per_e=%f", shaper_gain_uv_per_e));
    void'($value$plusargs("shaper_baseline_v=%f", shaper_baseline_v));
    void'($value$plusargs("differentiator_tau_ns=%f", differentiator_tau_ns));
    void'($value$plusargs("differentiator_zero_hz=%f", differentiator_zero_hz));
    void'($value$plusargs("real_pole_tau_ns=%f", real_pole_tau_ns));
    void'($value$plusargs("first_pair_mhz=%f", first_pair_mhz));
    void'($value$plusargs("first_pair_q=%f", first_pair_q));
    void'($value$plusargs("second_pair_mhz=%f", second_pair_mhz));
    void'($value$plusargs("second_pair_q=%f", second_pair_q));
    void'($value$plusargs("shaper_delay_ns=%f", shaper_delay_ns));
    void'($value$plusargs("droop_mv_per_us=%f", droop_mv_per_us));
    void'($value$plusargs("preamp_decay_us=%f", preamp_decay_us));
    void'($value$plusargs("track_follow=%d", track_follow));
    setup_shaper();
  end

  // Slow shaper
  //   H(s) = s/(s + a) * (s + z)/(s + 1/td) * (1/t2)/(s + 1/t2) * w1^2/(s^2 + s w1/q1 + w1^2) * w2^2/(...)
  // for a unit step into the preamplifier (decay 1/a), so the response to a photon is
  //   h(t) = sum_k r_k exp(p_k (t - d)),  r_k = (p_k + z) C / prod_{j != k} (p_k - p_j),  C = w1^2 w2^2 / t2
  // from the shaper delay d on, scaled so that a lone photon peaks at shaper_gain_uv_per_e. With the zero z
  // at DC the shaper has no DC gain, so the pulses' long undershoot through the preamplifier pole lowers the
  // baseline with rate.
  localparam int POLES = 7;
  real pole_re[0:POLES-1], pole_im[0:POLES-1];
  real residue_re[0:POLES-1], residue_im[0:POLES-1];
  real volts_per_electron;  // scale of h(t) per electron

  // Response of one electron a time after its photon, with its first and second derivatives in 1/ns
  real value, slope, curvature;

  task response(input real since_photon);
    real dt, decay, cosine, sine, part_re, part_im;
    value = 0.0;
    slope = 0.0;
    curvature = 0.0;
    dt = since_photon - shaper_delay_ns;
    if (dt > 0.0) begin
      for (int k = 0; k < POLES; k++) begin
        if (pole_im[k] < 0.0) continue;
        decay = $exp(pole_re[k] * dt);
        if (pole_im[k] == 0.0) begin
          part_re = residue_re[k] * decay;
          value = value + part_re;
          slope = slope + pole_re[k] * part_re;
          curvature = curvature + pole_re[k] * pole_re[k] * part_re;
        end else begin
          // Both poles of a pair, as twice the real part of one
          cosine = $cos(pole_im[k] * dt);
          sine = $sin(pole_im[k] * dt);
          part_re = 2.0 * decay * (residue_re[k] * cosine - residue_im[k] * sine);
          part_im = 2.0 * decay * (residue_re[k] * sine + residue_im[k] * cosine);
          value = value + part_re;
          slope = slope + pole_re[k] * part_re - pole_im[k] * part_im;
          curvature = curvature + (pole_re[k] ** 2 - pole_im[k] ** 2) * part_re
                      - 2.0 * pole_re[k] * pole_im[k] * part_im;
        end
      end
      value = volts_per_electron * value;
      slope = volts_per_electron * slope;
      curvature = volts_per_electron * curvature;
    end
  endtask

  // Photons of the last MEMORY_NS, and the preamplifier tail of the older ones
  real photon_ns[0:RECENT-1], photon_e[0:RECENT-1];
  int oldest = 0, count = 0;
  real tail_v = 0.0, tail_ns = 0.0;
  real shaper_v, shaper_slope, shaper_curvature;

  // SHOUT at a time no later than now, with its derivatives
  task shaper_at(input real at_ns);
    real tail;
    int slot;
    tail = tail_v * $exp(pole_re[0] * (at_ns - tail_ns));
    shaper_v = shaper_baseline_v + tail;
    shaper_slope = pole_re[0] * tail;
    shaper_curvature = pole_re[0] * pole_re[0] * tail;
    for (int i = 0; i < count; i++) begin
      slot = (oldest + i) % RECENT;
      if (photon_ns[slot] < at_ns) begin
        response(at_ns - photon_ns[slot]);
        shaper_v = shaper_v + photon_e[slot] * value;
        shaper_slope = shaper_slope + photon_e[slot] * slope;
        shaper_curvature = shaper_curvature + photon_e[slot] * curvature;
      end
    end
  endtask

  task automatic remember(input real electrons);
    real now;
    now = $realtime;
    // Photons whose shaper poles have died out leave only the preamplifier pole, which one state holds
    while (count > 0 && (now - photon_ns[oldest] > MEMORY_NS || count == RECENT)) begin
      tail_v = tail_v * $exp(pole_re[0] * (now - tail_ns))
             + photon_e[oldest] * volts_per_electron * residue_re[0]
               * $exp(pole_re[0] * (now - photon_ns[oldest] - shaper_delay_ns));
      tail_ns = now;
      oldest = (oldest + 1) % RECENT;
      count = count - 1;
    end
    photon_ns[(oldest + count) % RECENT] = now;
    photon_e[(oldest + count) % RECENT] = electrons;
    count = count + 1;
  endtask

  // Largest SHOUT in a window, or of a lone photon's response, by Newton steps on the slope from the best
  // of a coarse set of samples. Steps stay inside the window, so a pulse that still rises at its end gives
  // the end value.
  real peak_v;

  task evaluate(input real at_ns, input bit lone);
    if (lone) begin
      response(at_ns);
      shaper_v = value;
      shaper_slope = slope;
      shaper_curvature = curvature;
    end else begin
      shaper_at(at_ns);
    end
  endtask

  task peak_near(input real start_ns, input real low, input real high, input bit lone);
    real at_ns, step;
    at_ns = start_ns;
    evaluate(at_ns, lone);
    peak_v = shaper_v;
    for (int iteration = 0; iteration < NEWTON_STEPS; iteration++) begin
      if (shaper_curvature >= 0.0) break;
      step = -shaper_slope / shaper_curvature;
      if (at_ns + step > high) step = high - at_ns;
      if (at_ns + step < low) step = low - at_ns;
      if ($abs(step) < 1e-3) break;
      at_ns = at_ns + step;
      evaluate(at_ns, lone);
      if (shaper_v > peak_v) peak_v = shaper_v;
    end
  endtask

  task automatic add_pair(input int k, input real mhz, input real q);
    real omega, sigma, discriminant;
    omega = 2.0 * 3.14159265358979 * mhz * 1e-3;
    sigma = -omega / (2.0 * q);
    discriminant = sigma * sigma - omega * omega;
    if (discriminant < 0.0) begin
      pole_re[k] = sigma;
      pole_im[k] = $sqrt(-discriminant);
      pole_re[k+1] = sigma;
      pole_im[k+1] = -$sqrt(-discriminant);
    end else begin
      pole_re[k] = sigma + $sqrt(discriminant);
      pole_im[k] = 0.0;
      pole_re[k+1] = sigma - $sqrt(discriminant);
      pole_im[k+1] = 0.0;
    end
  endtask

  task automatic setup_shaper;
    real gain_re, product_re, product_im, difference_re, difference_im, swap, magnitude, best, best_ns;
    real zero, numerator_re;
    pole_re[0] = -1.0 / (preamp_decay_us * 1e3);
    pole_re[1] = -1.0 / differentiator_tau_ns;
    pole_re[2] = -1.0 / real_pole_tau_ns;
    for (int k = 0; k < 3; k++) pole_im[k] = 0.0;
    add_pair(3, first_pair_mhz, first_pair_q);
    add_pair(5, second_pair_mhz, second_pair_q);

    // Coincident real poles make a double pole, which the sum below cannot hold, so they are set 1 ppm apart.
    // The differentiator and the real pole share one time constant in the synthesis.
    if ($abs(pole_re[1] - pole_re[2]) < 1e-6 * $abs(pole_re[2])) pole_re[2] = pole_re[2] * (1.0 + 1e-6);

    zero = 2.0 * 3.14159265358979 * differentiator_zero_hz * 1e-9;
    gain_re = 1.0 / real_pole_tau_ns;
    for (int k = 3; k < POLES; k++) gain_re = gain_re * $sqrt(pole_re[k] ** 2 + pole_im[k] ** 2);

    // Residues
    for (int k = 0; k < POLES; k++) begin
      product_re = 1.0;
      product_im = 0.0;
      for (int j = 0; j < POLES; j++) begin
        if (j == k) continue;
        difference_re = pole_re[k] - pole_re[j];
        difference_im = pole_im[k] - pole_im[j];
        swap = product_re * difference_re - product_im * difference_im;
        product_im = product_re * difference_im + product_im * difference_re;
        product_re = swap;
      end
      magnitude = product_re ** 2 + product_im ** 2;
      numerator_re = pole_re[k] + zero;
      residue_re[k] = gain_re * (numerator_re * product_re + pole_im[k] * product_im) / magnitude;
      residue_im[k] = gain_re * (pole_im[k] * product_re - numerator_re * product_im) / magnitude;
    end

    // Peak of a lone photon
    volts_per_electron = 1.0;
    best = 0.0;
    best_ns = 0.0;
    for (int step = 1; step <= 300; step++) begin
      response(10.0 * step);
      if (value > best) begin
        best = value;
        best_ns = 10.0 * step;
      end
    end
    peak_near(best_ns, best_ns - 10.0, best_ns + 10.0, 1'b1);
    volts_per_electron = shaper_gain_uv_per_e * 1e-6 / peak_v;
  endtask

  // Fast shaper and discriminator
  // The fast pulse is taken as the photon's charge for trigger_resolve_ns from trigger_delay_ns on, and TRIG
  // is high while the sum is above threshold_e. Running totals of the charge that has entered and left that
  // window keep every photon's edges, however many overlap.
  logic trig;
  real arrived_e = 0.0, entered_e = 0.0, left_e = 0.0;

  initial trig = 1'b0;

  always @(entered_e or left_e) trig = (entered_e - left_e >= threshold_e);

  task automatic photon(input real electrons);
    remember(electrons);
    arrived_e = arrived_e + electrons;
    entered_e <= #(trigger_delay_ns) arrived_e;
    left_e <= #(trigger_delay_ns + trigger_resolve_ns) arrived_e;
  endtask

  // Sequencer
  sequencer sequencer (
      .clk(clk),
      .rst_n(rst_n),
      .trig(trig),
      .read_req(read_req),
      .trk_n(trk_n),
      .wr_n(wr_n),
      .rd(rd),
      .valid(valid),
      .trig_out(trig_out),
      .pileup(pileup)
  );

  // Stretcher
  //   track: hold = SHOUT, write: hold = max(hold, SHOUT), gap and read: hold droops
  //   OUT = baseline_v + (gain_uv_per_e / shaper_gain_uv_per_e) (hold - shaper_baseline_v)
  real hold_v = 0.40, hold_ns = 0.0, write_ns = 0.0, best_ns = 0.0;
  logic tracking, writing;

  // Phase lines that are still unknown before reset count as track, as in the chip at power-up
  assign tracking = (trk_n !== 1'b1);
  assign writing = (trk_n === 1'b1) && (wr_n !== 1'b1);

  function real held_out(input real hold);
    return baseline_v + gain_uv_per_e / shaper_gain_uv_per_e * (hold - shaper_baseline_v);
  endfunction

  // The write keeps the best clock-edge sample, and the peak is then searched from it
  always @(posedge trk_n) begin
    write_ns = $realtime;
    best_ns = $realtime;
    shaper_at($realtime);
    hold_v = shaper_v;
  end

  always @(posedge wr_n) begin
    if (trk_n === 1'b1) begin
      peak_near(best_ns, write_ns, $realtime, 1'b0);
      if (peak_v > hold_v) hold_v = peak_v;
      hold_ns = $realtime;
    end
  end

  always @(posedge clk) begin
    if (tracking) begin
      if (track_follow != 0) begin
        shaper_at($realtime);
        hold_v = shaper_v;
        out_v = held_out(hold_v);
      end
    end else if (writing) begin
      shaper_at($realtime);
      if (shaper_v > hold_v) begin
        hold_v = shaper_v;
        best_ns = $realtime;
      end
      out_v = held_out(hold_v);
    end else begin
      out_v = held_out(hold_v) - droop_mv_per_us * 1e-3 * ($realtime - hold_ns) * 1e-3;
    end
  end

  initial out_v = 0.40;

endmodule
