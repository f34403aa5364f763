// -----------------------------------------------------------------------------
// fringepump_model_top.sv: model of the macro at its pins
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

// The oscillator's table is read from the file named by +oscillator_codes.
module fringepump_model_top (
  input  real        VDD,
  input  logic       EN,
  input  logic       IBIAS,     // reference current on
  input  logic [4:0] FUSE,
  input  logic       TEST,
  input  logic       TRIM_START,
  input  logic       REF_CLK,
  input  real        IOUT,      // load current drawn from VOUT
  output real        VOUT,
  output logic       READY,
  output logic [4:0] TRIM_CODE,
  output logic       TRIM_DONE
);

  localparam int CODES = 32;

  // ---------------------------------------------------------------------------
  // Oscillator table
  // ---------------------------------------------------------------------------
  // A comment line, then "code mhz" for codes 0 to 31: the switching frequency
  // of the transistor oscillator, divider and phase generator.
  real code_mhz [CODES];
  bit  table_loaded = 1'b0;

  initial begin : load_table
    integer         file, code, rows;
    real            mhz;
    string          path, rest;
    reg [8*256-1:0] line;

    if (!$value$plusargs("oscillator_codes=%s", path))
      $fatal(1, "no +oscillator_codes=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot read %0s", path);
    if ($fgets(line, file) == 0 || $sscanf(line, "#%s", rest) != 1)
      $fatal(1, "%0s: no comment line", path);
    rows = 0;
    while ($fgets(line, file) != 0) begin
      if ($sscanf(line, "%d %f %s", code, mhz, rest) != 2 || code != rows || rows >= CODES
          || !(mhz > 0.0))
        $fatal(1, "%0s: unparsed line %0s", path, line);
      code_mhz[rows] = mhz;
      rows++;
    end
    $fclose(file);
    if (rows != CODES)
      $fatal(1, "%0s: %0d codes, %0d needed", path, rows, CODES);
    table_loaded = 1'b1;
  end

  // ---------------------------------------------------------------------------
  // Code select and oscillator
  // ---------------------------------------------------------------------------
  // The oscillator runs at twice the switching frequency, only with EN high
  // and IBIAS on, and picks up a new code at its next edge.
  logic [4:0] search_code, trim_code;
  logic [4:0] code;
  logic       done;
  logic       osc_clk = 1'b0;
  logic       osc_running;
  real        fsw;

  assign code        = TEST ? search_code : FUSE;
  assign osc_running = EN === 1'b1 && IBIAS === 1'b1 && table_loaded;

  always @* fsw = (osc_running && !$isunknown(code)) ? code_mhz[code] * 1e6 : 0.0;

  initial forever begin
    if (fsw > 0.0) begin
      #(250e6 / fsw);
      if (fsw > 0.0)
        osc_clk = ~osc_clk;
    end else
      @(fsw);
  end

  // ---------------------------------------------------------------------------
  // Trim sequencer
  // ---------------------------------------------------------------------------
  // The sequencer is powered only in test mode, so it is held in reset and its
  // outputs are isolated low while TEST is low.
  trim_sequencer sequencer (
    .ref_clk    (REF_CLK),
    .osc_clk    (osc_clk),
    .rst_n      (TEST && TRIM_START),
    .fuse_code  (FUSE),
    .search_code(search_code),
    .trim_code  (trim_code),
    .done       (done)
  );

  assign TRIM_CODE = TEST ? trim_code : 5'b00000;
  assign TRIM_DONE = TEST && done;

  // ---------------------------------------------------------------------------
  // Pump and ready detector
  // ---------------------------------------------------------------------------
  fringepump_model pump (
    .vdd  (VDD),
    .en   (EN),
    .fsw  (fsw),
    .iload(IOUT),
    .vout (VOUT),
    .ready(READY)
  );

endmodule
