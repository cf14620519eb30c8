// Reset test of the sequencer: every output must be known once RST_N is low, whatever the inputs
`timescale 1ns / 1ps

module reset_test;

  localparam real PERIOD_NS = 50.0;

  logic clk, rst_n, trig, read_req;
  logic trk_n, wr_n, rd, valid, trig_out, pileup;
  bit clock_running = 0;

  sequencer dut (.clk, .rst_n, .trig, .read_req, .trk_n, .wr_n, .rd, .valid, .trig_out, .pileup);

  always begin
    wait (clock_running);
    clk = 1'b0;
    #(PERIOD_NS / 2.0);
    if (clock_running) clk = 1'b1;
    #(PERIOD_NS / 2.0);
  end

  // Outputs are watched from 1 ns after each assertion of reset until the scenario ends
  bit watching = 0;
  int scenario = 0;
  logic [5:0] unknown_seen = '0;
  int unknown_outputs = 0;

  always @(trk_n, wr_n, rd, valid, trig_out, pileup, watching)
    if (watching)
      unknown_seen |= {$isunknown(trk_n), $isunknown(wr_n), $isunknown(rd), $isunknown(valid),
                       $isunknown(trig_out), $isunknown(pileup)};

  // The bench itself is broken if the pulse after the first release is never read
  int reads = 0;
  always @(posedge rd) reads++;

  task automatic begin_scenario(input int number);
    scenario = number;
    unknown_seen = '0;
  endtask

  task automatic assert_reset();
    rst_n = 1'b0;
    #1;
    watching = 1;
  endtask

  task automatic end_scenario(input string what);
    watching = 0;
    $display("scenario %0d, %s: unknown TRK_N WR_N RD VALID TRIG_OUT PILEUP = %b", scenario, what, unknown_seen);
    for (int i = 0; i < 6; i++) unknown_outputs += unknown_seen[i];
  endtask

  task automatic cycles(input int count);
    repeat (count) #(PERIOD_NS);
  endtask

  initial begin
    // Power-up with every input unknown and the clock stopped
    begin_scenario(1);
    clk = 1'bx;
    trig = 1'bx;
    read_req = 1'bx;
    rst_n = 1'bx;
    #10;
    assert_reset();
    #100;
    end_scenario("reset with every input unknown and no clock");

    // Clock running, TRIG and READ_REQ still unknown
    begin_scenario(2);
    assert_reset();
    clock_running = 1;
    cycles(10);
    trig = 1'bz;
    read_req = 1'bz;
    cycles(10);
    end_scenario("reset with the clock running and floating inputs");

    // Release with known inputs and run through a pulse
    begin_scenario(3);
    assert_reset();
    trig = 1'b0;
    read_req = 1'b0;
    cycles(3);
    #7 rst_n = 1'b1;
    cycles(5);
    #3 trig = 1'b1;
    cycles(2);
    trig = 1'b0;
    cycles(60);
    if (reads != 1) $fatal(1, "the pulse after the release gave %0d reads, not one", reads);
    end_scenario("release with known inputs, then one pulse");

    // Reset in the middle of the write, the inputs unknown until after the release
    begin_scenario(4);
    #3 trig = 1'b1;
    cycles(2);
    trig = 1'b0;
    cycles(6);
    assert_reset();
    trig = 1'bx;
    read_req = 1'bx;
    cycles(4);
    trig = 1'b0;
    read_req = 1'b0;
    cycles(2);
    #7 rst_n = 1'b1;
    cycles(60);
    end_scenario("reset during the write with unknown inputs");

    // Reset in the middle of a held read, TRIG high across the release
    begin_scenario(5);
    read_req = 1'b1;
    #3 trig = 1'b1;
    cycles(2);
    trig = 1'b0;
    cycles(40);
    assert_reset();
    trig = 1'b1;
    read_req = 1'bx;
    cycles(3);
    read_req = 1'b0;
    #7 rst_n = 1'b1;
    cycles(10);
    trig = 1'b0;
    cycles(60);
    end_scenario("reset during a held read, TRIG high at the release");

    // Clock stopped unknown while reset is low
    begin_scenario(6);
    assert_reset();
    clock_running = 0;
    #(PERIOD_NS);
    clk = 1'bx;
    trig = 1'bx;
    cycles(5);
    end_scenario("reset with the clock stopped at an unknown level");

    $display("scenarios = %0d", scenario);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
