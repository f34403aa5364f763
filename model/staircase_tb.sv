// -----------------------------------------------------------------------------
// staircase_tb.sv: model under the load staircase of the model bench
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module staircase_tb #(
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
  // staircase, as in the transistor run
  parameter real T_ENABLE_S = 1.2e-6,
  parameter real T_STEP2_S  = 2.4e-6,
  parameter real T_STEP3_S  = 3.05e-6,
  parameter real T_STOP_S   = 3.7e-6,
  parameter real I1_A       = 50e-6,
  parameter real I2_A       = 150e-6,
  parameter real I3_A       = 100e-6,
  // mean window on the third step
  parameter real T_FROM_S   = 3.4e-6,
  parameter real T_TO_S     = 3.7e-6
);

  real  vdd, iload, vout;
  logic en, ready;
  real  sum;
  int   samples;
  real  t_ready;

  fringepump_model #(
    .V0_V(V0_V), .ROUT_OHM(ROUT_OHM), .T0_S(T0_S), .T_READY_S(T_READY_S), .RIPPLE_V(RIPPLE_V),
    .IRIPPLE_A(IRIPPLE_A), .FSW_HZ(FSW_HZ), .RISE_RATIO(RISE_RATIO),
    .FALL_RATIO(FALL_RATIO)
  ) pump (.vdd(vdd), .en(en), .iload(iload), .vout(vout), .ready(ready));

  // load staircase
  initial begin
    vdd     = VDD_V;
    en      = 1'b0;
    iload   = I1_A;
    t_ready = -1.0;
    #(T_ENABLE_S * 1e9) en = 1'b1;
    #((T_STEP2_S - T_ENABLE_S) * 1e9) iload = I2_A;
    #((T_STEP3_S - T_STEP2_S) * 1e9) iload = I3_A;
  end

  always @(posedge ready)
    if (t_ready < 0.0) t_ready = $realtime * 1e-9;

  // output every 10 ns for the datasheet's start-up curve
  initial
    if ($test$plusargs("trace"))
      forever begin
        #10;
        $display("trace %.4e %.6f %0d", $realtime * 1e-9, vout, ready);
      end

  // mean over the window, sampled between model steps
  initial begin
    sum     = 0.0;
    samples = 0;
    #(T_FROM_S * 1e9 + 0.5);
    while ($realtime * 1e-9 < T_TO_S) begin
      sum     = sum + vout;
      samples = samples + 1;
      #1;
    end
    $display("model_mean_v = %.6f", sum / samples);
    if (t_ready > 0.0)
      $display("model_t_ready_us = %.4f", (t_ready - T_ENABLE_S) * 1e6);
    $finish;
  end

endmodule
