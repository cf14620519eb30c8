// Self-checking bench of the sequencer around the channel model
`timescale 1ns / 1ps

module sequencer_bench;

  localparam real PERIOD_NS = 50.0;
  localparam real PHASE_GUARD_NS = 1.0;
  localparam real SETTLE_NS = 3000.0;
  localparam int SECTIONS = 7;
  localparam int SINGLES = 0, THRESHOLD = 1, PAIRS = 2, TRIPLES = 3, REQUESTS = 4, RESETS = 5, RECORDS = 6;

  logic clk = 1'b0;
  logic rst_n;
  logic read_req = 1'b0;
  logic trk_n, wr_n, rd, valid, trig_out, pileup;
  real out_v;

  always #(PERIOD_NS / 2.0) clk = ~clk;

  channel_model dut (
      .clk, .rst_n, .read_req, .trk_n, .wr_n, .rd, .valid, .trig_out, .pileup, .out_v
  );

  sequencer_scoreboard #(
      .PERIOD_NS(PERIOD_NS),
      .PHASE_GUARD_NS(PHASE_GUARD_NS),
      .SECTIONS(SECTIONS)
  ) board (
      .clk, .rst_n, .read_req, .trk_n, .wr_n, .rd, .valid, .trig_out, .pileup, .out_v
  );

  int seed = 20240611;
  int cases[SECTIONS], ambiguous_cases[SECTIONS];

  // A quick run, for the tests of the bench, keeps every eighth case and an eighth of each record
  int every = 1;

  function automatic bit chosen(input int index);
    return (index % every) == 0;
  endfunction

  function automatic real uniform();
    return real'($random(seed) & 32'h7fffffff) / 2147483648.0;
  endfunction

  task automatic photon(input real electrons);
    board.photon(electrons);
    dut.photon(electrons);
  endtask

  // Start a case at a random phase of the clock
  task automatic random_phase();
    @(posedge clk);
    #(uniform() * PERIOD_NS);
  endtask

  // READ_REQ and RST_N change away from the clock's rising edges, so that the bench knows the cycle
  // in which the synchroniser takes them.
  task automatic away_from_edge();
    real phase;
    phase = $realtime - PERIOD_NS / 2.0;
    phase = phase - PERIOD_NS * $floor(phase / PERIOD_NS);
    if (phase < 3.0 * PHASE_GUARD_NS) #(3.0 * PHASE_GUARD_NS);
    else if (phase > PERIOD_NS - 3.0 * PHASE_GUARD_NS) #(6.0 * PHASE_GUARD_NS);
  endtask

  task automatic request(input logic level);
    away_from_edge();
    read_req = level;
  endtask

  task automatic reset_pulse(input real width_ns);
    away_from_edge();
    rst_n = 1'b0;
    #(width_ns);
    away_from_edge();
    rst_n = 1'b1;
  endtask

  // A case is ambiguous when one of its trigger edges lies in the scoreboard's guard bands
  int ambiguous_before = 0;

  task automatic finish_case();
    int now;
    now = 0;
    for (int i = 0; i < SECTIONS; i++) now += board.ambiguous[i];
    if (now != ambiguous_before) ambiguous_cases[board.section]++;
    ambiguous_before = now;
  endtask

  task automatic start(input int section);
    finish_case();
    board.section = section;
    cases[section]++;
  endtask

  // Isolated pulses over the range
  task automatic run_singles();
    for (int i = 0; i < 40; i++) if (chosen(i)) begin
      start(SINGLES);
      random_phase();
      photon(500.0 + 9500.0 * i / 39.0);
      #(SETTLE_NS);
    end
  endtask

  // Pulses just above and just below the threshold
  task automatic run_threshold();
    for (int i = 0; i < 60; i++) if (chosen(i / 2)) begin
      start(THRESHOLD);
      random_phase();
      photon(board.threshold_e * ((i % 2) ? 0.99 : 1.01));
      #(SETTLE_NS);
    end
  endtask

  // Pairs over every spacing, finer across the pile-up window's edge and the re-arm edge
  task automatic pair(input real spacing_ns, input int index);
    real first, second;
    if (!chosen(index)) return;
    case (index % 4)
      0: begin first = 5000.0; second = 5000.0; end
      1: begin first = 1000.0; second = 9000.0; end
      2: begin first = 9000.0; second = 1000.0; end
      default: begin first = 1.5 * board.threshold_e; second = first; end
    endcase
    start(PAIRS);
    random_phase();
    photon(first);
    #(spacing_ns);
    photon(second);
    #(SETTLE_NS);
  endtask

  task automatic run_pairs();
    int index;
    index = 0;
    for (int spacing = 50; spacing <= 3000; spacing += 5) begin
      pair(spacing, index);
      index++;
    end
    for (int spacing = 551; spacing < 800; spacing++)
      if (spacing % 5 != 0) begin
        pair(spacing, index);
        index++;
      end
    for (int spacing = 1951; spacing < 2200; spacing++)
      if (spacing % 5 != 0) begin
        pair(spacing, index);
        index++;
      end
  endtask

  // An ignored pulse restarts the dead time, so a third pulse 2 us after the first is still ignored
  task automatic run_triples();
    real ignored_after[4] = '{700.0, 1000.0, 1500.0, 1900.0};
    for (int i = 0; i < 4; i++)
      for (int step = 0; step <= 50; step++) if (chosen(step)) begin
        start(TRIPLES);
        random_phase();
        photon(3000.0);
        #(ignored_after[i]);
        photon(3000.0);
        #(1800.0 + 10.0 * step);
        photon(3000.0);
        #(SETTLE_NS);
      end
  endtask

  // READ_REQ held for various times, raised late, and held over later pulses
  task automatic run_requests();
    for (int step = 0; step <= 120; step++) if (chosen(step)) begin
      start(REQUESTS);
      random_phase();
      request(1'b1);
      #(500.0);
      photon(5000.0);
      #(800.0 + 25.0 * step);
      request(1'b0);
      #(SETTLE_NS);
    end

    for (int step = 0; step <= 30; step++) if (chosen(step)) begin
      start(REQUESTS);
      random_phase();
      photon(5000.0);
      #(1500.0 + 20.0 * step);
      request(1'b1);
      #(1000.0);
      request(1'b0);
      #(SETTLE_NS);
    end

    for (int step = 0; step < 10; step++) if (chosen(step)) begin
      start(REQUESTS);
      random_phase();
      request(1'b1);
      photon(4000.0);
      #(1500.0 + 200.0 * step);
      photon(7000.0);
      #(2000.0);
      request(1'b0);
      #(300.0 + 50.0 * step);
      photon(2000.0);
      #(SETTLE_NS);
    end
  endtask

  // Reset in the middle of a pulse, at every phase of it
  task automatic run_resets();
    real delay_ns[8] = '{60.0, 100.0, 300.0, 700.0, 1000.0, 1500.0, 2000.0, 2500.0};
    real width_ns[2] = '{75.0, 400.0};
    real after_ns[2] = '{200.0, 3000.0};
    for (int i = 0; i < 8; i++)
      for (int j = 0; j < 2; j++)
        for (int k = 0; k < 2; k++) if (chosen(i + j + k)) begin
          start(RESETS);
          random_phase();
          if (k == 1) request(1'b1);
          photon(6000.0);
          #(delay_ns[i]);
          reset_pulse(width_ns[j]);
          #(after_ns[k]);
          photon(4000.0);
          request(1'b0);
          #(SETTLE_NS);
        end
  endtask

  // Poisson records, READ_REQ toggling at random in some of them
  bit toggling = 0;

  task automatic toggle_requests();
    int count;
    count = 0;
    while (toggling && count < 100000) begin
      #(-1500.0 * $ln(1.0 - uniform()) + 10.0);
      request(1'b1);
      #(-1500.0 * $ln(1.0 - uniform()) + 10.0);
      request(1'b0);
      count++;
    end
  endtask

  task automatic run_record(input real rate_cps, input int count, input bit with_requests);
    real mean_ns, smallest;
    mean_ns = 1.0e9 / rate_cps;
    smallest = (1.25 * board.threshold_e > 500.0) ? 1.25 * board.threshold_e : 500.0;
    start(RECORDS);
    toggling = with_requests;
    fork
      toggle_requests();
    join_none
    for (int i = 0; i < count / every; i++) begin
      #(-mean_ns * $ln(1.0 - uniform()));
      photon(smallest + (10000.0 - smallest) * uniform());
    end
    toggling = 0;
    #(2.0 * SETTLE_NS);
    request(1'b0);
    #(SETTLE_NS);
  endtask

  task automatic run_records();
    run_record(10.0e3, 30, 0);
    run_record(50.0e3, 100, 1);
    run_record(100.0e3, 300, 0);
    run_record(200.0e3, 400, 1);
    run_record(500.0e3, 500, 0);
    run_record(1.0e6, 500, 1);
  endtask

  // Summary
  function automatic int sum(input int section_first, input int section_last, input int which);
    int total;
    total = 0;
    for (int i = section_first; i <= section_last; i++)
      case (which)
        0: total += board.photons[i];
        1: total += board.triggers[i];
        2: total += board.reads[i];
        3: total += board.discards[i];
        4: total += board.ignored[i];
        5: total += board.merged[i];
        6: total += board.below[i];
        default: total += board.ambiguous[i];
      endcase
    return total;
  endfunction

  function automatic string section_name(input int section);
    case (section)
      SINGLES: return "singles";
      THRESHOLD: return "threshold";
      PAIRS: return "pairs";
      TRIPLES: return "triples";
      REQUESTS: return "read_requests";
      RESETS: return "resets";
      default: return "records";
    endcase
  endfunction

  task automatic report();
    finish_case();
    $display("| Kind | Cases | Photons | Triggers | Reads | Discards | Ignored | Merged | Below | Ambiguous edges | Ambiguous cases |");
    for (int i = 0; i < SECTIONS; i++)
      $display("| %s | %0d | %0d | %0d | %0d | %0d | %0d | %0d | %0d | %0d | %0d |", section_name(i), cases[i],
               sum(i, i, 0), sum(i, i, 1), sum(i, i, 2), sum(i, i, 3), sum(i, i, 4), sum(i, i, 5),
               sum(i, i, 6), sum(i, i, 7), ambiguous_cases[i]);
    $display("photons = %0d", sum(0, SECTIONS - 1, 0));
    $display("reads = %0d", sum(0, SECTIONS - 1, 2));
    $display("observed_reads = %0d", board.observed_reads);
    $display("discards = %0d", sum(0, SECTIONS - 1, 3));
    $display("observed_discards = %0d", board.observed_discards);
    $display("triggers = %0d", sum(0, SECTIONS - 1, 1));
    $display("observed_triggers = %0d", board.observed_triggers);
    $display("ambiguous_edges = %0d", sum(0, SECTIONS - 1, 7));
    $display("ambiguous_pairs = %0d", ambiguous_cases[PAIRS]);
    $display("values_checked = %0d", board.values_checked);
    $display("values_unchecked = %0d", board.values_unchecked);
    $display("largest_baseline_shift_mv = %0.2f", 1.0e3 * board.largest_shift_v);
    $display("late_pileup_reads = %0d", board.late_reads);
    $display("late_pileup_worst_pct_fs = %0.4f", 100.0 * board.worst_late_error_v / board.full_scale_v);
    if (board.late_reads > 0) $display("late pile-up, worst case: %s", board.worst_late_record);
    $display("worst_value_error_pct_fs = %0.4f", 100.0 * board.worst_value_error_v / board.full_scale_v);
    $display("state_failures = %0d", board.state_failures);
    $display("value_failures = %0d", board.value_failures);
    $display("phase_failures = %0d", board.phase_failures);
    $display("unknown_failures = %0d", board.unknown_failures);
    $display("failures = %0d", board.failures);
  endtask

  initial begin
    for (int i = 0; i < SECTIONS; i++) begin
      cases[i] = 0;
      ambiguous_cases[i] = 0;
    end
    if ($test$plusargs("quick")) every = 8;
    #1;
    rst_n = 1'b0;
    #1;
    board.configure(dut.threshold_e, dut.trigger_delay_ns, dut.trigger_resolve_ns, dut.gain_uv_per_e,
                    dut.baseline_v, dut.full_scale_v);
    $display("model: threshold %0.1f e, trigger delay %0.2f ns, resolving time %0.2f ns, %0.3f uV/e, baseline %0.4f V",
             dut.threshold_e, dut.trigger_delay_ns, dut.trigger_resolve_ns, dut.gain_uv_per_e, dut.baseline_v);
    $display("either outcome is allowed for a trigger edge within %0.1f ns of a clock edge or of the release of reset,",
             board.PHASE_GUARD_NS);
    $display("and for two photons whose spacing lies within %0.1f ns of the resolving time",
             board.MERGE_GUARD_NS);
    #(200.0);
    reset_pulse(0.0);
    #(SETTLE_NS);

    run_singles();
    run_threshold();
    run_pairs();
    run_triples();
    run_requests();
    run_resets();
    run_records();

    report();
    $finish;
  end

  // A bench that stops making progress must not pass as a silent one
  initial begin
    #(50.0e6);
    $fatal(1, "the bench did not finish within 50 ms of simulated time");
  end

endmodule
