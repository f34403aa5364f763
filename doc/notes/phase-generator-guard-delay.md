# phase_generator: non-overlap gaps set by the drawn wiring

## 1. Observation

The core's gap_charge row is met with plate gaps and window insets of 2 ns, which is what the core bench's phase sources give. In the phase bench runs on the generator at commit 914dff8 (guard inverters at L = 1.5 um, 5 fF of estimated wire on each output), the steady gaps after the first period were shorter than that at two corners. They are listed in the following table.

| Corner | Plate gap (ns) | Window inset (ns) |
|---|---|---|
| typical | 1.940 | 2.061 |
| slow_cold | 2.072 | 2.283 |
| fast_hot | 1.872 | 1.975 |

The guard inverters were first lengthened to L = 1.7 um, which gave gaps of 2.315 to 2.517 ns on the schematic. The drawn generator with those devices, driven by the divider's schematic in benches/phase.sp, then gave smallest gaps of 4.402, 4.786 and 5.671 ns at fast_hot, typical and slow_cold. At L = 1.1 um the drawn generator gave 2.407 to 3.313 ns at the three corners, but only 1.740 ns at ff, 1.32 V and -40 C, a crossing of the ranges that none of the corners holds.

## 2. Cause

The guard inverters are only 0.3 and 0.15 um wide, so the wiring is a large part of their load. In the extraction each delay net carries about 6 fF of drawn wiring, mostly in the Metal3 stubs that cross the channel, and x1_late and x2_late about 15 fF, which doubled the delay of the chain. The delay is shortest with fast devices at the high supply and cold, where the carriers are fastest.

## 3. Fix

The guard inverters are L = 1.3 um, sized on the drawn wiring at ff, 1.32 V and -40 C. The row phase_gap now runs at both ends of the supply and temperature ranges at each corner. `signoff run signoff/phase_generator.toml -j 2` gave the gaps below on the merged extraction, and the row's figure is the smaller of the two.

| Corner | Supply, temperature | Plate gap (ns) | Window inset (ns) |
|---|---|---|---|
| fast_hot | 1.32 V, -40 C | 2.419 | 2.163 |
| fast_hot | 1.32 V, 85 C | 3.414 | 3.017 |
| typical | 1.32 V, -40 C | 2.766 | 2.453 |
| slow_cold | 1.08 V, -40 C | 4.542 | 4.042 |
| slow_cold | 1.08 V, 85 C | 6.130 | 5.325 |

The schematic no longer carries wire loads, so on its own it gives only 1.478 to 1.675 ns at the three corners. Every configuration that simulates the generator must therefore take its layout and merged extraction.
