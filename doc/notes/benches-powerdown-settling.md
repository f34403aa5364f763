# Power-down bench: current still settling at 45 us

## 1. Observation

The first powerdown run at fast_hot gave 562 nA over 20 to 25 us and 398 nA over 40 to 45 us, so the two windows disagreed by far more than 5% and no figure was printed. The block copies showed pump_core at 234 nA in the late window, against 61 nA in a core run that started from its operating point.

## 2. Cause

The bench starts from a cold supply, so every capacitor of the core starts at 0 V and charges only through leakage once VDD is up. The core's supply current falls as those nodes settle, over hundreds of microseconds.

## 3. Fix

The windows now lie at 980 to 985 us and 1000 to 1005 us. The run at fast_hot then gives 232.2 and 232.0 nA and prints idd_na = 232 nA, with the core's share at 68 nA (`signoff sim signoff/fringepump.toml powerdown --corner fast_hot`).
