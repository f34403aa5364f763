// -----------------------------------------------------------------------------
// supply_step_tb.sv: model through the model bench's supply step
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module supply_step_tb #(
  parameter real SUPPLY_GAIN     = 2.0052,
  parameter real SUPPLY_OFFSET_V = 0.0122,
  parameter real CFLY_F          = 76.05e-12,
  parameter real RSW_LOW_OHM     = 142.7,
  parameter real RSW_HIGH_OHM    = 15.7,
  parameter real RIPPLE_FACTOR   = 0.368,
  parameter real T0_S            = 1.9e-9,
  parameter real BLANK_S         = 0.62e-6,
  parameter real RISE_RATIO      = 1.8212,
  parameter real FALL_RATIO      = 1.8024,
  parameter real FSW_HZ          = 9.9206e6,
  parameter real VDD_V           = 1.2,
  // step, as in the transistor run
  parameter real FAR_VDD_V       = 1.08,
  parameter real T_ENABLE_S      = 1.2e-6,
  parameter real T_STEP_S        = 2.6e-6,
  parameter real STEP_RAMP_S     = 100e-9,
  parameter real T_STOP_S        = 3.8e-6,
  parameter real ILOAD_CORNER_A  = 100e-6,
  parameter real ILOAD_FAR_A     = 100e-6,
  // mean windows of the transistor run
  parameter real CORNER_FROM_S   = 2.4e-6,
  parameter real CORNER_TO_S     = 2.6e-6,
  parameter real FAR_FROM_S      = 3.6e-6,
  parameter real FAR_TO_S        = 3.8e-6
);

  real  vdd, fsw, iload, vout;
  logic en, ready;
  real  t_ready;
  real  corner_sum, far_sum;
  int   corner_samples, far_samples;

  fringepump_model #(
    .SUPPLY_GAIN(SUPPLY_GAIN), .SUPPLY_OFFSET_V(SUPPLY_OFFSET_V), .CFLY_F(CFLY_F),
    .RSW_LOW_OHM(RSW_LOW_OHM), .RSW_HIGH_OHM(RSW_HIGH_OHM), .RIPPLE_FACTOR(RIPPLE_FACTOR),
    .T0_S(T0_S), .BLANK_S(BLANK_S), .RISE_RATIO(RISE_RATIO), .FALL_RATIO(FALL_RATIO)
  ) pump (.vdd(vdd), .en(en), .fsw(fsw), .iload(iload), .vout(vout), .ready(ready));

  // enable, then the supply ramp and the load of each window
  initial begin
    vdd     = VDD_V;
    fsw     = FSW_HZ;
    en      = 1'b0;
    iload   = ILOAD_CORNER_A;
    t_ready = -1.0;
    #(T_ENABLE_S * 1e9) en = 1'b1;
    #((T_STEP_S - T_ENABLE_S) * 1e9);
    iload = ILOAD_FAR_A;
    repeat (int'(STEP_RAMP_S * 1e9)) begin
      #1 vdd = vdd + (FAR_VDD_V - VDD_V) / (STEP_RAMP_S * 1e9);
    end
    vdd = FAR_VDD_V;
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

  // window means, sampled between model steps
  initial begin
    corner_sum     = 0.0;
    far_sum        = 0.0;
    corner_samples = 0;
    far_samples    = 0;
    #0.5;
    while ($realtime * 1e-9 < T_STOP_S) begin
      if ($realtime * 1e-9 >= CORNER_FROM_S && $realtime * 1e-9 < CORNER_TO_S) begin
        corner_sum     = corner_sum + vout;
        corner_samples = corner_samples + 1;
      end
      if ($realtime * 1e-9 >= FAR_FROM_S && $realtime * 1e-9 < FAR_TO_S) begin
        far_sum     = far_sum + vout;
        far_samples = far_samples + 1;
      end
      #1;
    end
    if (corner_samples > 0)
      $display("model_corner_v = %.6f", corner_sum / corner_samples);
    if (far_samples > 0)
      $display("model_far_v = %.6f", far_sum / far_samples);
    if (t_ready > 0.0)
      $display("model_t_ready_us = %.4f", (t_ready - T_ENABLE_S) * 1e6);
    $finish;
  end

endmodule
