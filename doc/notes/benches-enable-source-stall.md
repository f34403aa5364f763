# Whole-circuit benches: enable source stalled the transient

## 1. Observation

The first pump bench at typical stopped in its first trim step with "Timestep too small; time = 2.22235e-06 ... trouble with node en", 0.22 us after EN rose, so the search found no edge of the divider output and the run gave no figure. The same deck without the search ran through at code 0 and stalled again at code 16, at 2.13 us with trapezoidal integration and at 2.53 us with 10 fF added on EN.

## 2. Cause

EN was driven by a B source equal to v(vdd) times a 0 to 1 shape, so that EN followed the supply while the search ran the part at 1.2 V. With that source in the deck the step control collapsed at node en once the pump was running, whatever the integration method.

## 3. Fix

EN is now a plain PWL source at the corner's supply through 1 kohm. During the search at 1.2 V it sits up to 0.12 V from the rail (1.08 V at slow_cold, 1.32 V at fast_hot), which every EN input accepts. The same run then completes the 2.8 us step at code 16.
