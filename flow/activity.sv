// Channel activity on the routed sequencer: 20 MHz clock, Poisson triggers at 200 kcps
`timescale 1ns / 1ps

module activity;
  localparam real CLOCK_PERIOD_NS = 50.0;
  localparam int MEAN_INTERVAL_PS = 5_000_000;
  localparam int SHORTEST_WIDTH_PS = 40_000;
  localparam int LONGEST_WIDTH_PS = 160_000;
  localparam real RECORD_NS = 2_000_000.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic trig = 1'b0;
  logic read_req = 1'b0;
  wire trk_n, wr_n, rd, valid, trig_out, pileup;

  sequencer dut (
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

  always #(CLOCK_PERIOD_NS / 2) clk = ~clk;

  // Outputs of the netlist
  integer trig_out_pulses = 0;
  integer pileup_pulses = 0;
  integer reads = 0;

  always @(posedge trig_out) trig_out_pulses = trig_out_pulses + 1;
  always @(posedge pileup) pileup_pulses = pileup_pulses + 1;
  always @(posedge rd) reads = reads + 1;

  // Triggers
  // Pulses arrive with exponential gaps, and the discriminator stays high for 40 to 160 ns, from a
  // pulse near the threshold to full scale. A pulse that arrives while TRIG is high extends it.
  integer seed = 20250;
  integer triggers = 0;
  integer gap_ps, width_ps;
  real start_ns, arrival_ns, fall_ns;

  initial begin
    #100 rst_n = 1'b1;
    #500;
    start_ns = $realtime;
    fall_ns = start_ns;
    $dumpfile("activity.vcd");
    $dumpvars(0, dut);
    fork
      forever begin
        gap_ps = $dist_exponential(seed, MEAN_INTERVAL_PS);
        width_ps = $dist_uniform(seed, SHORTEST_WIDTH_PS, LONGEST_WIDTH_PS);
        arrival_ns = $realtime + gap_ps / 1000.0;
        if (trig && fall_ns <= arrival_ns) begin
          #(fall_ns - $realtime) trig = 1'b0;
        end
        #(arrival_ns - $realtime);
        if (trig) begin
          if (arrival_ns + width_ps / 1000.0 > fall_ns) fall_ns = arrival_ns + width_ps / 1000.0;
        end else begin
          trig = 1'b1;
          triggers = triggers + 1;
          fall_ns = arrival_ns + width_ps / 1000.0;
        end
      end
    join_none
    #RECORD_NS;
    $dumpflush;
    $display("activity clock_mhz %0.3f", 1000.0 / CLOCK_PERIOD_NS);
    $display("activity record_us %0.3f", ($realtime - start_ns) / 1000.0);
    $display("activity triggers %0d", triggers);
    $display("activity trig_out %0d", trig_out_pulses);
    $display("activity pileup %0d", pileup_pulses);
    $display("activity reads %0d", reads);
    $finish;
  end
endmodule
