# Model: READY came 0.44 us early and the start delay was fitted at half-way

## 1. Observation

The first model bench run at typical (`signoff sim signoff/fringepump.toml model --corner typical`) took t0 from the time at which VOUT first reached half of its 50 uA level. It gave t0 = 0.021 us, and the model asserted READY 0.211 us after EN where the transistors asserted it at 0.655 us. The mean output on the 100 uA step agreed within 0.6 mV.

## 2. Cause

VOUT first jumps to about VDD within a few cycles, so the half-way point comes early and says little about the later single-pole rise. The transistors' READY also waits for the detector's blanking timer after EN. On the staircase run the output crosses the rising trip about 0.26 us after EN, but READY rises at 0.65 us. The model had no such delay.

## 3. Fix

t0 is now fitted at the first crossing of 90% of the first step's level (t0 = t90 + Rout Cout ln 0.1). The model holds READY low for the ready delay that the same run measured from EN. The CI run of commit 8f394f8 then gave t0 of 0.069 to 0.092 us and model READY times equal to the transistors' within 1 ns, and the agreement on the 100 uA step stayed at 0.64 to 4.32 mV.
