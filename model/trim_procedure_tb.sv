// -----------------------------------------------------------------------------
// trim_procedure_tb.sv: datasheet trim procedure on the model of the macro
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module trim_procedure_tb;

  localparam real REF_HALF_NS  = 500.0;
  localparam int  READY_NS     = 2000;
  localparam int  DONE_US      = 200;
  localparam real LOW_HZ       = 8.5e6;
  localparam real HIGH_HZ      = 11.5e6;
  localparam real VOUT_MIN_V   = 1.95;

  // ---------------------------------------------------------------------------
  // Macro
  // ---------------------------------------------------------------------------
  real        VDD  = 0.0;
  real        IOUT = 100e-6;
  real        VOUT;
  logic       EN = 1'b0, IBIAS = 1'b0, TEST = 1'b0, TRIM_START = 1'b0, REF_CLK = 1'b0;
  logic [4:0] FUSE = 5'd0;
  logic       READY, TRIM_DONE;
  logic [4:0] TRIM_CODE;

  fringepump_model_top dut (
    .VDD(VDD), .EN(EN), .IBIAS(IBIAS), .FUSE(FUSE), .TEST(TEST), .TRIM_START(TRIM_START),
    .REF_CLK(REF_CLK), .IOUT(IOUT), .VOUT(VOUT), .READY(READY), .TRIM_CODE(TRIM_CODE),
    .TRIM_DONE(TRIM_DONE)
  );

  // tester reference clock, 1 MHz while running
  bit ref_running = 1'b0;

  initial forever begin
    #(REF_HALF_NS);
    if (ref_running || REF_CLK) REF_CLK = ~REF_CLK;
  end

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------
  int checks   = 0;
  int failures = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("fail %0s", what);
    end
  endtask

  // The trim bench's typical search, whose last line holds its result.
  int expected_code = -1;

  task automatic load_expected();
    integer         file, step, code;
    string          path, rest;
    reg [8*256-1:0] line;
    real            mhz;

    if (!$value$plusargs("trim_search=%s", path))
      $fatal(1, "no +trim_search=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot read %0s", path);
    if ($fgets(line, file) == 0 || $sscanf(line, "#%s", rest) != 1)
      $fatal(1, "%0s: no comment line", path);
    while ($fgets(line, file) != 0) begin
      if (expected_code >= 0)
        $fatal(1, "%0s: line after the result: %0s", path, line);
      if ($sscanf(line, "trim search: code %d, %f MHz at 27 C and 1.2 V", code, mhz) == 2
          && code >= 0 && code < 32)
        expected_code = code;
      else if ($sscanf(line, "trim step %d: code %d, %f MHz", step, code, mhz) != 3)
        $fatal(1, "%0s: unparsed line %0s", path, line);
    end
    $fclose(file);
    if (expected_code < 0)
      $fatal(1, "%0s: no result", path);
  endtask

  // TRIM_DONE seen high at any time since the flag was cleared
  bit done_seen = 1'b0;

  always @(posedge TRIM_DONE) done_seen = 1'b1;

  // ---------------------------------------------------------------------------
  // Procedure
  // ---------------------------------------------------------------------------
  // Power up, wait for READY, test mode, reference clock, search, read the code.
  task automatic search(input string label, output logic [4:0] found, output bit finished);
    realtime start;

    VDD   = 1.2;
    IBIAS = 1'b1;
    #1000;
    EN = 1'b1;
    fork
      @(posedge READY);
      #(READY_NS);
    join_any
    disable fork;
    check(READY === 1'b1, $sformatf("%0s: READY within 2 us of EN", label));

    TEST = 1'b1;
    #1000;
    ref_running = 1'b1;
    #5000;
    done_seen  = 1'b0;
    TRIM_START = 1'b1;
    start      = $realtime;
    fork
      @(posedge TRIM_DONE);
      #(DONE_US * 1000);
    join_any
    disable fork;
    finished = TRIM_DONE === 1'b1;
    found    = TRIM_CODE;
    check(finished, $sformatf("%0s: TRIM_DONE within 200 us of TRIM_START", label));
    check(!$isunknown(found), $sformatf("%0s: TRIM_CODE known", label));
    check(READY === 1'b1 && VOUT > VOUT_MIN_V,
          $sformatf("%0s: READY high and VOUT %.3f V above 1.95 V during the search", label, VOUT));
    $display("note %0s: TRIM_DONE %0d after %.1f us, TRIM_CODE %0d", label, finished,
             ($realtime - start) * 1e-3, found);

    TRIM_START = 1'b0;
    #10;
    check(TRIM_CODE === 5'd0 && TRIM_DONE === 1'b0,
          $sformatf("%0s: TRIM_START low clears TRIM_CODE and TRIM_DONE", label));
    TEST        = 1'b0;
    ref_running = 1'b0;
  endtask

  task automatic expect_no_done(input string label);
    TEST = 1'b1;
    ref_running = 1'b1;
    #5000;
    done_seen  = 1'b0;
    TRIM_START = 1'b1;
    #(DONE_US * 1000);
    check(!done_seen, $sformatf("%s: no TRIM_DONE within 200 us of TRIM_START", label));
  endtask

  task automatic power_down();
    EN    = 1'b0;
    IBIAS = 1'b0;
    #5000;
  endtask

  logic [4:0] found, again;
  bit         finished;

  initial begin
    load_expected();

    // datasheet procedure
    search("procedure", found, finished);
    check(found == expected_code,
          $sformatf("procedure: TRIM_CODE %0d equals the trim bench's code %0d", found, expected_code));
    FUSE = found;
    #2000;
    check(dut.fsw >= LOW_HZ && dut.fsw <= HIGH_HZ,
          $sformatf("fuses: switching frequency %.3f MHz within 15%% of 10 MHz", dut.fsw * 1e-6));
    check(READY === 1'b1 && VOUT > VOUT_MIN_V, "fuses: READY high and VOUT above 1.95 V");

    // search again from the programmed fuses
    power_down();
    search("repeat", again, finished);
    check(again == found, $sformatf("repeat: TRIM_CODE %0d equals the programmed %0d", again, found));

    // reference current off: the oscillator stops and no code is offered
    power_down();
    EN = 1'b1;
    expect_no_done("IBIAS off");
    check(READY === 1'b0, "IBIAS off: READY low");
    TRIM_START  = 1'b0;
    TEST        = 1'b0;
    ref_running = 1'b0;

    // EN low: the oscillator stops and no code is offered
    power_down();
    IBIAS = 1'b1;
    expect_no_done("EN low");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
