# Whole-circuit benches: transients stalled at random points

## 1. Observation

The pump bench at typical stopped with "Timestep too small" at points that moved from run to run: 2.33 us in the first trim step, and 2.15, 3.52, 3.83, 4.87 and 6.93 us in variants of the same deck. The device named was the p-well to box junction of an isolbox in pump_core (dinner), or node en once the isolbox was taken out. The core bench alone, with the same devices, ran through at every corner.

## 2. Cause

Replacing the B source that drove EN (v(vdd) times a shape) with a plain PWL source moved the stall but did not remove it, and the oscillator's own bench stalled about as often with either source. The runs that stalled let ngspice take steps of up to 1 ns between edges. None of gmin 1e-10, abstol 1e-10, itl4 100, trtol 3, KLU, reltol 1e-3, 1 pF on each well, 100 fF on EN or the box tied to VMAX removed the stall, so it was not a property of one node. A maximum step of 0.2 ns ran the same 8 us transient through.

## 3. Fix

Every transient of the whole-circuit benches, trim steps included, is limited to 0.2 ns steps. That costs about 8 CPU minutes for the 8 us run. The trim bench, whose steps are short, keeps its own step and reruns a step that stops with 0.1 ns steps instead.

The limit stays. The steps of these circuits average well under 0.2 ns anyway, so in the clock chain it costs about 11% of the CPU time against a 2 ns limit, and the runs were shortened instead (Whole-circuit and trim benches: run time and start state).
