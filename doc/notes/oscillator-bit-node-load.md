# oscillator: odd codes slower than the even codes below them

## 1. Observation

The first code sweep of the drawn oscillator at typical (`signoff sim records/records.toml oscillator_codes --corner typical`) gave a lower frequency for every odd code than for the even code below it, for example 9.9346 MHz at code 14 and 9.8985 MHz at code 15, and steps of up to 4.36% between neighbouring codes. The trim search at typical found code 15 with code 14 closer to the target.

## 2. Cause

While a trim switch is on, its bit node follows the ramp, so the node's capacitance is added to CRAMP. The bit tracks ran from the mirror row past the capacitors and the resistor to the switches, on the lowest rows of the channel, and bit0 carried 12 fF of wiring for one unit of current. The ramp holds about 6 fF for each unit of its current, so bit0 added more capacitance than current, and the frequency fell when it was switched on.

## 3. Fix

The trim switches now sit right after the bit end of the mirror row, MS0 nearest MP0, and the bit tracks share the channel rows next to the device row with nets of the other stretches. The bit nodes now carry 4.7, 6.9, 9.6, 13.6 and 16.5 fF for 1, 2, 4, 8 and 16 units, each under the ramp's share.

The sweeps then rose monotonically at typical and fast_hot, with steps of at most 2.66%, and the trim search found codes 12, 15 and 10 at typical, slow_cold and fast_hot. At slow_cold, where cap_cmim is at its lowest, the sweep still falls by 0.90% from code 16 to 17 and by 0.33% from code 25 to 26, after a step of 3.70% from code 15 to 16. Each sweep code is read 60 ns after the change, so part of this may be PBIAS still settling from the switch's kick, which was not separated from the bit load.
