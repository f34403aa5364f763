# Model bench: a plate phase glitches as EN releases the phase generator

## 1. Observation

The start delay of the model was first taken as the time from EN to the first rising edge of P1 or P2 in the clock chain's run at typical. It came out as 0.5 ns. P2 rose 0.5 ns after EN, fell 1.4 ns later, rose again for 0.6 ns, and P1 then rose 1.9 ns after EN and stayed high for 32 ns, after which both phases ran at 48 ns each. P1 and P2 were both high for about 0.6 ns.

## 2. Cause

Not traced. The glitch comes while the divider and the phase generator leave their reset state together, and the first whole phase is 32 ns long instead of 48 ns. Whether the 0.6 ns overlap reaches the core's switch windows was not checked in this run.

## 3. Fix

The start delay is now the time from EN to the first plate phase that stays high for at least 10 ns (1.9 ns at typical). The glitch itself is not mended.
