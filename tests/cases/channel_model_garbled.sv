// Stand-in model cut off in the middle of a task, which the bench must refuse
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
    remember($realtime, electr