# Model bench: a charged output did not survive the start of the core run

## 1. Observation

The first core run of the model bench at typical (`signoff sim signoff/fringepump.toml model --corner typical`) set VOUT to 1.9 V with `.ic` and started with uic, to shorten the first segment. At the first plate phase VOUT was already down to 0.5 V, and the first window (0.93 to 1.13 us) still moved by 2.56 mV, so the bench stopped with "not settled".

## 2. Cause

With uic every other node starts at 0 V, including the transfer-switch gates and both top plates. The transfer PMOS conduct at once and share the output's charge with the 2 x 76 pF of flying capacitance, which leaves about 100 / 250 of 1.9 V.

## 3. Fix

The core run starts from ground like the whole circuit, and its first segment lasts 1.3 us after EN. The output closes about 58% of its gap each period, so each window now moves by less than 0.3 mV between its two periods.
