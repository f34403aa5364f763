// -----------------------------------------------------------------------------
// trim_sequencer.sv: oscillator trim search against a reference clock
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module trim_sequencer #(
  parameter int WINDOW = 16,   // reference cycles per count
  parameter int SETTLE = 2,    // reference cycles after each code change
  parameter int TARGET = 320,  // 20 MHz over 16 cycles of 1 MHz
  parameter int FLOOR  = 160   // below this the oscillator is taken as stopped
) (
  input  logic       ref_clk,
  input  logic       osc_clk,
  input  logic       rst_n,
  input  logic [4:0] fuse_code,
  output logic [4:0] search_code,
  output logic [4:0] trim_code,
  output logic       done
);

  // The count has room for four times the target before it saturates.
  localparam int COUNT_BITS = $clog2(4 * TARGET);
  localparam int WAIT_BITS  = $clog2(WINDOW + 1);
  localparam int CODE_BITS  = $bits(fuse_code);
  localparam int INDEX_BITS = $clog2(CODE_BITS);
  localparam logic [COUNT_BITS-1:0] COUNT_MAX = '1;

  // ---------------------------------------------------------------------------
  // Reset synchronisers
  // ---------------------------------------------------------------------------
  // Reset is asserted at once and released two clock edges later in each domain.
  logic ref_rst_meta, ref_rst_n;
  logic osc_rst_meta, osc_rst_n;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) {ref_rst_n, ref_rst_meta} <= 2'b00;
    else        {ref_rst_n, ref_rst_meta} <= {ref_rst_meta, 1'b1};

  always_ff @(posedge osc_clk or negedge rst_n)
    if (!rst_n) {osc_rst_n, osc_rst_meta} <= 2'b00;
    else        {osc_rst_n, osc_rst_meta} <= {osc_rst_meta, 1'b1};

  // ---------------------------------------------------------------------------
  // Oscillator domain: cycle counter
  // ---------------------------------------------------------------------------
  // The counter runs while the synchronised gate is high and restarts on its
  // rising edge. ack follows the gate back, so the reference side knows when
  // the count has stopped and can be read.
  logic                  gate;
  logic                  gate_meta, gate_sync, gate_last;
  logic [COUNT_BITS-1:0] count;

  always_ff @(posedge osc_clk or negedge osc_rst_n)
    if (!osc_rst_n) begin
      {gate_last, gate_sync, gate_meta} <= 3'b000;
      count <= '0;
    end else begin
      {gate_last, gate_sync, gate_meta} <= {gate_sync, gate_meta, gate};
      if (gate_sync && !gate_last)
        count <= 1;
      else if (gate_sync && count != COUNT_MAX)
        count <= count + 1'b1;
    end

  // ---------------------------------------------------------------------------
  // Reference domain: acknowledge synchroniser
  // ---------------------------------------------------------------------------
  logic ack_meta, ack_sync;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) {ack_sync, ack_meta} <= 2'b00;
    else            {ack_sync, ack_meta} <= {ack_meta, gate_last};

  // ---------------------------------------------------------------------------
  // Reference domain: search
  // ---------------------------------------------------------------------------
  // Bits are tried from the top and kept while the count stays at or below the
  // target. The code above the chosen one is always the last rejected trial,
  // so its count is kept rather than counted again. Only a search that kept
  // no bit counts once more, at code 0. A window whose gate was never
  // acknowledged fails the search, because an oscillator that stopped after
  // an earlier window leaves that window's count behind.
  typedef enum logic [2:0] {STARTING, SETTLING, COUNTING, DRAINING, DECIDING, FINISHED, FAILED} state_t;

  state_t                state;
  logic [CODE_BITS-1:0]  code, trial;
  logic [INDEX_BITS-1:0] bit_index;
  logic                  final_step;
  logic [WAIT_BITS-1:0]  wait_cycles;
  logic [COUNT_BITS-1:0] kept_count, rejected_count;
  logic                  kept_valid, rejected_valid;
  logic                  window_acked;

  function automatic logic [COUNT_BITS-1:0] distance(input logic [COUNT_BITS-1:0] value);
    return (value > TARGET) ? value - TARGET : TARGET - value;
  endfunction

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      state          <= STARTING;
      code           <= '0;
      trial          <= {1'b1, {(CODE_BITS - 1){1'b0}}};
      bit_index      <= INDEX_BITS'(CODE_BITS - 1);
      final_step     <= 1'b0;
      wait_cycles    <= '0;
      gate           <= 1'b0;
      window_acked   <= 1'b0;
      kept_count     <= '0;
      rejected_count <= '0;
      kept_valid     <= 1'b0;
      rejected_valid <= 1'b0;
      trim_code      <= '0;
      done           <= 1'b0;
    end else begin
      case (state)
        STARTING:
          state <= SETTLING;

        SETTLING:
          if (wait_cycles == SETTLE - 1) begin
            wait_cycles  <= '0;
            gate         <= 1'b1;
            window_acked <= 1'b0;
            state        <= COUNTING;
          end else
            wait_cycles <= wait_cycles + 1'b1;

        COUNTING: begin
          if (ack_sync)
            window_acked <= 1'b1;
          if (wait_cycles == WINDOW - 1) begin
            wait_cycles <= '0;
            gate        <= 1'b0;
            state       <= DRAINING;
          end else
            wait_cycles <= wait_cycles + 1'b1;
        end

        // The acknowledge is two cycles late, so it is not read at once.
        DRAINING:
          if (wait_cycles < 2)
            wait_cycles <= wait_cycles + 1'b1;
          else if (!ack_sync) begin
            wait_cycles <= '0;
            state       <= DECIDING;
          end

        DECIDING:
          if (!window_acked || count < FLOOR)
            state <= FAILED;
          else if (final_step) begin
            kept_count <= count;
            kept_valid <= 1'b1;
            state      <= FINISHED;
          end else begin
            if (count <= TARGET) begin
              code       <= trial;
              kept_count <= count;
              kept_valid <= 1'b1;
            end else begin
              rejected_count <= count;
              rejected_valid <= 1'b1;
            end
            if (bit_index != 0) begin
              bit_index <= bit_index - 1'b1;
              trial     <= ((count <= TARGET) ? trial : code) | (CODE_BITS'(1) << (bit_index - 1'b1));
              state     <= SETTLING;
            end else if (count > TARGET && code == 0) begin
              final_step <= 1'b1;
              trial      <= '0;
              state      <= SETTLING;
            end else
              state <= FINISHED;
          end

        FINISHED:
          if (!done) begin
            if (code != '1 && rejected_valid && kept_valid &&
                distance(rejected_count) < distance(kept_count))
              trim_code <= code + 1'b1;
            else
              trim_code <= code;
            done <= 1'b1;
          end

        FAILED: ;

        default: state <= FAILED;
      endcase
    end

  // ---------------------------------------------------------------------------
  // Code to the oscillator
  // ---------------------------------------------------------------------------
  // The fuse code runs the oscillator outside a search and after a failed one,
  // and the result runs it once the search has finished.
  always_comb
    case (state)
      SETTLING, COUNTING, DRAINING, DECIDING: search_code = trial;
      FINISHED: search_code = done ? trim_code : code;
      default:  search_code = fuse_code;
    endcase

endmodule
