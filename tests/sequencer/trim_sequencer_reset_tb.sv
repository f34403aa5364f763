// -----------------------------------------------------------------------------
// trim_sequencer_reset_tb.sv: unknown outputs of the trim sequencer around reset
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module trim_sequencer_reset_tb;

  localparam int OUTPUT_BITS  = 11;
  localparam int RESET_CYCLES = 4;
  localparam int RUN_CYCLES   = 200;

  // ---------------------------------------------------------------------------
  // Device under test
  // ---------------------------------------------------------------------------
  // rst_n starts unknown, as TRIM_START before the tester drives it, so every
  // flop starts unknown and only its reset can clear it.
  logic       ref_clk   = 1'b0;
  logic       osc_clk   = 1'b0;
  logic       rst_n     = 1'bx;
  logic [4:0] fuse_code = 5'd13;
  logic [4:0] search_code, trim_code;
  logic       done;

  trim_sequencer dut (
    .ref_clk    (ref_clk),
    .osc_clk    (osc_clk),
    .rst_n      (rst_n),
    .fuse_code  (fuse_code),
    .search_code(search_code),
    .trim_code  (trim_code),
    .done       (done)
  );

  // ---------------------------------------------------------------------------
  // Clocks
  // ---------------------------------------------------------------------------
  // 1 MHz reference and a 20 MHz oscillator, a fixed phase apart
  always #500 ref_clk = ~ref_clk;

  initial begin
    #13.7;
    forever #25 osc_clk = ~osc_clk;
  end

  // ---------------------------------------------------------------------------
  // Unknown bits
  // ---------------------------------------------------------------------------
  logic [OUTPUT_BITS-1:0] unknown_in_reset = '0;
  logic [OUTPUT_BITS-1:0] unknown_after    = '0;

  // $isunknown of a concatenation reads 1 for known bits in Icarus 13, so
  // bits are tested one at a time.
  function automatic logic [OUTPUT_BITS-1:0] unknown_mask(input logic [OUTPUT_BITS-1:0] value);
    logic [OUTPUT_BITS-1:0] mask = '0;
    for (int index = 0; index < OUTPUT_BITS; index++)
      mask[index] = (value[index] !== 1'b0 && value[index] !== 1'b1);
    return mask;
  endfunction

  function automatic string bit_name(input int index);
    if (index == 0)
      return "done";
    else if (index <= 5)
      return $sformatf("trim_code[%0d]", index - 1);
    else
      return $sformatf("search_code[%0d]", index - 6);
  endfunction

  task automatic report(input logic [OUTPUT_BITS-1:0] mask, input string phase);
    for (int index = 0; index < OUTPUT_BITS; index++)
      if (mask[index])
        $display("unknown %0s %0s", bit_name(index), phase);
  endtask

  function automatic int ones(input logic [OUTPUT_BITS-1:0] mask);
    int count = 0;
    for (int index = 0; index < OUTPUT_BITS; index++)
      count += mask[index];
    return count;
  endfunction

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------
  initial begin
    #2300;
    rst_n = 1'b0;

    // a few clocks in reset, sampled between reference edges
    repeat (RESET_CYCLES) begin
      @(negedge ref_clk);
      unknown_in_reset |= unknown_mask({search_code, trim_code, done});
    end

    // after release, through a whole search
    rst_n = 1'b1;
    repeat (RUN_CYCLES) begin
      @(negedge ref_clk);
      unknown_after |= unknown_mask({search_code, trim_code, done});
    end

    report(unknown_in_reset, "in reset");
    report(unknown_after, "after reset release");
    $display("unknown_outputs = %0d", ones(unknown_in_reset) + ones(unknown_after));
    $finish(0);
  end

endmodule
