# IBIAS pin bench: stall at slow_cold

## 1. Observation

In `make ibias-range` with 4 and 6 uA, the run of benches/ibias_pin.sp at slow_cold, 1.32 V and 6 uA stopped with "Timestep too small ... trouble with node en", at 78 ns in the first version, which applied VDD as a step at the start of the `uic` transient and raised EN 10 ns later. The other eleven runs went through.

## 2. What was tried

A supply ramp over 100 ns, with EN and the reference at 200 ns, moved the stop to 603 ns, after EN, with the same node named. As in the other stalls of this project (Pump bench: stall at fast_hot in steady pumping), the node that ngspice names is not taken as the cause.

## 3. Fix

The deck keeps the ramp and sets `.option rshunt=1e12`, as the whole-circuit benches do. Every pin figure in records/ibias_range.txt comes from the deck with both.
