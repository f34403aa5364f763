// -----------------------------------------------------------------------------
// trim_sequencer_tb.sv: self-checking testbench of the trim sequencer
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module trim_sequencer_tb;

  localparam int         CODES          = 32;
  localparam real        TARGET_MHZ     = 10.0;
  localparam real        COUNTS_PER_MHZ = 32.0;     // osc_clk edges in 16 us per MHz of switching
  localparam real        REF_HALF_NS    = 500.0;
  localparam real        OSC_PHASE_NS   = 137.25;
  localparam real        HALF_STEP_MHZ  = 0.05;     // 3.2 counts on the pair, beyond quantisation
  localparam int         SEARCH_US      = 300;
  localparam int         WATCH_US       = 600;
  localparam int         HOLD_US        = 20;
  localparam int         TRIAL_CYCLES   = 10;
  localparam int         LIMIT_MS       = 20;
  localparam logic [4:0] FUSE           = 5'd13;

  // ---------------------------------------------------------------------------
  // Device under test
  // ---------------------------------------------------------------------------
  logic       ref_clk = 1'b0;
  logic       osc_clk = 1'b0;
  logic       rst_n   = 1'b0;
  logic [4:0] fuse_code = FUSE;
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
  // Reference clock, 1 MHz
  // ---------------------------------------------------------------------------
  // A stopped reference clock finishes its high phase and then stays low.
  bit ref_running = 1'b1;

  initial forever begin
    #(REF_HALF_NS);
    if (ref_running || ref_clk) ref_clk = ~ref_clk;
  end

  // ---------------------------------------------------------------------------
  // Oscillator model
  // ---------------------------------------------------------------------------
  // osc_clk runs at twice the switching frequency of the table row that
  // search_code selects, and picks up a new code at its next edge.
  real  osc_mhz [CODES];
  bit   osc_running = 1'b1;
  logic osc_stop_level = 1'b0;

  initial begin
    #(OSC_PHASE_NS);
    forever begin
      if (!osc_running) begin
        osc_clk = osc_stop_level;
        @(osc_running or osc_stop_level);
      end else if ($isunknown(search_code))
        #10;
      else begin
        #(250.0 / osc_mhz[search_code]);
        osc_clk = ~osc_clk;
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------
  int checks   = 0;
  int failures = 0;

  // $isunknown of a concatenation reads 1 for known bits in Icarus 13, so
  // bits are tested one at a time.
  function automatic int unknown_bits(input logic [10:0] value);
    int count = 0;
    for (int index = 0; index < 11; index++)
      if (value[index] !== 1'b0 && value[index] !== 1'b1)
        count++;
    return count;
  endfunction

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("fail %0s", what);
    end
  endtask

  // ---------------------------------------------------------------------------
  // Tables
  // ---------------------------------------------------------------------------
  localparam int TYPICAL = 0, SLOW_COLD = 1, FAST_HOT = 2, TRIM_BENCH = 3;

  real table_mhz [4][CODES];
  int  trim_bench_steps [$];
  int  trim_bench_code;

  task automatic open_case(input string name, output integer file, output string path);
    if (!$value$plusargs({name, "=%s"}, path))
      $fatal(1, "no +%0s=FILE", name);
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot read %0s", path);
  endtask

  // A generated table: a comment line, then "code mhz" for codes 0 to 31.
  task automatic load_table(input string name, input int corner);
    integer file, fields, code;
    string  path, rest;
    reg [8*256-1:0] line;
    real    mhz;
    int     rows;

    open_case(name, file, path);
    if ($fgets(line, file) == 0 || $sscanf(line, "#%s", rest) != 1)
      $fatal(1, "%0s: no comment line", path);
    rows = 0;
    while ($fgets(line, file) != 0) begin
      fields = $sscanf(line, "%d %f %s", code, mhz, rest);
      if (fields != 2 || code != rows || rows >= CODES || !(mhz > 0.0))
        $fatal(1, "%0s: unparsed line %0s", path, line);
      table_mhz[corner][rows] = mhz;
      rows++;
    end
    $fclose(file);
    if (rows != CODES)
      $fatal(1, "%0s: %0d codes, %0d needed", path, rows, CODES);
  endtask

  // The trim bench's log lines: steps, then the search's result.
  task automatic load_trim_search(input string name);
    integer file, step, code;
    string  path, rest;
    reg [8*256-1:0] line;
    real    mhz;
    bit     finished;

    open_case(name, file, path);
    if ($fgets(line, file) == 0 || $sscanf(line, "#%s", rest) != 1)
      $fatal(1, "%0s: no comment line", path);
    finished = 1'b0;
    while ($fgets(line, file) != 0) begin
      if (finished)
        $fatal(1, "%0s: line after the result: %0s", path, line);
      if ($sscanf(line, "trim step %d: code %d, %f MHz", step, code, mhz) == 3
          && step == trim_bench_steps.size() + 1 && code >= 0 && code < CODES && mhz > 0.0) begin
        table_mhz[TRIM_BENCH][code] = mhz;
        trim_bench_steps.push_back(code);
      end else if ($sscanf(line, "trim search: code %d, %f MHz at 27 C and 1.2 V", code, mhz) == 2
                   && code >= 0 && code < CODES) begin
        trim_bench_code = code;
        finished = 1'b1;
      end else
        $fatal(1, "%0s: unparsed line %0s", path, line);
    end
    $fclose(file);
    if (!finished || trim_bench_steps.size() == 0)
      $fatal(1, "%0s: no steps or no result", path);
  endtask

  task automatic use_table(input int corner, input real scale);
    for (int code = 0; code < CODES; code++)
      osc_mhz[code] = table_mhz[corner][code] * scale;
  endtask

  // ---------------------------------------------------------------------------
  // Expected code
  // ---------------------------------------------------------------------------
  // The code nearest 10 MHz in the table in use. Each count is the number of
  // osc_clk edges in the window, so it lies within one of COUNTS_PER_MHZ * f.
  // Where the codes either side of 10 MHz lie closer to a tie than that, the
  // search may pick either, and the bench accepts both and says so.
  function automatic real distance_mhz(input int code);
    return (osc_mhz[code] > TARGET_MHZ) ? osc_mhz[code] - TARGET_MHZ : TARGET_MHZ - osc_mhz[code];
  endfunction

  function automatic int nearest_code();
    int best = 0;
    for (int code = 1; code < CODES; code++)
      if (distance_mhz(code) < distance_mhz(best))
        best = code;
    return best;
  endfunction

  function automatic bit near_tie(input int below);
    real low_high, low_low, high_low, high_high;
    if (below < 0 || below >= CODES - 1)
      return 1'b0;
    low_low   = 320.0 - $ceil(COUNTS_PER_MHZ * osc_mhz[below]);
    low_high  = 320.0 - $floor(COUNTS_PER_MHZ * osc_mhz[below]);
    high_low  = $floor(COUNTS_PER_MHZ * osc_mhz[below + 1]) - 320.0;
    high_high = $ceil(COUNTS_PER_MHZ * osc_mhz[below + 1]) - 320.0;
    return !(high_low >= low_high || high_high < low_low);
  endfunction

  function automatic int code_below_target();
    int below = -1;
    for (int code = 0; code < CODES; code++)
      if (osc_mhz[code] <= TARGET_MHZ)
        below = code;
    return below;
  endfunction

  // ---------------------------------------------------------------------------
  // Trial codes seen on search_code
  // ---------------------------------------------------------------------------
  // A trial holds search_code for the settling and counting cycles, so every
  // code held for TRIAL_CYCLES or more reference cycles is taken as a trial.
  int         trials [$];
  logic [4:0] run_code;
  int         run_cycles = 0;

  always @(posedge ref_clk)
    if (rst_n && !done) begin
      if (run_cycles > 0 && search_code === run_code)
        run_cycles++;
      else begin
        if (run_cycles >= TRIAL_CYCLES)
          trials.push_back(run_code);
        run_code   = search_code;
        run_cycles = 1;
      end
    end

  function automatic bit same_trials();
    if (trials.size() != trim_bench_steps.size())
      return 1'b0;
    foreach (trials[index])
      if (trials[index] != trim_bench_steps[index])
        return 1'b0;
    return 1'b1;
  endfunction

  function automatic string trial_list();
    string text = "";
    foreach (trials[index])
      text = {text, $sformatf(" %0d", trials[index])};
    return text;
  endfunction

  // ---------------------------------------------------------------------------
  // Search runs
  // ---------------------------------------------------------------------------
  realtime search_start, search_end;

  task automatic start_search();
    rst_n = 1'b0;
    #2000;
    trials.delete();
    run_cycles = 0;
    rst_n = 1'b1;
    search_start = $realtime;
  endtask

  task automatic wait_done(output bit finished);
    for (int step = 0; step < SEARCH_US * 10 && done !== 1'b1; step++)
      #100;
    finished   = (done === 1'b1);
    search_end = $realtime;
    if (run_cycles >= TRIAL_CYCLES)
      trials.push_back(run_code);
  endtask

  task automatic expect_code(input string name, input int expected, input bit either_above);
    bit finished;
    start_search();
    wait_done(finished);
    check(finished, $sformatf("%0s: no done within %0d us", name, SEARCH_US));
    if (finished) begin
      check(trim_code == expected || either_above && trim_code == expected + 1,
            $sformatf("%0s: trim_code %0d, expected %0d%0s", name, trim_code, expected,
                      either_above ? " or the code above" : ""));
      check(search_code == trim_code,
            $sformatf("%0s: search_code %0d while trim_code is %0d", name, search_code, trim_code));
      $display("case %0s: trim_code %0d, expected %0d, trials%0s, %0.0f us", name, trim_code,
               expected, trial_list(), (search_end - search_start) / 1000.0);
    end
  endtask

  task automatic expect_nearest(input string name);
    int below, expected;
    bit tie;
    expected = nearest_code();
    below    = code_below_target();
    tie      = near_tie(below);
    if (tie) begin
      $display("note %0s: codes %0d and %0d lie within the count's quantisation of a tie",
               name, below, below + 1);
      expected = below;
    end
    expect_code(name, expected, tie);
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------
  // Stopped oscillator or missing reference clock: the search must end with
  // no result, watched for well over a whole search.
  task automatic expect_no_result(input string name);
    bit offered = 1'b0;
    bit unknown = 1'b0;
    for (int step = 0; step < WATCH_US * 10; step++) begin
      #100;
      if (done !== 1'b0 || trim_code !== 5'd0) offered = 1'b1;
      if (unknown_bits({search_code, trim_code, done}) != 0) unknown = 1'b1;
    end
    check(!offered, $sformatf("%0s: done or a trim_code offered", name));
    check(!unknown, $sformatf("%0s: unknown outputs", name));
    check(search_code == fuse_code,
          $sformatf("%0s: search_code %0d after the search, fuse_code %0d", name, search_code, fuse_code));
  endtask

  // The first pair of codes from the given one whose step, scaled to 10 MHz,
  // leaves room for the half step on both sides of the target.
  function automatic int wide_pair(input int from);
    real middle;
    for (int below = from; below < CODES - 1; below++) begin
      middle = (table_mhz[TYPICAL][below] + table_mhz[TYPICAL][below + 1]) / 2.0;
      if ((table_mhz[TYPICAL][below + 1] - table_mhz[TYPICAL][below]) * TARGET_MHZ / middle
          > 2.0 * HALF_STEP_MHZ)
        return below;
    end
    $fatal(1, "no pair of codes from %0d steps by more than %0.2f MHz at 10 MHz", from,
           2.0 * HALF_STEP_MHZ);
  endfunction

  task automatic half_step(input int below, input bit target_above);
    real  middle, scale;
    string name;
    middle = (table_mhz[TYPICAL][below] + table_mhz[TYPICAL][below + 1]) / 2.0;
    scale  = (TARGET_MHZ + (target_above ? -HALF_STEP_MHZ : HALF_STEP_MHZ)) / middle;
    use_table(TYPICAL, scale);
    if (!(osc_mhz[below] <= TARGET_MHZ && osc_mhz[below + 1] > TARGET_MHZ))
      $fatal(1, "half step %0d/%0d: 10 MHz not between the codes", below, below + 1);
    name = $sformatf("half_step_%0d_%0d_target_%0s", below, below + 1, target_above ? "above" : "below");
    expect_code(name, target_above ? below + 1 : below, 1'b0);
  endtask

  initial begin
    #(LIMIT_MS * 1e6);
    $fatal(1, "testbench still running after %0d ms", LIMIT_MS);
  end

  initial begin
    bit   finished;
    logic [4:0] held;
    real  search_us;

    load_table("typical", TYPICAL);
    load_table("slow_cold", SLOW_COLD);
    load_table("fast_hot", FAST_HOT);
    for (int code = 0; code < CODES; code++)
      table_mhz[TRIM_BENCH][code] = table_mhz[TYPICAL][code];
    load_trim_search("trim_search");

    // ends of the range
    use_table(TYPICAL, 10.5 / table_mhz[TYPICAL][0]);
    expect_code("end_code_0", 0, 1'b0);
    use_table(TYPICAL, 9.5 / table_mhz[TYPICAL][CODES - 1]);
    expect_code("end_code_31", 31, 1'b0);

    // half steps, the kept code nearer and the code above nearer
    half_step(wide_pair(15), 1'b0);
    half_step(wide_pair(15), 1'b1);
    half_step(wide_pair(20), 1'b1);
    half_step(wide_pair(20), 1'b0);

    // corner tables
    use_table(TYPICAL, 1.0);
    expect_nearest("corner_typical");
    search_us = (search_end - search_start) / 1000.0;
    use_table(SLOW_COLD, 1.0);
    expect_nearest("corner_slow_cold");
    use_table(FAST_HOT, 1.0);
    expect_nearest("corner_fast_hot");

    // trim bench search
    use_table(TRIM_BENCH, 1.0);
    expect_code("trim_bench", trim_bench_code, 1'b0);
    check(same_trials(),
          $sformatf("trim_bench: trials%0s differ from the trim bench's steps", trial_list()));

    // result held while TRIM_START stays high
    use_table(TYPICAL, 1.0);
    start_search();
    wait_done(finished);
    check(finished, "hold: no done");
    held = trim_code;
    #(HOLD_US * 1000);
    check(done === 1'b1 && trim_code === held && search_code === held,
          $sformatf("hold: %0d us after done, done %b, trim_code %0d, search_code %0d, held %0d",
                    HOLD_US, done, trim_code, search_code, held));
    rst_n = 1'b0;
    #1;
    check(done === 1'b0 && trim_code === 5'd0 && search_code === fuse_code,
          "hold: outputs not at reset values after TRIM_START fell");

    // TRIM_START falling in the middle of a search
    start_search();
    #60000;
    check(done === 1'b0, "restart: done before the middle of the search");
    rst_n = 1'b0;
    #1;
    check(done === 1'b0 && trim_code === 5'd0 && search_code === fuse_code,
          $sformatf("restart: done %b, trim_code %0d, search_code %0d at once after TRIM_START fell",
                    done, trim_code, search_code));
    expect_nearest("restart");
    check((search_end - search_start) / 1000.0 >= search_us - 1.0 &&
          (search_end - search_start) / 1000.0 <= search_us + 1.0,
          $sformatf("restart: search took %0.1f us, a whole search %0.1f us",
                    (search_end - search_start) / 1000.0, search_us));

    // stopped oscillator, low and high, from the start and after one step
    osc_running    = 1'b0;
    osc_stop_level = 1'b0;
    start_search();
    expect_no_result("stopped_oscillator_low");
    osc_stop_level = 1'b1;
    start_search();
    expect_no_result("stopped_oscillator_high");
    osc_running = 1'b1;
    start_search();
    for (int step = 0; step < SEARCH_US * 10 && search_code !== 5'd16; step++)
      #100;
    for (int step = 0; step < SEARCH_US * 10 && search_code === 5'd16; step++)
      #100;
    osc_running    = 1'b0;
    osc_stop_level = 1'b0;
    expect_no_result("oscillator_stopping_after_one_step");
    osc_running = 1'b1;

    // missing reference clock
    ref_running = 1'b0;
    #1000;
    start_search();
    expect_no_result("missing_reference_clock");
    ref_running = 1'b1;

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
