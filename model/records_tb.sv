// -----------------------------------------------------------------------------
// records_tb.sv: load sweep and sleep-wake records of the model
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module records_tb #(
  parameter real SUPPLY_GAIN     = 2.0052,
  parameter real SUPPLY_OFFSET_V = 0.0122,
  parameter real CFLY_F          = 76.05e-12,
  parameter real RSW_LOW_OHM     = 142.7,
  parameter real RSW_HIGH_OHM    = 15.7,
  parameter real RIPPLE_FACTOR   = 0.368,
  parameter real FSW_HZ          = 9.9206e6,
  parameter real T0_S            = 1.9e-9,
  parameter real BLANK_S         = 0.62e-6,
  parameter real RISE_RATIO      = 1.8212,
  parameter real FALL_RATIO      = 1.8024,
  parameter real VDD_V           = 1.2,
  parameter int  WAKES           = 20,
  parameter real AWAKE_S         = 3e-6,
  parameter real ASLEEP_S        = 50e-6,
  parameter real SLEEP_A         = 0.0,
  parameter real SETTLE_S        = 2e-6
);

  real  vdd, fsw, iload, vout;
  logic en, ready;

  fringepump_model #(
    .SUPPLY_GAIN(SUPPLY_GAIN), .SUPPLY_OFFSET_V(SUPPLY_OFFSET_V), .CFLY_F(CFLY_F),
    .RSW_LOW_OHM(RSW_LOW_OHM), .RSW_HIGH_OHM(RSW_HIGH_OHM), .RIPPLE_FACTOR(RIPPLE_FACTOR),
    .T0_S(T0_S), .BLANK_S(BLANK_S), .RISE_RATIO(RISE_RATIO), .FALL_RATIO(FALL_RATIO)
  ) pump (.vdd(vdd), .en(en), .fsw(fsw), .iload(iload), .vout(vout), .ready(ready));

  real sum, low, high, t_wake, t_ready;
  int  samples;

  // mean, low and high of the output over the next span
  task automatic settle_and_read(input real span_s);
    sum     = 0.0;
    samples = 0;
    low     = 1e9;
    high    = -1e9;
    repeat (int'(span_s * 1e9)) begin
      #1;
      sum     = sum + vout;
      samples = samples + 1;
      if (vout < low)  low  = vout;
      if (vout > high) high = vout;
    end
  endtask

  initial begin
    vdd   = VDD_V;
    fsw   = FSW_HZ;
    en    = 1'b0;
    iload = 0.0;
    #100;

    // load sweep, 0 to 300 uA, each point settled for SETTLE_S
    en = 1'b1;
    for (int step = 0; step <= 12; step++) begin
      iload = step * 25e-6;
      #(SETTLE_S * 1e9);
      settle_and_read(0.5e-6);
      $display("sweep load_ua = %6.1f vout_v = %.4f ripple_mv = %.2f ready = %0d",
               iload * 1e6, sum / samples, (high - low) * 1e3, ready);
    end

    // sleep and wake, full load awake
    for (int wake = 1; wake <= WAKES; wake++) begin
      en    = 1'b0;
      iload = SLEEP_A;
      #(ASLEEP_S * 1e9);
      t_wake  = $realtime;
      t_ready = -1.0;
      iload   = 100e-6;
      en      = 1'b1;
      fork
        begin
          @(posedge ready) t_ready = $realtime;
        end
        #(AWAKE_S * 1e9);
      join_any
      disable fork;
      if ($realtime < t_wake + AWAKE_S * 1e9)
        #(t_wake + AWAKE_S * 1e9 - $realtime);
      $display("wake %0d vout_wake_v = %.4f t_ready_us = %.4f vout_end_v = %.4f",
               wake, pump.vmean, t_ready < 0.0 ? -1.0 : (t_ready - t_wake) * 1e-3, vout);
    end
    $finish;
  end

endmodule
