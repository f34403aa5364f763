# Model bench: the staircase transient stalled with a fast supply ramp

## 1. Observation

To save CPU time, the model bench's whole-circuit transient was first run with the 100 ns supply ramp and EN at 0.2 us of the trim search. At typical it stopped at 1.28 us with "timestep too small" in the isolbox junction of pump_wells (xdut.xwells.xbox1). The same deck with the pump bench's 1 us ramp and EN at 1.2 us had run through.

## 2. Cause

This is the random stall of the kit's device models at a 0.2 ns step cap (doc/notes/benches-timestep-stall.md). The pump and no-load benches have never met it in their cold-start transient, which uses the slow ramp.

## 3. Fix

The staircase keeps the pump bench's ramp and enable time, and shortens the load steps instead (EN + 1.2 us at 50 uA, then 0.65 us at 150 uA and at 100 uA). A run that still stops with "timestep too small" is repeated once with the trapezoidal rule. No CI run has needed the repeat. The CI run of commit 8f394f8 took 314 to 332 s for the staircase at the three corners.

The oscillator sweep of `make oscillator-codes` met the same stall at slow_cold and fast_hot. It now starts a new transient at the code that was cut short, with a 0.1 ns step, up to three times.
