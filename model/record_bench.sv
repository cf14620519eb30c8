// Runs the channel model on a list of photons and logs every trigger, discard and read.
`timescale 1ns / 1ps

module record_bench;

  logic clk = 1'b0, rst_n = 1'b1, read_req = 1'b0;
  logic trk_n, wr_n, rd, valid, trig_out, pileup;
  real out_v;

  channel_model dut (.*);

  always #25 clk = ~clk;

  // Photon list, one "time_ns electrons" pair a line, in time order
  string photons_path, log_path;
  int photons, log, found;
  real photon_ns, electrons, last_ns;
  real write_ns = 0.0, read_ns = 0.0, valid_ns = 0.0, valid_start_v;
  int photon_count = 0;

  initial begin
    if (!$value$plusargs("photons=%s", photons_path)) $fatal(1, "no +photons=FILE");
    if (!$value$plusargs("log=%s", log_path)) $fatal(1, "no +log=FILE");
    photons = $fopen(photons_path, "r");
    if (photons == 0) $fatal(1, "cannot read %s", photons_path);
    log = $fopen(log_path, "w");
    if (log == 0) $fatal(1, "cannot write %s", log_path);

    // Reset with a real falling edge, which the trigger counter needs to leave its unknown state
    #5 rst_n = 1'b0;
    #95 rst_n = 1'b1;

    last_ns = 0.0;
    while (!$feof(photons)) begin
      found = $fscanf(photons, "%f %f\n", photon_ns, electrons);
      if (found != 2) begin
        if ($feof(photons)) break;
        $fatal(1, "%s: line %0d is not a time and a charge", photons_path, photon_count + 1);
      end
      if (photon_ns < $realtime || photon_ns < last_ns)
        $fatal(1, "%s: photon %0d is out of order or comes before the reset ends", photons_path, photon_count + 1);
      #(photon_ns - $realtime);
      dut.photon(electrons);
      $fdisplay(log, "photon %.3f %.3f", photon_ns, electrons);
      photon_count++;
      last_ns = photon_ns;
    end

    // Last read and dead time
    #5000;
    $fdisplay(log, "end %.3f %0d", $realtime, photon_count);
    $fclose(log);
    $finish;
  end

  // Events
  always @(posedge trk_n) write_ns = $realtime;
  always @(posedge rd) read_ns = $realtime;
  always @(posedge valid) begin
    valid_ns = $realtime;
    valid_start_v = out_v;
  end
  always @(negedge valid)
    if (valid_ns > 0.0)
      $fdisplay(log, "read %.3f %.3f %.3f %.3f %.7f %.7f", write_ns, read_ns, valid_ns, $realtime,
                valid_start_v, out_v);
  always @(posedge dut.trig) if (rst_n) $fdisplay(log, "edge %.3f", $realtime);
  always @(posedge trig_out) if (rst_n) $fdisplay(log, "trigger %.3f", $realtime);
  always @(posedge pileup) if (rst_n) $fdisplay(log, "pileup %.3f", $realtime);

endmodule
