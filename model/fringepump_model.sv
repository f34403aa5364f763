// -----------------------------------------------------------------------------
// fringepump_model.sv: real-number model of the charge pump
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

// The defaults are the model bench's fit at typical.
module fringepump_model #(
  parameter real SUPPLY_GAIN     = 2.0052,     // V0 = SUPPLY_GAIN VDD - SUPPLY_OFFSET_V
  parameter real SUPPLY_OFFSET_V = 0.0122,
  parameter real CFLY_F          = 76.05e-12,  // one flying capacitor
  parameter real RSW_LOW_OHM     = 142.7,      // switches at VDD_LOW_V
  parameter real RSW_HIGH_OHM    = 15.7,       // switches at VDD_HIGH_V
  parameter real VDD_LOW_V       = 1.08,
  parameter real VDD_HIGH_V      = 1.32,
  parameter real COUT_F          = 100e-12,    // reservoir and switch gate
  parameter real RIPPLE_FACTOR   = 0.368,      // peak to peak over Iload / (2 f Cout)
  parameter real T0_S            = 1.9e-9,     // EN to the first plate phase
  parameter real BLANK_S         = 0.62e-6,    // READY held low after EN
  parameter real RISE_RATIO      = 1.8212,     // READY trips over VDD
  parameter real FALL_RATIO      = 1.8024,
  parameter real STEP_S          = 1e-9
) (
  input  real  vdd,
  input  logic en,
  input  real  fsw,     // switching frequency, 0 with the oscillator stopped
  input  real  iload,
  output real  vout,
  output logic ready
);

  real  vmean;
  real  t_enable;
  real  phase;
  real  rout;
  real  target;
  logic running;
  logic enabled;

  initial begin
    vmean    = 0.0;
    vout     = 0.0;
    phase    = 0.0;
    t_enable = 0.0;
    rout     = 0.0;
    target   = 0.0;
    running  = 1'b0;
    enabled  = 1'b0;
    ready    = 1'b0;
  end

  // ---------------------------------------------------------------------------
  // Output, one step at a time
  // ---------------------------------------------------------------------------
  // Running, the mean output relaxes towards V0 - Iload Rout with Rout Cout,
  // where V0 follows VDD and Rout the switching frequency. Stopped, the load
  // discharges Cout alone.
  // EN is sampled here rather than on its own edge, so that a wake in the
  // same time step as a model step cannot see the previous enable time.
  always #(STEP_S * 1e9) begin
    if (en && !enabled)
      t_enable = $realtime * 1e-9;
    enabled = en;
    running = en && fsw > 0.0 && ($realtime * 1e-9 - t_enable >= T0_S);

    if (running) begin
      rout   = 1.0 / (2.0 * fsw * CFLY_F) + RSW_LOW_OHM
               + (RSW_HIGH_OHM - RSW_LOW_OHM) * (vdd - VDD_LOW_V) / (VDD_HIGH_V - VDD_LOW_V);
      target = SUPPLY_GAIN * vdd - SUPPLY_OFFSET_V - iload * rout;
      vmean  = vmean + (target - vmean) * (1.0 - $exp(-STEP_S / (rout * COUT_F)));
    end else if (vmean > 0.0)
      vmean = vmean - iload * STEP_S / COUT_F;
    if (vmean < 0.0)
      vmean = 0.0;

    // The two halves transfer in turn, so the sawtooth runs at twice the
    // switching frequency around the mean.
    if (running) begin
      phase = phase + 2.0 * fsw * STEP_S;
      if (phase >= 1.0)
        phase = phase - $floor(phase);
      vout = vmean + RIPPLE_FACTOR * iload / (2.0 * fsw * COUT_F) * (0.5 - phase);
    end else
      vout = vmean;

    // READY with the detector's hysteresis, cleared in power-down and held
    // low until the detector's timer has run out after EN
    if (!en || $realtime * 1e-9 - t_enable < BLANK_S)
      ready = 1'b0;
    else if (vout > RISE_RATIO * vdd)
      ready = 1'b1;
    else if (vout < FALL_RATIO * vdd)
      ready = 1'b0;
  end

endmodule
