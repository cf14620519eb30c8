// Squill peak-stretcher sequencer.
//
// The sequencer turns discriminator triggers into the track, write and read phases of the
// stretcher. A trigger opens a write window of one peaking time plus the untrimmed spread; a
// second trigger inside it discards the pulse, otherwise the held peak is read for at least
// 1 us and VALID marks the part of the read in which OUT has settled. Every phase change passes
// through a cycle with all phases low, and the channel ignores triggers until 2 us after the
// last one and 0.3 us after a read. The track and write lines leave the sequencer active low, so
// that the stretcher tracks whenever the logic drives all its outputs low.
`timescale 1ns / 1ps

module sequencer #(
    parameter int WRITE_CYCLES = 13,
    parameter int READ_CYCLES = 20,
    parameter int VALID_DELAY_CYCLES = 8,
    parameter int DEAD_CYCLES = 40,
    parameter int REARM_CYCLES = 6
) (
    input  logic clk,
    input  logic rst_n,
    input  logic trig,
    input  logic read_req,
    output logic trk_n,
    output logic wr_n,
    output logic rd,
    output logic valid,
    output logic trig_out,
    output logic pileup
);

  typedef enum logic [2:0] {
    TRACK = 3'd0,
    WRITE = 3'd1,
    GAP_TO_READ = 3'd2,
    READ = 3'd3,
    GAP_TO_DEAD = 3'd4,
    DEAD = 3'd5
  } state_t;

  // Trigger edges counted in Gray code
  // The counter runs on the trigger itself and is never cleared by the clock domain, so an edge
  // that arrives while an earlier one is still being synchronised is not lost.
  logic [1:0] edge_count;

  always_ff @(posedge trig or negedge rst_n) begin
    if (!rst_n) edge_count <= 2'b00;
    else edge_count <= {edge_count[0], ~edge_count[1]};
  end

  // Two-stage synchroniser
  // The stages sample on opposite clock edges, so each has half a period (25 ns) to resolve and
  // the state register takes the trigger at the rising edge right after the second stage.
  logic [1:0] sync_first, sync_second, seen;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) sync_first <= 2'b00;
    else sync_first <= edge_count;
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) sync_second <= 2'b00;
    else sync_second <= sync_first;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) seen <= 2'b00;
    else seen <= sync_second;
  end

  logic triggered;
  assign triggered = (sync_second != seen);

  // Read request synchroniser
  logic [1:0] request_sync;
  logic read_held;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) request_sync <= 2'b00;
    else request_sync <= {request_sync[0], read_req};
  end

  assign read_held = request_sync[1];

  // Next state
  state_t state, next_state;
  logic [5:0] phase_count, next_count;
  logic [5:0] since_trigger;
  logic [2:0] since_read;
  logic trigger_quiet, read_quiet, discard;

  assign trigger_quiet = (since_trigger >= 6'(DEAD_CYCLES - 1));
  assign read_quiet = (since_read >= 3'(REARM_CYCLES - 1));

  always_comb begin
    next_state = state;
    next_count = '0;
    discard = 1'b0;

    case (state)
      TRACK: if (triggered) next_state = WRITE;

      WRITE: begin
        next_count = phase_count + 6'd1;
        if (triggered) begin
          next_state = DEAD;
          discard = 1'b1;
        end else if (phase_count == 6'(WRITE_CYCLES - 1)) begin
          next_state = GAP_TO_READ;
        end
      end

      GAP_TO_READ: next_state = READ;

      READ: begin
        if (phase_count < 6'(READ_CYCLES - 1)) next_count = phase_count + 6'd1;
        else if (read_held) next_count = phase_count;
        else next_state = GAP_TO_DEAD;
      end

      GAP_TO_DEAD: next_state = DEAD;

      DEAD: if (trigger_quiet && read_quiet && !triggered) next_state = TRACK;

      default: next_state = DEAD;
    endcase

    if (next_state != state) next_count = '0;
  end

  // State and counters
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= TRACK;
      phase_count <= '0;
      since_trigger <= 6'(DEAD_CYCLES);
      since_read <= 3'(REARM_CYCLES);
      trig_out <= 1'b0;
      pileup <= 1'b0;
    end else begin
      state <= next_state;
      phase_count <= next_count;
      trig_out <= triggered;
      pileup <= discard;

      if (triggered) since_trigger <= '0;
      else if (!trigger_quiet) since_trigger <= since_trigger + 6'd1;

      if (state == READ) since_read <= '0;
      else if (!read_quiet) since_read <= since_read + 3'd1;
    end
  end

  // Registered phase outputs
  // The outputs are decoded from the next state and registered, so that no decoding glitch
  // reaches the level shifters and the switches of the hold node.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trk_n <= 1'b0;
      wr_n <= 1'b0;
      rd <= 1'b0;
      valid <= 1'b0;
    end else begin
      trk_n <= !((next_state == TRACK) || (next_state == DEAD));
      wr_n <= !((next_state == TRACK) || (next_state == DEAD) || (next_state == WRITE));
      rd <= (next_state == READ);
      valid <= (next_state == READ) && (next_count >= 6'(VALID_DELAY_CYCLES));
    end
  end

endmodule
