// Reference of the sequencer's state table, stepped once a cycle from the input record.
//
// The scoreboard turns each photon into the trigger edge that the model's fast path gives, works
// out in which clock cycle the synchroniser sees it, and runs the track, write, read and dead phases
// from those triggers and READ_REQ alone. The channel's outputs are compared with it in the middle
// of every cycle, and OUT is held to the model's line while VALID is high.
`timescale 1ns / 1ps

module sequencer_scoreboard #(
    parameter real PERIOD_NS = 50.0,
    parameter real PHASE_GUARD_NS = 1.0,
    parameter real MERGE_GUARD_NS = 2.0,
    parameter real THRESHOLD_BAND = 0.005,
    parameter real LOOKBACK_NS = 2000.0,
    parameter real VALUE_LIMIT_FS = 0.005,
    parameter int WRITE_CYCLES = 13,
    parameter int READ_CYCLES = 20,
    parameter int VALID_DELAY_CYCLES = 8,
    parameter int DEAD_CYCLES = 40,
    parameter int REARM_CYCLES = 6,
    parameter int SECTIONS = 8,
    parameter int REPORTED = 20
) (
    input logic clk,
    input logic rst_n,
    input logic read_req,
    input logic trk_n,
    input logic wr_n,
    input logic rd,
    input logic valid,
    input logic trig_out,
    input logic pileup,
    input real  out_v
);

  localparam int TRACK = 0, WRITE = 1, GAP_TO_READ = 2, READ = 3, GAP_TO_DEAD = 4, DEAD = 5;
  localparam int LONG_AGO = -1000000;

  // The shaper has no DC gain, so its baseline moves with the rate. Each photon's line therefore starts
  // from OUT in track just before it, which follows the shaper.
  real track_level_v = 0.0;

  // Public parameters of the model, set by the bench before the first photon
  real threshold_e = 0.0;
  real trigger_delay_ns = 0.0;
  real trigger_resolve_ns = 0.0;
  real gain_uv_per_e = 0.0;
  real baseline_v = 0.0;
  real full_scale_v = 0.0;
  bit configured = 0;

  task configure(input real threshold, input real delay, input real resolve, input real gain,
                 input real baseline, input real full_scale);
    threshold_e = threshold;
    trigger_delay_ns = delay;
    trigger_resolve_ns = resolve;
    gain_uv_per_e = gain;
    baseline_v = baseline;
    full_scale_v = full_scale;
    track_level_v = baseline;
    configured = 1;
  endtask

  // Counters, overall and by section of the bench
  int section = 0;
  int failures = 0;
  int state_failures = 0, value_failures = 0, phase_failures = 0, unknown_failures = 0;
  int photons[SECTIONS], triggers[SECTIONS], reads[SECTIONS], discards[SECTIONS], ignored[SECTIONS];
  int merged[SECTIONS], below[SECTIONS], ambiguous[SECTIONS];
  int values_checked = 0, values_unchecked = 0;
  int observed_reads = 0, observed_discards = 0, observed_triggers = 0;
  real worst_value_error_v = 0.0;
  int reported = 0;

  initial begin
    for (int i = 0; i < SECTIONS; i++) begin
      photons[i] = 0; triggers[i] = 0; reads[i] = 0; discards[i] = 0; ignored[i] = 0;
      merged[i] = 0; below[i] = 0; ambiguous[i] = 0;
    end
  end

  function void fail(input string kind, input string what);
    failures++;
    if (reported < REPORTED) begin
      $display("fail %s at %0.3f ns: %s", kind, $realtime, what);
      reported++;
    end
  endfunction

  // Input record
  real photon_time[$];
  real photon_charge[$];
  real photon_level[$];
  real last_above_ns = -1.0e9;

  // Trigger edges not yet taken by the synchroniser. An optional edge may not exist at all: its
  // photon sits within MERGE_GUARD_NS of the model's resolving time, or its edge within
  // PHASE_GUARD_NS of the release of a reset.
  real edge_time[$];
  bit edge_optional[$];
  int edge_section[$];

  task photon(input real electrons);
    real now, spacing;
    now = $realtime;
    photon_time.push_back(now);
    photon_charge.push_back(electrons);
    photon_level.push_back(track_level_v);
    photons[section]++;

    if (electrons < threshold_e * (1.0 - THRESHOLD_BAND)) begin
      below[section]++;
      return;
    end
    if (electrons <= threshold_e * (1.0 + THRESHOLD_BAND))
      $fatal(1, "photon of %0.1f e lies within the threshold band, so the bench cannot predict it", electrons);

    spacing = now - last_above_ns;
    last_above_ns = now;
    if (spacing < trigger_resolve_ns - MERGE_GUARD_NS) begin
      merged[section]++;
      return;
    end
    edge_time.push_back(now + trigger_delay_ns);
    edge_optional.push_back(spacing <= trigger_resolve_ns + MERGE_GUARD_NS);
    edge_section.push_back(section);
  endtask

  // Sampling edges and reset
  real this_edge_ns = -1.0e9, last_edge_ns = -1.0e9;
  logic request_at_edge = 1'b0;
  bit edge_in_reset = 1'b1;
  bit in_reset = 1'b1;
  bit reset_since_step = 1'b0;
  bit armed = 1'b0;
  real release_ns = -1.0e9;

  always @(posedge clk) begin
    last_edge_ns = this_edge_ns;
    this_edge_ns = $realtime;
    request_at_edge = read_req;
    edge_in_reset = !rst_n;
  end

  // Synchroniser hypotheses: edges that each hypothesis leaves for the next sampling edge
  int carry[8];
  int carry_count = 1;

  always @(negedge rst_n) begin
    in_reset = 1'b1;
    reset_since_step = 1'b1;
    armed = 1'b1;
    edge_time.delete();
    edge_optional.delete();
    edge_section.delete();
    carry[0] = 0;
    carry_count = 1;
    restart();
  end

  always @(posedge rst_n) begin
    in_reset = 1'b0;
    release_ns = $realtime;
  end

  // Reference state
  int state = TRACK;
  int cycle = 0;
  int write_start = 0, read_start = 0, read_end = LONG_AGO, last_trigger = LONG_AGO;
  logic [1:0] request_sync = 2'b00;
  real write_start_ns = 0.0;
  bit read_value_failed = 0, read_value_counted = 0;
  real read_expected_v = 0.0;
  real largest_shift_v = 0.0;
  int write_section = 0;
  logic expect_trk_n = 1'b0, expect_wr_n = 1'b0, expect_rd = 1'b0, expect_valid = 1'b0;
  logic expect_trig_out = 1'b0, expect_pileup = 1'b0;

  function void restart();
    state = TRACK;
    read_end = LONG_AGO;
    last_trigger = LONG_AGO;
    request_sync = 2'b00;
    expect_trk_n = 1'b0;
    expect_wr_n = 1'b0;
    expect_rd = 1'b0;
    expect_valid = 1'b0;
    expect_trig_out = 1'b0;
    expect_pileup = 1'b0;
  endfunction

  // Triggers the synchroniser saw at the last sampling edge, as the channel's TRIG_OUT confirms
  bit edge_ambiguous[4], edge_may_vanish[4];
  int next_carry[64];
  bit next_trigger[64];

  function bit take_triggers(input logic observed);
    int taken, hypotheses, choices, count, deferred, choice, kept;
    bit possible, any_match, result, seen;

    // Edges up to the last sampling edge and those within the guard after it
    if (carry_count == 1 && carry[0] == 0
        && (edge_time.size() == 0 || edge_time[0] > last_edge_ns + PHASE_GUARD_NS))
      return 1'b0;
    taken = 0;
    while (edge_time.size() > 0 && edge_time[0] <= last_edge_ns + PHASE_GUARD_NS) begin
      if (edge_time[0] >= release_ns - PHASE_GUARD_NS) begin
        if (taken == 4) $fatal(1, "more than four trigger edges in one cycle");
        edge_ambiguous[taken] = (edge_time[0] >= last_edge_ns - PHASE_GUARD_NS);
        edge_may_vanish[taken] = edge_optional[0] || (edge_time[0] <= release_ns + PHASE_GUARD_NS);
        if (edge_ambiguous[taken] || edge_may_vanish[taken]) ambiguous[edge_section[0]]++;
        taken++;
      end
      void'(edge_time.pop_front());
      void'(edge_optional.pop_front());
      void'(edge_section.pop_front());
    end

    // Each edge is taken now, left for the next edge (phase ambiguity) or never there (optional)
    choices = 1;
    for (int i = 0; i < taken; i++) choices *= 3;
    hypotheses = 0;
    for (int h = 0; h < carry_count; h++)
      for (int code = 0; code < choices; code++) begin
        possible = 1;
        count = carry[h];
        deferred = 0;
        choice = code;
        for (int i = 0; i < taken; i++) begin
          case (choice % 3)
            0: count++;
            1: if (edge_ambiguous[i]) deferred++; else possible = 0;
            default: if (!edge_may_vanish[i]) possible = 0;
          endcase
          choice /= 3;
        end
        if (possible) begin
          next_carry[hypotheses] = deferred;
          next_trigger[hypotheses] = (count % 4) != 0;
          hypotheses++;
        end
      end

    // Keep the hypotheses that agree with TRIG_OUT, or all of them when none does
    any_match = 0;
    for (int i = 0; i < hypotheses; i++) if (next_trigger[i] == observed) any_match = 1;
    result = any_match ? observed : next_trigger[0];
    kept = 0;
    for (int i = 0; i < hypotheses; i++)
      if (next_trigger[i] == result) begin
        seen = 0;
        for (int j = 0; j < kept; j++) if (carry[j] == next_carry[i]) seen = 1;
        if (!seen) carry[kept++] = next_carry[i];
      end
    carry_count = kept;
    return result;
  endfunction

  // Line of the photon that opened the write that just closed. The read is checked against it when no
  // other photon came from LOOKBACK_NS before the write to the hold's close, or when the others all
  // came in the last trigger delay and two cycles before the close. Those are seen only after the
  // write, so they cannot be discarded, and their early rise is held with the peak. Such reads are
  // checked all the same and also counted apart as late pile-up.
  localparam int CHECKED = 0, LATE = 1, UNCHECKED = 2;
  int read_kind = UNCHECKED;
  int accepted = -1;

  function void close_write(input real close_ns);
    int others, late;
    real blind_ns;
    accepted = -1;
    others = 0;
    late = 0;
    blind_ns = close_ns - trigger_delay_ns - 2.0 * PERIOD_NS - PHASE_GUARD_NS;
    for (int i = photon_time.size() - 1; i >= 0; i--) begin
      if (photon_time[i] < write_start_ns - LOOKBACK_NS) break;
      if (photon_time[i] > close_ns) continue;
      if (accepted < 0 && photon_time[i] <= write_start_ns - trigger_delay_ns - PERIOD_NS + PHASE_GUARD_NS)
        accepted = i;
      else begin
        others++;
        if (photon_time[i] > blind_ns) late++;
      end
    end
    read_value_failed = 0;
    read_value_counted = 0;
    if (accepted < 0) begin
      fail("state", "a write closed with no photon before it");
      read_kind = UNCHECKED;
      return;
    end
    read_kind = (others == 0) ? CHECKED : (others == late) ? LATE : UNCHECKED;
    read_expected_v = photon_level[accepted] + gain_uv_per_e * 1.0e-6 * photon_charge[accepted];
    if (read_kind == CHECKED) begin
      if (photon_level[accepted] - baseline_v > largest_shift_v) largest_shift_v = photon_level[accepted] - baseline_v;
      if (baseline_v - photon_level[accepted] > largest_shift_v) largest_shift_v = baseline_v - photon_level[accepted];
    end
  endfunction

  // Late pile-up: how far the held value lies off the first photon's line
  int late_reads = 0;
  real worst_late_error_v = 0.0;
  string worst_late_record = "";

  function void note_late(input real error_v);
    string record;
    if (read_value_counted) begin
      if (error_v <= worst_late_error_v) return;
    end else late_reads++;
    if (error_v <= worst_late_error_v) return;
    worst_late_error_v = error_v;
    $sformat(record, "photon of %0.0f e at %0.3f ns, write from %0.3f ns", photon_charge[accepted],
             photon_time[accepted], write_start_ns);
    for (int i = accepted + 1; i < photon_time.size() && photon_time[i] <= this_edge_ns; i++)
      if (photon_time[i] <= write_start_ns + WRITE_CYCLES * PERIOD_NS)
        $sformat(record, "%s, photon of %0.0f e at %0.3f ns", record, photon_charge[i], photon_time[i]);
    $sformat(record, "%s, hold closed at %0.3f ns, OUT %0.5f V against %0.5f V", record,
             write_start_ns + WRITE_CYCLES * PERIOD_NS, out_v, read_expected_v);
    worst_late_record = record;
  endfunction

  function void step(input logic observed_trigger);
    bit triggered, discard;
    logic held;

    triggered = take_triggers(observed_trigger);
    held = request_sync[1];
    request_sync = {request_sync[0], request_at_edge};
    discard = 0;
    cycle++;
    if (triggered) begin
      last_trigger = cycle;
      triggers[section]++;
    end

    case (state)
      TRACK:
        if (triggered) begin
          state = WRITE;
          write_start = cycle;
          write_start_ns = this_edge_ns;
          write_section = section;
        end
      WRITE:
        if (triggered) begin
          state = DEAD;
          discard = 1;
          discards[write_section]++;
        end else if (cycle - write_start >= WRITE_CYCLES) begin
          state = GAP_TO_READ;
          close_write(this_edge_ns);
        end
      GAP_TO_READ: begin
        state = READ;
        read_start = cycle;
      end
      READ:
        if (cycle - read_start >= READ_CYCLES && !held) begin
          state = GAP_TO_DEAD;
          read_end = cycle;
        end
      GAP_TO_DEAD: state = DEAD;
      default:
        if (cycle - last_trigger >= DEAD_CYCLES && cycle - read_end >= REARM_CYCLES) state = TRACK;
    endcase
    if (triggered && !(state == WRITE && write_start == cycle) && !discard) ignored[section]++;

    expect_trk_n = !(state == TRACK || state == DEAD);
    expect_wr_n = !(state == TRACK || state == DEAD || state == WRITE);
    expect_rd = (state == READ);
    expect_valid = (state == READ) && (cycle - read_start >= VALID_DELAY_CYCLES);
    if (state == READ && cycle - read_start == VALID_DELAY_CYCLES) reads[write_section]++;
    expect_trig_out = triggered;
    expect_pileup = discard;
  endfunction

  // Track, write, gap and read, and the changes between them that the state table allows
  function bit legal_phases(input logic [2:0] phases);
    return phases == 3'b110 || phases == 3'b010 || phases == 3'b000 || phases == 3'b001;
  endfunction

  function bit legal_change(input logic [2:0] old_phases, input logic [2:0] new_phases);
    case ({old_phases, new_phases})
      6'b110_010, 6'b010_000, 6'b010_110, 6'b000_001, 6'b001_000, 6'b000_110: return 1'b1;
      default: return 1'b0;
    endcase
  endfunction

  // Mid-cycle comparison
  bit mismatch_before = 0;
  logic [2:0] phases_before = 3'b110;
  logic valid_before = 1'b0;

  always @(negedge clk) begin
    bit mismatch;
    logic [2:0] phases;
    real error_v;
    string what;

    if (armed && configured) begin
      if (!in_reset && !edge_in_reset && this_edge_ns > release_ns) step(trig_out);
      else restart();

      // Outputs against the reference
      mismatch = (trk_n !== expect_trk_n) || (wr_n !== expect_wr_n) || (rd !== expect_rd)
          || (valid !== expect_valid) || (trig_out !== expect_trig_out) || (pileup !== expect_pileup);
      if (mismatch && !mismatch_before) begin
        state_failures++;
        $sformat(what, "TRK_N WR_N RD VALID TRIG_OUT PILEUP are %b%b%b%b%b%b, the state table gives %b%b%b%b%b%b",
                 trk_n, wr_n, rd, valid, trig_out, pileup, expect_trk_n, expect_wr_n, expect_rd,
                 expect_valid, expect_trig_out, expect_pileup);
        fail("state", what);
      end
      mismatch_before = mismatch;

      // Held value while VALID is high
      if (valid === 1'b1 && expect_valid) begin
        error_v = out_v - read_expected_v;
        if (error_v < 0.0) error_v = -error_v;
        if (read_kind == LATE) note_late(error_v);
        if (read_kind == UNCHECKED) begin
          if (!read_value_counted) values_unchecked++;
        end else begin
          if (!(error_v <= VALUE_LIMIT_FS * full_scale_v)) begin
            if (!read_value_failed) begin
              value_failures++;
              $sformat(what, "OUT is %0.5f V, the model's line from the track level gives %0.5f V", out_v,
                       read_expected_v);
              fail("value", what);
            end
            read_value_failed = 1;
          end
          if (!read_value_counted) values_checked++;
          if (error_v > worst_value_error_v || error_v != error_v) worst_value_error_v = error_v;
        end
        read_value_counted = 1;
      end

      // Phase sequence: a gap cycle on either side of read, never two lines against each other
      phases = {!trk_n, !wr_n, rd};
      if ((phases !== phases_before || (valid === 1'b1 && rd !== 1'b1)) && (^phases) !== 1'bx) begin
        if (!legal_phases(phases) || (valid === 1'b1 && !rd)) begin
          phase_failures++;
          $sformat(what, "TRK WR RD VALID are %b%b", phases, valid);
          fail("phase", what);
        end else if (!reset_since_step && !legal_change(phases_before, phases)) begin
          phase_failures++;
          $sformat(what, "TRK WR RD went from %b to %b", phases_before, phases);
          fail("phase", what);
        end
        phases_before = phases;
      end

      if (trk_n === 1'b0 && wr_n === 1'b0) track_level_v = out_v;

      // Observed events
      if (valid === 1'b1 && valid_before !== 1'b1) observed_reads++;
      if (pileup === 1'b1) observed_discards++;
      if (trig_out === 1'b1) observed_triggers++;
      valid_before = valid;
      reset_since_step = 1'b0;
    end
  end

  // Unknown outputs, from 1 ns after the first assertion of reset
  logic [5:0] outputs, unknown, unknown_before = '0;
  bit out_unknown_before = 0;
  bit watching = 0;

  task check_outputs();
    outputs = {trk_n, wr_n, rd, valid, trig_out, pileup};
    for (int i = 0; i < 6; i++) begin
      unknown[5 - i] = (outputs[5 - i] !== 1'b0) && (outputs[5 - i] !== 1'b1);
      if (unknown[5 - i] && !unknown_before[5 - i]) begin
        unknown_failures++;
        fail("unknown", {output_name(i), " is unknown"});
      end
    end
    unknown_before = unknown;
  endtask

  always @(negedge rst_n)
    if (!watching) begin
      #1;
      watching = 1;
      check_outputs();
    end

  always @(trk_n, wr_n, rd, valid, trig_out, pileup) if (watching) check_outputs();

  function string output_name(input int i);
    case (i)
      0: return "TRK_N";
      1: return "WR_N";
      2: return "RD";
      3: return "VALID";
      4: return "TRIG_OUT";
      default: return "PILEUP";
    endcase
  endfunction

  always @(negedge clk)
    if (watching) begin
      if (out_v != out_v && !out_unknown_before) begin
        unknown_failures++;
        fail("unknown", "OUT is not a number");
      end
      out_unknown_before = (out_v != out_v);
    end

endmodule
