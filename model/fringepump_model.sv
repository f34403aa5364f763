// -----------------------------------------------------------------------------
// fringepump_model.sv: real-number model of the charge pump
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module fringepump_model #(
  parameter real V0_V         = 2.40,     // open-circuit output
  parameter real ROUT_OHM     = 1000.0,   // output resistance
  parameter real COUT_F       = 100e-12,  // reservoir and switch gate
  parameter real T0_S         = 0.1e-6,   // start delay after EN
  parameter real T_READY_S    = 0.6e-6,   // earliest READY after EN
  parameter real RIPPLE_V     = 20e-3,    // peak to peak at IRIPPLE_A
  parameter real IRIPPLE_A    = 150e-6,
  parameter real FSW_HZ       = 10e6,
  parameter real RISE_RATIO   = 1.80,     // READY trips over VDD
  parameter real FALL_RATIO   = 1.78,
  parameter real STEP_S       = 1e-9
) (
  input  real  vdd,
  input  logic en,
  input  real  iload,
  output real  vout,
  output logic ready
);

  localparam real TAU_S = ROUT_OHM * COUT_F;

  real  vmean;
  real  t_enable;
  real  phase;
  logic running;

  initial begin
    vmean    = 0.0;
    vout     = 0.0;
    phase    = 0.0;
    t_enable = 0.0;
    running  = 1'b0;
    ready    = 1'b0;
  end

  always @(posedge en) t_enable = $realtime * 1e-9;

  // ---------------------------------------------------------------------------
  // Output, one step at a time
  // ---------------------------------------------------------------------------
  // Running, the mean output relaxes towards V0 - Iload Rout with Rout Cout.
  // Stopped, the load discharges Cout alone.
  always #(STEP_S * 1e9) begin
    running = en && ($realtime * 1e-9 - t_enable >= T0_S);

    if (running)
      vmean = vmean + (V0_V - iload * ROUT_OHM - vmean) * (1.0 - $exp(-STEP_S / TAU_S));
    else if (vmean > 0.0)
      vmean = vmean - iload * STEP_S / COUT_F;
    if (vmean < 0.0)
      vmean = 0.0;

    // The two halves transfer in turn, so the sawtooth runs at twice the
    // switching frequency, around the mean and in proportion to the load.
    phase = phase + 2.0 * FSW_HZ * STEP_S;
    if (phase >= 1.0)
      phase = phase - 1.0;
    if (running)
      vout = vmean + RIPPLE_V * (iload / IRIPPLE_A) * (0.5 - phase);
    else
      vout = vmean;

    // READY with the detector's hysteresis, cleared in power-down and held
    // low until the detector's timer has run out after EN
    if (!en || $realtime * 1e-9 - t_enable < T_READY_S)
      ready = 1'b0;
    else if (vout > RISE_RATIO * vdd)
      ready = 1'b1;
    else if (vout < FALL_RATIO * vdd)
      ready = 1'b0;
  end

endmodule
