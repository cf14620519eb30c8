// Stand-in of the channel model with known answers, for the tests of the sequencer bench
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

  real gain_uv_per_e = 120.0;
  real baseline_v = 0.40;
  real full_scale_v = 1.2;
  real threshold_e = 400.0;
  real trigger_delay_ns = 50.0;
  real trigger_resolve_ns = 100.0;
  real peaking_ns = 500.0;

  // Errors the tests plant: a scaled or offset held value, and an unknown PILEUP for one cycle
  real held_scale = 1.0;
  real first_offset_v = 0.0;
  real later_offset_v = 0.0;
  real unknown_at_ns = -1.0;

  initial begin
    void'($value$plusargs("threshold_e=%f", threshold_e));
    void'($value$plusargs("trigger_delay_ns=%f", trigger_delay_ns));
    void'($value$plusargs("trigger_resolve_ns=%f", trigger_resolve_ns));
    void'($value$plusargs("held_scale=%f", held_scale));
    void'($value$plusargs("first_offset_v=%f", first_offset_v));
    void'($value$plusargs("later_offset_v=%f", later_offset_v));
    void'($value$plusargs("unknown_at_ns=%f", unknown_at_ns));
  end

  // Fast path: TRIG is high while a photon above threshold is in its window
  logic trig = 1'b0;
  int arrived = 0, entered = 0, left = 0;

  always @(entered or left) trig = (entered > left);

  task automatic photon(input real electrons);
    remember($realtime, electrons);
    if (electrons >= threshold_e) begin
      arrived = arrived + 1;
      entered <= #(trigger_delay_ns) arrived;
      left <= #(trigger_delay_ns + trigger_resolve_ns) arrived;
    end
  endtask

  logic sequencer_pileup;
  sequencer sequencer (
      .clk, .rst_n, .trig, .read_req, .trk_n, .wr_n, .rd, .valid, .trig_out, .pileup(sequencer_pileup)
  );

  logic unknown_window = 1'b0;
  assign pileup = unknown_window ? 1'bx : sequencer_pileup;

  initial begin
    #1;
    if (unknown_at_ns > 0.0) begin
      #(unknown_at_ns);
      unknown_window = 1'b1;
      #50;
      unknown_window = 1'b0;
    end
  end

  // Slow shaper, CR-RC^8 peaking at peaking_ns, whose tail is gone 2 us after the photon
  real photon_ns[$], photon_e[$];

  task automatic remember(input real now, input real electrons);
    photon_ns.push_back(now);
    photon_e.push_back(electrons);
  endtask

  function real shaper(input real at_ns);
    real sum, x;
    sum = 0.0;
    for (int i = photon_ns.size() - 1; i >= 0; i--) begin
      x = (at_ns - photon_ns[i]) / peaking_ns;
      if (x > 4.0) break;
      if (x > 0.0) sum = sum + photon_e[i] * (x ** 8) * $exp(8.0 * (1.0 - x));
    end
    return baseline_v + gain_uv_per_e * 1.0e-6 * sum;
  endfunction

  // Stretcher: track follows the shaper at each clock edge, write keeps the peak on a 1 ns grid
  real hold_v = 0.40;
  int reads = 0;

  always @(posedge clk) if (trk_n !== 1'b1) hold_v = shaper($realtime);

  always begin
    wait (trk_n === 1'b1 && wr_n !== 1'b1);
    if (shaper($realtime) > hold_v) hold_v = shaper($realtime);
    #1;
  end

  always @(posedge rd) reads++;

  always @(posedge clk or negedge clk)
    if (rd === 1'b1)
      out_v = baseline_v + held_scale * (hold_v - baseline_v) + ((reads == 1) ? first_offset_v : later_offset_v);
    else out_v = hold_v;

  initial out_v = 0.40;

endmodule
