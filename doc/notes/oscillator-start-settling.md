# oscillator: period settled slowly after enable

## 1. Observation

With CREF at 96 fF (8 x 8 um), the scratch bench at typical and code 16 gave periods of 49.1, 52.5, 50.8, 50.2, 50.0 and 49.9 ns after EN. The period came within 0.1% of its final value only after about 250 ns, which made each trim step 560 ns long, and a full-chain step cost about 17 s of CPU.

## 2. Cause

PBIAS is parked at VSS in power-down, so the mirror starts with its full overdrive and drove VREF to 0.54 V within a few nanoseconds. CREF with RREF (235 kohm, 23 ns) then held VREF high for several periods, after the ramp current had already settled.

## 3. Fix

CREF is now 24 fF (4 x 4 um). The periods after EN read 42.7, 48.2, 49.3, 49.45 and 49.47 ns, so a trim step measures from 140 ns and lasts 420 ns. The kick of the input pair on VREF grew from 10 to 19 mV peak to peak. It repeats every period, and the drift of the code 16 frequency did not change: -1.0%, +0.6%, -1.5% and +1.6% at -40 C, 85 C, 1.08 V and 1.32 V, against -1.0%, +0.75%, -1.45% and +1.55% with 96 fF.
