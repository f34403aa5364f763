// -----------------------------------------------------------------------------
// records_tb.sv: load sweep and sleep-wake records of the model
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module records_tb #(
  parameter real V0_V       = 2.40,
  parameter real ROUT_OHM   = 1000.0,
  parameter real T0_S       = 0.1e-6,
  parameter real T_READY_S  = 0.6e-6,
  parameter real RIPPLE_V   = 20e-3,
  parameter real IRIPPLE_A  = 150e-6,
  parameter real FSW_HZ     = 10e6,
  parameter real RISE_RATIO = 1.80,
  parameter real FALL_RATIO = 1.78,
  parameter real VDD_V      = 1.2,
  parameter int  WAKES      = 20,
  parameter real AWAKE_S    = 3e-6,
  parameter real ASLEEP_S   = 50e-6,
  parameter real SLEEP_A    = 0.0
);

  real  vdd, iload, vout;
  logic en, ready;

  fringepump_model #(
    .V0_V(V0_V), .ROUT_OHM(ROUT_OHM), .T0_S(T0_S), .T_READY_S(T_READY_S), .RIPPLE_V(RIPPLE_V),
    .IRIPPLE_A(IRIPPLE_A), .FSW_HZ(FSW_HZ), .RISE_RATIO(RISE_RATIO),
    .FALL_RATIO(FALL_RATIO)
  ) pump (.vdd(vdd), .en(en), .iload(iload), .vout(vout), .ready(ready));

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
    en    = 1'b0;
    iload = 0.0;
    #100;

    // load sweep, 0 to 300 uA, each point settled for ten time constants
    en = 1'b1;
    for (int step = 0; step <= 12; step++) begin
      iload = step * 25e-6;
      #(10.0 * ROUT_OHM * 100e-12 * 1e9 + (step == 0 ? T0_S * 1e9 : 0.0));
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
